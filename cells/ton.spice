* ton: 90 ns on-time and blanking tap, ramp on inversion-mode MOS capacitors
.subckt ton start vref tblank tend ib avdd vss

* start buffer
xstart_n startb start vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 2x the NMOS for equal edges
xstart_p startb start avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* reference mirror
* 1 uA diode, small gate area so the switching kicks on ib settle in a few ns
xref ib ib avdd avdd sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* on-time ramp
* 4 uA into the ramp, x4 of the diode.
* The comparators are biased on their own, so only these two drains kick the diode node.
xsrc_end src_end ib avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* series gate, small so its charge dump into the ramp stays a few fC. It also sits in
* saturation and cascodes the source, so the current does not follow avdd.
xgate_end src_end startb ramp_end avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* PMOS capacitor with its channel at avdd stays in inversion while the ramp is below
* avdd - |Vth| (1.3 V of gate drive at 2.5 V). About 0.28 pF for 90 ns with the comparator delay.
xcap_end avdd ramp_end avdd avdd sg13_hv_pmos w=10u l=5.7u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* clears 0.3 pF from avdd in about 2 ns
xclear_end ramp_end startb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* ramp wire
cw_ramp_end ramp_end vss 3f

* blanking ramp
* same 4 uA as the on-time ramp
xsrc_blank src_blank ib avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* series gate, as for the on-time ramp
xgate_blank src_blank startb ramp_blank avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* about a quarter of the on-time capacitor for a 25 ns tap
xcap_blank avdd ramp_blank avdd avdd sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* clears the smaller ramp
xclear_blank ramp_blank startb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* ramp wire
cw_ramp_blank ramp_blank vss 3f

* on-time trip detector
* long PMOS tail, a few uA, on only with start high. It takes no current from ib.
xtail_end tail_end startb avdd avdd sg13_hv_pmos w=0.6u l=5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
* Holds the tail at vss while start is low. Left floating, the tail idled near 1 V, and the
* channel charge of the long tail device pulled it to -1.1 V as start rose.
xkeep_end tail_end startb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* PMOS pair keeps 0.5 V across the tail at 2.5 V with a 1.2 V input
xin_end dn_end ramp_end tail_end avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* reference side, matched to the ramp side
xref_end o1_end vref tail_end avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* mirror load diode
xld_end dn_end dn_end vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* mirror load output
xlo_end o1_end dn_end vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* holds the first stage low while start is low
xrst1_end o1_end startb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* second stage, pulls c_end down hard once o1 rises
xcs_end c_end o1_end vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* long PMOS second-stage load, off with start low
xcsl_end c_end startb avdd avdd sg13_hv_pmos w=0.6u l=5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
* presets c_end high while start is low
xrst2_end c_end start avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* local nets, 20 to 50 um of Metal1
cw_tail_end tail_end vss 3f
cw_dn_end dn_end vss 2f
cw_o1_end o1_end vss 3f
cw_c_end c_end vss 5f
cw_src_end src_end vss 1f

* tend output
xtend_n tend c_end vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 2x the NMOS
xtend_p tend c_end avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* blanking trip detector
* long PMOS tail as in the on-time detector
xtail_blank tail_blank startb avdd avdd sg13_hv_pmos w=0.6u l=5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
* tail keeper, as in the on-time detector
xkeep_blank tail_blank startb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* pair as in the on-time detector
xin_blank dn_blank ramp_blank tail_blank avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* reference side
xref_blank o1_blank vref tail_blank avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* mirror load diode
xld_blank dn_blank dn_blank vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* mirror load output
xlo_blank o1_blank dn_blank vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* first stage reset
xrst1_blank o1_blank startb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* second stage
xcs_blank c_blank o1_blank vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* long PMOS second-stage load, off with start low
xcsl_blank c_blank startb avdd avdd sg13_hv_pmos w=0.6u l=5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
* second stage preset
xrst2_blank c_blank start avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* local nets, as in the on-time detector
cw_tail_blank tail_blank vss 3f
cw_dn_blank dn_blank vss 2f
cw_o1_blank o1_blank vss 3f
cw_c_blank c_blank vss 5f
cw_src_blank src_blank vss 1f

* tblank output
xtblank_n tblank c_blank vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 2x the NMOS
xtblank_p tblank c_blank avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* shared nets
* crosses the block
cw_startb startb vss 10f
* local to the mirror
cw_ib ib vss 3f
* crosses the block
cw_vref vref vss 10f

.ends ton
