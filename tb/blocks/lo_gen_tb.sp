* lo_gen block bench: reset count, LO levels and edges, duty, quadrature, theta_rot, polarity
*
* Run: python3 -m phasor.kit tb/blocks/lo_gen_tb.sp --corner tt --out build/runs/lo_gen_tt
* Clock 5 GHz, 0.6..0.9 V per side (0.3 V p-p, CM 0.75 V), 25 ps edges, 50 ohm a side.
* VBN from an rppd into the bias block's reference device (4u/0.5u ng=2, ~100 uA at tt).
* RSTB and the selects come through CMOS inverters of kit devices (real edges), with the top's
* 30 fF select-wire loads. LO lines load: cells/quad.sp (one 160 um switch gate and 30 fF of wire
* a line), IC and IS sunk by 1 mA each from kit devices.
* Timeline: reset until 1.09 ns; the four carrier states of both carriers, SGI = SGQ: direct (D0)
* from 4 ns; ROT = 1 at 6 ns (R0, window from 7 ns); SGI = SGQ = 1 at 9 ns (R1, from 10 ns); ROT = 0
* at 12 ns (D1, from 13 ns); SGI = SGQ = 0 at 15 ns (D0 again, from 16 ns); reset at 18 ns, second
* release at 19.1 ns (RSTB ~90 ps and ~110 ps after a CKP rising edge at tt for the two starts).
* Each window: four carrier periods; for each LO pair the rising and the falling differential
* crossing against the divider's I (dip - din) rising crossing: duty term = fall - rise - 180 deg
* (zero at 50 % duty), fundamental phase = rise + duty/2. The direct state's phase at another
* window's time is interpolated between the two D0 windows, so that a slow drift does not enter
* theta_rot or the polarity shift.
* Prints (only if every check holds): idd_ma; per window w: duty_i_w_deg, duty_q_w_deg,
* quad_err_w_deg (fundamental Q - I - 90); theta_rot_deg (I, SG = 0), theta_rot_{i,q}{p,n}_deg,
* pol_shift_{i,q}_{dir,rot}_deg (fundamental), pol_rise_{i,q}_{dir,rot}_deg (rising crossings, minus
* 180), rot_skew_deg (theta_rot Q - I), the divider's duty and quadrature, LO levels, crossing,
* 10-90 % edges, the two reset counts.

.include cells/lo_gen.sp
.include cells/quad.sp

vdut vdd 0 {vdd}
vbch vddb 0 {vdd}

* clock: CKP rising crossings at 12.5 ps + k * 200 ps
vckp ckps 0 pulse(0.6 0.9 0 25p 25p 75p 200p)
vckn ckns 0 pulse(0.9 0.6 0 25p 25p 75p 200p)
rckp ckps ckp 50
rckn ckns ckn 50

* VBN: rppd 6.3 kohm from VDD into the reference device (101.6 uA at tt)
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

vrst rsts 0 pwl(0 0 1.04n 0 1.06n {vdd} 18n {vdd} 18.02n 0 19.06n 0 19.08n {vdd})
xbr rsts rstb vddb tb_buf
vrot rots 0 pwl(0 0 6n 0 6.02n {vdd} 12n {vdd} 12.02n 0)
xbro rots rotl vddb tb_buf
xiro rotl rotlb vddb tb_inv
vsgi sgis 0 pwl(0 0 9n 0 9.02n {vdd} 15n {vdd} 15.02n 0)
xbsi sgis sgil vddb tb_buf
xisi sgil sgilb vddb tb_inv
vsgq sgqs 0 pwl(0 0 9n 0 9.02n {vdd} 15n {vdd} 15.02n 0)
xbsq sgqs sgql vddb tb_buf
xisq sgql sgqlb vddb tb_inv
* select wires of the top (sample_ff -> lo_gen, about 300 um)
xwr1 rotl 0 cparasitic c=30f
xwr2 rotlb 0 cparasitic c=30f
xwr3 sgil 0 cparasitic c=30f
xwr4 sgilb 0 cparasitic c=30f
xwr5 sgql 0 cparasitic c=30f
xwr6 sgqlb 0 cparasitic c=30f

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
tran 0.5p 20.5n
let vi = v(xlo.dip) - v(xlo.din)
let vq = v(xlo.dqp) - v(xlo.dqn)
let vl = v(loip) - v(loin)
let vlq = v(loqp) - v(loqn)
let vck = v(ckp) - v(ckn)
let tper = 400e-12
let tck = 200e-12
let vdd_b = v(vdd)[0]

