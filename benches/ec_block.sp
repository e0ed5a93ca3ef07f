error comparator block bench
.include ../cells/bias.spice
.include ../cells/ec.spice
.options method=gear reltol=1e-4
.csparam vdd={vdd}

* supplies and bias
vavdd avdd 0 {vdd}
vbavdd bavdd 0 {vdd}
iibias bavdd ibias 1u
xbias ibias iec ipc izc itp itn bavdd 0 bias

* reference and output sense
vref vrefs 0 1.2
rref vrefs vref 1k
voutdc vouta vrefs 0
vouttr voutb vouta pwl(0 0.01 1u 0.01)
rout voutb vout 1k

xdut vout vref eout iec avdd 0 ec

* next stage
xlp el eout avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xln el eout 0 0 sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
set num_threads=1
let half = vdd/2

* dc offset, vout falling through vref
alter @vouttr[pwl] = [ 0 0 1u 0 ]
dc voutdc 0.02 -0.02 -0.00005
let diff = v(vout) - v(vref)
meas dc trip find diff when v(eout)=half rise=1
let ec_offset_mv = 1000*trip
set trip_s = $&trip
echo "ec_offset_mv = $&ec_offset_mv"

* transient: settle 10 mV above, step to 1 mV below the trip point
let above = $trip_s + 0.01
let below = $trip_s - 0.001
alter @vouttr[pwl] = [ 0 $&above 2u $&above 2.002u $&below 4u $&below ]
* A 2 ns step moves the delay by under 0.5 ns against 1 ns and halves the
* run, which every mismatch sample repeats.
tran 2n 4u
meas tran iec avg i(vavdd) from=1u to=2u
let ec_current_ua = -1e6*iec
echo "ec_current_ua = $&ec_current_ua"
meas tran trise when v(eout)=half rise=1 from=1.9u
let ec_delay_ns = 1e9*(trise-2.001u)
echo "ec_delay_ns = $&ec_delay_ns"
rusage all
.endc
.end
