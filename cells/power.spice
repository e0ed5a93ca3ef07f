* power: push-pull switches and sleep-zone damping switch
.subckt power pg ng damp sw vout pvdd vss

* high side
* 1200 fingers of 10u: about 0.4 ohm at 3.3 V drive, balanced against its 21 pF of gate
xhigh sw pg pvdd pvdd sg13_hv_pmos w=12000u l=0.4u ng=1200
+ as=2283p ad=2280p ps=12477u pd=12456u

* low side
* 576 fingers of 10u: about 0.25 ohm, the level the zero comparator threshold is set for
xlow sw ng vss vss sg13_hv_nmos w=5760u l=0.45u ng=576
+ as=1097p ad=1094p ps=6000u pd=5979u

* damping switch
* transmission gate, about 230 ohm at 3.3 V: half of sqrt(1 uH / 5.9 pF) = 410 ohm damps the
* sw ring critically. sw sits near vout whenever it is on, so both halves conduct.
xdamp_n sw damp vout vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* 2x the NMOS for a flat resistance over the ring
xdamp_p sw dampb vout pvdd sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* damp inverter
xdinv_n dampb damp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 2x the NMOS
xdinv_p dampb damp pvdd pvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wire loads
* gate buses across the array
cw_pg pg vss 200f
cw_ng ng vss 100f
* switch node bus
cw_sw sw vss 300f
* local net
cw_dampb dampb vss 5f

.ends power
