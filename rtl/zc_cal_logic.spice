* zc_cal through d_cosim, with gate-like loads on its inputs and drive on its outputs

.subckt zc_cal_logic zout_l rst_n clk cal_fault done run sel trim4 trim3 trim2 trim1 trim0 vddl vss

* input pins
cin_zout zout_l vss 3f    $ one gate of the input buffer
cin_rst rst_n vss 3f      $ one gate of the input buffer
cin_clk clk vss 5f        $ clock buffer, somewhat larger
aread [%vd(zout_l vss) %vd(rst_n vss) %vd(clk vss)] [zout_d rst_d clk_d] pin_in
.model pin_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}

* Verilated logic
* The library is built by rtl/rtl.mk. signoff writes the project's root in
* place of $ROOT, in this file too when a deck includes it.
alogic [zout_d rst_d clk_d] [fault_d done_d run_d sel_d t4_d t3_d t2_d t1_d t0_d] zc_cal_cosim
.model zc_cal_cosim d_cosim simulation="$ROOT/build/zc_cal_cosim.so"

* output pins
adrive [fault_d done_d run_d sel_d t4_d t3_d t2_d t1_d t0_d]
+ [%vd(fault_s vss) %vd(done_s vss) %vd(run_s vss) %vd(sel_s vss)
+ %vd(t4_s vss) %vd(t3_s vss) %vd(t2_s vss) %vd(t1_s vss) %vd(t0_s vss)] pin_out
.model pin_out dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=1n t_fall=1n
rout_fault fault_s cal_fault 1.5k  $ small output inverter
rout_done done_s done 1.5k         $ small output inverter
rout_run run_s run 1.5k            $ small output inverter
rout_sel sel_s sel 1.5k            $ small output inverter
rout_t4 t4_s trim4 1.5k            $ small output inverter
rout_t3 t3_s trim3 1.5k            $ small output inverter
rout_t2 t2_s trim2 1.5k            $ small output inverter
rout_t1 t1_s trim1 1.5k            $ small output inverter
rout_t0 t0_s trim0 1.5k            $ small output inverter

.ends zc_cal_logic
