* ctrl: phase latches, blanking and wake logic, static CMOS on avdd
.subckt ctrl eout pout zout tbp tep tbn ten run fault sel pon non damp startp startn wakep wakez avdd vss
* Every gate uses unit sizes at minimum L unless its note says otherwise: inverter 1u/2u,
* NMOS 2u in two-high and 3u in three-high stacks, NOR PMOS 4u in its stack.

* input inverters
xinv_run_n runb run vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_run_p runb run avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_fault_n faultb fault vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_fault_p faultb fault avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_tep_n tepb tep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_tep_p tepb tep avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_sel_n selb sel vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_sel_p selb sel avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* end of charge
xnd_peak_na peakb tbp nd_peak_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_peak_nb nd_peak_x pout vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_peak_pa peakb tbp avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_peak_pb peakb pout avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sn_na discharge_set tepb nd_sn_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sn_nb nd_sn_x peakb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sn_pa discharge_set tepb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sn_pb discharge_set peakb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_sn_n discharge_set_b discharge_set vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_sn_p discharge_set_b discharge_set avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_rp_na charge_reset discharge_set_b nd_rp_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_rp_nb nd_rp_x run vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_rp_pa charge_reset discharge_set_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_rp_pb charge_reset run avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* charge latch
xnr_p_na charge charge_reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_p_nb charge charge_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_p_pa nr_p_x charge_reset avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnr_p_pb charge charge_b nr_p_x avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnr_pb_na charge_b charge_set vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_pb_nb charge_b charge vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_pb_pa nr_pb_x charge_set avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnr_pb_pb charge_b charge nr_pb_x avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* charge start
xnd_sa_na sa run nd_sa_x vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_sa_nb nd_sa_x eout nd_sa_y vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_sa_nc nd_sa_y charge_b vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_sa_pa sa run avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sa_pb sa eout avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sa_pc sa charge_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sb_na sb discharge_b nd_sb_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sb_nb nd_sb_x discharge_set_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sb_pa sb discharge_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_sb_pb sb discharge_set_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnr_sp_na charge_set sa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_sp_nb charge_set sb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_sp_pa nr_sp_x sa avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnr_sp_pb charge_set sb nr_sp_x avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* end of discharge
xnd_zero_na zerob tbn nd_zero_x vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_zero_nb nd_zero_x zout nd_zero_y vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_zero_nc nd_zero_y faultb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_zero_pa zerob tbn avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_zero_pb zerob zout avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_zero_pc zerob faultb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_fault_na faultendb ten nd_fault_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_fault_nb nd_fault_x fault vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_fault_pa faultendb ten avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_fault_pb faultendb fault avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_rn_na discharge_reset zerob nd_rn_x vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_rn_nb nd_rn_x faultendb nd_rn_y vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_rn_nc nd_rn_y run vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_rn_pa discharge_reset zerob avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_rn_pb discharge_reset faultendb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_rn_pc discharge_reset run avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* discharge latch
xnr_n_na discharge discharge_reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_n_nb discharge discharge_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_n_pa nr_n_x discharge_reset avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnr_n_pb discharge discharge_b nr_n_x avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnr_nb_na discharge_b discharge_set vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_nb_nb discharge_b discharge vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr_nb_pa nr_nb_x discharge_set avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnr_nb_pb discharge_b discharge nr_nb_x avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* low side gate
* zout or fault, with tbn, cuts non ahead of the latch
xoai_kill_na killb zout oai_kill_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xoai_kill_nb killb fault oai_kill_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xoai_kill_nc oai_kill_x tbn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xoai_kill_pa oai_kill_y zout avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xoai_kill_pb killb fault oai_kill_y avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xoai_kill_pc killb tbn avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_non_na nonb discharge nd_non_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_non_nb nd_non_x killb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_non_pa nonb discharge avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_non_pb nonb killb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 2x, drives the driver's input gates
xinv_non_n non nonb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_non_p non nonb avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* damping
* The damp gate reads the end of the discharge four gates late, so the next charge can
* set first when zout ends N with eout still high, and damp does not pulse for a nanosecond.
* Long L makes each of the four about 0.4 ns.
xlate1_n late1 discharge_b vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlate1_p late1 discharge_b avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlate2_n late2 late1 vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlate2_p late2 late1 avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlate3_n late3 late2 vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlate3_p late3 late2 avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* last stage is a NOR with the undelayed N, so a rising N still clears damp at once
xlate4_na discharge_late late3 vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlate4_nb discharge_late discharge vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlate4_pa late4_x late3 avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlate4_pb discharge_late discharge late4_x avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* Damping stays on with run low, so the switch node is quiet through reset and calibration.
xnd_damp_nb dampb charge_b nd_damp_y vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_damp_nc nd_damp_y discharge_late vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_damp_pb dampb charge_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_damp_pc dampb discharge_late avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 2x, drives the damping switch gates
xinv_damp_n damp dampb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_damp_p damp dampb avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* high side gate
* waits for damp to fall, 2x for the driver's input
xnr_pon_na pon charge_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnr_pon_nb pon damp vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnr_pon_pa nr_pon_x charge_b avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xnr_pon_pb pon damp nr_pon_x avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* phase starts
xinv_sp1_n startp_b charge vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_sp1_p startp_b charge avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 2x, drives the delay unit's start
xinv_sp2_n startp startp_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_sp2_p startp startp_b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xinv_sn1_n startn_b discharge vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_sn1_p startn_b discharge avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 2x, drives the delay unit's start
xinv_sn2_n startn startn_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_sn2_p startn startn_b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* comparator wake
xnd_wk_na wakeb_er eout nd_wk_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wk_nb nd_wk_x run vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wk_pa wakeb_er eout avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wk_pb wakeb_er run avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wakep_na wakep wakeb_er nd_wakep_x vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_wakep_nb nd_wakep_x charge_b nd_wakep_y vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_wakep_nc nd_wakep_y discharge_b vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnd_wakep_pa wakep wakeb_er avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wakep_pb wakep charge_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wakep_pc wakep discharge_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_wakep_n wakepb wakep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_wakep_p wakepb wakep avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wakez_na wakez wakepb nd_wakez_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wakez_nb nd_wakez_x selb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wakez_pa wakez wakepb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnd_wakez_pb wakez selb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wire loads
* latch nets run across the block
cw_charge charge vss 10f
cw_charge_b charge_b vss 10f
cw_discharge discharge vss 10f
cw_discharge_b discharge_b vss 10f
* outputs leave the block
cw_pon pon vss 20f
cw_non non vss 20f
cw_damp damp vss 20f
* local gate nets
cw_killb killb vss 2f
cw_nonb nonb vss 2f
cw_discharge_set discharge_set vss 5f
* input inverters, 10 to 30 um of Metal1 to their gates
cw_runb runb vss 1f
cw_faultb faultb vss 3f
cw_tepb tepb vss 3f
cw_selb selb vss 3f
* set and reset nets, 20 to 50 um of Metal1 to the latches
cw_peakb peakb vss 3f
cw_discharge_set_b discharge_set_b vss 5f
cw_charge_reset charge_reset vss 3f
cw_charge_set charge_set vss 3f
cw_sa sa vss 3f
cw_sb sb vss 3f
cw_zerob zerob vss 3f
cw_faultendb faultendb vss 3f
cw_discharge_reset discharge_reset vss 3f
* damping chain, 20 to 30 um of Metal1 a stage
cw_late1 late1 vss 3f
cw_late2 late2 vss 3f
cw_late3 late3 vss 3f
cw_discharge_late discharge_late vss 3f
cw_dampb dampb vss 3f
* phase start and wake nets, 20 to 30 um of Metal1
cw_startp_b startp_b vss 2f
cw_startn_b startn_b vss 2f
cw_wakeb_er wakeb_er vss 3f
cw_wakepb wakepb vss 3f
* stack nodes, shared diffusion and a few um of Metal1
cw_nd_peak_x nd_peak_x vss 1f
cw_nd_sn_x nd_sn_x vss 1f
cw_nd_rp_x nd_rp_x vss 1f
cw_nr_p_x nr_p_x vss 1f
cw_nr_pb_x nr_pb_x vss 1f
cw_nd_sa_x nd_sa_x vss 1f
cw_nd_sa_y nd_sa_y vss 1f
cw_nd_sb_x nd_sb_x vss 1f
cw_nr_sp_x nr_sp_x vss 1f
cw_nd_zero_x nd_zero_x vss 1f
cw_nd_zero_y nd_zero_y vss 1f
cw_nd_fault_x nd_fault_x vss 1f
cw_nd_rn_x nd_rn_x vss 1f
cw_nd_rn_y nd_rn_y vss 1f
cw_nr_n_x nr_n_x vss 1f
cw_nr_nb_x nr_nb_x vss 1f
cw_oai_kill_x oai_kill_x vss 1f
cw_oai_kill_y oai_kill_y vss 1f
cw_nd_non_x nd_non_x vss 1f
cw_late4_x late4_x vss 1f
cw_nd_damp_y nd_damp_y vss 1f
cw_nr_pon_x nr_pon_x vss 1f
cw_nd_wk_x nd_wk_x vss 1f
cw_nd_wakep_x nd_wakep_x vss 1f
cw_nd_wakep_y nd_wakep_y vss 1f
cw_nd_wakez_x nd_wakez_x vss 1f

.ends ctrl
