* Zero comparator: 3:2 PMOS pair near ground, steered trim, folded cascode and CS stage
.subckt zc sw vcal sel t4 t3 t2 t1 t0 zout wake ib avdd vss

* wake and select logic
xmwbp wb wake avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; small logic inverter
xmwbn wb wake vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter
xmselbp selb sel ib avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; high level from ib, one diode below avdd, so the switch oxide stays within rating at sw = -0.7 V
xmselbn selb sel vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter
xmselxp selx sel avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; small logic inverter
xmselxn selx sel vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter
xmselap sela selx avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; small logic inverter
xmselan sela selx vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter

* reference and gated mirrors
xmref ib ib avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 1 uA diode, unit of every PMOS mirror
xmtail ntail ib avdd avdd sg13_hv_pmos w=48u l=2u ng=6 as=9.6p ad=7.2p ps=66.4u pd=49.8u  ; tail, 24 units
xmtailw tail wb ntail avdd sg13_hv_pmos w=20u l=0.4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u  ; wake switch, drain side to keep ib quiet
xmnfd nnfd ib avdd avdd sg13_hv_pmos w=40u l=2u ng=4 as=9p ad=6p ps=61.8u pd=41.2u  ; feeds the NMOS diode, 20 units for a quick wake
xmnfdw nb wb nnfd avdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; wake switch
xmcfd ncfd ib avdd avdd sg13_hv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u  ; feeds the cascode bias, 5 units
xmcfdw ncas wb ncfd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; wake switch
xmnd nb nb vss vss sg13_hv_nmos w=24u l=2u ng=4 as=5.4p ad=3.6p ps=37.8u pd=25.2u  ; NMOS diode, 4 units, wide for headroom
xmcb ncas ncas vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; weak diode sets the fold nodes near 0.3 V

* trim level inverters
xmt4p t4b t4 ib avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; high level from ib, as for selb
xmt4n t4b t4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter
xmt3p t3b t3 ib avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; high level from ib, as for selb
xmt3n t3b t3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter
xmt2p t2b t2 ib avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; high level from ib, as for selb
xmt2n t2b t2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter
xmt1p t1b t1 ib avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; high level from ib, as for selb
xmt1n t1b t1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter
xmt0p t0b t0 ib avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; high level from ib, as for selb
xmt0n t0b t0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter
* half finger select level
xmhp hb selx ib avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; high level from ib, as for selb
xmhn hb selx vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic inverter

* matched core: input switches, 3:2 pair, trim fingers and their switches
xcore sw vcal sela selb inp tail fa fb t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b selx hb vss zc_core

* folded cascode
xmska fa nb vss vss sg13_hv_nmos w=60u l=2u ng=10 as=10.8p ad=9p ps=75.6u pd=63u  ; fold sink, 2.5 diodes, low gm for a small offset share
xmskb fb nb vss vss sg13_hv_nmos w=60u l=2u ng=10 as=10.8p ad=9p ps=75.6u pd=63u  ; fold sink, 2.5 diodes, low gm for a small offset share
xmca ya ncas fa vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=3p ps=41.2u pd=20.6u  ; cascode, short for speed
xmcb2 o1 ncas fb vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=3p ps=41.2u pd=20.6u  ; cascode, short for speed
xmla ya ya avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; load diode, long for a small offset share
xmlb o1 ya avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; load mirror, long for a small offset share

* common-source stage
xmcs1 x o1 avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; copy of the load, two at twice its current trip at ya
xmcs2 x o1 avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; copy of the load, two at twice its current trip at ya
xmcsn x nb vss vss sg13_hv_nmos w=84u l=2u ng=14 as=14.4p ad=12.6p ps=100.8u pd=88.2u  ; sink, 3.5 diodes, centres the mid-code threshold near 15 mV
xmgain o1 avdd ya vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; triode resistor near 80 kohm, limits the first-stage gain for speed
xmclp o1 o1 ya ya sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; clamps o1 one threshold below ya to cut the swing
xmso o1 wake avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; asleep: holds the CS stage off
xmsx x wake avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; asleep: output low

* output buffer
xmi1p x1 x avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; small first stage
xmi1n x1 x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small first stage
xmi2p x2 x1 avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; x2 taper
xmi2n x2 x1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; x2 taper
xmi3p zout x2 avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; drives the next stage and wire
xmi3n zout x2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; drives the next stage and wire

* wire loads outside the drawn core (inp, tail, fa and fb come from its extraction)
cw_o1 o1 vss 3f ; local
cw_x x vss 2f ; local
cw_ib ib vss 10f ; bias line
cw_nb nb vss 5f ; bias line
cw_ncas ncas vss 3f ; cascode bias, 30 um of Metal1
cw_ya ya vss 2f ; load diode, 20 um of Metal1
cw_wb wb vss 5f ; wake line, 50 um of Metal1 to three switch gates
cw_ntail ntail vss 1f ; between the tail and its wake switch
cw_nnfd nnfd vss 1f ; between a feed and its wake switch
cw_ncfd ncfd vss 1f ; between a feed and its wake switch
cw_x1 x1 vss 2f ; buffer, 20 um of Metal1
cw_x2 x2 vss 3f ; buffer, 30 um of Metal1 to the 2x stage
* select and trim levels into the core, 30 to 50 um of Metal2
cw_sela sela vss 3f
cw_selb selb vss 3f
cw_selx selx vss 5f
cw_hb hb vss 3f
cw_t4b t4b vss 3f
cw_t3b t3b vss 3f
cw_t2b t2b vss 3f
cw_t1b t1b vss 3f
cw_t0b t0b vss 3f
.ends zc