* ---- supply current of lo_gen (direct, 4-5.6 ns) ----
meas tran idd_avg avg i(vdut) from=4n to=5.6n
let idd_ma = -idd_avg * 1000

* ---- period of I ----
meas tran tpi1 when vi=0 rise=1 from=4n
meas tran tpi5 when vi=0 rise=5 from=4n
let per_i = (tpi5 - tpi1) / 4

* ---- divider quadrature and duty, four periods from 4 ns ----
let qsum = 0
let dsum = 0
let k = 1
repeat 4
  unlet ti tq tif tin
  meas tran ti when vi=0 rise=$&k from=4n
  meas tran tq when vq=0 rise=1 from=$&ti
  meas tran tif when vi=0 fall=1 from=$&ti
  meas tran tin when vi=0 rise=1 from=$&tif
  let qsum = qsum + (tq - ti) / tper * 360 - 90
  let dsum = dsum + (tif - ti) / (tin - ti) * 100
  let k = k + 1
end
let quad_err_div = qsum / 4
let duty_div = dsum / 4

* ---- window d0a: rising and falling crossings of LOI and LOQ against I, four periods from 4n ----
let sri = 0
let sfi = 0
let srq = 0
let sfq = 0
let k = 1
repeat 4
  unlet ti tr tf tqr tqf
  meas tran ti when vi=0 rise=$&k from=4n
  meas tran tr when vl=0 rise=1 from=$&ti
  meas tran tf when vl=0 fall=1 from=$&tr
  meas tran tqr when vlq=0 rise=1 from=$&ti
  meas tran tqf when vlq=0 fall=1 from=$&tqr
  let sri = sri + (tr - ti) / tper * 360
  let sfi = sfi + (tf - tr) / tper * 360
  let srq = srq + (tqr - ti) / tper * 360
  let sfq = sfq + (tqf - tqr) / tper * 360
  let k = k + 1
end
let rise_i_d0a = sri / 4
let duty_i_d0a = sfi / 4 - 180
let rise_q_d0a = srq / 4
let duty_q_d0a = sfq / 4 - 180
let fund_i_d0a = rise_i_d0a + duty_i_d0a / 2
let fund_q_d0a = rise_q_d0a + duty_q_d0a / 2
let quad_err_d0a = fund_q_d0a - fund_i_d0a - 90

* ---- window r0: rising and falling crossings of LOI and LOQ against I, four periods from 7n ----
let sri = 0
let sfi = 0
let srq = 0
let sfq = 0
let k = 1
repeat 4
  unlet ti tr tf tqr tqf
  meas tran ti when vi=0 rise=$&k from=7n
  meas tran tr when vl=0 rise=1 from=$&ti
  meas tran tf when vl=0 fall=1 from=$&tr
  meas tran tqr when vlq=0 rise=1 from=$&ti
  meas tran tqf when vlq=0 fall=1 from=$&tqr
  let sri = sri + (tr - ti) / tper * 360
  let sfi = sfi + (tf - tr) / tper * 360
  let srq = srq + (tqr - ti) / tper * 360
  let sfq = sfq + (tqf - tqr) / tper * 360
  let k = k + 1
end
let rise_i_r0 = sri / 4
let duty_i_r0 = sfi / 4 - 180
let rise_q_r0 = srq / 4
let duty_q_r0 = sfq / 4 - 180
let fund_i_r0 = rise_i_r0 + duty_i_r0 / 2
let fund_q_r0 = rise_q_r0 + duty_q_r0 / 2
let quad_err_r0 = fund_q_r0 - fund_i_r0 - 90

