* Ticos steady state at 10 mA from reset
.param iload=10m iload_cal=0 vstart=1.18 tstop=24.7u tstop_low=21.5u
.include converter.inc
.end
