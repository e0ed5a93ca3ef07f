* Ticos load step from 1 to 20 mA with a 1 us edge, run outside CI (make load-step)
* The step comes after the sleep zones at 1 mA have settled, at least one
* whole cycle past the first, and the record runs 15 us beyond it.
.param iload=1m iload_cal=0 vstart=1.18 tstop=115u tstop_low=115u tstep=100u
.include converter.inc
istep vout_load 0 pwl(0 0 {tstep} 0 {tstep+1u} 19m)
.end
