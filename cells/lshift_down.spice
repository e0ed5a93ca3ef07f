* avdd to vddl level shifter

.subckt lshift_down in out vddl avdd vss

* inverter on avdd
xhin inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ light load on the comparator output
xhip inb in avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u       $ about equal edges with xhin

* inverter on vddl
* The avdd-level gate keeps xlop off with margin, so no static current flows.
xlon out inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u       $ full avdd gate drive
xlop out inb vddl vddl sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u      $ hv PMOS has only 1.08 V of gate drive at ss, -20 C

* wire loads
cw_inb inb vss 3f  $ 30 um of Metal1 across the spacing between the avdd and vddl n-wells

.ends lshift_down
