driver block: dead zone both ways into the power stage
.include "cells/driver.spice"
.include "cells/power.spice"
.options method=gear reltol=1e-4

* separate rails so the driver's own energy can be read
vpvdd pvdd 0 {vdd}
vpvdd_drv pvdd_drv 0 {vdd}

* pon and non from the ctrl outputs: 1 kohm source, 2 ns edges
* a 90 ns charge, a 150 ns discharge, and the next charge at once as in the rising state
* (pon and non both switch together, so each dead zone is the driver's own),
* then one lone pulse for the energy a pulse takes from the driver rail
vpon pon_src 0 pwl(0 0 100n 0 102n {vdd} 190n {vdd} 192n 0
+ 340n 0 342n {vdd} 430n {vdd} 432n 0 700n 0 702n {vdd} 790n {vdd} 792n 0)
rpon pon_src pon 1k
vnon non_src 0 pwl(0 0 190n 0 192n {vdd} 340n {vdd} 342n 0
+ 790n 0 792n {vdd} 940n {vdd} 942n 0)
rnon non_src non 1k

xdut pon non pg ng pvdd_drv 0 driver
xpower pg ng 0 sw vout pvdd 0 power

* filter: 1 uH, 0.1 ohm into a held 1.2 V output
lout sw lx 1u
rlout lx vout 0.1
vvout vout 0 1.2

.control
set num_threads=1
save v(pvdd) v(pon) v(non) v(pg) v(ng) v(sw) i(vpvdd_drv)
tran 0.05n 1100n
* gate level taken as the edge of conduction for either switch
let vgate_on = 0.6
let vp = v(pvdd)[0]
let poff = vp - vgate_on
let p10 = 0.1*vp
let p90 = 0.9*vp
let half = vp/2
meas tran t_poff when v(pg)=poff rise=1
meas tran t_non when v(ng)=vgate_on rise=1
meas tran t_noff when v(ng)=vgate_on fall=1
meas tran t_pon when v(pg)=poff fall=2
meas tran t_nonoff_in when v(non)=half fall=1
meas tran t_ponoff_in when v(pon)=half fall=1
meas tran t_pon_in when v(pon)=half rise=2
meas tran t_ng_half when v(ng)=half fall=1
meas tran t_pg_half when v(pg)=half rise=1
meas tran pg_fall trig v(pg) val=p90 fall=1 targ v(pg) val=p10 fall=1
meas tran pg_rise trig v(pg) val=p10 rise=1 targ v(pg) val=p90 rise=1
meas tran ng_rise trig v(ng) val=p10 rise=1 targ v(ng) val=p90 rise=1
meas tran ng_fall trig v(ng) val=p90 fall=1 targ v(ng) val=p10 fall=1
meas tran q_drv integ i(vpvdd_drv) from=650n to=1100n
let dead_pn_ns = (t_non - t_poff)*1e9
let dead_np_ns = (t_pon - t_noff)*1e9
let non_to_ng_ns = (t_ng_half - t_nonoff_in)*1e9
let pon_to_pg_ns = (t_pg_half - t_ponoff_in)*1e9
let pg_fall_ns = pg_fall*1e9
let pg_rise_ns = pg_rise*1e9
let ng_rise_ns = ng_rise*1e9
let ng_fall_ns = ng_fall*1e9
let drive_nj = -q_drv*vp*1e9
print dead_pn_ns dead_np_ns non_to_ng_ns pon_to_pg_ns pg_fall_ns pg_rise_ns ng_rise_ns ng_fall_ns drive_nj
rusage all
.endc
.end
