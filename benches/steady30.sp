* Ticos steady state at 30 mA from reset
.param iload=30m iload_cal=0 vstart=1.18 tstop=20u tstop_low=31u
.include converter.inc
.end
