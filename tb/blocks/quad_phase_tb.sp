* quad_phase_tb: static phase curve of quad + limiter, phase per code (R1), carrier at XP-XN
*
* quad -> limiter -> PA-driver input at one corner and range (python3 -m phasor.kit
* tb/blocks/quad_phase_tb.sp --corner tt --param range_hi=1; range_hi has no default).
* LO: bench pulses (CML levels VDD and VDD-0.30 V, 20 ps edges, I and Q 90 deg apart, Q lags)
* through 50 ohm rppd into 0.8 pF of MOS capacitance and the quad gate: ~50 ps edges.
* DAC stand-in (tb/blocks/quad_bench_parts.sp): binary-weighted kit sinks and steering pairs,
* gates set by bench DC sources through rppd; ammeters vic/vis read a = I(IC)/(I(IC)+I(IS)).
* Each code is its own transient (3.8 ns); phase = lag of the rising crossings of OP-ON after the
* rising crossings of LOIP-LOIN, averaged over the four periods from 2.0 ns, in degrees (0..360).
* The stand-in's reference rppd is trimmed (alter) to I_FS = 2.2 mA (range_hi=1) or 1.1 mA.
* Prints per code: phase, a, spread of the four crossings, OP-ON peak, highest V(IC) and V(IS)
* (off-switch margin); per adjacent pair: deg per 1/255 of a; at code 128: the carrier at XP-XN
* (fundamental and peak), supply current per block, common modes, headroom, LO edge constant.
* Any measurement that fails prints ERROR and no max_deg_per_code.

.include cells/quad.sp
.include cells/limiter.sp
.include tb/blocks/quad_bench_parts.sp

* supplies: one per block so that each block's current is read alone
vddq vddq 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

* LO: CML levels VDD / VDD-0.30 V, 20 ps source edges, 400 ps period, Q lags I by 100 ps
vsip sip 0 pulse({vdd-0.3} {vdd} 0 20p 20p 180p 400p)
vsin sin 0 pulse({vdd} {vdd-0.3} 0 20p 20p 180p 400p)
vsqp sqp 0 pulse({vdd-0.3} {vdd} 100p 20p 20p 180p 400p)
vsqn sqn 0 pulse({vdd} {vdd-0.3} 100p 20p 20p 180p 400p)
xlip sip loip 0 quad_lo
xlin sin loin 0 quad_lo
xlqp sqp loqp 0 quad_lo
xlqn sqn loqn 0 quad_lo

* DAC stand-in; its steering gates from DC code sources (0 / VSW = 0.72 V, set per code below;
* code 128 until then, for the full-scale trim)
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0.72
vdb0 db0 0 0.72
vdb1 db1 0 0.72
vdb2 db2 0 0.72
vdb3 db3 0 0.72
vdb4 db4 0 0.72
vdb5 db5 0 0.72
vdb6 db6 0 0.72
vdb7 db7 0 0
xdac icb isb d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vddb 0 quad_dac
* ammeters between the stand-in's bus and the quad's pins
vic icb ic 0
vis isb is 0

* the blocks under test, and their next stage
xq ic is loip loin loqp loqn xp xn vddq 0 quad
xl xp xn vbn op on vddl 0 limiter
xvbn vbn vddb 0 quad_vbn
xpa op on vbn vddb 0 quad_paload

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.csparam rhi={range_hi}

