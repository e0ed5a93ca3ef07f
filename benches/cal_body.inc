* Calibration bench body: bias, zero comparator, shifters and logic

.include ../cells/bias.spice
.include ../cells/zc_core.spice
.include ../cells/zc.spice
.include ../cells/lshift_up.spice
.include ../cells/lshift_down.spice
.include ../rtl/zc_cal_logic.spice

* We use reltol=3e-4 rather than 1e-4 here, and KLU. The thresholds move by
* under 1 uV with the tolerance and not at all with KLU, and each takes about a
* quarter off the run's CPU time, which CI needs for 90 samples.
.options method=gear reltol=3e-4 klu
.csparam half_h={vdd/2}
.csparam half_l={vddl/2}

* logic supply
vvddl vddl_s 0 {vddl}
rvddl vddl_s vddl 1

* wake held high
vwake wake_s 0 {vdd}
rwake wake_s wake 10k

* blocks
xbias ibias iec ipc izc itp itn avdd 0 bias
xzc sw vcal sel_h t4 t3 t2 t1 t0 zout wake izc avdd 0 zc
xdown_zout zout zout_l vddl avdd 0 lshift_down
xcal zout_l rst_n clk cal_fault done run sel trim4 trim3 trim2 trim1 trim0 vddl 0
+ zc_cal_logic
xup_run run run_h vddl avdd 0 lshift_up
xup_sel sel sel_h vddl avdd 0 lshift_up
xup_t4 trim4 t4 vddl avdd 0 lshift_up
xup_t3 trim3 t3 vddl avdd 0 lshift_up
xup_t2 trim2 t2 vddl avdd 0 lshift_up
xup_t1 trim1 t1 vddl avdd 0 lshift_up
xup_t0 trim0 t0 vddl avdd 0 lshift_up

* loads of the top level's wiring and of the blocks left out
* ctrl stands for one small gate on zout and run_h, and the fault shifter for
* its input gates on cal_fault.
cw_zout zout 0 15f
cctrl_zout zout 0 5f
cw_run run_h 0 15f
cctrl_run run_h 0 5f
cshift_fault cal_fault 0 15f
cw_sel sel_h 0 15f
cw_t4 t4 0 10f
cw_t3 t3 0 10f
cw_t2 t2 0 10f
cw_t1 t1 0 10f
cw_t0 t0 0 10f
cw_izc izc 0 10f
cpin_done done 0 5f
cpin_trim4 trim4 0 5f
cpin_trim3 trim3 0 5f
cpin_trim2 trim2 0 5f
cpin_trim1 trim1 0 5f
cpin_trim0 trim0 0 5f
