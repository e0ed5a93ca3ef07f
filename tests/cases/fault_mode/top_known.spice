* a small top level in the form of cells/ticos.spice
.subckt ticos pvdd avdd vss vddl sw vout vref ibias vcal clk rst_n done cal_fault
+ trim4 trim3 trim2 trim1 trim0
xzc sw vcal sel_h t4 t3 t2 t1 t0 zout wakez izc avdd vss zc
xctrl eout pout zout tbp tep tbn ten run_h fault_h sel_h pon non damp startp startn wakep
+ wakez avdd vss ctrl
cw_zout zout vss 15f
.ends ticos