* ---- window r1: rising and falling crossings of LOI and LOQ against I, four periods from 10n ----
let sri = 0
let sfi = 0
let srq = 0
let sfq = 0
let k = 1
repeat 4
  unlet ti tr tf tqr tqf
  meas tran ti when vi=0 rise=$&k from=10n
  meas tran tr when vl=0 rise=1 from=$&ti
  meas tran tf when vl=0 fall=1 from=$&tr
  meas tran tqr when vlq=0 rise=1 from=$&ti
  meas tran tqf when vlq=0 fall=1 from=$&tqr
  let sri = sri + (tr - ti) / tper * 360
  let sfi = sfi + (tf - tr) / tper * 360
  let srq = srq + (tqr - ti) / tper * 360
  let sfq = sfq + (tqf - tqr) / tper * 360
  let k = k + 1
end
let rise_i_r1 = sri / 4
let duty_i_r1 = sfi / 4 - 180
let rise_q_r1 = srq / 4
let duty_q_r1 = sfq / 4 - 180
let fund_i_r1 = rise_i_r1 + duty_i_r1 / 2
let fund_q_r1 = rise_q_r1 + duty_q_r1 / 2
let quad_err_r1 = fund_q_r1 - fund_i_r1 - 90

* ---- window d1: rising and falling crossings of LOI and LOQ against I, four periods from 13n ----
let sri = 0
let sfi = 0
let srq = 0
let sfq = 0
let k = 1
repeat 4
  unlet ti tr tf tqr tqf
  meas tran ti when vi=0 rise=$&k from=13n
  meas tran tr when vl=0 rise=1 from=$&ti
  meas tran tf when vl=0 fall=1 from=$&tr
  meas tran tqr when vlq=0 rise=1 from=$&ti
  meas tran tqf when vlq=0 fall=1 from=$&tqr
  let sri = sri + (tr - ti) / tper * 360
  let sfi = sfi + (tf - tr) / tper * 360
  let srq = srq + (tqr - ti) / tper * 360
  let sfq = sfq + (tqf - tqr) / tper * 360
  let k = k + 1
end
let rise_i_d1 = sri / 4
let duty_i_d1 = sfi / 4 - 180
let rise_q_d1 = srq / 4
let duty_q_d1 = sfq / 4 - 180
let fund_i_d1 = rise_i_d1 + duty_i_d1 / 2
let fund_q_d1 = rise_q_d1 + duty_q_d1 / 2
let quad_err_d1 = fund_q_d1 - fund_i_d1 - 90

* ---- window d0c: rising and falling crossings of LOI and LOQ against I, four periods from 16n ----
let sri = 0
let sfi = 0
let srq = 0
let sfq = 0
let k = 1
repeat 4
  unlet ti tr tf tqr tqf
  meas tran ti when vi=0 rise=$&k from=16n
  meas tran tr when vl=0 rise=1 from=$&ti
  meas tran tf when vl=0 fall=1 from=$&tr
  meas tran tqr when vlq=0 rise=1 from=$&ti
  meas tran tqf when vlq=0 fall=1 from=$&tqr
  let sri = sri + (tr - ti) / tper * 360
  let sfi = sfi + (tf - tr) / tper * 360
  let srq = srq + (tqr - ti) / tper * 360
  let sfq = sfq + (tqf - tqr) / tper * 360
  let k = k + 1
end
let rise_i_d0c = sri / 4
let duty_i_d0c = sfi / 4 - 180
let rise_q_d0c = srq / 4
let duty_q_d0c = sfq / 4 - 180
let fund_i_d0c = rise_i_d0c + duty_i_d0c / 2
let fund_q_d0c = rise_q_d0c + duty_q_d0c / 2
let quad_err_d0c = fund_q_d0c - fund_i_d0c - 90

