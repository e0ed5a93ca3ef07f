* driver: non-overlap logic and tapered chains into the power gates
.subckt driver pon non pg ng pvdd vss

* ng low sense
* strong NMOS, weak PMOS: the output rises only once ng is near vss, below the NMOS threshold
xsng_n ngs ng vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsng_p ngs ng pvdd pvdd sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* ng low delay
* minimum inverter into 0.2 pF, about 2.5 ns a stage at typical
xdn1_n ngd1 ngs vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdn1_p ngd1 ngs pvdd pvdd sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* NMOS and PMOS capacitors keep the load near constant over the swing
xdn1_cn vss ngd1 vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xdn1_cp pvdd ngd1 pvdd pvdd sg13_hv_pmos w=5u l=5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* second stage
xdn2_n ngl ngd1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdn2_p ngl ngd1 pvdd pvdd sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* load capacitors
xdn2_cn vss ngl vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xdn2_cp pvdd ngl pvdd pvdd sg13_hv_pmos w=5u l=5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u

* pg high sense
* strong PMOS, weak NMOS: pgs falls only once pg is near pvdd, above the PMOS threshold
xspg_n pgs pg vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xspg_p pgs pg pvdd pvdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* pg high delay
* minimum inverter into 0.24 pF, a little slower than the ng side
xdp1_n pgd1 pgs vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdp1_p pgd1 pgs pvdd pvdd sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* load capacitors
xdp1_cn vss pgd1 vss vss sg13_hv_nmos w=5u l=6u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xdp1_cp pvdd pgd1 pvdd pvdd sg13_hv_pmos w=5u l=6u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* second stage
xdp2_n pgd2 pgd1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdp2_p pgd2 pgd1 pvdd pvdd sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* load capacitors
xdp2_cn vss pgd2 vss vss sg13_hv_nmos w=5u l=6u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xdp2_cp pvdd pgd2 pvdd pvdd sg13_hv_pmos w=5u l=6u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* restores the sense polarity
xspg2_n pgh pgd2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xspg2_p pgh pgd2 pvdd pvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* high side gate: pg low only for pon and ng low
xpa_n1 pa pon pa_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* two-high stack, 2x
xpa_n2 pa_x ngl vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpa_p1 pa pon pvdd pvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpa_p2 pa ngl pvdd pvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* high side chain, x4 a stage into 21 pF
xp1_n p1 pa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp1_p p1 pa pvdd pvdd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xp2_n p2 p1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp2_p p2 p1 pvdd pvdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xp3_n p3 p2 vss vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xp3_p p3 p2 pvdd pvdd sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* final stage: under 3 ns edges on the high side gate
xp4_n pg p3 vss vss sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xp4_p pg p3 pvdd pvdd sg13_hv_pmos w=160u l=0.4u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* low side gate: ng high only for non and pg high
xna_n1 na non na_x vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* two-high stack, 2x
xna_n2 na_x pgh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xna_p1 na non pvdd pvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xna_p2 na pgh pvdd pvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* low side chain, x4 a stage into 12 pF
xn1_n n1 na vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xn1_p n1 na pvdd pvdd sg13_hv_pmos w=6u l=0.4u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xn2_n n2 n1 vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xn2_p n2 n1 pvdd pvdd sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* final stage: under 3 ns edges on the low side gate
xn3_n ng n2 vss vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xn3_p ng n2 pvdd pvdd sg13_hv_pmos w=96u l=0.4u ng=10 as=21.12p ad=18.24p ps=119.6u pd=99.8u

* wire loads
* sense taps run back from the gate buses
cw_ngl ngl vss 10f
cw_ngs ngs vss 10f
cw_pgh pgh vss 2f
cw_pgs pgs vss 2f
* chain nets
cw_pa pa vss 2f
cw_p1 p1 vss 2f
cw_p2 p2 vss 5f
cw_p3 p3 vss 10f
cw_na na vss 2f
cw_n1 n1 vss 2f
cw_n2 n2 vss 10f
* delay nets, 20 um of Metal1 beside their load capacitors
cw_ngd1 ngd1 vss 2f
cw_pgd1 pgd1 vss 2f
cw_pgd2 pgd2 vss 2f
* stack nodes
cw_pa_x pa_x vss 1f
cw_na_x na_x vss 1f

.ends driver
