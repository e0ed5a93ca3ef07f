* Ticos steady state at 20 mA from reset
.param iload=20m iload_cal=0 vstart=1.18 tstop=21u tstop_low=21u
.include converter.inc
.end
