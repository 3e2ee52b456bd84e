* lo_gen block bench: divider reset, quadrature, duty, rotation, polarity, LO levels and edges
*
* Run: python3 -m phasor.kit tb/blocks/lo_gen_tb.sp --corner tt --out build/runs/lo_gen_tt
* Clock 5 GHz, 0.6..0.9 V per side (0.3 V p-p, CM 0.75 V), 25 ps edges, 50 ohm a side.
* VBN from an rppd into the bias block's reference device (4u/0.5u ng=2, ~100 uA at tt).
* RSTB and the selects come through CMOS inverters of kit devices (real edges).
* LO lines load: cells/quad.sp (one 160 um switch gate and 30 fF of wire a line), IC and IS
* sunk by 1 mA each from kit devices.
* Timeline: reset until 1.09 ns; direct; ROT = 1 7-10 ns; SGI = SGQ = 1 13-16 ns; reset again at
* 19 ns, second release at 20.1 ns (RSTB ~90 ps and ~110 ps after a CKP rising edge at tt for the
* two starts). Windows of four carrier periods (each ends, with lo_gen's ~0.6 ns delay, before the
* next select change): direct A from 5 ns, rotated from 8 ns, direct B from 11 ns, inverted from
* 14 ns, direct C from 17 ns. The rotation and the polarity steps are taken against the mean of
* the direct windows on either side, so that a slow drift (VBN settling after start-up, a few
* ns) does not enter them.

.include cells/lo_gen.sp
.include cells/quad.sp

vdut vdd 0 {vdd}
vbch vddb 0 {vdd}

* clock: CKP rising crossings at 12.5 ps + k * 200 ps
vckp ckps 0 pulse(0.6 0.9 0 25p 25p 75p 200p)
vckn ckns 0 pulse(0.9 0.6 0 25p 25p 75p 200p)
rckp ckps ckp 50
rckn ckns ckn 50

* VBN: rppd 6.3 kohm from VDD into the reference device (build/runs/lo_gen_char: 101.6 uA at tt)
xrb vddb vbn 0 rppd w=1u l=24u
xmb vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* bench CMOS drivers: two inverters from an ideal source give a real edge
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

vrst rsts 0 pwl(0 0 1.04n 0 1.06n {vdd} 19n {vdd} 19.02n 0 20.06n 0 20.08n {vdd})
xbr rsts rstb vddb tb_buf
vrot rots 0 pwl(0 0 7n 0 7.02n {vdd} 10n {vdd} 10.02n 0)
xbro rots rotl vddb tb_buf
xiro rotl rotlb vddb tb_inv
vsgi sgis 0 pwl(0 0 13n 0 13.02n {vdd} 16n {vdd} 16.02n 0)
xbsi sgis sgil vddb tb_buf
xisi sgil sgilb vddb tb_inv
vsgq sgqs 0 pwl(0 0 13n 0 13.02n {vdd} 16n {vdd} 16.02n 0)
xbsq sgqs sgql vddb tb_buf
xisq sgql sgqlb vddb tb_inv

xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen

* load: the quad (cells/quad.sp, with the 30 fF LO wires), its IC and IS fed 1 mA each (a = 0.5,
* high range) by sinks of ten reference devices from a bench reference of their own (the DAC's
* place), supplied from the bench supply; XP/XN carry the quad's own output capacitance, no limiter
xquad ic is loip loin loqp loqn xp xn vddb 0 quad
xrd vddb vbd 0 rppd w=1u l=24u
xmd vbd vbd 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xsc ic vbd 0 0 sg13_lv_nmos w=40u l=0.5u ng=20
xss is vbd 0 0 sg13_lv_nmos w=40u l=0.5u ng=20

.options method=gear reltol=1e-4
.control
save v(vdd) v(ic) v(is) v(ckp) v(ckn) v(rstb) v(xlo.dip) v(xlo.din) v(xlo.dqp) v(xlo.dqn) v(loip) v(loin) v(loqp) v(loqn) v(xlo.rfn) i(vdut)
tran 0.5p 21.5n
let vi = v(xlo.dip) - v(xlo.din)
let vq = v(xlo.dqp) - v(xlo.dqn)
let vl = v(loip) - v(loin)
let vlq = v(loqp) - v(loqn)
let vck = v(ckp) - v(ckn)
let tper = 400e-12
let tck = 200e-12
let vdd_b = v(vdd)[0]

