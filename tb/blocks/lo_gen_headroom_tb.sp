* lo_gen headroom: each CML tail's drain-source voltage over its VDSAT at the LO crossing (T14)

.include cells/lo_gen.sp
.include cells/quad.sp

vdut vdd 0 {vdd}
vbch vddb 0 {vdd}
vckp ckps 0 pulse(0.6 0.9 0 25p 25p 75p 200p)
vckn ckns 0 pulse(0.9 0.6 0 25p 25p 75p 200p)
rckp ckps ckp 50
rckn ckns ckn 50
xrb vddb vbn 0 rppd w=1u l=24u
xmb vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
.subckt tb_buf A Y VDD
xn1 m A 0 0 sg13_lv_nmos w=1u l=0.13u
xp1 m A VDD VDD sg13_lv_pmos w=2u l=0.13u
xn2 Y m 0 0 sg13_lv_nmos w=2u l=0.13u
xp2 Y m VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends
.subckt tb_inv A Y VDD
xn Y A 0 0 sg13_lv_nmos w=2u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends
vrst rsts 0 pwl(0 0 0.24n 0 0.26n {vdd})
xbr rsts rstb vddb tb_buf
vrot rots 0 pwl(0 0 3n 0 3.02n {vdd})
xbro rots rotl vddb tb_buf
xiro rotl rotlb vddb tb_inv
vsgi sgis 0 0
xbsi sgis sgil vddb tb_buf
xisi sgil sgilb vddb tb_inv
vsgq sgqs 0 0
xbsq sgqs sgql vddb tb_buf
xisq sgql sgqlb vddb tb_inv
xwr1 rotl 0 cparasitic c=30f
xwr2 rotlb 0 cparasitic c=30f
xwr3 sgil 0 cparasitic c=30f
xwr4 sgilb 0 cparasitic c=30f
xwr5 sgql 0 cparasitic c=30f
xwr6 sgqlb 0 cparasitic c=30f
xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen
xquad ic is loip loin loqp loqn xp xn vddb 0 quad
xrd vddb vbd 0 rppd w=1u l=24u
xmd vbd vbd 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xsc ic vbd 0 0 sg13_lv_nmos w=40u l=0.5u ng=20
xss is vbd 0 0 sg13_lv_nmos w=40u l=0.5u ng=20

.options method=gear reltol=1e-4
.control
save v(loip) v(loin) v(xlo.xm.t) v(xlo.xs.t) v(xlo.xxi.t) v(xlo.xdi.t) v(xlo.xvi.t) v(xlo.xti.t) v(xlo.xvi.sd) v(xlo.xvi.sr)
+ @n.xlo.xm.xt.nsg13_lv_nmos[vdss] @n.xlo.xs.xt.nsg13_lv_nmos[vdss] @n.xlo.xxi.xt.nsg13_lv_nmos[vdss]
+ @n.xlo.xdi.xt.nsg13_lv_nmos[vdss] @n.xlo.xvi.xt.nsg13_lv_nmos[vdss] @n.xlo.xti.xt.nsg13_lv_nmos[vdss]
tran 0.5p 6n
let vl = v(loip) - v(loin)
let m_div_m = v(xlo.xm.t) - @n.xlo.xm.xt.nsg13_lv_nmos[vdss]
let m_div_s = v(xlo.xs.t) - @n.xlo.xs.xt.nsg13_lv_nmos[vdss]
let m_xbar = v(xlo.xxi.t) - @n.xlo.xxi.xt.nsg13_lv_nmos[vdss]
let m_ret = v(xlo.xti.t) - @n.xlo.xti.xt.nsg13_lv_nmos[vdss]
let m_dly = v(xlo.xdi.t) - @n.xlo.xdi.xt.nsg13_lv_nmos[vdss]
let m_drv = v(xlo.xvi.t) - @n.xlo.xvi.xt.nsg13_lv_nmos[vdss]
let sw_dir = v(xlo.xvi.sd) - v(xlo.xvi.t)
let sw_rot = v(xlo.xvi.sr) - v(xlo.xvi.t)
foreach half 2.2n 5.2n
  meas tran tc1 when vl=0 rise=1 from=$half
  meas tran tc2 when vl=0 rise=2 from=$half
  foreach m m_div_m m_div_s m_xbar m_ret m_dly m_drv
    meas tran a1 find $m at=$&tc1
    meas tran a2 find $m at=$&tc2
    meas tran amin min $m from=$&tc1 to=$&tc2
    let a = a1
    if a2 < a
      let a = a2
    end
    echo "margin $m at $half: at the crossing $&a V, min over the period $&amin V"
  end
  meas tran s1 find sw_dir at=$&tc1
  meas tran s2 find sw_rot at=$&tc1
  echo "driver switch drop at $half: direct $&s1 V, rotated $&s2 V"
end
.endc
.end
