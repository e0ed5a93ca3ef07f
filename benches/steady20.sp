* Ticos steady state at 20 mA from reset
.param iload=20m iload_cal=0 vstart=1.18 tstop=20u tstop_low=19.5u
.include converter.inc
.end
