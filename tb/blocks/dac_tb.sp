* dac_tb: bias + sample_ff + dac_array, inputs through kit buffers, IC/IS into a quad stand-in

.include cells/bias.sp
.include cells/dac_array.sp
.include cells/sample_ff.sp

* supplies, one per block so that each block's current is read apart
vddb vddb 0 {vdd}
vdds vdds 0 {vdd}
vddi vddi 0 {vdd}
vddq vddq 0 {vdd}

* ---- inputs through kit buffers (the mapper's output cells) ----
vsclk sclk_s 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rsclk sclk_s sclk_r 50
xbsclk sclk sclk_r vddi 0 sg13g2_buf_1
vrange range_s 0 {vdd*range_hi}
xbrange range range_s vddi 0 sg13g2_buf_1
vd7 d7_s 0 pwl(0 0 11.3n 0 11.4n {vdd} 56.3n {vdd} 56.4n 0 61.3n 0 61.4n {vdd})
vd6 d6_s 0 pwl(0 0 11.3n 0 11.4n {vdd} 16.3n {vdd} 16.4n 0 51.3n 0 51.4n {vdd} 61.3n {vdd} 61.4n
+ 0 66.3n 0 66.4n {vdd})
vd5 d5_s 0 pwl(0 0 11.3n 0 11.4n {vdd} 16.3n {vdd} 16.4n 0 46.3n 0 46.4n {vdd} 51.3n {vdd} 51.4n
+ 0 56.3n 0 56.4n {vdd} 61.3n {vdd} 61.4n 0 66.3n 0 66.4n {vdd})
vd4 d4_s 0 pwl(0 0 11.3n 0 11.4n {vdd} 16.3n {vdd} 16.4n 0 41.3n 0 41.4n {vdd} 46.3n {vdd} 46.4n
+ 0 56.3n 0 56.4n {vdd} 61.3n {vdd} 61.4n 0 66.3n 0 66.4n {vdd})
vd3 d3_s 0 pwl(0 0 11.3n 0 11.4n {vdd} 16.3n {vdd} 16.4n 0 36.3n 0 36.4n {vdd} 41.3n {vdd} 41.4n
+ 0 56.3n 0 56.4n {vdd} 61.3n {vdd} 61.4n 0 66.3n 0 66.4n {vdd})
vd2 d2_s 0 pwl(0 0 11.3n 0 11.4n {vdd} 16.3n {vdd} 16.4n 0 31.3n 0 31.4n {vdd} 36.3n {vdd} 36.4n
+ 0 56.3n 0 56.4n {vdd} 61.3n {vdd} 61.4n 0 66.3n 0 66.4n {vdd})
vd1 d1_s 0 pwl(0 0 11.3n 0 11.4n {vdd} 16.3n {vdd} 16.4n 0 26.3n 0 26.4n {vdd} 31.3n {vdd} 31.4n
+ 0 56.3n 0 56.4n {vdd} 61.3n {vdd} 61.4n 0 66.3n 0 66.4n {vdd})
vd0 d0_s 0 pwl(0 0 11.3n 0 11.4n {vdd} 16.3n {vdd} 16.4n 0 21.3n 0 21.4n {vdd} 26.3n {vdd} 26.4n
+ 0 56.3n 0 56.4n {vdd} 61.3n {vdd} 61.4n 0 66.3n 0 66.4n {vdd})
vrot rot_s 0 pwl(0 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0 16.3n 0 16.4n {vdd} 21.3n {vdd} 21.4n
+ 0 26.3n 0 26.4n {vdd} 31.3n {vdd} 31.4n 0 36.3n 0 36.4n {vdd} 41.3n {vdd} 41.4n 0 46.3n 0
+ 46.4n {vdd} 51.3n {vdd} 51.4n 0 56.3n 0 56.4n {vdd} 61.3n {vdd} 61.4n 0 66.3n 0 66.4n {vdd})
vsgi sgi_s 0 pwl(0 0 11.3n 0 11.4n {vdd} 21.3n {vdd} 21.4n 0 31.3n 0 31.4n {vdd} 41.3n {vdd}
+ 41.4n 0 51.3n 0 51.4n {vdd} 61.3n {vdd} 61.4n 0)
vsgq sgq_s 0 pwl(0 0 21.3n 0 21.4n {vdd} 41.3n {vdd} 41.4n 0 61.3n 0 61.4n {vdd})
rd7 d7_s d7_r 50
xbd7 d7 d7_r vddi 0 sg13g2_buf_1
rd6 d6_s d6_r 50
xbd6 d6 d6_r vddi 0 sg13g2_buf_1
rd5 d5_s d5_r 50
xbd5 d5 d5_r vddi 0 sg13g2_buf_1
rd4 d4_s d4_r 50
xbd4 d4 d4_r vddi 0 sg13g2_buf_1
rd3 d3_s d3_r 50
xbd3 d3 d3_r vddi 0 sg13g2_buf_1
rd2 d2_s d2_r 50
xbd2 d2 d2_r vddi 0 sg13g2_buf_1
rd1 d1_s d1_r 50
xbd1 d1 d1_r vddi 0 sg13g2_buf_1
rd0 d0_s d0_r 50
xbd0 d0 d0_r vddi 0 sg13g2_buf_1
rrot rot_s rot_r 50
xbrot rot rot_r vddi 0 sg13g2_buf_1
rsgi sgi_s sgi_r 50
xbsgi sgi sgi_r vddi 0 sg13g2_buf_1
rsgq sgq_s sgq_r 50
xbsgq sgq sgq_r vddi 0 sg13g2_buf_1

* ---- the blocks ----
xbias range vb vsw vbn vddb 0 bias
xsff sclk d7 d6 d5 d4 d3 d2 d1 d0 rot sgi sgq ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 rotl rotlb sgil sgilb sgql sgqlb vsw vdds 0 sample_ff
xdac vb ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 ic is 0 dac_array

* ---- loads: quad stand-in at the LO crossing, 0 V ammeters at IC and IS ----
vmic icq ic 0
vmis isq is 0
vlo lo 0 {vdd-0.15}
xq1 qd1 lo icq 0 sg13_lv_nmos w=80u l=0.13u ng=16
xq2 qd2 lo icq 0 sg13_lv_nmos w=80u l=0.13u ng=16
xq3 qd3 lo isq 0 sg13_lv_nmos w=80u l=0.13u ng=16
xq4 qd4 lo isq 0 sg13_lv_nmos w=80u l=0.13u ng=16
* 125 ohm: 260 ohm/sq x 4.54/10 + two heads of 3.5 ohm
xrl1 vddq qd1 0 rppd w=10u l=4.54u
xrl2 vddq qd2 0 rppd w=10u l=4.54u
xrl3 vddq qd3 0 rppd w=10u l=4.54u
xrl4 vddq qd4 0 rppd w=10u l=4.54u
* lo_gen's select inputs: a CMOS inverter and wire each
xln1 ln1 rotl 0 0 sg13_lv_nmos w=1u l=0.13u
xlp1 ln1 rotl vddq vddq sg13_lv_pmos w=2u l=0.13u
xln2 ln2 rotlb 0 0 sg13_lv_nmos w=1u l=0.13u
xlp2 ln2 rotlb vddq vddq sg13_lv_pmos w=2u l=0.13u
xln3 ln3 sgil 0 0 sg13_lv_nmos w=1u l=0.13u
xlp3 ln3 sgil vddq vddq sg13_lv_pmos w=2u l=0.13u
xln4 ln4 sgilb 0 0 sg13_lv_nmos w=1u l=0.13u
xlp4 ln4 sgilb vddq vddq sg13_lv_pmos w=2u l=0.13u
xln5 ln5 sgql 0 0 sg13_lv_nmos w=1u l=0.13u
xlp5 ln5 sgql vddq vddq sg13_lv_pmos w=2u l=0.13u
xln6 ln6 sgqlb 0 0 sg13_lv_nmos w=1u l=0.13u
xlp6 ln6 sgqlb vddq vddq sg13_lv_pmos w=2u l=0.13u
xwl1 rotl 0 cparasitic c=10f
xwl2 rotlb 0 cparasitic c=10f
xwl3 sgil 0 cparasitic c=10f
xwl4 sgilb 0 cparasitic c=10f
xwl5 sgql 0 cparasitic c=10f
xwl6 sgqlb 0 cparasitic c=10f

.options method=gear reltol=1e-4
.save v(vddb) i(vmic) i(vmis) i(vddb) i(vdds) v(vb) v(vsw) v(vbn) v(ic) v(is) v(sclk) v(ds7) v(dsb7)
+ v(ds0) v(dsb0) v(sgil) v(rotl) v(xdac.xu_r00c00.x)
.control
tran 10p 73.5n 0 50p
let half = v(vddb)[0]/2
* ---- currents at the end of each cycle; full scale from code 0 (I(IS), settled since the start) ----
meas tran ic_code0 avg i(vmic) from=13.1n to=13.4n
meas tran is_code0 avg i(vmis) from=13.1n to=13.4n
meas tran ic_code255 avg i(vmic) from=18.1n to=18.4n
meas tran ic_128a avg i(vmic) from=23.1n to=23.4n
meas tran ic_129 avg i(vmic) from=28.1n to=28.4n
meas tran ic_130 avg i(vmic) from=33.1n to=33.4n
meas tran ic_132 avg i(vmic) from=38.1n to=38.4n
meas tran ic_136 avg i(vmic) from=43.1n to=43.4n
meas tran ic_144 avg i(vmic) from=48.1n to=48.4n
meas tran ic_160 avg i(vmic) from=53.1n to=53.4n
meas tran ic_192 avg i(vmic) from=58.1n to=58.4n
meas tran ic_code127 avg i(vmic) from=63.1n to=63.4n
meas tran ic_code128 avg i(vmic) from=68.1n to=68.4n
meas tran ic_255b avg i(vmic) from=73.1n to=73.4n
meas tran is_128a avg i(vmis) from=23.1n to=23.4n
meas tran is_129 avg i(vmis) from=28.1n to=28.4n
meas tran is_130 avg i(vmis) from=33.1n to=33.4n
meas tran is_132 avg i(vmis) from=38.1n to=38.4n
meas tran is_136 avg i(vmis) from=43.1n to=43.4n
meas tran is_144 avg i(vmis) from=48.1n to=48.4n
meas tran is_160 avg i(vmis) from=53.1n to=53.4n
meas tran is_192 avg i(vmis) from=58.1n to=58.4n
meas tran is_127 avg i(vmis) from=63.1n to=63.4n
meas tran is_255b avg i(vmis) from=73.1n to=73.4n
let fs_total = is_code0 + ic_code0
let lsb = fs_total/255
let a128 = ic_128a/(ic_128a + is_128a)
let w0 = 255*(ic_129/(ic_129 + is_129) - a128)
let w1 = 255*(ic_130/(ic_130 + is_130) - a128)
let w2 = 255*(ic_132/(ic_132 + is_132) - a128)
let w3 = 255*(ic_136/(ic_136 + is_136) - a128)
let w4 = 255*(ic_144/(ic_144 + is_144) - a128)
let w5 = 255*(ic_160/(ic_160 + is_160) - a128)
let w6 = 255*(ic_192/(ic_192 + is_192) - a128)
let w7 = 255*(ic_255b/(ic_255b + is_255b) - ic_code127/(ic_code127 + is_127))
* absolute I(IC) steps in LSB (these also carry the common drift)
let d0 = (ic_129 - ic_128a)/lsb
let d7 = (ic_255b - ic_code127)/lsb
let tot_128 = ic_128a + is_128a
let tot_192 = ic_192 + is_192
print fs_total ic_code255 ic_255b ic_code0 lsb w0 w1 w2 w3 w4 w5 w6 w7 d0 d7 tot_128 tot_192 ic_code127 ic_code128
* ---- bias levels ----
meas tran vb_avg avg v(vb) from=8.5n to=68.5n
meas tran vbn_avg avg v(vbn) from=8.5n to=68.5n
meas tran vsw_avg avg v(vsw) from=8.5n to=68.5n
meas tran vsw_min min v(vsw) from=8.5n to=68.5n
meas tran vsw_max max v(vsw) from=8.5n to=68.5n
* ---- headroom at code 255: V(IC) min against VDSAT(sink) + VDSAT(steer) + 0.05 V ----
meas tran vic_min min v(ic) from=14.5n to=18.4n
meas tran vx_255 avg v(xdac.xu_r00c00.x) from=18.1n to=18.4n
* ---- settling of I(IC) from SCLK falling at the sample_ff pin, to +-0.5 LSB ----
meas tran tclk_a when v(sclk)=half fall=3
meas tran tclk_b when v(sclk)=half fall=13
let band = lsb/2
let err_a = abs(i(vmic) - ic_code255) - band
let err_b = abs(i(vmic) - ic_code128) - band
meas tran tin_a when err_a=0 fall=last from=13n to=18.4n
meas tran tin_b when err_b=0 fall=last from=63n to=68.4n
* the carrier weight a = I(IC)/(I(IC) + I(IS)) at 127 -> 128, to +-0.5/255 (what the phase follows)
let ratio = i(vmic)/(i(vmic) + i(vmis))
meas tran r_128 avg ratio from=68.1n to=68.4n
let err_r = abs(ratio - r_128) - 0.5/255
meas tran tin_r when err_r=0 fall=last from=63n to=68.4n
let settle_r_ns = (tin_r - tclk_b)*1e9
let settle_a_ns = (tin_a - tclk_a)*1e9
let settle_b_ns = (tin_b - tclk_b)*1e9
* ---- outputs move together: DS7 up, DSB7 down, SGIL up at the 0 -> 255 step ----
let vsw_half = vsw_avg/2
meas tran t_ds7 when v(ds7)=vsw_half rise=1 from=13n to=18n
meas tran t_dsb7 when v(dsb7)=vsw_half fall=1 from=13n to=18n
meas tran t_sgil when v(sgil)=half rise=1 from=13n to=18n
meas tran vcross7 find v(ds7) when v(dsb7)=v(ds7) cross=1 from=13n to=18n
let d_ds7_ps = (t_ds7 - tclk_a)*1e12
let d_dsb7_ps = (t_dsb7 - tclk_a)*1e12
let d_sgil_ps = (t_sgil - tclk_a)*1e12
* ---- supply currents, average over cycles 2..13 ----
meas tran i_bias avg i(vddb) from=13.5n to=68.5n
meas tran i_sff avg i(vdds) from=13.5n to=68.5n
let i_bias_ua = -i_bias*1e6
let i_sff_ua = -i_sff*1e6
let i_dac_ma = fs_total*1e3
let vdsat_sink = @n.xdac.xu_r00c00.xs.nsg13_lv_nmos[vdss]
let vdsat_steer = @n.xdac.xu_r00c00.xd.nsg13_lv_nmos[vdss]
let headroom_line = vdsat_sink + vdsat_steer + 0.05
let headroom_margin = vic_min - headroom_line
print vb_avg vbn_avg vsw_avg vsw_min vsw_max vic_min vx_255 vdsat_sink vdsat_steer headroom_line headroom_margin
print settle_a_ns settle_b_ns settle_r_ns d_ds7_ps d_dsb7_ps d_sgil_ps vcross7
print i_bias_ua i_sff_ua i_dac_ma
.endc
.end
