zero comparator block bench
.include ../cells/bias.spice
.include ../cells/zc_core.spice
.include ../cells/zc.spice
.options method=gear reltol=1e-4
.csparam vdd={vdd}

* supplies and bias
vavdd avdd 0 {vdd}
vbavdd bavdd 0 {vdd}
iibias bavdd ibias 1u
xbias ibias iec ipc izc itp itn bavdd 0 bias

* switch node, stiff, with a dc part for the sweep
* After the ramp it parks near vout, where it sits while the converter calibrates.
vswdc swa 0 0
vswtr swb swa pwl(0 0 5n 3.2 400n 3.2 402n -0.045 600n -0.045 850n 0.030 900n 0.030 910n 1.2)
rsw swb sw 1

* calibration level and select
vcal vcals 0 -0.015
rcal vcals vcal 1k
vsel sels 0 dc 0 pwl(0 0 1u 0 1.002u {vdd})
rsel sels sel 1k

* trim at mid-code, then steps between codes 15 and 16
* Every finger switches between these two codes, which gives the largest kick.
vt4 t4s 0 dc {vdd} pwl(0 {vdd} 950n {vdd} 952n 0 1.4u 0 1.402u {vdd} 1.8u {vdd} 1.802u 0)
rt4 t4s t4 1k
vt3 t3s 0 dc 0 pwl(0 0 950n 0 952n {vdd} 1.4u {vdd} 1.402u 0 1.8u 0 1.802u {vdd})
rt3 t3s t3 1k
vt2 t2s 0 dc 0 pwl(0 0 950n 0 952n {vdd} 1.4u {vdd} 1.402u 0 1.8u 0 1.802u {vdd})
rt2 t2s t2 1k
vt1 t1s 0 dc 0 pwl(0 0 950n 0 952n {vdd} 1.4u {vdd} 1.402u 0 1.8u 0 1.802u {vdd})
rt1 t1s t1 1k
vt0 t0s 0 dc 0 pwl(0 0 950n 0 952n {vdd} 1.4u {vdd} 1.402u 0 1.8u 0 1.802u {vdd})
rt0 t0s t0 1k

* wake, with a dc part for the sweep
vwkdc wka 0 0
vwktr wkb wka pwl(0 0 200n 0 202n {vdd})
rwk wkb wake 1k

xdut sw vcal sel t4 t3 t2 t1 t0 zout wake izc avdd 0 zc

* next stage
xlp zl zout avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xln zl zout 0 0 sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
set num_threads=1
let half = vdd/2

* dc threshold
alter vwkdc = vdd
dc vswdc -0.05 0.02 0.0002
meas dc swtrip find v(sw) when v(zout)=half rise=1
let zc_threshold_mv = -1000*swtrip
set swtrip_s = $&swtrip
echo "zc_threshold_mv = $&zc_threshold_mv"

* dc threshold through the calibration switch
alter vsel = vdd
dc vcal -0.05 0.02 0.0002
meas dc caltrip find v(vcal) when v(zout)=half rise=1
let zc_threshold_vcal_mv = -1000*caltrip
echo "zc_threshold_vcal_mv = $&zc_threshold_vcal_mv"

* fine trip points through vcal at codes 16 and 15
let lo = caltrip - 1m
let hi = caltrip + 1m
dc vcal $&lo $&hi 2u
meas dc trip16 find v(vcal) when v(zout)=half rise=1
set trip16_s = $&trip16
alter vt4 = 0
alter vt3 = vdd
alter vt2 = vdd
alter vt1 = vdd
alter vt0 = vdd
let lo = trip16 - 0.5m
let hi = trip16 + 3m
dc vcal $&lo $&hi 2u
meas dc trip15 find v(vcal) when v(zout)=half rise=1
let zc_decide_overdrive_mv = 500*(trip15 - $trip16_s)
echo "zc_decide_overdrive_mv = $&zc_decide_overdrive_mv"

* vcal halfway between the two trip points for the decision steps
let vcal_mid = (trip15 + $trip16_s)/2
alter vcal = $&vcal_mid
alter vt4 = vdd
alter vt3 = 0
alter vt2 = 0
alter vt1 = 0
alter vt0 = 0
alter vsel = 0

* transient: asleep, wake, recovery from 3.2 V, ramp
alter vwkdc = 0
tran 0.2n 2.2u
meas tran iasleep avg i(vavdd) from=100n to=195n
meas tran iawake avg i(vavdd) from=330n to=395n
let zc_asleep_ua = -1e6*iasleep
let zc_awake_ua = -1e6*iawake
echo "zc_asleep_ua = $&zc_asleep_ua"
echo "zc_awake_ua = $&zc_awake_ua"
meas tran twake when v(zout)=half rise=1 from=200n
let zc_wake_ns = 1e9*(twake-201n)
echo "zc_wake_ns = $&zc_wake_ns"
meas tran zhigh find v(zout) at=399n
meas tran tlow when v(zout)=0.1*vdd fall=1 from=400n
let zc_recovery_ns = 1e9*(tlow-400n)
echo "zc_zout_before_step_v = $&zhigh"
echo "zc_recovery_ns = $&zc_recovery_ns"
meas tran tcross when v(sw)=$swtrip_s rise=1 from=600n
meas tran trise when v(zout)=half rise=1 from=600n
let zc_delay_ns = 1e9*(trise-tcross)
echo "zc_delay_ns = $&zc_delay_ns"

* decision at half an LSB
* Switching the trim fingers kicks the folded cascode, so zout can cross more
* than once before it settles. We take its last crossing before the next step
* and check the level it ends at. The steps: sel from sw at 1.2 V onto vcal at
* code 15 (zout falls), code 15 to 16 (rises), code 16 to 15 (falls).
meas tran tsel when v(sel)=half rise=1 from=1u
meas tran tsel_out when v(zout)=half cross=last from=1u to=1.39u
meas tran tup when v(t4)=half rise=1 from=1.4u
meas tran tup_out when v(zout)=half cross=last from=1.4u to=1.79u
meas tran tdown when v(t4)=half fall=1 from=1.8u
meas tran tdown_out when v(zout)=half cross=last from=1.8u to=2.19u
meas tran zsel_end find v(zout) at=1.39u
meas tran zup_end find v(zout) at=1.79u
meas tran zdown_end find v(zout) at=2.19u
let zc_decide_sel_ns = 1e9*(tsel_out - tsel)
let zc_decide_rise_ns = 1e9*(tup_out - tup)
let zc_decide_fall_ns = 1e9*(tdown_out - tdown)
echo "zc_decide_sel_ns = $&zc_decide_sel_ns"
echo "zc_decide_rise_ns = $&zc_decide_rise_ns"
echo "zc_decide_fall_ns = $&zc_decide_fall_ns"
let decide = vector(3)
let decide[0] = zc_decide_sel_ns
let decide[1] = zc_decide_rise_ns
let decide[2] = zc_decide_fall_ns
let settled = (zsel_end lt half) * (zup_end gt half) * (zdown_end lt half)
if settled
  let zc_decide_ns = vecmax(decide)
  echo "zc_decide_ns = $&zc_decide_ns"
else
  echo "zout ended a decision step at the wrong level, so zc_decide_ns is left out"
end
rusage all
.endc
.end
