* A hand-written netlist in the form Magic extracts the zero comparator's
* core: devices numbered, one device a finger, the pair units not first.
.subckt zc_core sw vcal sela selb inp tail fa fb t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b selx hb vss
X0 d4 g4 tail tail sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.8u
X1 g4 t4 vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X2 fb inp tail tail sg13_hv_pmos ad=1.425p pd=7.88u as=2.55p ps=15.68u w=7.5u l=0.4u
X3 fa inp tail tail sg13_hv_pmos ad=1.425p pd=7.88u as=2.55p ps=15.68u w=7.5u l=0.4u
X4 fb vss tail tail sg13_hv_pmos ad=1.425p pd=7.88u as=2.55p ps=15.68u w=7.5u l=0.4u
C0 inp vss 4.2f
.ends
