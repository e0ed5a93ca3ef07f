* Zero comparator matched core: the 3:2 pair, the steered trim fingers and the input switches
.subckt zc_core sw vcal sela selb inp tail fa fb t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b selx hb vss

* input switches
xmssw sw selb inp vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=3p ps=41.2u pd=20.6u  ; low resistance into the pair gates
xmscal vcal sela inp vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=3p ps=41.2u pd=20.6u  ; same as the sw switch

* base pair, 2 units on the input, 3 on ground
xmia1 fa inp tail tail sg13_hv_pmos w=60u l=0.4u ng=8 as=11.25p ad=9p ps=78u pd=62.4u  ; input-side unit
xmia2 fa inp tail tail sg13_hv_pmos w=60u l=0.4u ng=8 as=11.25p ad=9p ps=78u pd=62.4u  ; input-side unit
xmib1 fb vss tail tail sg13_hv_pmos w=60u l=0.4u ng=8 as=11.25p ad=9p ps=78u pd=62.4u  ; ground-side unit
xmib2 fb vss tail tail sg13_hv_pmos w=60u l=0.4u ng=8 as=11.25p ad=9p ps=78u pd=62.4u  ; ground-side unit
xmib3 fb vss tail tail sg13_hv_pmos w=60u l=0.4u ng=8 as=11.25p ad=9p ps=78u pd=62.4u  ; ground-side unit

* steered trim fingers
* finger 4
xmf4_0 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_1 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_2 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_3 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_4 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_5 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_6 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_7 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_8 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_9 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_10 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_11 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_12 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_13 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_14 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf4_15 d4 g4 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmg4a g4 t4b inp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to input, light load
xmg4b g4 t4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to ground
xmd4a d4 t4b fa vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; drain to input side
xmd4b d4 t4 fb vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; drain to ground side
* finger 3
xmf3_0 d3 g3 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf3_1 d3 g3 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf3_2 d3 g3 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf3_3 d3 g3 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf3_4 d3 g3 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf3_5 d3 g3 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf3_6 d3 g3 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf3_7 d3 g3 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmg3a g3 t3b inp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to input, light load
xmg3b g3 t3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to ground
xmd3a d3 t3b fa vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; drain to input side
xmd3b d3 t3 fb vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; drain to ground side
* finger 2
xmf2_0 d2 g2 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf2_1 d2 g2 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf2_2 d2 g2 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf2_3 d2 g2 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmg2a g2 t2b inp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to input, light load
xmg2b g2 t2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to ground
xmd2a d2 t2b fa vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; drain to input side
xmd2b d2 t2 fb vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; drain to ground side
* finger 1
xmf1_0 d1 g1 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmf1_1 d1 g1 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmg1a g1 t1b inp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to input, light load
xmg1b g1 t1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to ground
xmd1a d1 t1b fa vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; drain to input side
xmd1b d1 t1 fb vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; drain to ground side
* finger 0
xmf0_0 d0 g0 tail tail sg13_hv_pmos w=8u l=0.8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; trim unit, long for a monotonic carry
xmg0a g0 t0b inp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to input, light load
xmg0b g0 t0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to ground
xmd0a d0 t0b fa vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; drain to input side
xmd0b d0 t0 fb vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; drain to ground side
* half finger, steered by sel
* It sits on the input side while the search looks at vcal and on the ground
* side in operation. The search ends up to one LSB below vcal, so this centres
* the trimmed threshold on it.
xmfh dh gh tail tail sg13_hv_pmos w=4u l=0.8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; half a unit, width halved and length kept so its threshold and drift follow the units
xmgha gh hb inp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to input while calibrating
xmghb gh selx vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; gate to ground in operation
xmdha dh hb fa vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; drain to input side while calibrating, half of finger 0's
xmdhb dh selx fb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; drain to ground side in operation, half of finger 0's
.ends zc_core
