* Peak comparator: 10:2 NMOS pair near pvdd, folded cascode and CS stage
.subckt pc pvdd sw pout wake ib avdd vss

* wake
xmwbp wb wake avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; small logic inverter
xmwbn wb wake vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter

* reference and mirrors
xmref ib ib avdd avdd sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; 1 uA diode, unit of every PMOS mirror
xmnfd nnb ib avdd avdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u  ; feeds the NMOS diode, 20 units
xmnfdw nb wb nnb avdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; wake switch, drain side to keep ib quiet
xmsrca nfa ib avdd avdd sg13_hv_pmos w=50u l=1u ng=5 as=9p ad=9p ps=61.8u pd=61.8u  ; fold source, 50 units
xmsrcaw fa wb nfa avdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; wake switch, drain side to keep ib quiet
xmsrcb nfb ib avdd avdd sg13_hv_pmos w=50u l=1u ng=5 as=9p ad=9p ps=61.8u pd=61.8u  ; fold source, 50 units
xmsrcbw fb wb nfb avdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; wake switch, drain side to keep ib quiet
xmcsp nx ib avdd avdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u  ; CS load, 20 units
xmcspw x wb nx avdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; wake switch, drain side to keep ib quiet
xmnd nb nb vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; NMOS diode
xmtail tail nb vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; tail, a copy of the diode
xmcfn pcas nb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; pulls the cascode bias current
xmcbd pcas pcas avdd avdd sg13_hv_pmos w=5u l=4u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; weak diode, one step below the fold nodes

* input pair, 2 units on pvdd, 10 on sw
xmia1 fa pvdd tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; pvdd-side unit
xmia2 fa pvdd tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; pvdd-side unit
xmib1 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit
xmib2 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit
xmib3 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit
xmib4 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit
xmib5 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit
xmib6 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit
xmib7 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit
xmib8 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit
xmib9 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit
xmib10 fb sw tail vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; sw-side unit

* folded cascode
xmca ya pcas fa avdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; cascode
xmcb o1 pcas fb avdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; cascode
xmla ya ya vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; load diode
xmlb o1 ya vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; load mirror
xmgain o1 avdd ya vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; triode resistor, limits the first-stage gain for speed
xmclp o1 o1 ya vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; clamps o1 one threshold above ya to cut the swing

* common-source stage
xmcs x o1 vss vss sg13_hv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u  ; trips near the load density
xmso o1 wb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; asleep: holds the CS stage off
xmsx x wake avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; asleep: output low

* output buffer
xmi1p x1 x avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; small first stage
xmi1n x1 x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small first stage
xmi2p x2 x1 avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; x2 taper
xmi2n x2 x1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; x2 taper
xmi3p pout x2 avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; drives the next stage and wire
xmi3n pout x2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; drives the next stage and wire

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
cw_wb wb vss 5f ; wake line, 50 um of Metal1 to five switch gates
cw_nnb nnb vss 1f ; between a source and its wake switch
cw_nfa nfa vss 1f ; between a source and its wake switch
cw_nfb nfb vss 1f ; between a source and its wake switch
cw_nx nx vss 1f ; between a source and its wake switch
cw_x1 x1 vss 2f ; buffer, 20 um of Metal1
cw_x2 x2 vss 3f ; buffer, 30 um of Metal1 to the 2x stage
.ends pc