* ---- supply current of lo_gen (direct, 5-7 ns) ----
meas tran idd_avg avg i(vdut) from=5n to=7n
let idd_ma = -idd_avg * 1000

* ---- period of I ----
meas tran tpi1 when vi=0 rise=1 from=5n
meas tran tpi5 when vi=0 rise=5 from=5n
let per_i = (tpi5 - tpi1) / 4

* ---- divider quadrature and duty; LO quadrature and duty: four periods from 5 ns ----
let qsum = 0
let dsum = 0
let lqsum = 0
let ldsum = 0
let k = 1
repeat 4
  unlet ti tq tif tin tl tlf tln tlq
  meas tran ti when vi=0 rise=$&k from=5n
  meas tran tq when vq=0 rise=1 from=$&ti
  meas tran tif when vi=0 fall=1 from=$&ti
  meas tran tin when vi=0 rise=1 from=$&tif
  meas tran tl when vl=0 rise=1 from=$&ti
  meas tran tlf when vl=0 fall=1 from=$&tl
  meas tran tln when vl=0 rise=1 from=$&tlf
  meas tran tlq when vlq=0 rise=1 from=$&tl
  let qsum = qsum + (tq - ti) / tper * 360 - 90
  let dsum = dsum + (tif - ti) / (tin - ti) * 100
  let lqsum = lqsum + (tlq - tl) / tper * 360 - 90
  let ldsum = ldsum + (tlf - tl) / (tln - tl) * 100
  let k = k + 1
end
let quad_err_div = qsum / 4
let duty_div = dsum / 4
let quad_err_lo = lqsum / 4
let duty_lo = ldsum / 4

* ---- window a: LO (I and Q) phase against I, four periods from 5n ----
let psum = 0
let qsum = 0
let k = 1
repeat 4
  unlet ti tl tlq
  meas tran ti when vi=0 rise=$&k from=5n
  meas tran tl when vl=0 rise=1 from=$&ti
  meas tran tlq when vlq=0 rise=1 from=$&ti
  let pl = (tl - ti) / tper * 360
  let pq = (tlq - ti) / tper * 360
  if k = 1
    let pl1 = pl
    let pq1 = pq
  end
  if pl - pl1 > 180
    let pl = pl - 360
  end
  if pl - pl1 < -180
    let pl = pl + 360
  end
  if pq - pq1 > 180
    let pq = pq - 360
  end
  if pq - pq1 < -180
    let pq = pq + 360
  end
  let psum = psum + pl
  let qsum = qsum + pq
  let k = k + 1
end
let ph_a = psum / 4
let pq_a = qsum / 4
* ---- window r: LO (I and Q) phase against I, four periods from 8n ----
let psum = 0
let qsum = 0
let k = 1
repeat 4
  unlet ti tl tlq
  meas tran ti when vi=0 rise=$&k from=8n
  meas tran tl when vl=0 rise=1 from=$&ti
  meas tran tlq when vlq=0 rise=1 from=$&ti
  let pl = (tl - ti) / tper * 360
  let pq = (tlq - ti) / tper * 360
  if k = 1
    let pl1 = pl
    let pq1 = pq
  end
  if pl - pl1 > 180
    let pl = pl - 360
  end
  if pl - pl1 < -180
    let pl = pl + 360
  end
  if pq - pq1 > 180
    let pq = pq - 360
  end
  if pq - pq1 < -180
    let pq = pq + 360
  end
  let psum = psum + pl
  let qsum = qsum + pq
  let k = k + 1
