* Ticos steady state at 30 mA from reset
.param iload=30m iload_cal=0 vstart=1.18 tstop=18.6u tstop_low=21.3u
.include converter.inc
.end
