* finger_merge: does a merged device (layout/extracted.py) simulate as the fingers that Magic
* extracted, in DC current and in mismatch? Plain ngspice deck, tt, by hand (not in CI):
*   cd build/finger_merge && ngspice -b ../../tb/layout/finger_merge.sp   (with the kit's OSDI in .spiceinit)
* One dac_array unit's sink (w=40u l=10u ng=4) and one steering device (w=2.88u l=0.13u ng=2), each in
* three forms:
*   M  merged as layout/extracted.py writes it: ng given, as/ad/ps/pd summed over the fingers
*   F  the fingers as Magic extracts them (X4, X327, X1414, X1608 and X1064, X1196 of the drawn
*      array: per-finger areas, a shared strip half to each finger)
*   S  the schematic's form (cells/dac_array.sp): ng given, as = 0, so the kit's ng rule computes them
* Nominal copies (mm_ok=0) give the DC current; two copies of each form draw mismatch under 20
* fixed seeds (setseed + reset), 40 draws a form. Sink: VB 0.265 V (8.6 uA, the high range), VDS 0.4 V;
* steering device: VGS 0.6 V, VDS 0.4 V.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.temp 27
.option method=gear reltol=1e-4
vb vb 0 0.265
vg vg 0 0.6
vd d 0 0.4

.subckt sink_m d g mm=1
x1 d g 0 0 sg13_lv_nmos w=40u l=10u ng=4 ad=7.6p pd=41.52u as=10.6p ps=62.12u pre_layout=0 mm_ok={mm}
.ends
.subckt sink_f d g mm=1
x1 d g 0 0 sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=10u pre_layout=0 mm_ok={mm}
x2 0 g d 0 sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=10u pre_layout=0 mm_ok={mm}
x3 d g 0 0 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=10u pre_layout=0 mm_ok={mm}
x4 0 g d 0 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=10u pre_layout=0 mm_ok={mm}
.ends
.subckt sink_s d g mm=1
x1 d g 0 0 sg13_lv_nmos w=40u l=10u ng=4 mm_ok={mm}
.ends
.subckt steer_m d g mm=1
x1 d g 0 0 sg13_lv_nmos ad=0.5472p pd=3.64u as=0.9792p ps=7.12u w=2.88u l=0.13u ng=2 pre_layout=0 mm_ok={mm}
.ends
.subckt steer_f d g mm=1
x1 d g 0 0 sg13_lv_nmos ad=0.2736p pd=1.82u as=0.4896p ps=3.56u w=1.44u l=0.13u pre_layout=0 mm_ok={mm}
x2 0 g d 0 sg13_lv_nmos ad=0.4896p pd=3.56u as=0.2736p ps=1.82u w=1.44u l=0.13u pre_layout=0 mm_ok={mm}
.ends
.subckt steer_s d g mm=1
x1 d g 0 0 sg13_lv_nmos w=2.88u l=0.13u ng=2 mm_ok={mm}
.ends

* nominal (mm=0) and two mismatch copies (mm=1) of each form, each on its own drain source
.param mm=1
xsm0 dsm0 vb sink_m mm=0
xsf0 dsf0 vb sink_f mm=0
xss0 dss0 vb sink_s mm=0
xtm0 dtm0 vg steer_m mm=0
xtf0 dtf0 vg steer_f mm=0
xts0 dts0 vg steer_s mm=0
vsm0 d dsm0 0
vsf0 d dsf0 0
vss0 d dss0 0
vtm0 d dtm0 0
vtf0 d dtf0 0
vts0 d dts0 0
xsm1 dsm1 vb sink_m
xsm2 dsm2 vb sink_m
xsf1 dsf1 vb sink_f
xsf2 dsf2 vb sink_f
xss1 dss1 vb sink_s
xss2 dss2 vb sink_s
xtm1 dtm1 vg steer_m
xtm2 dtm2 vg steer_m
xtf1 dtf1 vg steer_f
xtf2 dtf2 vg steer_f
xts1 dts1 vg steer_s
xts2 dts2 vg steer_s
vsm1 d dsm1 0
vsm2 d dsm2 0
vsf1 d dsf1 0
vsf2 d dsf2 0
vss1 d dss1 0
vss2 d dss2 0
vtm1 d dtm1 0
vtm2 d dtm2 0
vtf1 d dtf1 0
vtf2 d dtf2 0
vts1 d dts1 0
vts2 d dts2 0

.control
set num_threads=1
op
echo "nominal DC current (A): sink M F S, steering M F S"
print i(vsm0) i(vsf0) i(vss0) i(vtm0) i(vtf0) i(vts0)
* the draws go to the const plot, which every op's plot sees
setplot const
let n = 20
let sm = vector(2*n)
let sf = vector(2*n)
let ss = vector(2*n)
let tm = vector(2*n)
let tf = vector(2*n)
let ts = vector(2*n)
let k = 0
while k < n
  setseed $&k
  reset
  op
  let const.sm[2*const.k] = i(vsm1)
  let const.sm[2*const.k+1] = i(vsm2)
  let const.sf[2*const.k] = i(vsf1)
  let const.sf[2*const.k+1] = i(vsf2)
  let const.ss[2*const.k] = i(vss1)
  let const.ss[2*const.k+1] = i(vss2)
  let const.tm[2*const.k] = i(vtm1)
  let const.tm[2*const.k+1] = i(vtm2)
  let const.tf[2*const.k] = i(vtf1)
  let const.tf[2*const.k+1] = i(vtf2)
  let const.ts[2*const.k] = i(vts1)
  let const.ts[2*const.k+1] = i(vts2)
  let const.k = const.k + 1
end
setplot const
* mean and sample sigma (%, of the mean) of the 40 draws of each form
foreach f sm sf ss tm tf ts
  let m = mean($f)
  let s = 100 * sqrt(mean(($f - m)^2) * 2*n / (2*n - 1)) / m
  echo "$f  mean $&m A  sigma $&s %"
end
.endc
.end