end
let ph_r = psum / 4
let pq_r = qsum / 4
* ---- window b: LO (I and Q) phase against I, four periods from 11n ----
let psum = 0
let qsum = 0
let k = 1
repeat 4
  unlet ti tl tlq
  meas tran ti when vi=0 rise=$&k from=11n
  meas tran tl when vl=0 rise=1 from=$&ti
  meas tran tlq when vlq=0 rise=1 from=$&ti
  let pl = (tl - ti) / tper * 360
  let pq = (tlq - ti) / tper * 360
  if k = 1
    let pl1 = pl
    let pq1 = pq
  end
  if pl - pl1 > 180
    let pl = pl - 360
  end
  if pl - pl1 < -180
    let pl = pl + 360
  end
  if pq - pq1 > 180
    let pq = pq - 360
  end
  if pq - pq1 < -180
    let pq = pq + 360
  end
  let psum = psum + pl
  let qsum = qsum + pq
  let k = k + 1
end
let ph_b = psum / 4
let pq_b = qsum / 4
* ---- window s: LO (I and Q) phase against I, four periods from 14n ----
let psum = 0
let qsum = 0
let k = 1
repeat 4
  unlet ti tl tlq
  meas tran ti when vi=0 rise=$&k from=14n
  meas tran tl when vl=0 rise=1 from=$&ti
  meas tran tlq when vlq=0 rise=1 from=$&ti
  let pl = (tl - ti) / tper * 360
  let pq = (tlq - ti) / tper * 360
  if k = 1
    let pl1 = pl
    let pq1 = pq
  end
  if pl - pl1 > 180
    let pl = pl - 360
  end
  if pl - pl1 < -180
    let pl = pl + 360
  end
  if pq - pq1 > 180
    let pq = pq - 360
  end
  if pq - pq1 < -180
    let pq = pq + 360
  end
  let psum = psum + pl
  let qsum = qsum + pq
  let k = k + 1
end
let ph_s = psum / 4
let pq_s = qsum / 4
* ---- window c: LO (I and Q) phase against I, four periods from 17n ----
let psum = 0
let qsum = 0
let k = 1
repeat 4
  unlet ti tl tlq
  meas tran ti when vi=0 rise=$&k from=17n
  meas tran tl when vl=0 rise=1 from=$&ti
  meas tran tlq when vlq=0 rise=1 from=$&ti
  let pl = (tl - ti) / tper * 360
  let pq = (tlq - ti) / tper * 360
  if k = 1
    let pl1 = pl
    let pq1 = pq
  end
  if pl - pl1 > 180
    let pl = pl - 360
  end
  if pl - pl1 < -180
    let pl = pl + 360
  end
  if pq - pq1 > 180
    let pq = pq - 360
  end
  if pq - pq1 < -180
    let pq = pq + 360
  end
  let psum = psum + pl
  let qsum = qsum + pq
  let k = k + 1
end
let ph_c = psum / 4
let pq_c = qsum / 4

* ---- rotation and polarity steps, against the mean of the direct windows on either side ----
let theta_rot = ph_r - (ph_a + ph_b) / 2
if theta_rot > 180
  let theta_rot = theta_rot - 360
end
if theta_rot < -180
  let theta_rot = theta_rot + 360
end
let sgi_shift = ph_s - (ph_b + ph_c) / 2
if sgi_shift < 0
  let sgi_shift = sgi_shift + 360
end
if sgi_shift >= 360
  let sgi_shift = sgi_shift - 360
end
let sgq_shift = pq_s - (pq_b + pq_c) / 2
if sgq_shift < 0
  let sgq_shift = sgq_shift + 360
end
if sgq_shift >= 360
  let sgq_shift = sgq_shift - 360
end
let drift_ac = ph_c - ph_a

* ---- LO levels, crossing and edge (direct, 5-7 ns) ----
meas tran lo_hi max v(loip) from=5n to=7n
meas tran lo_lo min v(loip) from=5n to=7n
let csum = 0
let k = 1
repeat 4
  unlet vx
  meas tran vx find v(loip) when vl=0 cross=$&k from=5n
  let csum = csum + vx
  let k = k + 1
end
let lo_cross = csum / 4
let lo_sw = lo_hi - lo_lo
let v10 = lo_lo + 0.1 * lo_sw
let v90 = lo_lo + 0.9 * lo_sw
meas tran t10 when v(loip)=$&v10 rise=1 from=5n
meas tran t90 when v(loip)=$&v90 rise=1 from=$&t10
meas tran t90f when v(loip)=$&v90 fall=1 from=$&t90
meas tran t10f when v(loip)=$&v10 fall=1 from=$&t90f
let tr_lo = (t90 - t10) * 1e12
let tf_lo = (t10f - t90f) * 1e12

