* Ticos converter bench body

.include ../cells/ticos.spice

* supplies through their source impedance, ramped from 0 V
vpvdd_src pvdd_src 0 pwl(0 0 {tramp} {vdd})
rpvdd pvdd_src pvdd_pin 0.05
cpvdd pvdd_pin pvdd_dec 1u
resr_pvdd pvdd_dec 0 10m
vpvdd_meas pvdd_pin pvdd 0

vavdd_src avdd_src 0 pwl(0 0 {tramp} {vdd})
ravdd avdd_src avdd_pin 10
cavdd avdd_pin 0 10n
vavdd_meas avdd_pin avdd 0

vvddl_src vddl_src 0 pwl(0 0 {tramp} {vddl})
rvddl vddl_src vddl_pin 10
cvddl vddl_pin 0 10n
vvddl_meas vddl_pin vddl 0

* reference, bias, calibration level
vref_src vref_src 0 pwl(0 0 {tramp} 1.2)
rref vref_src vref 1k
ibias_src ibias_supply ibias pwl(0 0 {tramp} 1u)
vibias_supply ibias_supply 0 pwl(0 0 {tramp} {vdd})
cibias ibias 0 1p
vcal_src vcal_src 0 -15m
rcal vcal_src vcal 1k

* clock and reset at vddl level
* The clock stops after 14 cycles, 4 us after the calibration ends, because the
* logic does nothing more with it and every edge costs time points.
vclk_src clk_src 0 pulse(0 {vddl} {trelease-0.5u} 2n 2n 498n 1u 14)
rclk clk_src clk 100
vrst_src rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vddl})
rrst rst_src rst_n 100

* filter and load
vil sw sw_l 0
lout sw_l lmid 1u
rl lmid vout 0.1
cout vcap 0 10u
resr vout vcap 10m
vload_meas vout vout_load 0
* The load is switched on once the calibration has ended (run rises near
* 11.5 us at every corner, because the logic counts clock cycles). The steady
* figures are taken after the first sleep zone, so they do not depend on the
* start, and an output that has not sagged through the calibration recovers in
* fewer back-to-back pulses.
iload vout_load 0 pwl(0 {iload_cal} {tload} {iload_cal} {tload+100n} {iload})

xdut pvdd avdd 0 vddl sw vout vref ibias vcal clk rst_n done cal_fault trim4 trim3 trim2
+ trim1 trim0 ticos
cdone done 0 5f
cfault cal_fault 0 5f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f

* Step guard, part of the bench and not of the circuit. The kit's compiled
* transistors have no limiting of their own, so a time step that carries a
* comparator trip and the control logic behind it in one go can drive the
* Newton iterates hundreds of volts outside the rails, and ngspice retries each
* shorter step from that failed iterate, so the run stops (doc/failures.rst).
* The stops of this kind that were traced came where an on-time unit's ramp
* crosses vref. While a charge or discharge phase is on (pon or non high) and
* the ramp of its on-time unit is above about 0.83 V, about the last 25 ns
* before that trip, a behavioural source drives a 100 MHz sine onto a 1 pF
* capacitor of its own, whose truncation error holds each step under about
* 0.6 ns through the trip. It reads pon, non and the ramps through
* voltage-controlled sources, which load no node of the circuit. A guard over
* the whole of each phase cost about 5% more time points at the slow corner
* than this one, with the same figures (doc/failures.rst). With the options
* below, only runs below 3 V have stopped this way, so only they carry the
* guard.
.param fguard=100meg guard_on={vdd < 3 ? 1 : 0}
* pon and non swing to avdd; each is weighted by its ramp, 0 below 0.8 V and 1
* above 0.9 V, so the guard starts once the product passes 0.8 V.
bguard_act guard_act 0 v = max(v(xdut.pon) * min(1, max(0, 10 * (v(xdut.xtonp.ramp_end) - 0.8))),
+ v(xdut.non) * min(1, max(0, 10 * (v(xdut.xtonn.ramp_end) - 0.8))))
bguard guard 0 v = {guard_on} * min(1, max(0, v(guard_act) - 0.8)) * sin({6.283185307*fguard} * time)
cguard guard 0 1p

* The operating point of the whole converter does not converge, so the run
* starts from initial conditions that every source and capacitor satisfy: the
* supplies, reference and bias ramp up from 0 V, and only the filter is charged.
* Reset is released once the supplies have settled.
.param tramp=1u trelease=2u tload=12u
* sw_l is left off the .ic: only vil and lout touch it, so it has no diagonal
* element, and KLU reports an .ic there as "out of memory". vil holds it at sw.
.ic v(vcap)={vstart} v(vout)={vstart} v(sw)={vstart} v(lmid)={vstart}

* A time point whose Newton iteration fails is never recovered here, because the
* kit's transistors restart from the failed iterate, and the run then stops with
* "timestep too small" at a comparator trip. These tolerances keep every edge
* converging at 3.3 V. Below 3 V, runs on slow transistors still stopped with
* them until the step guard above was added (doc/failures.rst). Looser
* tolerances stop runs at 3.3 V even with the guard. The largest step is 10 ns
* because 20 ns stopped more runs. ngspice replaces trtol by xtrtol where XSPICE
* devices are present, so both are set.
.options method=gear reltol=1e-4 trtol=3 xtrtol=3 abstol=1e-10 vntol=1e-5 klu
.tran 0.1n {tstop} 0 10n uic

* Each record ends about one cycle after the third whole cycle that follows
* the first sleep zone (converter_figures.py needs three). Runs below 3 V take
* tstop_low, because a pulse there carries about half the charge, so the first
* sleep zone comes later and the cycles are shorter.
.csparam vdd_run={vdd}
.csparam tstop_high={tstop}
.csparam tstop_low={tstop_low}
.control
set num_threads=1
save v(vout) v(vcap) v(pvdd) v(avdd) v(vddl) v(sw) v(done) v(cal_fault)
save vpvdd_meas#branch vavdd_meas#branch vvddl_meas#branch vload_meas#branch vil#branch
save v(xdut.run_h) v(xdut.eout) v(xdut.startp) v(xdut.ng)
if vdd_run < 3
  tran 0.1n $&tstop_low 0 10n uic
else
  tran 0.1n $&tstop_high 0 10n uic
end

* vectors for converter_figures.py
let vpvdd = v(pvdd)
let ipvdd = i(vpvdd_meas)
let vavdd = v(avdd)
let iavdd = i(vavdd_meas)
let vvddl = v(vddl)
let ivddl = i(vvddl_meas)
let iload = i(vload_meas)
let il = i(vil)
let run = v(xdut.run_h)
let eout = v(xdut.eout)
let startp = v(xdut.startp)
let ng = v(xdut.ng)
let fault = v(cal_fault)
write converter.raw vout vcap iload il vpvdd ipvdd vavdd iavdd vvddl ivddl run eout startp ng fault
echo "view: schematic netlists, the zero comparator core extracted where signoff lists its layout"
rusage all
.endc
