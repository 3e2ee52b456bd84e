# Design failures

Each failure met while designing dill-phasor: what was seen, its cause, and the fix. Grouped by
block; the runs named are in build/runs/ (not committed) and were made with the block benches in
tb/blocks/ at tt unless a corner is named.

## Sizing tables

- **Gate capacitance four times low.** The first tables took Cgg from PSP's `cgg`, which leaves out
  the overlap and fringe capacitances; an AC measurement of a 5 um gate at L = 0.13 um gave
  6.05 fF against 1.41 fF in the table, and fT read 46 GHz instead of about 11 GHz at gm/ID 15.
  Fix: Cgg = cgg + cgsol + cgdol (phasor/tables.py), which agrees with the AC figure.

## quad and limiter

- **Phase offset at the major carry (bench stand-in).** Codes 127 -> 128 stepped 0.227 deg against
  0.35 deg for their neighbours: the DAC stand-in drove every steering gate through 1.1 kohm, so
  the gate RC grew with bit weight and the bits answered the 2f ripple on IC/IS differently.
  Fix: drive impedance scaled as 1/2^k with each bit's fan-out (stand-in: 2.56 kohm / 2^k, equal
  units); the same rule binds sample_ff's drivers. Result 0.359 deg.
- **An output crossing fell after the end of the run**, and the phase read failed loudly. Fix: a
  longer run (3.8 ns).
- **.noise stored nothing, then its operating point failed.** The transient's save list carried
  over and no source had an AC value. Fix: `delete all` after the transient and an isolated
  `ac 1` source.
- **The stand-in's full scale fell to 1.6 mA at ss_hot** (reading -146.8 dBc/Hz) through its
  rppd-from-VDD reference. Fix: the block bench trims the reference to 2.0 / 1.0 mA and fails if the
  trim misses.
- **A gm/ID 15 limiter input pair (128 um) cost 1 dB of carrier** at XP-XN (more C_S) without
  limiting harder, because stage 1's own output pole bounds its gain at 2.5 GHz. Fix: 64 um.
- **The first full-scale trim gave NaN**: all gates at 0 V, I_FS = 0. Fix: the netlist starts at
  code 128.

## bias, dac_array, sample_ff

- **W·L ≈ 200 um² is too small for the unit sink.** At L ≤ 10 um a sink VDSAT of 0.15 V in the
  high range means gm/ID ≈ 18.5 in the low range, which gives sigma 0.51 %. Fix: W·L = 400 um²
  (w = 40 um, l = 10 um), 0.36 % for the sink alone.
- **An NMOS follower cannot make VSW**: at ss_cold VSW ≈ 0.8 V needs a gate near 1.45 V, above
  VDD. Fix: a PMOS source follower off a PMOS diode replica.
- **Wide PMOS fingers lose their current in the model**: sg13_lv_pmos w=50u ng=1 carried 1/75 of
  what ng=10 does, so DS7 never rose. Fix: fingers of 5 um or less.
- **PMOS-only drivers on the VSW rail were too slow** (14 uA/um at tt, 5 at ss_cold with the bulk
  at VDD): lines crossed at 0.4 V, the DAC current dipped to 0.4 mA and VSW drooped 72 mV. Fix: an
  NMOS follower from a pulsed VDD rail for the edge, a PMOS from VSW to finish it, and a pull-down
  enabled by the complementary line (make before break).
- **Followers held on leaked into VSW** (0.6 uA/um at tt, 3.3 at ff_cold). Fix: the follower rail
  is pulsed for about 0.8 ns after SCLK falls and parked at VSW between pulses.
- **A single-sided slave gave a midscale glitch**: QB lagged Q by about 200 ps when D fell, so IC
  lost 127 units before bit 7 arrived. Fix: the slave is written from both sides.
- **VSW recovered too slowly** (20 pF with 100 uA: C/gm ≈ 10 ns, 0.2 % tails). Fix: the PMOS
  gated one stage late, 10 pF, 150 uA.
- **One unit cannot be read alone on IC in the block bench**: the stand-in's source node at
  4-8 uA settles over tens of ns, so bit 0 read -86 %. Fix: weights read near midscale from the
  ratio a; the mismatch bench reads currents after long, quiet steps.

## lo_gen

- **VBN pulled 40 mV low in transient** by the tails switching at the triode edge, so every tail
  lost about 30 % of its current. Fix: 1.6 pF of MOS decoupling on VBN inside lo_gen.
- **A CML-to-CMOS converter with a PMOS mirror load was too slow** (4-6 V/ns edges): a mirror turns
  off slowly from zero current, and the VDD-referred CML input limits the PMOS overdrive. A bleed
  current did not save it. Fix: a 0.6 V CML buffer, then a ratioed cross-coupled NMOS/PMOS stage.
- **That stage's outputs are both low at every transition** (single-ended duty 31-37 %), and the
  narrow pulses died in the CMOS chain; set-reset latches worked at tt but were too slow at ss_cold.
  Fix: two inverters with joined outputs average the early and late edges: 50 % at every corner.