* ---- reset: CKP rising edges from RSTB's rise to dip's first rise, two starts; the release is
* rfn (the slave's forcing gate) falling through 0.9 V, the clock's high level ----
let vh = vdd_b / 2
meas tran trs1 when v(rstb)=$&vh rise=1 from=0.5n
meas tran tck1 when vck=0 rise=1 from=$&trs1
meas tran tdr1 when vi=0 rise=1 from=$&trs1
meas tran trel1 when v(xlo.rfn)=0.9 fall=1 from=$&trs1
let n1 = floor((tdr1 - tck1) / tck) + 1
let ckoff1 = (trs1 - tck1 + tck) * 1e12
let rel1 = (trel1 - tck1 - floor((trel1 - tck1) / tck) * tck) * 1e12
meas tran trs2 when v(rstb)=$&vh rise=1 from=19.5n
meas tran tck2 when vck=0 rise=1 from=$&trs2
meas tran tdr2 when vi=0 rise=1 from=$&trs2
meas tran trel2 when v(xlo.rfn)=0.9 fall=1 from=$&trs2
let n2 = floor((tdr2 - tck2) / tck) + 1
let ckoff2 = (trs2 - tck2 + tck) * 1e12
let rel2 = (trel2 - tck2 - floor((trel2 - tck2) / tck) * tck) * 1e12
* steady lag of I's rising crossing behind the CKP rising crossing before it (5 ns on)
meas tran tis when vi=0 rise=1 from=5n
let tfrom = tis - tck
meas tran tcs when vck=0 rise=1 from=$&tfrom
let i_vs_ckp = (tis - tcs) * 1e12

* ---- validity: no figure unless every check holds ----
let ok = 1
if abs(per_i - tper) > 2e-12
  echo "ERROR: I period is not 400 ps"
  let ok = 0
end
if lo_sw < 0.2
  echo "ERROR: LO swing below 0.2 V"
  let ok = 0
end
if abs(duty_lo - 50) > 5
  echo "ERROR: LO duty cycle more than 5 % from 50 %"
  let ok = 0
end
if abs(theta_rot) < 5
  echo "ERROR: ROT did not move the LO"
  let ok = 0
end
if abs(sgi_shift - 180) > 30
  echo "ERROR: SGI did not invert LOIP-LOIN"
  let ok = 0
end
if n1 <> n2
  echo "ERROR: the two starts give different CKP edge counts"
  let ok = 0
end
if ok = 1
  echo "idd_ma = $&idd_ma"
  echo "period_i_ps = $&per_i"
  echo "quad_err_div_deg = $&quad_err_div"
  echo "quad_err_lo_deg = $&quad_err_lo"
  echo "duty_div_pct = $&duty_div"
  echo "duty_lo_pct = $&duty_lo"
  echo "phase_lo_dir_deg = $&ph_a"
  echo "phase_lo_rot_deg = $&ph_r"
  echo "theta_rot_deg = $&theta_rot"
  echo "sgi_shift_deg = $&sgi_shift"
  echo "sgq_shift_deg = $&sgq_shift"
  echo "drift_direct_5_to_17ns_deg = $&drift_ac"
  echo "lo_high_v = $&lo_hi"
  echo "lo_low_v = $&lo_lo"
  echo "lo_cross_v = $&lo_cross"
  echo "lo_rise_10_90_ps = $&tr_lo"
  echo "lo_fall_90_10_ps = $&tf_lo"
  echo "reset1_rstb_after_ckp_ps = $&ckoff1"
  echo "reset1_release_after_ckp_ps = $&rel1"
  echo "reset1_ckp_edges = $&n1"
  echo "reset2_rstb_after_ckp_ps = $&ckoff2"
  echo "reset2_release_after_ckp_ps = $&rel2"
  echo "reset2_ckp_edges = $&n2"
  echo "i_after_ckp_ps = $&i_vs_ckp"
end
.endc
.end
