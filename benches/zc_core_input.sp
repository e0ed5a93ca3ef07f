zero comparator core, input settling after the switch node falls
.include ../cells/zc_core.spice
.options method=gear reltol=1e-4
.csparam vdd={vdd}

* supply and a 24 uA tail, mirrored as in zc
vavdd avdd 0 {vdd}
iref bref 0 1u
xmbref bref bref avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbtail tail bref avdd avdd sg13_hv_pmos w=48u l=2u ng=6 as=9.6p ad=7.2p ps=66.4u pd=49.8u

* fold nodes held where the folded cascode keeps them
vfa fa 0 0.3
vfb fb 0 0.3

* high level of the steering logic, one diode below avdd as in zc
iib ib 0 1u
xmib ib ib avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
ehigh high 0 ib 0 1
rhigh high highr 1k

* in operation at mid-code: sw switch on, half finger on the ground side
rselb highr selb 1k
vsela sela 0 0
vselx selxs 0 {vdd}
rselx selxs selx 1k
vhb hb 0 0
vt4 t4s 0 {vdd}
rt4 t4s t4 1k
vt4b t4b 0 0
vt3 t3 0 0
rt3b highr t3b 1k
vt2 t2 0 0
rt2b highr t2b 1k
vt1 t1 0 0
rt1b highr t1b 1k
vt0 t0 0 0
rt0b highr t0b 1k

* switch node from pvdd to just below ground, as after an NMOS turn-on
vsw sws 0 pwl(0 3.2 100n 3.2 102n -0.045)
rsw sws sw 1
vcal vcals 0 -0.015
rcal vcals vcal 1k

xdut sw vcal sela selb inp tail fa fb t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b selx hb 0 zc_core

.control
set num_threads=1
tran 0.05n 200n
meas tran inp_high find v(inp) at=99n
meas tran tsettle when v(inp)=-0.044 fall=1 from=100n
let zc_core_settle_ns = 1e9*(tsettle-101n)
echo "zc_core_inp_before_step_v = $&inp_high"
echo "zc_core_settle_ns = $&zc_core_settle_ns"
meas tran ifa avg i(vfa) from=180n to=200n
meas tran ifb avg i(vfb) from=180n to=200n
let zc_core_split = ifa/(ifa+ifb)
echo "zc_core_split = $&zc_core_split"
rusage all
.endc
.end
