* Ticos step-down converter, top level

.include bias.spice
.include ec.spice
.include pc.spice
.include zc_core.spice
.include zc.spice
.include ton.spice
.include ctrl.spice
.include driver.spice
.include power.spice
.include lshift_up.spice
.include lshift_down.spice
.include ../rtl/zc_cal_logic.spice

.subckt ticos pvdd avdd vss vddl sw vout vref ibias vcal clk rst_n done cal_fault
+ trim4 trim3 trim2 trim1 trim0

* bias and comparators
xbias ibias iec ipc izc itp itn avdd vss bias
xec vout vref eout iec avdd vss ec
xpc pvdd sw pout wakep ipc avdd vss pc
xzc sw vcal sel_h t4 t3 t2 t1 t0 zout wakez izc avdd vss zc

* delay units, charge and discharge
xtonp startp vref tbp tep itp avdd vss ton
xtonn startn vref tbn ten itn avdd vss ton

* control, driver, power stage
xctrl eout pout zout tbp tep tbn ten run_h fault_h sel_h pon non damp startp startn wakep
+ wakez avdd vss ctrl
xdrv pon non pg ng pvdd vss driver
xpwr pg ng damp sw vout pvdd vss power

* calibration logic and its shifters
xcal zout_l rst_n clk cal_fault done run sel trim4 trim3 trim2 trim1 trim0 vddl vss
+ zc_cal_logic
xup_run run run_h vddl avdd vss lshift_up
xup_fault cal_fault fault_h vddl avdd vss lshift_up
xup_sel sel sel_h vddl avdd vss lshift_up
xup_t4 trim4 t4 vddl avdd vss lshift_up
xup_t3 trim3 t3 vddl avdd vss lshift_up
xup_t2 trim2 t2 vddl avdd vss lshift_up
xup_t1 trim1 t1 vddl avdd vss lshift_up
xup_t0 trim0 t0 vddl avdd vss lshift_up
xdown_zout zout zout_l vddl avdd vss lshift_down

* wire loads between blocks
* Long routes across the controller, about 100 to 300 um of Metal2.
cw_eout eout vss 15f
cw_pout pout vss 15f
cw_zout zout vss 15f
cw_startp startp vss 10f
cw_startn startn vss 10f
cw_tbp tbp vss 10f
cw_tep tep vss 10f
cw_tbn tbn vss 10f
cw_ten ten vss 10f
cw_wakep wakep vss 15f
cw_wakez wakez vss 15f
cw_pon pon vss 20f
cw_non non vss 20f
cw_damp damp vss 20f
cw_run run_h vss 15f
cw_fault fault_h vss 15f
cw_sel sel_h vss 15f
cw_t4 t4 vss 10f
cw_t3 t3 vss 10f
cw_t2 t2 vss 10f
cw_t1 t1 vss 10f
cw_t0 t0 vss 10f
cw_iec iec vss 10f
cw_ipc ipc vss 10f
cw_izc izc vss 10f
cw_itp itp vss 10f
cw_itn itn vss 10f
* The sense lines to the comparators run beside the power stage.
cw_swsense sw vss 50f
cw_voutsense vout vss 30f
* Reference, calibration level and logic pins, 100 um of Metal2 from the pads.
cw_vref vref vss 10f
cw_vcal vcal vss 10f
cw_clk clk vss 10f
cw_rst_n rst_n vss 10f
cw_done done vss 10f
* vddl nets between the logic and its shifters, 100 to 200 um of Metal2
cw_zout_l zout_l vss 20f
cw_run_l run vss 10f
cw_sel_l sel vss 10f
cw_fault_l cal_fault vss 10f
cw_trim4 trim4 vss 10f
cw_trim3 trim3 vss 10f
cw_trim2 trim2 vss 10f
cw_trim1 trim1 vss 10f
cw_trim0 trim0 vss 10f
.ends ticos
