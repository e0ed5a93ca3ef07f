* a bench body whose device under test is not ticos
xdut pvdd avdd 0 vddl sw vout vref ibias vcal clk rst_n done cal_fault trim4 trim3 trim2
+ trim1 trim0 other
