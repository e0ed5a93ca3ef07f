* Ticos rising state at 10 mA from 1.0 V
.param iload=10m iload_cal=10m vstart=1.0 tstop=40u tstop_low=46u
.include converter.inc
.end
