* Ticos steady state at 1 mA from reset
.param iload=1m vstart=1.18 tstop=110u
.include converter.inc
.end
