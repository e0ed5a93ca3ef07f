power block: on-resistance, damping switch, gate charge, switch-node capacitance and ring-down
.include "cells/power.spice"
.options method=gear reltol=1e-4
.param rgate=10

* four copies of the stage, one for each measurement

* high side on, 50 mA out of sw
vpvdd1 pvdd1 0 {vdd}
vpg1 pg1s 0 0
rpg1 pg1s pg1 {rgate}
vng1 ng1s 0 0
rng1 ng1s ng1 {rgate}
vdamp1 damp1 0 0
vout1 vout1 0 1.2
iload1 sw1 0 50m
xhigh pg1 ng1 damp1 sw1 vout1 pvdd1 0 power

* low side on, 50 mA into sw
vpvdd2 pvdd2 0 {vdd}
vpg2 pg2s 0 {vdd}
rpg2 pg2s pg2 {rgate}
vng2 ng2s 0 {vdd}
rng2 ng2s ng2 {rgate}
vdamp2 damp2 0 0
vout2 vout2 0 1.2
iload2 0 sw2 50m
xlow pg2 ng2 damp2 sw2 vout2 pvdd2 0 power

* damping switch on, 100 uA around vout
vpvdd3 pvdd3 0 {vdd}
vpg3 pg3s 0 {vdd}
rpg3 pg3s pg3 {rgate}
vng3 ng3s 0 0
rng3 ng3s ng3 {rgate}
vdamp3 damp3s 0 {vdd}
rdamp3 damp3s damp3 1k
vout3 vout3 0 1.2
iload3 sw3 0 pwl(0 -100u 50n -100u 51n 100u)
xdamp pg3 ng3 damp3 sw3 vout3 pvdd3 0 power

* gates switched through 10 ohm with 2 ns edges, switches off, sw held
* 100 ns: sw stepped 1.0 to 1.4 V for its capacitance
vpvdd4 pvdd4 0 {vdd}
vpg4 pg4s 0 pwl(0 {vdd} 10n {vdd} 12n 0 40n 0 42n {vdd})
rpg4 pg4s pg4 {rgate}
vng4 ng4s 0 pwl(0 0 50n 0 52n {vdd} 80n {vdd} 82n 0)
rng4 ng4s ng4 {rgate}
vdamp4 damp4 0 0
vout4 vout4 0 1.2
vsw4 sw4 0 pwl(0 {vdd} 45n {vdd} 47n 0 100n 0 100.1n 1.0 110n 1.0 120n 1.4)
xgate pg4 ng4 damp4 sw4 vout4 pvdd4 0 power

* end of a discharge into the sleep zone: 20 ns charge, NMOS until near zero current, then
* both off, with the damping switch on (copy 5) and off (copy 6)
vpvdd5 pvdd5 0 {vdd}
vpg5 pg5s 0 pwl(0 {vdd} 20n {vdd} 22n 0 42n 0 44n {vdd})
rpg5 pg5s pg5 {rgate}
vng5 ng5s 0 pwl(0 0 50n 0 52n {vdd} 84n {vdd} 86n 0)
rng5 ng5s ng5 {rgate}
vdamp5 damp5s 0 pwl(0 0 88n 0 90n {vdd})
rdamp5 damp5s damp5 1k
xring pg5 ng5 damp5 sw5 vout5 pvdd5 0 power
lout5 sw5 lx5 1u
rlout5 lx5 vout5 0.1
vout5 vout5 0 1.2
vpvdd6 pvdd6 0 {vdd}
xringfree pg5 ng5 0 sw6 vout6 pvdd6 0 power
lout6 sw6 lx6 1u
rlout6 lx6 vout6 0.1
vout6 vout6 0 1.2

.control
set num_threads=1
save v(pvdd1) v(sw1) v(sw2) v(sw3) i(vpg4) i(vng4) i(vsw4) v(sw5) v(sw6)
tran 0.05n 1500n
meas tran vsw_p avg v(sw1) from=100n to=120n
meas tran vsw_n avg v(sw2) from=100n to=120n
meas tran vdamp_lo find v(sw3) at=45n
meas tran vdamp_hi find v(sw3) at=100n
meas tran qg_p integ i(vpg4) from=10n to=40n
meas tran qg_n integ i(vng4) from=50n to=80n
meas tran isw avg i(vsw4) from=112n to=119n
let rp_ohm = (v(pvdd1)[0] - vsw_p)/50m
let rn_ohm = vsw_n/50m
let rdamp_ohm = (vdamp_lo - vdamp_hi)/200u
let qg_p_nc = qg_p*1e9
let qg_n_nc = -qg_n*1e9
let cg_p_pf = qg_p/v(pvdd1)[0]*1e12
let cg_n_pf = -qg_n/v(pvdd1)[0]*1e12
let csw_pf = -isw/(0.4/10n)*1e12
let z0_ohm = sqrt(1u/(csw_pf*1e-12))

* sw settled within 50 mV of vout, from the NMOS turn-off at 85 ns
meas tran t_ring_hi when v(sw5)=1.25 cross=last
meas tran t_ring_lo when v(sw5)=1.15 cross=last
let ring_damped_ns = (max(t_ring_hi, t_ring_lo) - 85n)*1e9
meas tran t_free_hi when v(sw6)=1.25 cross=last
meas tran t_free_lo when v(sw6)=1.15 cross=last
let ring_undamped_ns = (max(t_free_hi, t_free_lo) - 85n)*1e9
print rp_ohm rn_ohm rdamp_ohm qg_p_nc qg_n_nc cg_p_pf cg_n_pf csw_pf z0_ohm ring_damped_ns ring_undamped_ns
rusage all
.endc
.end
