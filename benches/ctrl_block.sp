ctrl block: phase sequence, blanking reads and fault mode
.include "cells/ctrl.spice"
.include "cells/driver.spice"
.include "cells/power.spice"
.options method=gear reltol=1e-4 rshunt=1e12 klu

vavdd avdd 0 {vdd}

* inputs through 1 kohm with 2 ns edges
* 200 ns: pout and zout inside their blanking, charge ended by the on-time, discharge
* ended by zout, next charge at once
* 445 ns: charge ended by the peak comparator after blanking
* 700 ns: eout high through a long discharge, no charge before zout
* 1000 ns: fault mode, non drops at tbn, zout ignored, discharge ends at ten
* 1250 ns: run low in a charge
vrun run_src 0 pwl(0 0 100n 0 102n {vdd} 1250n {vdd} 1252n 0)
rrun run_src run 1k
vsel sel_src 0 pwl(0 {vdd} 120n {vdd} 122n 0)
rsel sel_src sel 1k
veout eout_src 0 pwl(0 0 200n 0 202n {vdd} 500n {vdd} 502n 0 700n 0 702n {vdd} 1240n {vdd} 1242n 0)
reout eout_src eout 1k
vtbp tbp_src 0 pwl(0 0 225n 0 227n {vdd} 291n {vdd} 293n 0 445n 0 447n {vdd} 471n {vdd} 473n 0 725n 0 727n {vdd} 791n {vdd} 793n 0 975n 0 977n {vdd} 1061n {vdd} 1063n 0)
rtbp tbp_src tbp 1k
vtep tep_src 0 pwl(0 0 290n 0 292n {vdd} 294n {vdd} 296n 0 790n 0 792n {vdd} 794n {vdd} 796n 0 1060n 0 1062n {vdd} 1064n {vdd} 1066n 0)
rtep tep_src tep 1k
vpout pout_src 0 pwl(0 0 208n 0 210n {vdd} 218n {vdd} 220n 0 470n 0 472n {vdd} 480n {vdd} 482n 0)
rpout pout_src pout 1k
vtbn tbn_src 0 pwl(0 0 320n 0 322n {vdd} 401n {vdd} 403n 0 515n 0 517n {vdd} 601n {vdd} 603n 0 815n 0 817n {vdd} 951n {vdd} 953n 0 1085n 0 1087n {vdd} 1151n {vdd} 1153n 0)
rtbn tbn_src tbn 1k
vzout zout_src 0 pwl(0 0 300n 0 302n {vdd} 310n {vdd} 312n 0 400n 0 402n {vdd} 420n {vdd} 422n 0 600n 0 602n {vdd} 650n {vdd} 652n 0 950n 0 952n {vdd} 970n {vdd} 972n 0 1120n 0 1122n {vdd} 1130n {vdd} 1132n 0)
rzout zout_src zout 1k
vten ten_src 0 pwl(0 0 1150n 0 1152n {vdd} 1154n {vdd} 1156n 0)
rten ten_src ten 1k
vfault fault_src 0 pwl(0 0 1000n 0 1002n {vdd} 1300n {vdd} 1302n 0)
rfault fault_src fault 1k

xdut eout pout zout tbp tep tbn ten run fault sel pon non damp startp startn wakep wakez avdd 0 ctrl

* next stages: the driver and power stage, delay unit starts, comparator wake pins
vpvdd pvdd 0 {vdd}
xdrv pon non pg ng pvdd 0 driver
xpwr pg ng damp sw vout pvdd 0 power
* sw held near the output through 10 ohm: the scripted phases need not match an inductor
rsw sw vout 10
vvout vout 0 1.2
cstartp startp 0 15f
cstartn startn 0 15f
cwakep wakep 0 10f
cwakez wakez 0 10f

.control
set num_threads=1
save v(ng) v(avdd) v(pon) v(non) v(damp) v(startp) v(startn) v(wakep) v(wakez) v(zout) i(vavdd)
tran 0.05n 1300n

* output levels against the expected sequence, on a 50 ps grid (index = 20 x time in ns)
linearize
let half = v(avdd)[0]/2
let ctrl_errors = 0
let ctrl_errors = ctrl_errors + ((v(pon)[1800] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[1800] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[1800] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startp)[1800] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[1800] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(wakep)[1800] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(wakez)[1800] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[3000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[3000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[3000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startp)[3000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[3000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(wakep)[3000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(wakez)[3000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(pon)[4300] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(non)[4300] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(pon)[5000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(non)[5000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[5000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startp)[5000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startn)[5000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(wakep)[5000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(wakez)[5000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(non)[6100] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[6200] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[6200] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(damp)[6200] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startp)[6200] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[6200] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(wakep)[6200] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[7000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[7000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startn)[7000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[8600] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(non)[8600] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[8600] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startp)[8600] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startn)[8600] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(pon)[9800] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[9800] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startp)[9800] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[9800] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[11200] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[11200] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(wakep)[11200] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[12400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[12400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[12400] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startp)[12400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[12400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(wakep)[12400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(wakez)[12400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(pon)[13600] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[13600] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[13600] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(wakep)[13600] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(pon)[15000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(non)[15000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[15000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(pon)[17000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[17000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startn)[17000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[18000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[18000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(damp)[18000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[18000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[19600] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(non)[19600] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startp)[19600] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startn)[19600] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(pon)[21400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[21400] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startn)[21400] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[22000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[22000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[22000] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[22000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(wakep)[22000] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[22500] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[22500] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[22500] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[22800] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[22800] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[22800] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(pon)[23400] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(non)[23400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startp)[23400] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startn)[23400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[23400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(pon)[25400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(non)[25400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(damp)[25400] gt half) ne 1)
let ctrl_errors = ctrl_errors + ((v(startp)[25400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(startn)[25400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(wakep)[25400] gt half) ne 0)
let ctrl_errors = ctrl_errors + ((v(wakez)[25400] gt half) ne 0)

* damp must fall before pon rises
meas tran t_damp1 when v(damp)=half fall=1
meas tran t_pon1 when v(pon)=half rise=1
meas tran t_damp2 when v(damp)=half fall=2
meas tran t_pon3 when v(pon)=half rise=3
* and damp must not pulse between the end of one discharge and the next charge
let ctrl_errors = ctrl_errors + (t_pon1 lt t_damp1) + (t_pon3 lt t_damp2) + (t_damp2 lt 650n)

* zero comparator to non, at the first unblanked zout
meas tran zout_to_non trig v(zout) val=half rise=2 targ v(non) val=half fall=1
let zout_to_non_ns = zout_to_non*1e9
* on through the driver to the NMOS gate at its 0.6 V conduction edge
meas tran zout_to_ng trig v(zout) val=half rise=2 targ v(ng) val=0.6 fall=1
let zout_to_ng_ns = zout_to_ng*1e9
let damp_lead_ns = (t_pon1 - t_damp1)*1e9

* no static current with the logic parked
meas tran i_idle avg i(vavdd) from=660n to=695n
let ctrl_idle_na = -i_idle*1e9
print ctrl_errors zout_to_non_ns zout_to_ng_ns damp_lead_ns ctrl_idle_na
rusage all
.endc
.end
