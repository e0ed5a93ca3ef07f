* Ticos steady state at 20 mA from reset
.param iload=20m vstart=1.18 tstop=27u
.include converter.inc
.end