.control
set noaskquit
save v(loip) v(loin) v(loqp) v(xp) v(xn) v(op) v(on) v(ic) v(is) v(xpa.pt) v(xdac.s7) v(vddq) vic#branch vis#branch vddq#branch vddl#branch
* results carried from code to code are shell variables (a vector made by let belongs to one plot)
set nfail = 0
set prevc = -10
set prevph = 0
set preva = 0
set maxstep = 0
set wc = 0
* trim the stand-in's reference resistor (rppd length, by alter) so that I_FS is 2.2 mA (high
* range) or 1.1 mA (low) at this corner, as bias is meant to deliver
let itgt = 1.1e-3*(1 + rhi)
let lref = 21.6e-6
let n = 0
while n < 4
  op
  let ifsop = -(vic#branch + vis#branch)
  let lref = lref*ifsop/itgt
  alter @n.xdac.xrref.nr1[l] = $&lref
  destroy
  let n = n + 1
end
op
let ifsop = -(vic#branch + vis#branch)
let lrefu = 1e6*lref
let ifsma = 1e3*ifsop
echo "stand-in reference rppd l = $&lrefu um, op I_FS = $&ifsma mA"
if abs(ifsop/itgt - 1) > 0.005
  echo "ERROR stand-in full scale not trimmed"
  set nfail = 1
end
destroy
foreach c 50 51 52 60 70 80 89 90 91 100 110 120 126 127 128 129 130 140 150 160 165 166 167 175 185 195 203 204 205
  let code = $c
  let vsw = 0.72
  let k = 0
  while k < 8
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let von = vsw*bit
    let voff = vsw*(1-bit)
    alter vd$&k dc = $&von
    alter vdb$&k dc = $&voff
    let k = k + 1
  end
  tran 1p 3.8n 0 1p
  let per = 400p
  let t0 = 2.0n
  let t1 = 3.6n
  let fc = 2.5e9
  let dlo = v(loip) - v(loin)
  let dout = v(op) - v(on)
  let dx = v(xp) - v(xn)
  * rising crossings: the reference, then the first output crossing after it
  let ph = 0
  let ph1 = 0
  let spread = 0
  let bad = 0
  let i = 1
  while i <= 4
    let tr = -1
    let to = -1
    meas tran tr when dlo=0 rise=$&i from=$&t0
    let tfrom = tr
    meas tran to when dout=0 rise=1 from=$&tfrom
    if tr < 0 or to < 0
      let bad = bad + 1
      echo "ERROR code $c crossing $&i not found"
    end
    let p = 360*(to - tr)/per
    if i = 1
      let ph1 = p
    end
    if p - ph1 > 180
      let p = p - 360
    end
    if p - ph1 < -180
      let p = p + 360
    end
    if abs(p - ph1) > spread
      let spread = abs(p - ph1)
    end
    let ph = ph + p/4
    let i = i + 1
  end
  * a from the measured currents
  let iic = -1
  let iis = -1
  meas tran iic avg vic#branch from=$&t0 to=$&t1
  meas tran iis avg vis#branch from=$&t0 to=$&t1
  * the ammeters' branch current flows from the DAC bus to the quad pin: sinking is negative
  let iic = -iic
  let iis = -iis
  let aa = iic/(iic + iis)
  let ifs = 1e3*(iic + iis)
  if iic <= 0 or iis <= 0
    let bad = bad + 1
    echo "ERROR code $c currents not read"
  end
  if spread > 0.05
    let bad = bad + 1
    echo "ERROR code $c not settled: crossings spread $&spread deg"
  end
  * output amplitude (AM left after the limiter) and the highest V(IC), V(IS) (off-switch margin)
  let opk = 0
  let icmax = 0
  let ismax = 0
  meas tran opk max dout from=$&t0 to=$&t1
  meas tran icmax max v(ic) from=$&t0 to=$&t1
  meas tran ismax max v(is) from=$&t0 to=$&t1
  echo "code $c : phase_deg = $&ph a = $&aa ifs_ma = $&ifs spread_deg = $&spread opon_pk_v = $&opk ic_max_v = $&icmax is_max_v = $&ismax"
  * step per 1/255 of a, adjacent codes only
  if code = $prevc + 1
    let d = ph - $prevph
    if d > 180
      let d = d - 360
    end
    if d < -180
      let d = d + 360
    end
    let step = abs(d/((aa - $preva)*255))
    echo "pair $prevc to $c : deg_per_code = $&step"
    if step > $maxstep
      set maxstep = $&step
      set wc = $prevc
    end
  end
  set prevph = $&ph
  set preva = $&aa
  set prevc = $c
  let nf = $nfail + bad
  set nfail = $&nf
  if code = 128
    * carrier at XP-XN: fundamental over four periods (integrals against cos and sin), and peak
    let cx = dx*cos(2*pi*fc*time)
    let sx = dx*sin(2*pi*fc*time)
    let ic1 = 0
    let is1 = 0
    meas tran ic1 integ cx from=$&t0 to=$&t1
    meas tran is1 integ sx from=$&t0 to=$&t1
    let amp = 2e3*sqrt(ic1^2 + is1^2)/(t1 - t0)
    let xmx = 0
    let xmn = 0
    meas tran xmx max dx from=$&t0 to=$&t1
    meas tran xmn min dx from=$&t0 to=$&t1
    let xpk = 1e3*(xmx - xmn)/2
    let iq = 0
    let il = 0
    meas tran iq avg vddq#branch from=$&t0 to=$&t1
    meas tran il avg vddl#branch from=$&t0 to=$&t1
    let iq = -iq*1e3
    let il = -il*1e3
    * common modes and headroom
    let xcm = 0
    let ocm = 0
    let ptmin = 0
    let icmin = 0
    let ismin = 0
    let s7min = 0
    meas tran xcm avg v(xp) from=$&t0 to=$&t1
    meas tran ocm avg v(op) from=$&t0 to=$&t1
    meas tran ptmin min v(xpa.pt) from=$&t0 to=$&t1
    meas tran icmin min v(ic) from=$&t0 to=$&t1
    meas tran ismin min v(is) from=$&t0 to=$&t1
    meas tran s7min min v(xdac.s7) from=$&t0 to=$&t1
    * LO edge: 10-90 % of the 0.30 V swing at LOIP
    let vddv = v(vddq)[0]
    let lo10 = vddv - 0.27
    let lo90 = vddv - 0.03
    let tlo1 = 0
    let tlo2 = 0
    meas tran tlo1 when v(loip)=$&lo10 rise=1 from=$&t0
    meas tran tlo2 when v(loip)=$&lo90 rise=1 from=$&t0
    let tau_lo = 1e12*(tlo2 - tlo1)/2.197
    let omx = 0
    let omn = 0
    meas tran omx max dout from=$&t0 to=$&t1
    meas tran omn min dout from=$&t0 to=$&t1
    let opk = (omx - omn)/2
    echo "carrier_xpxn_fund_mv = $&amp"
    echo "carrier_xpxn_peak_mv = $&xpk"
    echo "out_opon_peak_v = $&opk"
    echo "i_quad_ma = $&iq"
    echo "i_limiter_ma = $&il"
    echo "xp_cm_v = $&xcm  op_cm_v = $&ocm  pa_tail_min_v = $&ptmin"
    echo "ic_min_v = $&icmin  is_min_v = $&ismin  sink7_drain_min_v = $&s7min"
    echo "lo_tau_ps = $&tau_lo"
    wrdata quad_phase_c128.dat dlo dx dout
  end
  destroy
end
if $nfail > 0
  echo "ERROR: $nfail measurement failures; no figure"
else
  echo "max_deg_per_code = $maxstep at pair starting $wc"
end
.endc
.end
