* Ticos start from 0 V at 10 mA, run outside CI (make start-from-zero)
* The rising state from an empty filter, where the discharge takes microseconds
* and the frequency folds back; the peak comparator bounds every charge phase.
.param iload=10m iload_cal=10m vstart=0 tstop=150u tstop_low=150u
.include converter.inc
.end
