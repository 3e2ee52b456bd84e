* sff_kick_tb: the steering-gate rail VSW and an on gate line after a falling SCLK edge that keeps the code (T4)
*
* bias + sample_ff driving a stand-in of dac_array's steering gates. The sample-clock kick (review T4)
* was VSW stepping about +12 mV at ss_hot 1.3-1.6 ns after a same-word edge, as the pulsed rail
* returned its charge, and every on steering gate with it: 0.5-0.7 deg at the output. The settle bench
* reads the phase (row edge_kick); this bench reads the rail itself in a twentieth of the time, the
* guard of sample_ff's change-only pulse (row sff_kick).
* SCLK and the mapper's 11 lines reach sample_ff through the kit's sg13g2_buf_1 from 50 ohm sources
* with 100 ps edges; the data change 0.3 ns after SCLK rises. SCLK falls at 3.5 ns and every 5 ns
* after. Words: 170 (10101010) captured at 3.5 ns, kept at 8.5 ns (same-word edge), 85 (01010101,
* every bit changes) at 13.5 ns, kept at 18.5 ns (same-word edge). ROT, SGI and SGQ stay 0.
* DAC stand-in: per bit one sink of the units' total size (w=40u l=10u ng=4, m=2^k) on bias's VB and
* its steering pair (w=2.88u l=0.13u ng=2, m=2^k), gates on DS[k] and DSB[k], with dac_array's wire
* estimate (cells/dac_array.py) on each line; IC and IS held by bench sources at the quad's mean
* common-source voltage (function bench, tt, high range: 0.568 V). lo_gen's select switch gates as
* loads: ROTL and ROTLB two 48 um gates each, the SG lines one 16 um gate each.
* Prints, for each same-word edge e (1: 8.5 ns, 2: 18.5 ns): vsw_kick_mv_e{e}, the largest excursion of
* V(VSW) in the 2.5 ns after the edge from its value 0.1 ns before it, and line_kick_mv_e{e}, that of
* the on line (DS7 for 170, DSB7 for 85); then sff_kick_mv, the largest of the four.
* The second edge comes 5 ns after the step 170 -> 85, whose own recovery of VSW is not over then:
* without the change-only pulse's fault its excursion reads 0.47-2.1 mV over the corners (by hand,
* phasor.kit, cells of 8683eed), the first edge's 0.02-0.99 mV; the tail of the step is in the
* figure, so the row's 3 mV bounds the kick with that tail, not the kick alone.

.param range_hi=1
.param vq=0.568

vddb vddb 0 {vdd}
vdds vdds 0 {vdd}
vddi vddi 0 {vdd}

* ---- inputs through kit buffers ----
vsclk sclk_s 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rsclk sclk_s sclk_r 50
xbsclk sclk sclk_r vddi 0 sg13g2_buf_1
vrange range_s 0 {vdd*range_hi}
xbrange range range_s vddi 0 sg13g2_buf_1
* bits 7, 5, 3, 1 high for 170, low for 85; bits 6, 4, 2, 0 the other way
vodd odd_s 0 pwl(0 {vdd} 11.3n {vdd} 11.4n 0)
veven even_s 0 pwl(0 0 11.3n 0 11.4n {vdd})
vlow low_s 0 0
rodd odd_s odd_r 50
reven even_s even_r 50
rlow low_s low_r 50
xbd7 d7 odd_r vddi 0 sg13g2_buf_1
xbd6 d6 even_r vddi 0 sg13g2_buf_1
xbd5 d5 odd_r vddi 0 sg13g2_buf_1
xbd4 d4 even_r vddi 0 sg13g2_buf_1
xbd3 d3 odd_r vddi 0 sg13g2_buf_1
xbd2 d2 even_r vddi 0 sg13g2_buf_1
xbd1 d1 odd_r vddi 0 sg13g2_buf_1
xbd0 d0 even_r vddi 0 sg13g2_buf_1
xbrot rot low_r vddi 0 sg13g2_buf_1
xbsgi sgi low_r vddi 0 sg13g2_buf_1
xbsgq sgq low_r vddi 0 sg13g2_buf_1