* ---- the direct state at the time of another window, between the two D0 windows (4 and 16 ns) ----
let fi7 = fund_i_d0a + (fund_i_d0c - fund_i_d0a) * 3 / 12
let fq7 = fund_q_d0a + (fund_q_d0c - fund_q_d0a) * 3 / 12
let fi13 = fund_i_d0a + (fund_i_d0c - fund_i_d0a) * 9 / 12
let fq13 = fund_q_d0a + (fund_q_d0c - fund_q_d0a) * 9 / 12
let ri13 = rise_i_d0a + (rise_i_d0c - rise_i_d0a) * 9 / 12
let rq13 = rise_q_d0a + (rise_q_d0c - rise_q_d0a) * 9 / 12
* theta_rot per carrier and polarity (p: SG = 0, n: SG = 1); polarity shifts; wraps to +-180 about
* the expected value
let theta_rot_ip = fund_i_r0 - fi7
let theta_rot_qp = fund_q_r0 - fq7
let theta_rot_in = fund_i_r1 - fund_i_d1
let theta_rot_qn = fund_q_r1 - fund_q_d1
let pol_shift_i_dir = fund_i_d1 - fi13
let pol_shift_q_dir = fund_q_d1 - fq13
let pol_shift_i_rot = fund_i_r1 - fund_i_r0
let pol_shift_q_rot = fund_q_r1 - fund_q_r0
let pol_rise_i_dir = rise_i_d1 - ri13 - 180
let pol_rise_q_dir = rise_q_d1 - rq13 - 180
let pol_rise_i_rot = rise_i_r1 - rise_i_r0 - 180
let pol_rise_q_rot = rise_q_r1 - rise_q_r0 - 180
let wv = vector(16)
let wv[0] = theta_rot_ip
let wv[1] = theta_rot_qp
let wv[2] = theta_rot_in
let wv[3] = theta_rot_qn
let wv[4] = pol_shift_i_dir - 180
let wv[5] = pol_shift_q_dir - 180
let wv[6] = pol_shift_i_rot - 180
let wv[7] = pol_shift_q_rot - 180
let wv[8] = pol_rise_i_dir
let wv[9] = pol_rise_q_dir
let wv[10] = pol_rise_i_rot
let wv[11] = pol_rise_q_rot
let wv[12] = quad_err_d0a
let wv[13] = quad_err_r0
let wv[14] = quad_err_r1
let wv[15] = quad_err_d1
let k = 0
repeat 16
  if wv[k] > 180
    let wv[k] = wv[k] - 360
  end
  if wv[k] < -180
    let wv[k] = wv[k] + 360
  end
  let k = k + 1
end
let theta_rot_ip = wv[0]
let theta_rot_qp = wv[1]
let theta_rot_in = wv[2]
let theta_rot_qn = wv[3]
let pol_shift_i_dir = wv[4] + 180
let pol_shift_q_dir = wv[5] + 180
let pol_shift_i_rot = wv[6] + 180
let pol_shift_q_rot = wv[7] + 180
let pol_rise_i_dir = wv[8]
let pol_rise_q_dir = wv[9]
let pol_rise_i_rot = wv[10]
let pol_rise_q_rot = wv[11]
let quad_err_d0a = wv[12]
let quad_err_r0 = wv[13]
let quad_err_r1 = wv[14]
let quad_err_d1 = wv[15]
let theta_rot = theta_rot_ip
let rot_skew = (theta_rot_qp + theta_rot_qn - theta_rot_ip - theta_rot_in) / 2
let drift_ac = fund_i_d0c - fund_i_d0a

* ---- LO levels, crossing and edges (direct, 4-5.6 ns) ----
meas tran lo_hi max v(loip) from=4n to=5.6n
meas tran lo_lo min v(loip) from=4n to=5.6n
let csum = 0
let k = 1
repeat 4
  unlet vx
  meas tran vx find v(loip) when vl=0 cross=$&k from=4n
  let csum = csum + vx
  let k = k + 1
