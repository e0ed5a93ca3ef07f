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
vswdc swa 0 0
vswtr swb swa pwl(0 0 5n 3.2 400n 3.2 402n -0.045 600n -0.045 850n 0.030)
rsw swb sw 1

* calibration level and select
vcal vcals 0 -0.015
rcal vcals vcal 1k
vsel sels 0 0
rsel sels sel 1k

* trim at mid-code
vt4 t4s 0 {vdd}
rt4 t4s t4 1k
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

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
alter vsel = 0

* transient: asleep, wake, recovery from 3.2 V, ramp
alter vwkdc = 0
tran 0.2n 900n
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
rusage all
.endc
.end
