ton block: on-time, blanking tap and reset
.include "cells/ton.spice"
.options method=gear reltol=1e-4

* supplies and references
vavdd avdd 0 {vdd}
vvref vref_src 0 1.2
rvref vref_src vref 1k
iib ib 0 1u

* start from the ctrl latch: 1 kohm source, 2 ns edges
* three pulses, the second one cut short at 40 ns to check the reset mid-ramp
vstart start_src 0 pwl(0 0 200n 0 202n {vdd} 400n {vdd} 402n 0
+ 600n 0 602n {vdd} 640n {vdd} 642n 0 700n 0 702n {vdd} 900n {vdd} 902n 0)
rstart start_src start 1k
cstart start 0 10f

xdut start vref tblank tend ib avdd 0 ton

* next stage: ctrl gate inputs and wire
ctend tend 0 20f
ctblank tblank 0 20f

.control
set num_threads=1
save v(avdd) v(start) v(tend) v(tblank) i(vavdd)
tran 0.1n 1000n
let half = v(avdd)[0]/2
meas tran t_start when v(start)=half rise=1
meas tran t_end when v(tend)=half rise=1
meas tran t_blank when v(tblank)=half rise=1
meas tran t_stop when v(start)=half fall=1
meas tran t_end_low when v(tend)=half fall=1
meas tran t_blank_low when v(tblank)=half fall=1
meas tran t_start3 when v(start)=half rise=3
meas tran t_end3 when v(tend)=half rise=2
meas tran t_blank3 when v(tblank)=half rise=3
meas tran q_active integ i(vavdd) from=t_start to=t_stop
meas tran i_idle avg i(vavdd) from=550n to=600n
let ton_ns = (t_end - t_start)*1e9
let tblank_ns = (t_blank - t_start)*1e9
let reset_ns = max((t_end_low - t_stop), (t_blank_low - t_stop))*1e9
let ton_repeat_ns = (t_end3 - t_start3)*1e9
let ton_current_ua = -q_active/(t_stop - t_start)*1e6
let idle_current_ua = -i_idle*1e6
print ton_ns tblank_ns reset_ns ton_repeat_ns ton_current_ua idle_current_ua
rusage all
.endc
.end
