zero comparator threshold at every trim code
.include ../cells/bias.spice
.include ../cells/zc_core.spice
.include ../cells/zc.spice
.options method=gear reltol=1e-4 klu
.csparam vdd={vdd}

vavdd avdd 0 {vdd}
iibias avdd ibias 1u
xbias ibias iec ipc izc itp itn avdd 0 bias

vsw sws 0 0
rsw sws sw 1
vcal vcal 0 -0.015
vsel sel 0 0
vwake wake 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut sw vcal sel t4 t3 t2 t1 t0 zout wake izc avdd 0 zc

xlp zl zout avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xln zl zout 0 0 sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
set num_threads=1
let half = vdd/2
let thr = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vt4 = b4*vdd
  alter vt3 = b3*vdd
  alter vt2 = b2*vdd
  alter vt1 = b1*vdd
  alter vt0 = b0*vdd
  dc vsw -0.1 0.05 0.0001
  meas dc swtrip find v(sw) when v(zout)=half rise=1
  let thr[code] = -1000*swtrip
  let tv = thr[code]
  echo "code $&code threshold_mv $&tv"
  destroy all
  let swtrip = 1
  let code = code + 1
end
let step = vector(31)
let k = 0
while k < 31
  let step[k] = thr[k+1] - thr[k]
  let k = k + 1
end
let zc_lsb_min_mv = vecmin(step)
let zc_lsb_max_mv = vecmax(step)
let zc_code0_mv = thr[0]
let zc_code16_mv = thr[16]
let zc_code31_mv = thr[31]
let zc_monotonic = 1
if zc_lsb_min_mv <= 0
  let zc_monotonic = 0
end
echo "zc_lsb_min_mv = $&zc_lsb_min_mv"
echo "zc_lsb_max_mv = $&zc_lsb_max_mv"
echo "zc_code0_mv = $&zc_code0_mv"
echo "zc_code16_mv = $&zc_code16_mv"
echo "zc_code31_mv = $&zc_code31_mv"
echo "zc_monotonic = $&zc_monotonic"
rusage all
.endc
.end
