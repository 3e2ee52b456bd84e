* dac_mismatch_tb: first look at DAC unit mismatch (bit 0 against the mean unit), low range, tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd=1.2
.param range_hi=0
.option seed=1

.include cells/bias.sp
.include cells/dac_array.sp
.include cells/sample_ff.sp

vddb vddb 0 {vdd}
vdds vdds 0 {vdd}
vddi vddi 0 {vdd}
vddq vddq 0 {vdd}
vsclk sclk_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rsclk sclk_s sclk_r 50
xbsclk sclk sclk_r vddi 0 sg13g2_buf_1
vrange range_s 0 {vdd*range_hi}
xbrange range range_s vddi 0 sg13g2_buf_1
* D7 high throughout; D0 rises 0.3 ns after the second SCLK rise (21 ns), D6..D1 after the third
* (41 ns); ROT SGI SGQ low
vd7 d7_s 0 {vdd}
vd0 d0_s 0 pwl(0 0 21.3n 0 21.4n {vdd})
vdh dh_s 0 pwl(0 0 41.3n 0 41.4n {vdd})
vdl dl_s 0 0
rd0 d0_s d0_r 50
xbd0 d0 d0_r vddi 0 sg13g2_buf_1
rd1 dh_s d1_r 50
xbd1 d1 d1_r vddi 0 sg13g2_buf_1
rd2 dh_s d2_r 50
xbd2 d2 d2_r vddi 0 sg13g2_buf_1
rd3 dh_s d3_r 50
xbd3 d3 d3_r vddi 0 sg13g2_buf_1
rd4 dh_s d4_r 50
xbd4 d4 d4_r vddi 0 sg13g2_buf_1
rd5 dh_s d5_r 50
xbd5 d5 d5_r vddi 0 sg13g2_buf_1
rd6 dh_s d6_r 50
xbd6 d6 d6_r vddi 0 sg13g2_buf_1
rd7 d7_s d7_r 50
xbd7 d7 d7_r vddi 0 sg13g2_buf_1
rrot dl_s rot_r 50
xbrot rot rot_r vddi 0 sg13g2_buf_1
rsgi dl_s sgi_r 50
xbsgi sgi sgi_r vddi 0 sg13g2_buf_1
rsgq dl_s sgq_r 50
xbsgq sgq sgq_r vddi 0 sg13g2_buf_1

xbias range vb vsw vbn vddb 0 bias
xsff sclk d7 d6 d5 d4 d3 d2 d1 d0 rot sgi sgq ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 rotl rotlb sgil sgilb sgql sgqlb vsw vdds 0 sample_ff
xdac vb ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 ic is 0 dac_array

vmic icq ic 0
vmis isq is 0
vlo lo 0 {vdd-0.15}
xq1 qd1 lo icq 0 sg13_lv_nmos w=80u l=0.13u ng=16
xq2 qd2 lo icq 0 sg13_lv_nmos w=80u l=0.13u ng=16
xq3 qd3 lo isq 0 sg13_lv_nmos w=80u l=0.13u ng=16
xq4 qd4 lo isq 0 sg13_lv_nmos w=80u l=0.13u ng=16
xrl1 vddq qd1 0 rppd w=10u l=4.54u
xrl2 vddq qd2 0 rppd w=10u l=4.54u
xrl3 vddq qd3 0 rppd w=10u l=4.54u
xrl4 vddq qd4 0 rppd w=10u l=4.54u
* lo_gen's select inputs: a CMOS inverter each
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

.options method=gear reltol=1e-4
.save i(vmic) i(vmis) v(vsw)
.control
tran 20p 71n 0 100p
meas tran i_code128 avg i(vmic) from=29n to=30.8n
meas tran is_code128 avg i(vmis) from=29n to=30.8n
meas tran i_code129 avg i(vmic) from=49n to=50.8n
meas tran is_code129 avg i(vmis) from=49n to=50.8n
meas tran i_code255 avg i(vmic) from=69n to=70.8n
meas tran is_code255 avg i(vmis) from=69n to=70.8n
let a128 = i_code128/(i_code128 + is_code128)
let a129 = i_code129/(i_code129 + is_code129)
let unit_dev_pct = 100*(255*(a129 - a128) - 1)
let i_bit0 = i_code129 - i_code128
let total_128 = i_code128 + is_code128
let total_129 = i_code129 + is_code129
print unit_dev_pct i_bit0 total_128 total_129 i_code255 is_code255
.endc
.end
