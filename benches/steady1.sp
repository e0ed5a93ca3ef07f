* Ticos steady state at 1 mA from reset
.param iload=1m iload_cal=0 vstart=1.18 tstop=131u tstop_low=80u
.include converter.inc
.end
