* Ticos rising state at 10 mA from 1.0 V
* The load comes on with the rising state (tload, just after run rises), so
* the state starts from the 1.0 V precharge, as the model's start does. Each
* record ends at least 2.5 us after the 5 us hold that settle_us needs.
.param iload=10m iload_cal=0 vstart=1.0 tstop=38u tstop_low=46u
.include converter.inc
.end
