* Ticos steady state at 10 mA from reset
.param iload=10m vstart=1.18 tstop=25u
.include converter.inc
.end
