peak comparator block bench
.include ../cells/bias.spice
.include ../cells/pc.spice
.options method=gear reltol=1e-4
.csparam vdd={vdd}

* supplies and bias
vavdd avdd 0 {vdd}
vpvdd pvdd 0 {vdd}
vbavdd bavdd 0 {vdd}
iibias bavdd ibias 1u
xbias ibias iec ipc izc itp itn bavdd 0 bias

* switch node referred to pvdd, with a dc part for the sweep
vdrdc swa pvdd 0
vdrtr swb swa pwl(0 0 5n -2.1 400n -2.1 402n -0.04)
rsw swb sw 1

* wake, with a dc part for the sweep
vwkdc wka 0 0
vwktr wkb wka pwl(0 0 200n 0 202n {vdd})
rwk wkb wake 1k

xdut pvdd sw pout wake ipc avdd 0 pc

* next stage
xlp pl pout avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xln pl pout 0 0 sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
set num_threads=1
let half = vdd/2

* dc threshold, pvdd - sw rising
alter vwkdc = vdd
dc vdrdc 0 -0.15 -0.0002
let drop = v(pvdd) - v(sw)
meas dc droptrip find drop when v(pout)=half rise=1
let pc_threshold_mv = 1000*droptrip
set thr_s = $&droptrip
echo "pc_threshold_mv = $&pc_threshold_mv"

* transient: asleep, wake at 2.1 V, recovery to 40 mV, overdrive step
alter vwkdc = 0
let under = 0.02 - $thr_s
let over = -0.02 - $thr_s
alter @vdrtr[pwl] = [ 0 0 5n -2.1 400n -2.1 402n -0.04 600n -0.04 601n $&under 700n $&under 701n $&over 800n $&over ]
* A 0.5 ns step moves every time here by under 0.1 ns against 0.2 ns and
* halves the run, which every mismatch sample repeats.
tran 0.5n 800n
meas tran iasleep avg i(vavdd) from=100n to=195n
meas tran iawake avg i(vavdd) from=330n to=395n
let pc_asleep_ua = -1e6*iasleep
let pc_awake_ua = -1e6*iawake
echo "pc_asleep_ua = $&pc_asleep_ua"
echo "pc_awake_ua = $&pc_awake_ua"
meas tran twake when v(pout)=half rise=1 from=200n
let pc_wake_ns = 1e9*(twake-201n)
echo "pc_wake_ns = $&pc_wake_ns"
meas tran phigh find v(pout) at=399n
meas tran tlow when v(pout)=0.1*vdd fall=1 from=400n
let pc_recovery_ns = 1e9*(tlow-400n)
echo "pc_pout_before_step_v = $&phigh"
echo "pc_recovery_ns = $&pc_recovery_ns"
meas tran tstep when v(sw)=v(pvdd)-$thr_s fall=1 from=690n
meas tran trise when v(pout)=half rise=1 from=690n
let pc_delay_ns = 1e9*(trise-tstep)
echo "pc_delay_ns = $&pc_delay_ns"
rusage all
.endc
.end
