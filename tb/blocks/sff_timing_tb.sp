* sff_timing_tb: sample_ff's setup, hold, clock-tree delay and D input capacitance, for the mapper's SDC
*
* bias + sample_ff. SCLK through sg13g2_buf_4 and each D line through sg13g2_buf_1 (as the whole-circuit
* harness), 50 ohm sources with 100 ps edges; a 0 V ammeter between each D buffer and its pin.
* SCLK (3 ns period) falls at 0.55 ns (sets the old state) and at 3.55 ns (the edge under test).
* Groups of flip-flops, one D waveform each:
*   sr (D7 D3 ROT): rises SR before the edge    sf (D6 D2 SGI): falls SF before it
*   hr (D5 D1 SGQ): rises HR after the edge     hf (D4 D0): falls HF after it
* Setup passes when every Q of its group is past VDD/2 at 1.1 x its clock-to-Q (taken with 1 ns of
* setup); hold passes when no Q of its group moves by 10 % of VDD before the next rising edge.
* Each boundary by bisection (8 steps, 2.3 ps); the figures are the last passing offsets, read between the
* SCLK pin's and the D pin's crossings of VDD/2.
* Prints setup_ns, hold_ns (SCLK pin), tree_ns (SCLK pin falling to ck falling, which closes the
* masters), setup_ck_ns, hold_ck_ns (against ck), tcq_ns, cin_bit_ff, cin_sel_ff (charge of one
* D edge over VDD, while SCLK is high, the master open).

.param range_hi=1
.param sr=1n sf=1n hr=1n hf=1n
vddb vddb 0 {vdd}
vdds vdds 0 {vdd}
vddi vddi 0 {vdd}
vref vref 0 {vdd}

* ---- SCLK and the D groups through kit buffers ----
vsclk sclk_s 0 pulse({vdd} 0 0.5n 100p 100p 1.4n 3n)
rsclk sclk_s sclk_r 50
xbsclk sclk sclk_r vddi 0 sg13g2_buf_4
vrange range_s 0 {vdd*range_hi}
xbrange range range_s vddi 0 sg13g2_buf_1
vsr sr_s 0 pwl(0 0 {3.5e-9-sr} 0 {3.6e-9-sr} {vdd})
vsf sf_s 0 pwl(0 {vdd} {3.5e-9-sf} {vdd} {3.6e-9-sf} 0)
vhr hr_s 0 pwl(0 0 {3.5e-9+hr} 0 {3.6e-9+hr} {vdd})
vhf hf_s 0 pwl(0 {vdd} {3.5e-9+hf} {vdd} {3.6e-9+hf} 0)
rsr sr_s sr_r 50
rsf sf_s sf_r 50
rhr hr_s hr_r 50
rhf hf_s hf_r 50
xb7 b7 sr_r vddi 0 sg13g2_buf_1
xb3 b3 sr_r vddi 0 sg13g2_buf_1
xbr br sr_r vddi 0 sg13g2_buf_1
xb6 b6 sf_r vddi 0 sg13g2_buf_1
xb2 b2 sf_r vddi 0 sg13g2_buf_1
xbi bi sf_r vddi 0 sg13g2_buf_1
xb5 b5 hr_r vddi 0 sg13g2_buf_1
xb1 b1 hr_r vddi 0 sg13g2_buf_1
xbq bq hr_r vddi 0 sg13g2_buf_1
xb4 b4 hf_r vddi 0 sg13g2_buf_1
xb0 b0 hf_r vddi 0 sg13g2_buf_1
* ammeters
va7 b7 d7 0
va6 b6 d6 0
va5 b5 d5 0
va4 b4 d4 0
va3 b3 d3 0
va2 b2 d2 0
va1 b1 d1 0
va0 b0 d0 0
var br rot 0
vai bi sgi 0
vaq bq sgq 0

* ---- the blocks ----
xbias range vb vsw vbn vddb 0 bias
xsff sclk d7 d6 d5 d4 d3 d2 d1 d0 rot sgi sgq ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 rotl rotlb sgil sgilb sgql sgqlb vsw vdds 0 sample_ff