- **The select was too slow at ss_cold** as a transmission-gate tree, as four tristates on one
  node, and as two tristate levels. Fix: the true/inverted choice became the path's input mux, and
  one 2:1 tristate level is left for ROT.
- **Reset released late or leaked.** A CMOS switch driven through a converter released 170-300 ps
  late; a CML-driven forcing gate leaked at the clock crossings (1.3 deg of I/Q error); a CMOS
  enable taken from that gate oscillated. Fix: a forcing branch in the slave's tail, its gate at
  CMOS levels from the last retiming latch; release about 57 ps after the clock edge at tt.
- **The divider's swing fell to 0.29 V at ss_hot** (tail in triode, weaker bias) and the LO died.
  Fix: a 30 um clock pair, 1 kohm divider loads, 2.2 kohm buffer loads.
- **A start 67 ps before the CKP edge at ss_cold counted 5 edges, not 4.** Fix: the first retiming
  latch at 0.2 mA, fed by RSTB directly.
- **The bench's windows overlapped the next select change at slow corners** (theta_rot read 19 deg).
  Fix: earlier windows, steps measured against the mean of the direct windows on either side.
- **The LO wire was counted twice** (30 fF in lo_gen and in quad). Fix: kept in quad only.

## Whole-circuit benches (integration)

- **A phase read failed on the reference's start.** The divider's I output is held until RSTB, so
  its first period after release spans 1.8 ns and the period check over the whole record refused
  every window. Fix: the reference's period is judged only about the window read
  (phasor/measure.py lags_in).
- **The unit current could not be read alone on IC** in the mismatch bench (bit 0 read -76 %): a
  side carrying a unit or two slews its source node for tens of ns. Fix: codes about midscale
  (64, 192, 128 and 128 + 2^k), and bit weights from a = I(IC)/(I(IC) + I(IS)), which also cancels a
  slow common drift of the full scale.
- **The first mismatch sequence was one code late**: code 0 was presented before SCLK's first
  falling edge had captured anything. Fix: SCLK falls first at 2.55 ns, with code 0 on the inputs
  from the start.
