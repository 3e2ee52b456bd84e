* dill-phasor whole-circuit harness: sources, mapper bridges, core and its PA-driver load
.include cells/dill_phasor.sp
.include tb/pa_load.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddpa vddpa 0 {vdd}

* 5 GHz clock
vckp ckp_s 0 pulse(0.6 0.9 {t_ck} 25p 25p 75p 200p)
vckn ckn_s 0 pulse(0.9 0.6 {t_ck} 25p 25p 75p 200p)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* RSTB and RANGE: bench levels through the kit's buffers
vrstb rstb_s 0 pwl(0 0 {t_rst} 0 {t_rst + 50p} {vdd})
vrange range_s 0 {range_hi * vdd}
xbrstb rstb rstb_s vddd 0 sg13g2_buf_1
xbrange range range_s vddd 0 sg13g2_buf_1

* The mapper, co-simulated; its outputs through bridges and the kit's buffers
aseq null [m_sclk m_rstn m_d7 m_d6 m_d5 m_d4 m_d3 m_d2 m_d1 m_d0 m_rot m_sgi m_sgq] seqm
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)
abr [m_sclk m_d7 m_d6 m_d5 m_d4 m_d3 m_d2 m_d1 m_d0 m_rot m_sgi m_sgq]
+ [a_sclk a_d7 a_d6 a_d5 a_d4 a_d3 a_d2 a_d1 a_d0 a_rot a_sgi a_sgq] bridge
xbsclk sclk a_sclk vddd 0 sg13g2_buf_4
xbd7 d7 a_d7 vddd 0 sg13g2_buf_1
xbd6 d6 a_d6 vddd 0 sg13g2_buf_1
xbd5 d5 a_d5 vddd 0 sg13g2_buf_1
xbd4 d4 a_d4 vddd 0 sg13g2_buf_1
xbd3 d3 a_d3 vddd 0 sg13g2_buf_1
xbd2 d2 a_d2 vddd 0 sg13g2_buf_1
xbd1 d1 a_d1 vddd 0 sg13g2_buf_1
xbd0 d0 a_d0 vddd 0 sg13g2_buf_1
xbrot rot a_rot vddd 0 sg13g2_buf_1
xbsgi sgi a_sgi vddd 0 sg13g2_buf_1
xbsgq sgq a_sgq vddd 0 sg13g2_buf_1

* The analog core
xdut vdd 0 ckp ckn rstb sclk range d7 d6 d5 d4 d3 d2 d1 d0 rot sgi sgq op on dill_phasor
* first guess for VB
.nodeset v(xdut.vb)=0.27 v(xdut.xbias.vbx)=0.27

* Its load: the PA driver's input pair, with 20 fF of wire a side
xpa op on vddpa 0 pa_load
xwop op 0 cparasitic c=20f
xwon on 0 cparasitic c=20f
