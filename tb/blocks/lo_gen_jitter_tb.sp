* lo_gen jitter estimate (T13): the noise of the LO chain after the divider at its crossing, over
* the LO's slope, as a phase-noise density at 20 MHz
*
* Run: python3 -m phasor.kit tb/blocks/lo_gen_jitter_tb.sp --corner ss_hot --out build/runs/lo_gen_jit_ss_hot
* ngspice has no periodic noise analysis; this is an estimate, made so.
* 1. Frozen: the clock held (CKP = CKN = 0.75 V through its 50 ohm), direct, SG = 0, and
*    .nodeset puts both sides of every differential node at one level, so that the operating point
*    is the balanced one: the divider's latches at their crossing (their positive feedback
*    linearised there, gm R about 2, a gain of about -1 at 20 MHz), the crossbar, the retiming
*    latch (as the divider's: an upper bound, since the latch launches its edges from the clock and
*    the noise before it does not move them), the delay stage
*    and the driver at theirs (LOIP = LOIN). .op, then .noise of V(LOIP, LOIN) at 20 MHz
*    (.options sparse: KLU breaks .noise). Valid only if LOIP - LOIN and dip - din are under 2 mV.
*    (SGI at mid-supply, to balance the crossbar with the divider latched, was tried: the select
*    inverters at their switching point then steer the crossbar's tail with their own noise,
*    311 nV/rtHz, and dominate; not a state the circuit is ever in.)
* 2. Transient (the lo_gen block bench's circuit, direct, SG = 0): slope_v_ps, the slope of
*    LOIP - LOIN at its rising crossings (mean of four), and the LO crossing level.
* Not valid for lo_gen with its retiming latches (notes/failures.md, lo_gen round 2): frozen at the
* clock's crossing, each retiming latch's cross-coupled pair is linearised at gm R about 1.06 (half
* its 1.4 mA), so the frozen gain is near singular and the deck reads 862 nV/rtHz at ss_hot, an
* artefact of the frozen state; a valid estimate needs the latch frozen transparent.
* Prints lo_noise_nv_rthz (one-sided density at LOIP - LOIN), slope_v_ps, jitter_fs_rthz =
* S^0.5 / slope, and lo_pn_dbc = 10 log10(w_c^2 S / (2 slope^2)): the single-sideband phase noise
* that this jitter gives the 2.5 GHz carrier at 20 MHz offset.

.include cells/lo_gen.sp
.include cells/quad.sp
.param vck=0.75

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
* RSTB high throughout (released): the frozen state needs a symmetric divider, and the transient
* only measures slopes
vrst rsts 0 {vdd}
xbr rsts rstb vddb tb_buf
* each select and its complement from sources of their own (so both can sit at mid-supply)
vrot rotl 0 0
vrotb rotlb 0 {vdd}
vsgi sgil 0 0
vsgib sgilb 0 {vdd}
vsgq sgql 0 0
vsgqb sgqlb 0 {vdd}
xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen
xquad ic is loip loin loqp loqn xp xn vddb 0 quad
xrd vddb vbd 0 rppd w=1u l=24u
xmd vbd vbd 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xsc ic vbd 0 0 sg13_lv_nmos w=40u l=0.5u ng=20
xss is vbd 0 0 sg13_lv_nmos w=40u l=0.5u ng=20
* noise input (required by .noise; no effect on the output noise)
vnin nin 0 dc 0 ac 1
xrnin nin 0 0 rppd w=1u l=1u
.nodeset v(xlo.dip)={vdd-0.25} v(xlo.din)={vdd-0.25} v(xlo.dqp)={vdd-0.25} v(xlo.dqn)={vdd-0.25}
.nodeset v(xlo.xip)={vdd-0.3} v(xlo.xin)={vdd-0.3} v(xlo.rip)={vdd-0.23} v(xlo.rin)={vdd-0.23}
.nodeset v(xlo.tip)={vdd-0.28} v(xlo.tin)={vdd-0.28}
.nodeset v(loip)={vdd-0.15} v(loin)={vdd-0.15}

.options method=gear reltol=1e-4 sparse
.control
* frozen state first, so that the .nodeset values start its operating point
alter vckp pulse = [ 0.75 0.75 0 25p 25p 75p 200p ]
alter vckn pulse = [ 0.75 0.75 0 25p 25p 75p 200p ]
op
print v(loip) v(loin) v(xlo.xip) v(xlo.xin) v(xlo.dip) v(xlo.din) v(xlo.dqp) v(xlo.dqn)
let vdiff = abs(v(loip) - v(loin))
let dlatch = abs(v(xlo.dip) - v(xlo.din))
set ok = 1
if vdiff > 2e-3
  echo "ERROR: the frozen LO is not at its crossing"
  set ok = 0
end
if dlatch > 2e-3
  echo "ERROR: the divider is not at its balanced point in the frozen state"
  set ok = 0
end
noise v(loip,loin) vnin dec 1 20e6 20e6
let s = onoise_spectrum
set s_val = "$&s"
* the LO running
alter vckp pulse = [ 0.6 0.9 0 25p 25p 75p 200p ]
alter vckn pulse = [ 0.9 0.6 0 25p 25p 75p 200p ]
tran 0.5p 4n
let vl = v(loip) - v(loin)
let ssum = 0
let csum = 0
let k = 1
repeat 4
  unlet tc va vb vx
  meas tran tc when vl=0 rise=$&k from=2n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  meas tran vx find v(loip) at=$&tc
  let ssum = ssum + (vb - va) / 2e-12
  let csum = csum + vx
  let k = k + 1
end
let slope = ssum / 4
let lo_cross = csum / 4
if $ok = 1
  let s_nv = $s_val * 1e9
  let slope_ps = slope * 1e-12
  let jit = $s_val / slope * 1e15
  let wc = 2 * 3.14159265 * 2.5e9
  let pn = 10 * log10(wc * wc * $s_val * $s_val / (2 * slope * slope))
  echo "lo_noise_nv_rthz = $&s_nv"
  echo "slope_v_ps = $&slope_ps"
  echo "lo_cross_v = $&lo_cross"
  echo "jitter_fs_rthz = $&jit"
  echo "lo_pn_dbc = $&pn"
end
.endc
.end