end
let lo_cross = csum / 4
let lo_sw = lo_hi - lo_lo
let v10 = lo_lo + 0.1 * lo_sw
let v90 = lo_lo + 0.9 * lo_sw
meas tran t10 when v(loip)=$&v10 rise=1 from=4n
meas tran t90 when v(loip)=$&v90 rise=1 from=$&t10
meas tran t90f when v(loip)=$&v90 fall=1 from=$&t90
meas tran t10f when v(loip)=$&v10 fall=1 from=$&t90f
let tr_lo = (t90 - t10) * 1e12
let tf_lo = (t10f - t90f) * 1e12
let cross_below_vdd = vdd_b - lo_cross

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
meas tran trs2 when v(rstb)=$&vh rise=1 from=18.5n
meas tran tck2 when vck=0 rise=1 from=$&trs2
meas tran tdr2 when vi=0 rise=1 from=$&trs2
meas tran trel2 when v(xlo.rfn)=0.9 fall=1 from=$&trs2
let n2 = floor((tdr2 - tck2) / tck) + 1
let ckoff2 = (trs2 - tck2 + tck) * 1e12
let rel2 = (trel2 - tck2 - floor((trel2 - tck2) / tck) * tck) * 1e12
* steady lag of I's rising crossing behind the CKP rising crossing before it (4 ns on)
meas tran tis when vi=0 rise=1 from=4n
let tfrom = tis - tck
meas tran tcs when vck=0 rise=1 from=$&tfrom
let i_vs_ckp = (tis - tcs) * 1e12

* ---- validity: no figure unless every check holds ----
let ok = 1
if abs(per_i - tper) > 2e-12
  echo "ERROR: I period is not 400 ps"
  let ok = 0
end
if lo_sw < 0.15
  echo "ERROR: LO swing below 0.15 V"
  let ok = 0
end
if abs(duty_i_d0a) > 18
  echo "ERROR: LO duty cycle more than 5 % from 50 %"
  let ok = 0
end
if abs(theta_rot) < 5
  echo "ERROR: ROT did not move the LO"
  let ok = 0
end
if abs(pol_shift_i_dir - 180) > 30
  echo "ERROR: SGI did not invert LOIP-LOIN"
  let ok = 0
end
if abs(pol_shift_q_dir - 180) > 30
  echo "ERROR: SGQ did not invert LOQP-LOQN"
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
  echo "duty_div_pct = $&duty_div"
  echo "duty_i_d0a_deg = $&duty_i_d0a"
  echo "duty_q_d0a_deg = $&duty_q_d0a"
  echo "quad_err_d0a_deg = $&quad_err_d0a"
  echo "duty_i_r0_deg = $&duty_i_r0"
  echo "duty_q_r0_deg = $&duty_q_r0"
  echo "quad_err_r0_deg = $&quad_err_r0"
  echo "duty_i_r1_deg = $&duty_i_r1"
  echo "duty_q_r1_deg = $&duty_q_r1"
  echo "quad_err_r1_deg = $&quad_err_r1"
  echo "duty_i_d1_deg = $&duty_i_d1"
  echo "duty_q_d1_deg = $&duty_q_d1"
  echo "quad_err_d1_deg = $&quad_err_d1"
  echo "duty_i_d0c_deg = $&duty_i_d0c"
  echo "duty_q_d0c_deg = $&duty_q_d0c"
  echo "quad_err_d0c_deg = $&quad_err_d0c"
  echo "phase_lo_dir_deg = $&fund_i_d0a"
  echo "theta_rot_deg = $&theta_rot"
  echo "theta_rot_ip_deg = $&theta_rot_ip"
  echo "theta_rot_in_deg = $&theta_rot_in"
  echo "theta_rot_qp_deg = $&theta_rot_qp"
  echo "theta_rot_qn_deg = $&theta_rot_qn"
  echo "rot_skew_deg = $&rot_skew"
  echo "pol_shift_i_dir_deg = $&pol_shift_i_dir"
  echo "pol_shift_q_dir_deg = $&pol_shift_q_dir"
  echo "pol_shift_i_rot_deg = $&pol_shift_i_rot"
  echo "pol_shift_q_rot_deg = $&pol_shift_q_rot"
  echo "pol_rise_i_dir_deg = $&pol_rise_i_dir"
  echo "pol_rise_q_dir_deg = $&pol_rise_q_dir"
  echo "pol_rise_i_rot_deg = $&pol_rise_i_rot"
  echo "pol_rise_q_rot_deg = $&pol_rise_q_rot"
  echo "drift_direct_4_to_16ns_deg = $&drift_ac"
  echo "lo_high_v = $&lo_hi"
  echo "lo_low_v = $&lo_lo"
  echo "lo_cross_v = $&lo_cross"
  echo "lo_cross_below_vdd_v = $&cross_below_vdd"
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
