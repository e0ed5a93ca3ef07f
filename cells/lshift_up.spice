* vddl to avdd level shifter, out held low while in or vddl is down

.subckt lshift_up in out vddl avdd vss

* input inverter on vddl
xinn inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ drives one pull-down gate only
xinp inb in vddl vddl sg13_hv_pmos w=3u l=0.4u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u       $ hv PMOS has only 1.08 V of gate drive at ss, -20 C

* pull-downs
xdna a in vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u          $ must beat the latch PMOS with 1.08 V of gate drive at ss, -20 C
xdnb b inb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u         $ same as xdna so both edges match

* cross-coupled load
xupa a b avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u        $ long and weak so the pull-downs win by far
xupb b a avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u        $ same as xupa
xhold b a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u           $ once a passes Vth, flips the latch to out low

* default low
* With in low, even with vddl down and inb dead, this chain pulls a up and so
* out down. It only has to beat leakage. The diode leaves xleak little gate
* drive while in is high, which keeps that leak to tens of nA.
xdrop n1 n1 avdd avdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u     $ narrowest, longest: a weak default
xleak a in n1 avdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u        $ same as xdrop

* output inverter
xoutn out a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u        $ drives trim fingers, input switches or ctrl
xoutp out a avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u       $ about equal edges with xoutn

* wire loads
cw_inb inb vss 1f  $ short local net
cw_a a vss 2f      $ latch node, four gates
cw_b b vss 2f      $ latch node
cw_n1 n1 vss 1f    $ inside the default chain

.ends lshift_up