* ---- the blocks ----
xbias range vb vsw vbn vddb 0 bias
.nodeset v(vb)=0.27 v(xbias.vbx)=0.27
xsff sclk d7 d6 d5 d4 d3 d2 d1 d0 rot sgi sgq ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 rotl rotlb sgil sgilb sgql sgqlb vsw vdds 0 sample_ff

* ---- DAC stand-in: bit k = 2^k units as one device each, dac_array's line wire ----
vic ic 0 {vq}
vis is 0 {vq}
.subckt kick_bit VB G GB IC IS VSS nu=1 cw=1f
xs x VB VSS VSS sg13_lv_nmos w=40u l=10u ng=4 m={nu}
xc IC G x VSS sg13_lv_nmos w=2.88u l=0.13u ng=2 m={nu}
xd IS GB x VSS sg13_lv_nmos w=2.88u l=0.13u ng=2 m={nu}
xwg G VSS cparasitic c={cw}
xwgb GB VSS cparasitic c={cw}
.ends kick_bit
* wire per line as cells/dac_array.sp's generated xw_ds lines (fF)
xk7 vb ds7 dsb7 ic is 0 kick_bit nu=128 cw=168f
xk6 vb ds6 dsb6 ic is 0 kick_bit nu=64 cw=107f
xk5 vb ds5 dsb5 ic is 0 kick_bit nu=32 cw=71f
xk4 vb ds4 dsb4 ic is 0 kick_bit nu=16 cw=40f
xk3 vb ds3 dsb3 ic is 0 kick_bit nu=8 cw=44f
xk2 vb ds2 dsb2 ic is 0 kick_bit nu=4 cw=42f
xk1 vb ds1 dsb1 ic is 0 kick_bit nu=2 cw=38f
xk0 vb ds0 dsb0 ic is 0 kick_bit nu=1 cw=30f
xwic ic 0 cparasitic c=183f
xwis is 0 cparasitic c=183f
xwvb vb 0 cparasitic c=284f

* ---- lo_gen's select switch gates and the top's 30 fF of select wire ----
xlr1 0 rotl 0 0 sg13_lv_nmos w=48u l=0.13u ng=8 m=2
xlr2 0 rotlb 0 0 sg13_lv_nmos w=48u l=0.13u ng=8 m=2
xli1 0 sgil 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
xli2 0 sgilb 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
xlq1 0 sgql 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
xlq2 0 sgqlb 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
xwr1 rotl 0 cparasitic c=30f
xwr2 rotlb 0 cparasitic c=30f
xwi1 sgil 0 cparasitic c=30f
xwi2 sgilb 0 cparasitic c=30f
xwq1 sgql 0 cparasitic c=30f
xwq2 sgqlb 0 cparasitic c=30f

.control
tran 2p 21.4n 0 8p
let kmax = 0
foreach e 1 2
  if $e = 1
    let te = 8.5n
    let vline = v(ds7)
  else
    let te = 18.5n
    let vline = v(dsb7)
  end
  let t0 = te - 0.1n
  let t1 = te + 2.5n
  meas tran vsw0 find v(vsw) at=$&t0
  meas tran vswhi max v(vsw) from=$&te to=$&t1
  meas tran vswlo min v(vsw) from=$&te to=$&t1
  meas tran vl0 find vline at=$&t0
  meas tran vlhi max vline from=$&te to=$&t1
  meas tran vllo min vline from=$&te to=$&t1
  let kv = 1e3*max(vswhi - vsw0, vsw0 - vswlo)
  let kl = 1e3*max(vlhi - vl0, vl0 - vllo)
  echo "vsw_kick_mv_e$e = $&kv"
  echo "line_kick_mv_e$e = $&kl"
  echo "vsw_level_v_e$e = $&vsw0"
  echo "line_level_v_e$e = $&vl0"
  let kmax = max(kmax, max(kv, kl))
end
echo "sff_kick_mv = $&kmax"
.endc
