* Error comparator: matched NMOS pair, folded cascode and CS stage
.subckt ec vout vref eout ib avdd vss

* reference and mirrors
xmref ib ib avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 1 uA diode, unit of every PMOS mirror
xmnfd nb ib avdd avdd sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; feeds the NMOS diode, 0.5 units
xmsrca fa ib avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; fold source, 2 units
xmsrcb fb ib avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; fold source, 2 units
xmcsp x ib avdd avdd sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; CS load, 0.5 units
xmnd nb nb vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; NMOS diode
xmtail tail nb vss vss sg13_hv_nmos w=6u l=4u ng=6 as=1.2p ad=0.9p ps=10.4u pd=7.8u  ; tail, 6 diode copies
xmcfn pcas nb vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; pulls the cascode bias current
xmcbd pcas pcas avdd avdd sg13_hv_pmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; weak diode, one step below the fold nodes

* input pair, 2 units on vref, 2 on vout
xmia1 fa vref tail vss sg13_hv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; vref-side unit
xmia2 fa vref tail vss sg13_hv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; vref-side unit
xmib1 fb vout tail vss sg13_hv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; vout-side unit
xmib2 fb vout tail vss sg13_hv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; vout-side unit

* folded cascode
xmca ya pcas fa avdd sg13_hv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; cascode
xmcb o1 pcas fb avdd sg13_hv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; cascode
xmla ya ya vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; load diode
xmlb o1 ya vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; load mirror
xmclp o1 o1 ya vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; clamps o1 one threshold above ya to cut the swing

* common-source stage
xmcs x o1 vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; trips near the load density

* output buffer
xmi1p x1 x avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; small first stage
xmi1n x1 x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small first stage
xmi2p x2 x1 avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; x2 taper
xmi2n x2 x1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; x2 taper
xmi3p eout x2 avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; drives the next stage and wire
xmi3n eout x2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; drives the next stage and wire

* wire loads
cw_tail tail vss 5f ; tail across the pair
cw_fa fa vss 5f ; fold node
cw_fb fb vss 5f ; fold node
cw_o1 o1 vss 3f ; local
cw_x x vss 2f ; local
cw_ib ib vss 5f ; bias line
cw_nb nb vss 5f ; bias line, 50 um of Metal2 to the tail and the cascode feed
cw_pcas pcas vss 3f ; cascode bias, 30 um of Metal1
cw_ya ya vss 2f ; load diode, 20 um of Metal1
cw_x1 x1 vss 2f ; buffer, 20 um of Metal1
cw_x2 x2 vss 3f ; buffer, 30 um of Metal1 to the 2x stage
.ends ec
