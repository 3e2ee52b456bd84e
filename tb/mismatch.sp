* dill-phasor mismatch bench: DAC unit-current deviation before table correction, carrier clock held
*
* bias + sample_ff + dac_array + quad + lo_gen, as in the top, with a 0 V ammeter in each of IC and
* IS between dac_array and quad. The 5 GHz clock is held (CKP low, CKN high), so the divider is
* still and one switch of each quad pair conducts: the circuit is quiet and the run takes long
* steps. Nine codes are clocked in through sample_ff (SCLK 200 MHz, inputs from the kit's buffers):
* 64, 192, 128, 129, 130, 132, 136, 144, 160, so that IC and IS both carry a quarter of full scale
* or more at every code (a side carrying a unit or two takes tens of ns to settle). Code j is
* captured on SCLK's falling edge j; I(IC) and I(IS) are averaged from 4.0 ns to 4.9 ns after it
* (a is within 1e-4 LSB of its final value by 4 ns at tt, build/runs/int_mismatch_tt), and
* a = I(IC) / (I(IC) + I(IS)) is taken for each code, so that a slow common drift of the full scale
* (VB, VSW) cancels. Bit weights: W7 = a(192) - a(64), W6 = a(192) - a(128), Wk = a(128 + 2^k) -
* a(128) for k = 0..5 (phasor/post.py mismatch). Each run is one mismatch sample (signoff draws the
* seed); range_hi selects the range.
* Prints (post): unit_dev_pct = 100 (W0 / (sum of W / 255) - 1); dnl_bit<k>_pct = 100 (Wk /
* (2^k sum of W / 255) - 1) for each bit; ifs_ma, the full-scale current at code 128.
.include tb/pa_load.sp
.param range_hi=1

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
* codes j = 0..8: 64, 192, 128, 129, 130, 132, 136, 144, 160
vd7 d7_s 0 pwl(0 0 5n 0 5.1n {vdd})
vd6 d6_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd0 d0_s 0 pulse(0 {vdd} 15n 100p 100p 4.9n 1)
vd1 d1_s 0 pulse(0 {vdd} 20n 100p 100p 4.9n 1)
vd2 d2_s 0 pulse(0 {vdd} 25n 100p 100p 4.9n 1)
vd3 d3_s 0 pulse(0 {vdd} 30n 100p 100p 4.9n 1)
vd4 d4_s 0 pulse(0 {vdd} 35n 100p 100p 4.9n 1)
vd5 d5_s 0 pulse(0 {vdd} 40n 100p 100p 4.9n 1)
xbd0 d0 d0_s vddd 0 sg13g2_buf_1
xbd1 d1 d1_s vddd 0 sg13g2_buf_1
xbd2 d2 d2_s vddd 0 sg13g2_buf_1
xbd3 d3 d3_s vddd 0 sg13g2_buf_1
xbd4 d4 d4_s vddd 0 sg13g2_buf_1
xbd5 d5 d5_s vddd 0 sg13g2_buf_1
xbd6 d6 d6_s vddd 0 sg13g2_buf_1
xbd7 d7 d7_s vddd 0 sg13g2_buf_1

xbias range vb vsw vbn vdd 0 bias
xsff sclk d7 d6 d5 d4 d3 d2 d1 d0 rot sgi sgq ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 rotl rotlb sgil sgilb sgql sgqlb vsw vdd 0 sample_ff
xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen
xdac vb ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 icd isd 0 dac_array
vic icq icd 0
vis isq isd 0
xquad icq isq loip loin loqp loqn xp xn vdd 0 quad
* the quad's outputs see the limiter's input pair in the top; here the PA-driver pair stands in
xpa xp xn vdd 0 pa_load

.control
save i(vic) i(vis) v(sclk)
tran 20p 47.6n 0 200p
wrdata mismatch.dat i(vic) i(vis) v(sclk)
.endc
