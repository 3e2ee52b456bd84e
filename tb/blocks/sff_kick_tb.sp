* sff_kick_tb: the steering-gate rail VSW and an on gate line after a falling SCLK edge that keeps the code (T4)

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

* ---- DAC stand-in: bit k = 2^k units as one device each ----
vic ic 0 {vq}
vis is 0 {vq}
.subckt kick_bit VB G GB IC IS VSS nu=1 cw=1f cwb=1f
xs x VB VSS VSS sg13_lv_nmos w=40u l=10u ng=4 m={nu}
xc IC G x VSS sg13_lv_nmos w=2.88u l=0.13u ng=2 m={nu}
xd IS GB x VSS sg13_lv_nmos w=2.88u l=0.13u ng=2 m={nu}
xwg G VSS cparasitic c={cw}
xwgb GB VSS cparasitic c={cwb}
.ends kick_bit
* line wire: the drawn array's extraction (fF)
xk7 vb ds7 dsb7 ic is 0 kick_bit nu=128 cw=316f cwb=333f
xk6 vb ds6 dsb6 ic is 0 kick_bit nu=64 cw=198f cwb=205f
xk5 vb ds5 dsb5 ic is 0 kick_bit nu=32 cw=125f cwb=129f
xk4 vb ds4 dsb4 ic is 0 kick_bit nu=16 cw=70f cwb=72f
xk3 vb ds3 dsb3 ic is 0 kick_bit nu=8 cw=108f cwb=140f
xk2 vb ds2 dsb2 ic is 0 kick_bit nu=4 cw=140f cwb=138f
xk1 vb ds1 dsb1 ic is 0 kick_bit nu=2 cw=139f cwb=136f
xk0 vb ds0 dsb0 ic is 0 kick_bit nu=1 cw=137f cwb=96f
xwic ic 0 cparasitic c=338f
xwis is 0 cparasitic c=334f
* VB wire: the extraction's 14.9 pF
xwvb vb 0 cparasitic c=14.9p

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