- **The noise bench's operating point lost the code.** A plain .op of the frozen circuit needs gmin
  stepping, which drops .nodeset, and every flip-flop of sample_ff landed at 0 (I(IC) = 0, V(XP) -
  V(XN) = 0.24 V); an .op after a transient that ended in the frozen state went the same way. The
  validity checks refused the figure. Fix: the operating point by ngspice's transient method
  (optran, 40 us, long enough for VB's filter), whose state the same checks then accept.
- **The divider held in reset puts I and Q on the same side**, not the zero-crossing state. Fix:
  SGI = 1 (carrier quadrant 1, same amplitude at a = 0.5), checked by V(XP) - V(XN) < 10 mV and its
  sign.
- **The junction trim missed its codes.** Codes predicted from the ideal curves (atan((1-a)/a),
  theta_rot = 45) were 13 degrees (30 codes) off on the rotated curve, because the filtered and
  limited carrier sum bends the static curve (0.25 deg a code near a = 0.3, 0.45 near a = 0.7), so
  all five entries fell on the edge of the measured window and repeated one code: a step of zero
  that would have passed the row. Fix: a coarse transient (curve ends and two codes of each curve)
  predicts the codes by interpolation, the fine transient measures +-3 codes round them, and the
  bench gives no figure unless every pick lies within 0.6 degrees of its target.
- **The R2 probe counted DS7's answer to the previous edge as an early move.** Fix: the probe looks
  only in the half period before the capturing edge, where SCLK rises and the mapper's outputs move.
- **The transient operating point of the noise bench was fragile**: the optran run above failed
  ("timestep too small" or an unresolved latch) at tt, ss_cold and ss_hot in the first whole run.
  Fix: a 5 ns transient with RSTB low and the clock stopping after 2 ns runs the circuit into the
  frozen state; every node's final voltage becomes a .nodeset of the noise deck, whose plain .op
  then converges at once (10 s at tt) with no stepping. Its first try read no node: the raw file
  names nodes v(NODE), which the reader skipped; it now unwraps them.
- **With the divider held in reset by RSTB, SGI = 1 put both carriers on XN** (V(XP) - V(XN) =
  +0.24 V, LOIN and LOQN high; build/runs/noise_r1_tt). Fix: SGI = SGQ = 0 (quadrant 0, the same
  amplitude at a = 0.5); the checks then read V(XP) - V(XN) = -0.94 mV and I(IC) - I(IS) = 0.998
  unit at tt, and noise_dbc = -147.47 (high range), -142.17 at ss_cold (low range).
- **One mismatch sample missed its operating point** (seed 30, low range, tt): Newton, gmin and
  source stepping failed, ngspice fell back silently to a transient operating point, and that left
  VB at 0.60 V against 0.22 V at DC (VB's 6.6 us filter had not moved), so the full scale read
  13 mA and the unit deviation -11 %, which made the row's sigma 1.8 %. Fix: a .nodeset of VB and
  the reference's gate at 0.27 V in the whole-circuit decks (tb/harness.sp, tb/mismatch.sp,
  tb/noise.py), after which the sample converges with gmin stepping and reads -0.07 %; and every
  deck bench now gives no figure when its log shows the transient fallback (phasor/post.py
  operating_point; the command benches already refused it in phasor/kit.py simulate).
- **The mismatch bench took 1.5 CPU-min a sample**, 120 CPU-min for the row's 80 seeded runs (R5).
  Fix: two codes (128, 129) instead of nine: the bit-0 unit against the mean unit, which is 1/255
  of a's span since every unit conducts into IC or IS; 12.6 ns a sample, 51 CPU-min for all 80.
- **Settling misses at the slow corners** (first cut): 2.90 ns at ss_hot and 2.74 ns at ss_cold
  against 2.0 ns (1.57 ns at tt), the worse of the two steps. Cause not isolated yet: the DAC block
  bench alone settles in 1.6 ns at tt, which points at the IC/IS nodes (about 1 pF) and the
  steering-gate drivers on VSW rather than the quad's second pole. No fix attempted yet; the row
  stands in signoff/pending.
- **The junction bench found no codes at ff_cold** in the first whole run: theta_rot is 34 degrees
  there, so the junction lies at direct code 119, beyond the coarse span (0, 48, 96), and straight
  lines clamped the prediction to 96; the pick check refused the figure (6.5 degrees from target).
  Fix: coarse codes 0, 64, 128 and 127, 191, 255, and a quadratic through each curve's three
  points (on the first run's tt points it predicts 88.3 and 214.2, where the trim picked 88-89
  and 214-215; extrapolated at ff_cold it gives 119).
- **The noise bench's divider slave was unresolved at ss_hot** (0.066 V apart): the clock was
  stopped with the slave transparent, where its input (I = 1) and the reset branch (Q = 0) fight.
  Fix: the clock stops with CKP high, so the slave holds and the master follows it; ss_hot then
  reads -145.09 dBc/Hz (high range).

## Carrier-state bench (tb/blocks/carrier_tb.sp, phasor/carrier.py)

- **The idle carrier moved the active one by degrees.** With the whole full scale on IS (the Q
  carrier alone), toggling SGI moved the output 3.4 deg at tt (build/carrier/sw_tt): the idle I
  pair still commutates its LO into the loads, and that feedthrough flips with its select. Eight
  windows with the idle select held would read it as a duty term: I- minus I+ came out 176.7 deg
  (-3.3 deg) at tt with the idle Q held at Q+, against -0.1 deg once it is cancelled. Fix: every
  carrier state is run with the idle carrier in both polarities (16 windows, each a carrier
  quadrant's curve end) and a state's phasor is the mean of its two windows.
- **The DAC stand-in's switch took > 5 ns to settle.** Its steering gates (~0.6 pF each) were
  driven by kit buffers, then kit inverters, supplied from VSW: their PMOS see only VSG = VSW
  (0.6 V at ss_hot), so the edges took 1.3-3 ns; switching both gates at once collapsed the sink's
  drain and kicked VB by 9 mV through the sink's gate-drain capacitance. Fix: drivers as sample_ff's
  (an NMOS follower from the supply, pulsed, for the edge, a PMOS from VSW to hold, an NMOS pull-down)
  and make before break (the IS gate first, the IC gate 0.15 ns later). What stays (about 4 ns at
  ss_hot) is the idle side's node floating up and VSW recovering; that window is 1.6 ns longer.
- **The crossing just before a boundary moved** by 0.05-0.2 deg at every select change and by
  0.5 deg before the sink's switch, whose IS gate moves 0.15 ns before the IC gate that the first
  post watched. Fix: both steering gates are recorded, a change's lines are taken together, and a
  window's read ends 0.25 ns before the first of them crosses.
- **The first windows had not settled**: the present lo_gen takes about 5 ns from the clock's start
  to settle within 0.1 deg at ss_hot (VBN and the CMOS paths), and 1.7-2.5 ns after each select
  (tt to the slow corners), with creeps of 0.02-0.05 deg/ns afterwards. The post refused them
  (halves 0.1 deg apart or more). Fix: the first window ends at 7.2 ns (8.8 ns since, below) and
  each lasts 4.4 ns, 75-77 ns in all (about 5.4 CPU-min a run at tt); a faster-settling lo_gen may
  shorten t_first, t_win and t_sink, which the post then judges the same way.
- **Seeds 9 and 15 at tt lost their operating point** (20-seed runs): Newton, gmin and source
  stepping failed and ngspice fell back to a transient operating point, which the post refuses;
  five of twenty seeds needed source stepping. Cause: with the clock standing at CKP low, the
  divider's master and two of the reset retimer's latches in lo_gen hold, so the DC solution is
  bistable in three places. A .nodeset of the divider's nets saved seed 9 but not seed 15. Fix: the
  bench's clock stands at its crossing (0.75 V both sides) at the operating point and starts from
  there; every latch is then half open, and all five hard seeds converge with gmin stepping alone.
  Started from there, ss_hot's first window settled more slowly (0.05 deg per 0.4 ns still at
  7 ns; the post refused it): the first window now ends at 8.8 ns.
  tb/harness.sp holds the clock at CKP low in the same way (the whole-circuit benches).
