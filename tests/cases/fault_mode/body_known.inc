* a small bench body in the form of benches/converter.inc
.include ../cells/ticos.spice
vpvdd pvdd 0 3.3
xdut pvdd avdd 0 vddl sw vout vref ibias vcal clk rst_n done cal_fault trim4 trim3 trim2
+ trim1 trim0 ticos
.tran 1n 1u
