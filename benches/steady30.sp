* Ticos steady state at 30 mA from reset
.param iload=30m vstart=1.18 tstop=31u
.include converter.inc
.end
