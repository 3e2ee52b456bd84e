* dill-phasor mismatch comparison deck: the DC measurement of tb/mismatch.sp on the draws of tb/mismatch_whole.sp
.include tb/pa_load.sp
.param range_hi=1
.param vq={range_hi > 0.5 ? 0.622 : 0.665}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* held 5 GHz clock, 50 ohm a side
vckp ckp_s 0 0.6
vckn ckn_s 0 0.9
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* RSTB high (divider released; with the clock held it stays still), RANGE, selects low
vrstb rstb_s 0 {vdd}
vrange range_s 0 {range_hi * vdd}
vlow low_s 0 0
xbrstb rstb rstb_s vddd 0 sg13g2_buf_1
xbrange range range_s vddd 0 sg13g2_buf_1
xbrot rot low_s vddd 0 sg13g2_buf_1
xbsgi sgi low_s vddd 0 sg13g2_buf_1
xbsgq sgq low_s vddd 0 sg13g2_buf_1

* SCLK 200 MHz: rises at 5 ns j, falls at 2.55 ns + 5 ns j; code j is presented on rising edge j
* (code 0 from the start) and captured on falling edge j.
vsclk sclk_s 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
xbsclk sclk sclk_s vddd 0 sg13g2_buf_4
* codes j = 0, 1: 128, 129
vd7 d7_s 0 {vdd}
vd6 d6_s 0 0
vd0 d0_s 0 pwl(0 0 5n 0 5.1n {vdd})
vd1 d1_s 0 0
vd2 d2_s 0 0
vd3 d3_s 0 0
vd4 d4_s 0 0
vd5 d5_s 0 0
xbd0 d0 d0_s vddd 0 sg13g2_buf_1
xbd1 d1 d1_s vddd 0 sg13g2_buf_1
xbd2 d2 d2_s vddd 0 sg13g2_buf_1
xbd3 d3 d3_s vddd 0 sg13g2_buf_1
xbd4 d4 d4_s vddd 0 sg13g2_buf_1
xbd5 d5 d5_s vddd 0 sg13g2_buf_1
xbd6 d6 d6_s vddd 0 sg13g2_buf_1
xbd7 d7 d7_s vddd 0 sg13g2_buf_1

xbias range vb vsw vbn vdd 0 bias
* A first guess for the unit-current reference (VB: 0.22 V low range, 0.3 V high, at tt): one
* mismatch sample (seed 30, low range) missed the operating point without it, and ngspice's transient
* fallback left VB at 0.6 V (13 mA of full scale); the post gives no figure on such a fallback.
.nodeset v(vb)=0.27 v(xbias.vbx)=0.27
xsff sclk d7 d6 d5 d4 d3 d2 d1 d0 rot sgi sgq ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 rotl rotlb sgil sgilb sgql sgqlb vsw vdd 0 sample_ff
xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen
* dac_array's gates and IC/IS from bench sources, as in tb/mismatch.sp; sample_ff and the quad stay
* in their places, unconnected to it, so that every instance draws its mismatch in the same order
xdac vb gs7 gs6 gs5 gs4 gs3 gs2 gs1 gs0 gsb7 gsb6 gsb5 gsb4 gsb3 gsb2 gsb1 gsb0 icd isd 0 dac_array
vic icd 0 {vq}
vis isd 0 {vq}
vqc icq 0 {vq}
vqs isq 0 {vq}
vg7 gs7 0 0
vg6 gs6 0 0
vg5 gs5 0 0
vg4 gs4 0 0
vg3 gs3 0 0
vg2 gs2 0 0
vg1 gs1 0 0
vg0 gs0 0 0
vgb7 gsb7 0 0.72
vgb6 gsb6 0 0.72
vgb5 gsb5 0 0.72
vgb4 gsb4 0 0.72
vgb3 gsb3 0 0.72
vgb2 gsb2 0 0.72
vgb1 gsb1 0 0.72
vgb0 gsb0 0 0.72
xquad icq isq loip loin loqp loqn xp xn vdd 0 quad
* the quad's outputs see the limiter's input pair in the top; here the PA-driver pair stands in
xpa xp xn vdd 0 pa_load

.control
* results go to mismatch.dat as they come (a vector made by let belongs to one operating point's plot)
op
let vsw_v = v(vsw)
set vsw_v = "$&vsw_v"
foreach k 7 6 5 4 3 2 1 0
  alter vgb$k dc = $vsw_v
end
op
let ifs0 = -i(vis) - i(vic)
echo "# VSW $vsw_v V; I(all) at code 0 $&ifs0 A; then per k: k, I(bit k) and I(all) at code 2^k (A)" > mismatch.dat
foreach k 0
  alter vg$k dc = $vsw_v
  alter vgb$k dc = 0
  op
  let ibit = -i(vic)
  let iall = -i(vic) - i(vis)
  echo "$k $&ibit $&iall" >> mismatch.dat
  alter vg$k dc = 0
  alter vgb$k dc = $vsw_v
end
.endc
