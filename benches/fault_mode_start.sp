* Ticos start from 0 V at 10 mA with the zero comparator's output stuck low,
* run outside CI (make fault-mode-start). The calibration sees no change and
* must raise cal_fault, and the control block must then end each discharge at
* its delay taps, so the converter still starts and regulates (design review S2).
.param iload=10m iload_cal=10m vstart=0 tstop=150u tstop_low=150u
.include fault_mode.inc
.end
