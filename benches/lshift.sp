Level shifters: delay on both edges, leak, and output with vddl down

.param vdd=3.3 vddl=1.2
.include ../cells/lshift_up.spice
.include ../cells/lshift_down.spice
.options method=gear reltol=1e-4
.csparam half_h={vdd/2}
.csparam half_l={vddl/2}

* supplies
* vddl collapses at 4 us with the up shifter's input high, as when the logic
* loses its supply during a run, and the input follows it down.
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vvddl vddl_s 0 pwl(0 {vddl} 4u {vddl} 4.5u 0)
rvddl vddl_s vddl 1

* up shifter, driven like a logic output
vin_up in_up_s 0 pwl(0 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 3u 0 3.001u {vddl} 4u {vddl} 4.5u 0)
rin_up in_up_s in_up 1.5k
xup in_up out_up vddl avdd 0 lshift_up
cload_up out_up 0 20f

* up shifter powered up with vddl absent, avdd ramping in 2 us
vavdd_cold avdd_cold_s 0 pwl(0 0 0.5u 0 2.5u {vdd})
ravdd_cold avdd_cold_s avdd_cold 1
vvddl_off vddl_off 0 0
rin_cold vddl_off in_cold 1.5k
xcold in_cold out_cold vddl_off avdd_cold 0 lshift_up
cload_cold out_cold 0 20f

* down shifter, driven like a comparator output
vin_dn in_dn_s 0 pwl(0 0 1.2u 0 1.201u {vdd} 2.2u {vdd} 2.201u 0)
rin_dn in_dn_s in_dn 1.5k
xdn in_dn out_dn vddl avdd 0 lshift_down
cload_dn out_dn 0 5f

.control
set num_threads=1
save v(in_up) v(out_up) v(in_dn) v(out_dn) v(out_cold) i(vavdd)
tran 0.1n 8u
meas tran up_rise trig v(in_up) val=half_l rise=1 targ v(out_up) val=half_h rise=1
meas tran up_fall trig v(in_up) val=half_l fall=1 targ v(out_up) val=half_h fall=1
meas tran dn_rise trig v(in_dn) val=half_h rise=1 targ v(out_dn) val=half_l rise=1
meas tran dn_fall trig v(in_dn) val=half_h fall=1 targ v(out_dn) val=half_l fall=1
meas tran idd_low avg i(vavdd) from=2.5u to=2.9u
meas tran idd_high avg i(vavdd) from=3.5u to=3.9u
meas tran up_off when v(out_up)=half_h fall=2
meas tran up_end find v(out_up) at=8u
meas tran dn_end find v(out_dn) at=8u
meas tran cold_peak max v(out_cold) from=0 to=8u
let up_rise_ns = up_rise * 1e9
let up_fall_ns = up_fall * 1e9
let dn_rise_ns = dn_rise * 1e9
let dn_fall_ns = dn_fall * 1e9
let up_leak_na = (idd_low - idd_high) * 1e9
let up_off_us = (up_off - 4u) * 1e6
let up_vddl0_v = up_end
let dn_vddl0_v = dn_end
let up_powerup_peak_v = cold_peak
print up_rise_ns up_fall_ns dn_rise_ns dn_fall_ns up_leak_na up_off_us up_vddl0_v dn_vddl0_v up_powerup_peak_v
rusage all
.endc
.end