* ---- loads: steering lines, 2^k gates and wire (sample_ff's own estimates, fF) ----
xl7 ds7 0 cparasitic c=270f
xl7b dsb7 0 cparasitic c=270f
xl6 ds6 0 cparasitic c=158f
xl6b dsb6 0 cparasitic c=158f
xl5 ds5 0 cparasitic c=97f
xl5b dsb5 0 cparasitic c=97f
xl4 ds4 0 cparasitic c=53f
xl4b dsb4 0 cparasitic c=53f
xl3 ds3 0 cparasitic c=50f
xl3b dsb3 0 cparasitic c=50f
xl2 ds2 0 cparasitic c=45f
xl2b dsb2 0 cparasitic c=45f
xl1 ds1 0 cparasitic c=40f
xl1b dsb1 0 cparasitic c=40f
xl0 ds0 0 cparasitic c=31f
xl0b dsb0 0 cparasitic c=31f
* lo_gen's select switch gates and 30 fF of select wire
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
* Values kept across runs are shell variables: each run's vectors live in its own plot.
* ---- one run at 1 ns of setup and hold: clock-to-Q, tree delay, input charge ----
tran 2p 4.9n 0 10p
let vh = v(vref)[0]/2
set vh = "$&vh"
meas tran tclk when v(sclk)=$vh fall=2
meas tran tck when v(xsff.ck)=$vh fall=2
let tree = tck - tclk
set tree = "$&tree"
meas tran tq7 when v(xsff.q7)=$vh rise=1 from=$&tclk
meas tran tqr when v(xsff.qr)=$vh rise=1 from=$&tclk
meas tran tq6 when v(xsff.q6)=$vh fall=1 from=$&tclk
meas tran tqi when v(xsff.qi)=$vh fall=1 from=$&tclk
let tcq_r = max(tq7, tqr) - tclk
let tcq_f = max(tq6, tqi) - tclk
set tcq_r = "$&tcq_r"
set tcq_f = "$&tcq_f"
* charge of one D edge 1 ns before the edge under test (SCLK high: master open)
let t0 = tclk - 1.3n
let t1 = tclk - 0.3n
meas tran q7 integ i(va7) from=$&t0 to=$&t1
meas tran qr integ i(var) from=$&t0 to=$&t1
meas tran q6 integ i(va6) from=$&t0 to=$&t1
meas tran qi integ i(vai) from=$&t0 to=$&t1
let cb = 1e15*max(abs(q7), abs(q6)) / (2*$vh)
let cs = 1e15*max(abs(qr), abs(qi)) / (2*$vh)
set cb = "$&cb"
set cs = "$&cs"

* ---- bisection on the source offsets; lo fails, hi passes ----
set sr_lo = -0.2e-9
set sr_hi = 0.4e-9
set sf_lo = -0.2e-9
set sf_hi = 0.4e-9
set hr_lo = -0.2e-9
set hr_hi = 0.4e-9
set hf_lo = -0.2e-9
set hf_hi = 0.4e-9
set ok = 0
set k = 0
while $k lt 9
  if $k lt 8
    let sr = ($sr_lo + $sr_hi)/2
    let sf = ($sf_lo + $sf_hi)/2
    let hr = ($hr_lo + $hr_hi)/2
    let hf = ($hf_lo + $hf_hi)/2
  else
    let sr = $sr_hi
    let sf = $sf_hi
    let hr = $hr_hi
    let hf = $hf_hi
  end
  set sr = "$&sr"
  set sf = "$&sf"
  set hr = "$&hr"
  set hf = "$&hf"
  alterparam sr = $sr
  alterparam sf = $sf
  alterparam hr = $hr
  alterparam hf = $hf
  reset
  tran 2p 4.9n 0 10p
  meas tran tclk when v(sclk)=$vh fall=2
  let tcr = tclk + 1.1*$tcq_r
  let tcf = tclk + 1.1*$tcq_f
  meas tran v7 find v(xsff.q7) at=$&tcr
  meas tran v3 find v(xsff.q3) at=$&tcr
  meas tran vr find v(xsff.qr) at=$&tcr
  meas tran v6 find v(xsff.q6) at=$&tcf
  meas tran v2 find v(xsff.q2) at=$&tcf
  meas tran vi find v(xsff.qi) at=$&tcf
  meas tran m5 max v(xsff.q5) from=$&tclk to=4.9n
  meas tran m1 max v(xsff.q1) from=$&tclk to=4.9n
  meas tran mq max v(xsff.qq) from=$&tclk to=4.9n
  meas tran m4 min v(xsff.q4) from=$&tclk to=4.9n
  meas tran m0 min v(xsff.q0) from=$&tclk to=4.9n
  let p_sr = min(v7, min(v3, vr)) gt $vh
  let p_sf = max(v6, max(v2, vi)) lt $vh
  let p_hr = max(m5, max(m1, mq)) lt 0.2*$vh
  let p_hf = min(m4, m0) gt 1.8*$vh
  if $k lt 8
    if p_sr
      set sr_hi = $sr
    else
      set sr_lo = $sr
    end
    if p_sf
      set sf_hi = $sf
    else
      set sf_lo = $sf
    end
    if p_hr
      set hr_hi = $hr
    else
      set hr_lo = $hr
    end
    if p_hf
      set hf_hi = $hf
    else
      set hf_lo = $hf
    end
  else
    let okv = p_sr * p_sf * p_hr * p_hf
    set ok = "$&okv"
  end
  let kk = $k + 1
  set k = "$&kk"
end

* ---- the last run (every group on its passing side): offsets at the pins ----
meas tran td7 when v(d7)=$vh rise=1
meas tran td6 when v(d6)=$vh fall=1
meas tran td5 when v(d5)=$vh rise=1
meas tran td4 when v(d4)=$vh fall=1
let setup = 1e9*max(tclk - td7, tclk - td6)
let hold = 1e9*max(td5 - tclk, td4 - tclk)
let tree = 1e9*$tree
let setup_ck = setup + tree
let hold_ck = hold - tree
let tcq = 1e9*max($tcq_r, $tcq_f)
echo "bisect_ok = $ok"
if $ok gt 0
  echo "setup_ns = $&setup"
  echo "hold_ns = $&hold"
  echo "tree_ns = $&tree"
  echo "setup_ck_ns = $&setup_ck"
  echo "hold_ck_ns = $&hold_ck"
  echo "tcq_ns = $&tcq"
  echo "cin_bit_ff = $cb"
  echo "cin_sel_ff = $cs"
end
.endc
.end
