# Design failures

Each failure met while designing dill-phasor: what was seen, its cause, and the fix. Grouped by
block; the runs were made by hand (their folders not kept) with the block benches in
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

### First cut (CML divider, CML-to-CMOS converters, CMOS paths and selects; replaced)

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

### Rebuild: CML after the divider (polarity crossbar, delay stage, ROT select in the driver)

Runs by hand, sizing sweeps among them (their folders not kept); lo_gen_tb is
tb/blocks/lo_gen_tb.sp, the carrier bench tb/blocks/carrier_tb.sp (limiter output).

- **The carrier states spread by degrees under mismatch** (review T1; first cut, lo_gen_tb, 8
  seeds, tt: theta_rot 44.0-51.7 deg, LO quadrature -1.2..+6.3 deg, LO duty 45.9-51.8 %, polarity
  shift 168-185 deg). Cause: ratioed CML-to-CMOS converters, 0.7-2 um CMOS stages and selects that
  make a chain carry the opposite edge. Fix: everything after the divider CML and differential.
- **Large pairs on the divider stopped it.** Seen: crossbar pairs 24u/0.26u (64 fF a divider node at
  balance, AC at 2.5 GHz) on the first-cut divider (0.6 mA, 1 kohm, 25 fF nodes): 0.12 V of swing
  at tt. With the divider at 1.0-1.5 mA a latch the pairs fit at tt, but at ss_hot its high level
  stayed 60-80 mV under VDD (swing 0.25-0.30 V, 3-5 mV/ps at the crossing), and with 24u/0.26u
  pairs everywhere within 9 mA the LO swung 0.21 V p-p at tt and 0.12 V at ss_hot (by
  hand). Cause: a node's slope is about I/C; a 6 um2 gate at L=0.26 is ~56 fF, so every node
  with fanout 2 at ~1 mA is a 50-70 ps pole and the stages' gain at 2.5 GHz falls under 1 at
  ss_hot. A pair's time error is sigma(Vos) C/I, with sigma ~ 1/sqrt(area) and C = C0 + c area:
  flat about c area = C0 (24u/0.26u on a 1.5 mA divider: 2.2 mV / 6.5 mV/ps = 0.34 ps; 16u/0.2u on
  1.2 mA: 3.2 / 8.8 = 0.36 ps). Fix: pairs at L=0.2 sized for speed at that optimum: crossbar and
  delay 16u/0.2u, driver 32u/0.2u direct and 64u/0.2u rotated; divider 1.2 mA, 486 ohm.
- **The kit's length spread makes L=0.13 pairs no better.** Each device's L is drawn with sigma
  2 nm; at 20 uA/um that is 2.3 mV of VTH at L=0.13, 0.56 mV at 0.2 and ~0 at 0.26.
  A 24u/0.13u pair (4.5 mV) is as fast as a 32u/0.2u one (2.2 mV) is slow: no gain in time error;
  L=0.13 pairs also leave the driver's tail 0.01 V over VDSAT at ss_cold. L=0.2 kept.
- **A retimed crossbar (a latch clocked as the master for I, as the slave for Q) did not switch.**
  The aim: LO edges from the clock, not from the divider's slope. Its tail sat at 0.22 V (the
  clock pair under the 0.75 V clock, a select switch, the crossbar), 8u/0.2u track pairs could not
  steer 1.2 mA with the divider's +-0.37 V, and its latch did not restore the swing: LO 0.115 V p-p
  at ss_hot; with 16u/0.13u track pairs 0.15 V. Not kept.
- **A passive RC delay** (rppd in series and a MOS capacitor in place of the delay stage, its
  1.2 mA moved to the crossbars) loaded the crossbar output: LO 0.22 V p-p at tt, 0.12 V at ss_hot Not kept.
- **Slow select edges read as unsettled windows.** Carrier bench, 8 seeds: 4 runs gave no figure,
  the next ROT change showing in a window's last periods 0.25 ns before ROTL reached mid-level.
  Cause: ROTL and ROTLB each drove two 48 um switch gates (~150 fF with the 30 fF wire) from a kit
  buffer, and the switches move near VTH. Fix: six select inverters in lo_gen (4u/8u for ROT,
  2u/4u for SG); each port sees one small gate, each switch gets its own edge.
- **theta_rot tracks the corners.** The delay stage's pole (824 ohm into the rotated pair's gates,
  no MOS capacitor needed once that pair was doubled): at the limiter output (carrier bench) 44.6
  deg at tt, 47.6 ss_hot, 46.2 ss_cold, 42.4 ff_cold (first cut 34.3-66.3 deg with inverters). With
  730 ohm it read 42.6 deg at tt at the output (46 at the LO lines): the limiter-output figure is
  the one trimmed.
- **LO jitter at ss_hot (T13), estimate** (tb/blocks/lo_gen_jitter_tb.sp): 14.7 nV/rtHz at LOIP - LOIN
  at 20 MHz with every stage at its crossing, over the LO's 2.45 mV/ps: 6.0 fs/rtHz, -143.5 dBc/Hz,
  as large as the frozen floor (-143.8 at ss_hot, high range). The divider's latches are in it,
  linearised at their balance. The slow LO edge at ss_hot is the lever, as for the carrier above.
- **The LO edges are soft at the slow corners and the carrier at XP-XN lost 1.3 dB at ss_hot.**
  Seen: noise bench at ss_hot, high range: carrier 84.9 mV against 98.7 mV with the first-cut
  lo_gen (the same frozen noise, 3.885 nV/rtHz): noise_dbc -143.78 against -145.09 (limit -145);
  low range -140.39 against -141.50. The LO swings 0.17 V p-p at ss_hot (first cut 0.25 V). Cause:
  the first cut drove its CML drivers with CMOS edges (a converter's gain); CML stages at 0.3-0.45 V
  swing have a gain of 1-1.5 at 2.5 GHz at ss_hot, so the LO keeps the divider's triangular shape,
  and with the crossing held at VDD - I R/2 a soft LO has less amplitude. Tried at ss_hot (XP-XN p-p
  at a = 0.5, first cut 0.235 V, rebuild 0.173 V): a larger crossbar swing 0.179;
  a wider driver pair 0.175; a larger driver load 0.185; a cross-coupled pair in the crossbar
  0.176 and, regenerative, 0.169; crossbar at 1.5 mA 0.170; divider 1.6 mA with a 20u/0.13u
  crossbar, 48u driver pair and 217 ohm (about +2 mA) 0.196-0.206. With square 0.35 V inputs the
  driver and quad give 0.211, so the loss is in the chain's gain, not the driver.
  Open: the all-CML path within 9 mA does not restore the first cut's LO at the slow corners.
  (Answered in round 2 below: a retiming latch and a 2.1 mA driver.)
- **The carrier states at the limiter output are set by the quad and the limiter under mismatch.**
  Carrier bench, 8 seeds, tt: duty terms sigma 2.5-2.9 deg, quadrature 1.6 and 2.8 deg, rot_skew
  3.0 deg, while lo_gen's own at its LO lines (lo_gen_tb, 8 seeds) are 1.2-1.6 deg (direct duty),
  0.6-0.8 deg (quadrature) and 0.28 deg (rot_skew). Cause (estimates): a DC offset at the limiter
  input (its 64u/0.13u pair, ~3.7 mV with the length spread) moves the output's rising crossings
  by V/A each way with polarity: ~2.8 deg of duty term a 3.7 mV at A = 150 mV; the quad switch
  pairs' offsets (160u/0.13u, ~3.5 mV) over the LO's slope, larger as the LO softens. Not lo_gen's
  to fix; reported with the LO-line figures. (Corrected in round 2 below: a DC offset after the
  polarity choice shifts both polarities alike and gives no duty term; a perturbation study puts
  the duty terms in lo_gen's divider and crossbar.)
- **The LO lines' quadrature at a = 0.5 reads 4.9 deg (first cut 2.3 deg)** in lo_gen_tb, while the
  carrier bench (one carrier at a time) reads 0.07-0.11 deg. With the quad replaced by equal
  capacitors the I and Q drivers' delays are equal (53.9 ps each). Cause: at a = 0.5 the I edges
  take the quad's output from an extreme to the middle and the Q edges from the middle to the
  other extreme, so the switches' drain voltages and Miller capacitance differ between the lines;
  softer LO edges show more of it. Not fixed; to be read at the limiter output at a = 0.5.

### Round 2: a retiming latch after the crossbar (noise at ss_hot, carrier-state terms)

Runs: signoff sim and probes by hand (lo_gen + quad at a = 0.5, the quad's output
fundamental, which reads 1.6 % under the noise bench's carrier; perturbation copies), not committed.

- **noise_high missed at ss_hot: -143.75 dBc/Hz against -145** (first rebuild; first cut -145.09).
  Seen: noise bench, high range: carrier at XP-XN 84.6 mV (first cut 98.7 mV) over the same frozen
  floor (3.885 nV/rtHz). The LO swung 0.17 V at ss_hot (0.20 V at ss_cold), its high level 33 mV
  under VDD. Cause: the crossbar gave the driver a triangular +-0.29 V at ss_hot, which did not
  switch its 32u/0.2u pairs fully, and every CML tail follows VBN, whose rppd reference gives about
  75 % of its tt current at ss_hot (VDD - VGS falls, R rises 10 %): I R falls to about 0.84 of tt
  before any gain is lost. What the carrier needs (quad with ideal square LO lines at ss_hot):
  0.25 V with 60 ps edges gives 112 mV, 0.30 V 115 mV, against 85.9 mV as built: a square LO of
  about 0.3 V. Tried (probe at ss_hot): the driver at 2.0 mA alone 93.7 mV (+0.75 dB); the previous
  attempt's retiming latch after the crossbar 101.9 mV; with the driver at 2.1 mA 105.2 mV.
  Fix: per carrier a CML retiming latch after the crossbar, clocked as the divider latch that makes
  that carrier (its regeneration gives the driver a square +-0.41 V at ss_hot), and the driver at
  2.1 mA into 216 ohm (0.33 V fully switched at ss_hot) with a 24u/0.13u direct pair, whose drains,
  not the quad's gate, were the part of the line's capacitance to cut; the rotated pair 40u/0.13u
  with no MOS capacitor switches on the delay stage's softer edge (rotated carrier as strong as the
  direct one). Paid for by the divider at 0.8 mA (607 ohm: it now drives two 6 um crossbar gates
  a node), the crossbar at 0.5 mA (1.2 kohm, 6u/0.13u: it drives only the latch's track pair) and
  the delay stage at 0.4 mA (1.15 kohm into the rotated gates). lo_gen draws 10.1 mA at tt (8.74),
  7.7 at ss_hot, 12.9 at ff_cold; the function bench reads 19.28 mW at tt (limit 20 for the core).
  Result, noise bench, high range: ss_hot -145.95 dBc/Hz (carrier 109.4 mV; 0.95 dB margin), tt
  -148.51 (131.2 mV), ss_cold -147.45 (109.3 mV), ff_cold -150.83 (149.4 mV); low range ss_hot
  -142.23, tt -144.99, ss_cold -143.94, ff_cold -147.43. LO at tt: high VDD - 0.014 V, low
  VDD - 0.40 V, crossing VDD - 0.22 V (lo_gen_tb); swing 0.30 V at ss_hot, 0.32 ss_cold, 0.46
  ff_cold. The lower crossing costs the DAC headroom (R6, function bench): V(IC) >= 0.521 V at tt,
  0.411 at ss_cold (line 0.27), 0.480 at ss_hot, 0.568 at ff_cold. theta_rot at the limiter output
  45.6 deg at tt, 48.1 ss_hot, 47.1 ss_cold, 43.2 ff_cold; quadrature 0.03-0.09 deg; the divider's
  first I edge is still the 4th CKP edge at every corner (function bench).
  Variants that did not serve (probe at ss_hot): every pair after the divider at L=0.2 (retiming
  latch 16u/0.2u, driver 32u/0.2u and 48u/0.2u, delay 16u/0.2u) 97.2 mV; the latch's pairs alone at
  L=0.2 102.4 mV; a 175 ohm driver load at the same current -1.4 %.
- **The carrier-state terms, attempt 2: what the retiming latch and the drawn sizes bought.** The
  mechanism (first rebuild's perturbation study): a carrier's LO duty error made before the polarity
  crossbar flips sign with the polarity, puts a DC term I R (2d - 1) on XP-XN that flips with it and
  moves the limiter's rising crossing, about 5 deg of duty term per 1 % of LO duty; an error made
  after the crossbar shifts both polarities alike (I/Q or ROT skew, no duty term). The previous
  attempt's retiming-latch experiment (its outcome not recorded then) had already cut the divider's
  and crossbar's duty sensitivities about five times. What the latch does: its edges start at the
  clock's, so the divider's and the crossbar's edge errors reach the LO only through the latch's
  setup, about 25 ps at tt (crossbar output crossing 75 ps after the clock edge, latch opening at
  100 ps). Perturbation table (one device or load at a time, carrier bench at tt, sigma of each
  device from 60 draws of the kit's mismatch; each row counts the pair or load and its twin in the
  other carrier; the divider's slave taken as its master mirrored, checked on its load and track
  pair), sigma in deg, first rebuild -> round 2:
  duty terms (I/Q, dir/rot): total 2.42-2.66 -> 1.15-1.30; divider loads 0.6-1.2 -> 0.15-0.17
  (36 um2, and through the latch); divider track pairs 0.3-1.3 -> 0.45-0.51; latch pairs 0.6-0.9
  -> 0.63-0.70; crossbar pairs 0.9-1.0 each -> 0.58-0.70 (sensitivity a third, sigma 4.9 mV for
  2.3 mV at 6u/0.13u).
  I/Q skew (dir/rot): total 2.92/3.09 -> 2.18/2.67; quad switches 2.42/2.16 -> 1.35/1.37 (the same
  switches; the LO's slope 3.9 -> 6.9 mV/ps at tt); crossbar pair a 0.77/0.76 -> 0.45/0.50, pair b
  0.50/0.65 -> 0.43/0.49; crossbar load 0.52/0.56 -> 0.09/0.10; driver loads 0.40/0.33 ->
  0.13/0.15 (51 um2); driver direct pair 1.03 -> 1.22;
  added by the latch: track pair 0.68/0.78, clock pair 0.53/0.49, latch pair 0.47/0.44, load 0.17.
  rot_skew: total 2.13 -> 2.28; delay pair 1.42 -> 0.80 (16u/0.2u); delay load 0.62 -> 0.24
  (70 um2); driver rotated pair 0.98 -> 1.73 and direct pair 1.03 -> 1.22 (24u and 40u at L=0.13
  for the carrier at ss_hot, against 32u and 64u at L=0.2). rot_pol 0.36/0.26 -> 0.15/0.15.
  8 seeds at tt (carrier bench, sigma, first rebuild -> round 2; other draws, as the netlist
  changed; an 8-sample sigma is good to about +-25 %): duty_i_dir 2.52 -> 0.85, duty_q_dir 2.64 ->
  2.17, duty_i_rot 2.78 -> 0.95, duty_q_rot 2.93 -> 2.47, rot_skew 3.02 -> 2.16, rot_pol_q 0.304
  -> 0.301, rot_pol_i met -> 0.10, I/Q skew dir 1.65 -> 1.86, rot 2.79 -> 3.30. A second draw of
  8 (--seed 2) reads duty 1.30, 1.07, 1.49, 1.22, rot_skew 2.13, rot_pol 0.20 and 0.15, I/Q skew
  2.00 and 2.96: the first draw's Q duty terms were its own; over the 16, duty 1.16, 1.65, 1.33,
  1.88, rot_skew 2.09, rot_pol 0.16 and 0.23, I/Q skew 1.87 and 3.04.
  Tried on the latch's setup (perturbation of the divider's load and a crossbar pair): divider
  470 ohm and crossbar 0.9 kohm (data 13 ps earlier, less swing): the leak through the latch grew
  2-9 times; crossbar 1.6 kohm (more swing, later data): 1.1-1.25 times. The latch leaks what its track
  pair cannot steer fully when it opens; 607 ohm and 1.2 kohm kept.
  Why 0.3 deg is out of reach here: 0.3 deg is 0.33 ps at 2.5 GHz, about 0.1 ps a contributor for
  ten. A pair that differs between carrier states moves an edge by sigma(Vos) / slope: at L=0.13 the
  kit's length spread holds sigma(Vos) near 2 mV whatever the width (160u/0.13u 2.1 mV, 240u 2.2),
  at L=0.2 a pair costs about twice the gate capacitance for the same width, and a CML node at
  1-2 mA into 60-250 fF slews 5-10 mV/ps: 0.2-0.4 ps a pair. The duty terms now come from what leaks
  through a transparent latch with about 25 ps of setup; a master-slave retimer (two more latches,
  about 2 mA) would cut that leak again, beyond the 10.5 mA budget. The I/Q and ROT skews do not
  depend on the polarity and stay fixed on a die: what is left for them are trims loaded with the
  table (I/Q skew and ROT skew per carrier), as review T11 foresaw.
- **lo_gen's driver tail sits at its VDSAT at ss_cold** (tb/blocks/lo_gen_headroom_tb.sp, T14): VDS -
  VDSAT at the LO crossing -0.001 V direct, +0.029 V rotated (first rebuild +0.12 V): fully on at
  ss_cold the 24u/0.13u pair at 2.1 mA needs VGS 0.85 V, the 32u/0.2u pair at 1.5 mA 0.70 V
  (tables/mos_ss_cold.csv). The clocked latches' tails
  stay under VDSAT under the 0.75 V clock as before (divider -0.02..-0.03 V, retiming latch -0.04..
  -0.06 V). The LO at ss_cold still swings 0.32 V and noise_high reads -147.45 there. A wider
  direct pair would give the tail some margin back for some carrier at ss_hot; not tried yet.
- **The LO jitter deck does not apply to the retiming latch** (tb/blocks/lo_gen_jitter_tb.sp, T13):
  frozen at the clock's crossing, the latch's cross-coupled pair is linearised at gm R about 1 and
  the deck reads 862 nV/rtHz at ss_hot, an artefact of the frozen state. The latch launches its
  edges from the clock, so the divider's and crossbar's noise should leave the LO edges; a valid
  estimate needs the latch frozen transparent. Open.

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
  +0.24 V, LOIN and LOQN high). Fix: SGI = SGQ = 0 (quadrant 0, the same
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

## Benches cut for CI's time (R5, T9)

- **The read windows from 2.5 ns after a capturing edge were still moving at ss_hot** once the posts
  refuse a window whose halves differ by more than 0.1 degree (T5): the settle bench's first window
  read 148.63 and 149.98 degrees in its two halves, the function bench's 126.63 and 126.46. A word
  takes about 3.4 ns from its edge to come within 0.1 degree there (the settling row is not met yet).
  Fix: every word is read over the last 1.8 ns before the next capturing edge (four or five carrier
  periods); word 0, which starts from an operating point whose flip-flops hold no word (every
  steering gate at 0 V), is captured on a first SCLK falling edge at 0.95 ns and read 6.8 ns later.
  With still windows the function bench's quarter error at ss_hot reads 1.119 degrees (1.154 from
  the 2.5 ns windows of the CI run): most of it is not a settling error.
- **The first SCLK period lasted 10 ns**: the wait after the early falling edge was written as four
  half periods, not two, so word 1 reached sample_ff at 12.7 ns and the function run (42.9 ns) left
  its last word an empty window; the post refused it ("empty window"). Fix: two half periods, less
  the first high time (tb/cosim/mapper_seq.sv).
- **The junction's block transient wandered by 10 degrees after each code change.** Its bench sinks'
  steering gates were driven by inverters on the VSW rail, whose PMOS (0.25 V of overdrive) took
  2.5 ns to raise a line: both switches of a bit were off meanwhile, the sink's node fell from 0.22 to
  0.11 V and IC and IS recovered over nanoseconds. Fix: the stand-in's gates are bench levels at the
  VSW that bias makes in the same run (read by an operating point, set by alterparam), 30 ps edges.
- **The curve ends drift after a code change** (direct code 0, rotated code 255: one side carries no
  current): 53.06 to 54.21 degrees over 2.4 ns at tt, still 0.12 degree apart in a 1.8 ns window 1.4 ns
  after the change; at ss_hot still 0.05 degree in 0.4 ns 3 ns after it. Fix: the ends are held 6 ns
  in the block transient.
- **The block transient's first code was read while the carrier started** at ss_hot (the divider's
  first edge at 2.3 ns): its window from 2.9 ns read halves 153.35 and 150.74 degrees. Fix: the first
  code is held 5.5 ns.
- **The block transient's last window held three crossings**: the run ended with the hold, and the
  last signal crossing had no reference crossing after it. Fix: the run goes one carrier period on.
- **The settle bench's second step had an old word still moving** at ss_hot: 191 followed 640 (a
  step of code and both polarities) and read 165.75 and 165.57 degrees in the halves of its window,
  3.2 to 5.0 ns after its edge, so the bench gave no figure. Fix: words 191, 704, 704, 192, 192: the
  junction step's old word is word 0 (captured early), and the step that keeps the code is 704 -> 192
  (w -> w+512 on one entry), whose old word is 704's second period; one word fewer (27.9 ns).

- **Word J's curve was a tie.** The junction bench aimed word J = 192 at the junction itself, so the
  LUT builder's choice between the direct and the rotated curve for J was decided by the fifth
  printed decimal of the two phases; with the rebuilt lo_gen at tt it gave J a direct entry. Fix:
  the junction lies midway between words J - 1 and J (targets j + (i - J + 0.5) step), so J - 1 is
  the last direct word and J the first rotated one, each half a word from it.
- **The whole signoff run stayed over 180 CPU-minutes once the carrier-state bench was added**
  (about 5 CPU-minutes a run, 12 runs). Fixes: the carrier bench's windows cut to what the rebuilt
  lo_gen needs (4.0 ns a window, 68 ns in all, in place of 4.4 ns and 77 ns; below), four seeds in
  CI and twenty by `make carrier-seeds`. A junction step of three words (J-1 .. J+1) was tried and
  taken back: the edge_step row is defined on two words either side of the junction (446-450).

- **The whole run took 180.9 CPU-minutes with the retimed lo_gen** (fresh clone of e2f0459,
  `.ci/run`, 25.1 min on 8 cores): over the 180 budget. The carrier bench cost 3.0 CPU-min a run in
  eight runs, the junction 15.2 a corner, the function bench 12.0. Fixes: the carrier bench's eight
  kit buffers on RSTB, RANGE and the selects (a fifth of its devices) became 1 kohm source
  resistances with 20 ps source edges (2.52 CPU-min a run at ss_hot, from 2.94); its first window
  ends at 5.0 ns; its nominal quadrature row runs at tt and ss_hot in CI, ss_cold and ff_cold by
  `signoff sim` (README).
- **Four seeds are a weak sigma.** Removing those buffers changed the order in which ngspice draws
  each instance's mismatch, so seeds 1-4 drew other devices: CI's four-sample sigma of duty_q_dir
  went from 2.43 to 0.23 deg and of the direct I/Q skew from 2.06 to 0.19, while twenty seeds read
  about the same. A four-sample sigma has a relative standard error of about 40 %; the twenty-seed
  run (`make carrier-seeds`) is the record, and a row that CI's four draws meet is still listed as
  missed when the twenty miss it (signoff/pending, carrier_terms_20_seeds).
- **Both junction types and the kick row would have put the run over 180 CPU-minutes again.** The
  settle bench at four corners (edge_kick) added about 10 CPU-min and the junction's second group
  about 13 (junction section below): about 185-200 against the last fresh-clone runs' 160-178.
  Fix: 8 ps as the largest step of the function, settle, noise and carrier benches, as the junction
  bench had shown (12 ps had cost more and moved phases by 0.1 deg). Measured, signoff sim on the
  same circuit, 4 ps against 8 ps: function at tt quarter error 0.052 and 0.052 deg, rotation
  42.84-42.86 and 42.85-42.88, power 19.30 and 19.30 mW (10.3 CPU-min at 8 ps); at ss_hot 0.090 and
  0.097 deg, rotation 47.32-47.43 and 47.39-47.48 (9.9 CPU-min); settle at ss_hot settle_ns 1.88/1.68
  and 1.879/1.681 ns, edge_kick_deg 0.049 and 0.040 (5.2 CPU-min against 6.7); noise at ss_hot,
  high range, -147.06 and -147.0 dBc/Hz (1.7 CPU-min; the 4 ps run before sample_ff's changes
  were merged, so this pair is not the same circuit); carrier at tt iq_quad_err 0.0655 and 0.0652
  deg, theta_rot 45.87 and 45.95, duty terms within 0.003 deg (1.3 CPU-min against 2.1). These
  runs shared the machine with three others, so their CPU times read high by up to about 10 %.
- **The fresh-clone run of 51b7668 failed (SIGNOFF FAIL) and its junction ran over 20 CPU-min.**
  Seen: `.ci/run` in a fresh clone, 177.6 CPU-min; the carrier bench's four-seed sigma rows of duty
  Q (direct 0.80, rotated 0.87 deg) and of the direct I/Q skew (2.03) failed with no pending row,
  and the rotated I/Q skew's pending row had nothing under it (0.63 against 0.7); the junction took
  21.2 CPU-min at ff_cold (block 1.2, trim 5.5, step 14.6). Cause: the select lines now drive
  lo_gen's switch gates without its inverters, which changed the order of ngspice's mismatch draws,
  and seeds 1-4 drew other devices (as in 'Four seeds are a weak sigma' above); the junction's
  second group of five words. Fix: the pending rows follow the rows that CI's four draws miss (the
  twenty-seed record stays in carrier_terms_20_seeds); junction pol's group is its four words
  318-321, two either side of J = 320 (the locked row names five words only for 446-450), and the
  dummy units left the schematic (51 devices, about 4 % of a whole-circuit run's). The fresh clone
  of 8683eed: SIGNOFF OPEN, 170.6 CPU-min, the junction at most 19.8 (ff_cold).
- **trtol 7 in the function bench** (`set xtrtol=7`: ngspice lowers trtol from 7 to 1 when the
  circuit holds an XSPICE device, here the mapper's bridges): at tt (signoff sim function, schematic,
  commit e010a88's circuit, the same machine load) 7.68 against 9.47 CPU-min (-19 %); quarter_err
  0.0457 against 0.0453 deg, rotation 42.943-42.965 against 42.774-42.802 deg (+0.17 deg, the
  truncation error of the larger steps). Taken for the function bench only, whose rows (quarter
  error at most 5 and 10 deg, rotation 20-70 deg) are far from it; not for the junction, settle or
  model benches, whose rows read differences of a few tenths of a degree.

## Carrier-state bench (tb/blocks/carrier_tb.sp, phasor/carrier.py)

- **The idle carrier moved the active one by degrees.** With the whole full scale on IS (the Q
  carrier alone), toggling SGI moved the output 3.4 deg at tt: the idle I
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
- **The windows were sized for the first-cut lo_gen** (t_first 8.8 ns, 4.4 ns a window, 77 ns a run).
  With the rebuilt lo_gen, nominal runs at ss_hot and ss_cold: after a select the output comes within
  0.05 deg of its final phase in 1.1-2.6 ns; read as if cut to 3.6 ns, every select window passes the
  post's halves check (at most 0.06 deg) and reads within 0.044 deg of the 4.4 ns window; 3.2 ns
  refused three windows at ss_hot. The window after the sink's switch needs 5.4 ns or more (5.0 ns
  refused at both corners), the first window ends settled 5.3 ns into the run. With the retimed
  lo_gen (round 2) at ss_hot a 3.6 ns window after SGQ fell with ROT = 1 read halves 0.104 deg apart
  (its output came within 0.05 deg 2.12 ns after the change), and the post refused it. Now t_first
  5.6 ns, t_win 4.0 ns, t_sink 2.0 ns: 68 ns a run (t_first 5.0 ns since: 67 ns, below).

## Settling and the sample-clock kick (review T3, T4)

Probed with the settle bench's circuit and a save list of about 60 nodes (unit source nodes of a
bit-7 and the bit-0 unit, IC/IS, VSW, the pulsed rail, VB, VBN and lo_gen's copy of it, the CML
tails, the select lines inside and outside lo_gen, every stage of the I and Q LO chains, XP/XN),
schematic, its folder not kept. Each output crossing's phase error was read against the
word's settled phase, and each node's edges against their own steady grid (ps late or early).

- **A falling SCLK edge that keeps the word moved the output phase** (the first whole circuit:
  0.37-0.77 deg at the slow corners; the circuit as of e693b09, 704 -> 704 and 192 -> 192: 0.63
  and 0.45 deg at ss_hot, 0.55 and 0.65 at ss_cold, 1.36 and 0.37 at tt, 1.83 and 0.40 at ff_cold).
  Seen: at ss_hot VSW stepped +12 mV (0.692 -> 0.700 V) between 1.3 and 1.6 ns after SCLK fell,
  while the pulsed rail vpu fell from VDD back to VSW, and every on steering gate and unit source
  node moved with it; the crossing 1.7 ns after the edge read -0.63 deg. At tt and ff_cold the
  largest excursion came 0.5 ns after the edge, inside the pulse: there VDD - VT is above VSW, so
  the followers of lines that are high and stay high pushed them up and their hold PMOS fed the
  surplus into VSW. Cause: the rail was pulsed on every SCLK edge, and each pulse's end returned
  the rail's charge (~0.27 pF from VDD to VSW, ~120 fC) to VSW. Fix (sample_ff): the rail is
  pulsed only when a code bit changes: per bit D xor Q (the new bit at the pin against the slave's
  old one), ORed and held in a latch that closes at SCLK's own edge, gates the pulse's NAND. Result
  (settle bench, 704 -> 704, signoff sim on commit 70048e9): 0.013 deg at tt, 0.049 at ss_hot,
  0.010 at ss_cold, 0.031 at ff_cold, each the last crossings' drift 4.5-4.9 ns after the edge
  (what is left of the junction step before it), none within 2 ns of the edge. A word
  that changes its code still gets the pulse and its end; that is part of the step's settling.
- **The polarity step's tail is inter-symbol interference in the LO chain after a skipped edge.**
  Step 704 -> 192 (code and ROT kept, both polarities flip) at ss_hot, e693b09: output crossings
  1.27 ns after SCLK at -33 deg, 1.71 ns at -3.3 deg, 2.11 ns at -0.27: settle 2.11 ns (ss_cold
  2.11: -37, -2.7, -0.1 deg). A 180 deg polarity change lands on a retiming-latch launch, where the
  carrier would have toggled: one interval lasts 400 ps instead of 200, every node after the latch
  settles further than in steady state, and the next edges come late. First and second new rising
  edges, ps late (ss_hot): retiming latch +4.4 / +0.3, delay stage +8.3 / +0.7 (its 86 ps pole:
  86 ps x ln(1 + e^-200/86) = 8.0 ps), LO lines +14 to +19 / +1.4 to +1.7, XP-XN -27 / -2.9, OP-ON
  -37 / -3.6 (1 deg is 1.1 ps); each edge's error falls about ten times a carrier period. VBN and
  lo_gen's copy of it (vbl) moved less than 1 mV and the tails' nodes 18 mV for under 0.4 ns: not
  the tail. What set the crossing at 1.71 ns was when the skip came: SCLK to the crossbar output took
  0.63 ns (nck 85 ps, ck 0.21 ns, SGILB 0.44 ns, SGIL 0.49 ns, lo_gen's select inverter 0.54 ns,
  crossbar 0.63 ns), just after the latch launch at 0.43 ns, so the skip fell on the launch at
  0.63 ns. Fix (sample_ff, lo_gen): the select line is one inverter from the flip-flop's opposite
  output straight onto lo_gen's select switch gates (two inverters in sample_ff and one in lo_gen
  removed), the select flip-flops' outputs 2u/4u, the slaves' PMOS open on SCLK itself rather than
  on ck (the slave side that rises lagged the falling one by 60 ps), and the clock's first stage
  doubled. Result at ss_hot: SGIL and SGILB cross together 0.28 ns after SCLK (0.29 and 0.35 ns
  with the slaves' PMOS still on ck), the crossbar's output has flipped by its own toggle at
  0.33 ns, about 70 ps before the latch launch at 0.40 ns that now takes the skip; output
  crossings at 1.29 ns (7.5 deg), 1.68 ns (0.75 deg): settle 1.68 ns at both slow corners. Not met: the project's 1.6 ns target. The crossing before 1.68 ns sits at the
  third new edge (6-7 deg); meeting 1.6 ns at this bench's clock alignment needs the skip two
  launches (0.4 ns) earlier or the chain's ISI about five times smaller (the delay stage's and the
  quad's poles, which set theta_rot and the phase per code). A select path about 70 ps slower
  would land the skip one launch (0.2 ns) later. In operation the wait for a launch is 0-0.2 ns,
  set by the clock alignment; this bench measures one alignment.
- **The junction step's tail came from the DAC's source nodes and VSW.** Step 191 -> 704 (all
  eight bits, ROT, both polarities): at ss_cold, with the faster selects, the crossing 1.90 ns
  after SCLK read -1.55 deg (settle 2.30 ns, a fail): VSW drooped 28 mV (0.753 -> 0.725 V) and
  recovered over about 7 ns; the rising DS7 reached VSW only 1.7 ns after the edge (its follower
  stops at VDD - VT, about 0.6 V, and its hold PMOS, with 0.45 V of back bias on a well at VDD,
  finished the edge); a bit-7 unit's source node dipped from 0.170 to 0.120 V and recovered over
  about 1 ns, drawing charge through the on switches from IC and IS (IS's average rose 24 mV over
  1 ns after 1.2 ns). Fix (sample_ff): the hold PMOS's well at VSW, 20 pF more on VSW at the
  drivers, a faster pulse path (NAND3 and its two inverters at about FO3). Result at ss_cold: VSW
  droops 13 mV, the source node dips to 0.142 V, DS7 reaches VSW at 1.5 ns; crossings 1.48 ns
  -0.26 deg, 1.88 ns +0.24: settle 1.48 ns. At ss_hot the crossing at 1.48 ns still reads -2.1 deg
  (XP-XN's first new crossing is 18 ps late there, 4 ps at ss_cold): settle 1.88 ns. Not met: the
  1.6 ns target at ss_hot.
- **lo_gen's VBN copy is not the tail, but it holds a step.** On the junction step (ROT 0 -> 1) the
  drivers' tail nodes move 40 mV and step lo_gen's copy vbl by +1.3 mV through the tails' drain
  overlap (ss_hot), which its 2.7 kohm x 1.6 pF holds for about 4 ns: every lo_gen tail about
  0.9 % high for that time. The output drifts by 0.01-0.05 deg over the 5 ns after that step;
  edge_kick_deg reads that drift at every corner, 4.5-4.9 ns after the same-word edge; how much
  of it is vbl's (against VSW's and the source nodes' slow recovery) was not separated. Left as
  is: the copy keeps the tails' kicks off the VBN that the limiter shares.
- **Phase error of each output crossing after SCLK falls** (degrees against the step's settled
  phase; ns after SCLK at sample_ff's pin; schematic). Before: the circuit of e693b09 on the probe
  deck; after: signoff sim settle on 70048e9.

  | step, corner | before | after |
  |---|---|---|
  | 191 -> 704, ss_hot | 1.18: 63.1, 1.52: 8.4, 1.91: -0.3, 2.31: -0.6, 2.71: -0.4 | 1.04: -39.1, 1.48: -2.1, 1.88: -0.7, 2.28: -0.3 |
  | 191 -> 704, ss_cold | 1.22: 104.4, 1.51: 6.9, 1.91: -0.8, 2.31: -0.5, 2.71: -0.1 | 1.06: -13.9, 1.48: -0.3, 1.88: +0.2, 2.28: +0.0 |
  | 704 -> 192, ss_hot | 1.27: -33.0, 1.71: -3.3, 2.11: -0.3, 2.51: +0.0 | 0.94: 58.6, 1.29: 7.5, 1.68: 0.7, 2.08: 0.1 |
  | 704 -> 192, ss_cold | 1.27: -37.1, 1.70: -2.7, 2.11: -0.1, 2.51: +0.0 | 0.94: 50.9, 1.29: 5.7, 1.68: 0.6, 2.08: 0.1 |
- **The settling figure moves with the SCLK-carrier alignment.** An SCLK period is 12.5 carrier
  periods, so a step one SCLK period later meets the carrier half a period shifted, and the output
  crossings fall 0.2 ns elsewhere after the edge. With each step placed one period later (words
  191, 191, 704, 704, 192; diagnostic run at ss_hot, the circuit of commit 52b3447) the junction
  step settles in 1.68 ns (1.88 where the bench has it) and the polarity step in 1.88 ns (1.68),
  its crossing at 1.48 ns reading -2.9 deg; the same-word edge 191 -> 191 (code 75, ROT 0) moved
  the phase by less than 0.01 deg. So at ss_hot either step takes 1.88 ns in one of the two
  alignments; the settle bench reads one alignment a step.
- **Costs.** sample_ff gains 48 devices of change detector, 20 of OR, 6 of latch and 2 in the
  pulse NAND, and a 20 pF MOS capacitor (2400 um2), and loses the six select inverters' second
  stage; lo_gen loses its six select inverters (12 MOS). The function bench at tt reads 19.30 mW
  (19.28 before); its CPU time is unchanged (12.3 CPU-min at tt and ss_hot). SCLK's pin now
  carries the eleven slaves' PMOS and a first clock stage twice as wide (about 50 fF in all): the
  bench's kit buffer brings its falling edge about 20 ps later, and settle_ns, timed from that
  edge at the pin, is read 20 ps shorter for the same output.

## Junction bench: both junction types (review T2)

- **The junction bench stepped one junction type.** It trimmed and stepped J = 192 (words 446-450,
  ROT alone changes); at J = 64 (words 318-322) ROT and the Q carrier's polarity change together, the
  other end of each curve meets and the polarity path's offsets enter. Fix (tb/junction.py): the
  block transient reads three codes of each of four curves (direct and rotated at J = 192; the
  rotated carrier of quadrant -1, which quadrant 0 sends as 255 - CODE with Q inverted, and the
  direct one at J = 64: eleven states, direct code 128 shared); one whole-circuit word a curve
  calibrates each (four words, as the single junction's bracket had); the LUT builder picks both
  junctions' entries; one step transient runs words 446-450 and then 318-322, step_deg the larger
  group's step (the jump 450 -> 318 is no step). Schematic, commit 68f8627 (signoff sim, one run
  a corner; without the lead-in below, tt read 0.4108, 0.4821 and 0.4821: the same entries 5 ns
  earlier in the run):

  | corner | step_rot_deg (446-450) | step_pol_deg (318-322) | step_deg |
  |---|---|---|---|
  | tt | 0.4265 | 0.4927 | 0.4927 |
  | ss_hot | 0.4487 | 0.4042 | 0.4487 |
  | ss_cold | 0.6471 | 0.4257 | 0.6471 |
  | ff_cold | 0.4395 | 0.5013 | 0.5013 |

  At ss_cold the rot group steps back 0.139 degree from word 447 to 448 (150.195, 150.056) after a
  step of 0.647 from 446.

- **One trim word a curve**: the calibration is the block's quadratic moved onto the whole circuit's
  phase at the trim code (the middle of the curve's predicted codes), its slope the block's. With
  the single junction's two-word bracket (4 codes either side, commit e693b09, tt) the block's
  slope differed from the whole circuit's by 0.004 degree a code on the direct curve and 0.011 on
  the rotated one, so over the trim code +-4 codes (TRIM_REACH) the calibration moves by at most
  0.045 degree, against a half code of 0.15-0.21 degree. The bracketing check became: every target
  lies within the calibrated phases of its curve's trim code +-4 codes, else no figure. Read on the
  whole circuit in quadrant 0 (`make junction-verify`: the ten picks themselves, one transient),
  each pick's miss from its target differed from the calibrated curve's by at most 0.037 degree at
  tt, and every pick landed within half a code (the largest 0.139 of 0.149 degree, word 190: a pick
  0.12 degree from its target on the calibrated curve already). At ss_hot they did not: words 193
  and 194 missed by 0.299 and 0.386 degree against half codes of 0.19 (worst 2.03 half codes), and
  the trim code's own entry (rotated 199) read 0.143 degree more in the verifying transient (word 4,
  25-27 ns into the run) than in the trim (word 1, 10-12 ns). The block's own slope there is right
  (rotated codes 196, 199, 202 read 0.377 and 0.383 degree a code, the quadratic 0.385); what moves
  is the whole circuit with time in the run (next entry). Open.
- **At ss_hot the whole circuit's phase drifts for tens of nanoseconds after the start**, with no
  word change: one entry (rotated 199) read in seven consecutive words of one transient gave
  65.005, 65.187, 65.269, 65.314, 65.344, 65.365 and 65.383 degrees (reads ending 6.75 .. 36.75 ns),
  each window still by the 0.1 degree halves check (by hand, its folder not kept). At tt one
  entry read 0.017 degree apart 5 ns later. Every whole-circuit read carries this: the junction's
  trim words (6-22 ns) and step words (11-57 ns) see different parts of the tail, which enters the
  calibration (0.18 degree between the first two words) and adds about 0.02-0.08 degree to each step
  of increasing lag; the function bench's eight words span 6-42 ns.
  **Traced** (`make drift`: tb/drift.sp, one entry, rotated code 199, held for eight SCLK periods,
  ss_hot, schematic, commit e010a88's circuit; each read the 1.8 ns before an SCLK fall): the phase
  read 60.285, 60.341, 60.390, 60.422, 60.449, 60.470, 60.488, 60.501 degrees (6.78 .. 41.78 ns).
  Over the same reads VSW rose 689.1 -> 699.3 mV (the first word's load from the operating point
  drew it down), lo_gen's local tail gate vbl fell 585.0 -> 583.6 mV and VBN 583.8 -> 583.4 mV, the
  driver's tail node rose 281.6 -> 283.4 mV; VB, IC, IS and the quad's common mode moved by 0.3 mV
  or less. Two diagnostic runs of the first 21.9 ns (bench copies, not product): with VSW held at
  699.5 mV by a stiff source the phase still read 60.262, 60.325, 60.378, 60.412 (VSW is not it);
  with vbl tied to VBN it read 60.433, 60.481, 60.512, 60.530, 0.15 degree higher at the start and
  drifting 0.097 instead of 0.137 degree. So the drift is lo_gen's tail bias settling to its
  switching average after the clock starts: the operating point is taken with the 5 GHz clock
  still, and the tails' drains, once switching, pull VBN and vbl (through their gate-drain
  capacitance) by about 1 mV, which settles with the bias nodes' time constants (VBN's reference,
  1.5 kohm into its 2 pF and the tails' gates, and lo_gen's 2.7 kohm, 1.6 pF filter behind it: about
  10-15 ns at ss_hot); about 0.12 degree a mV of vbl. On silicon the clock runs and the nodes sit at
  their average, so this is a start-up tail of every bench, not a pattern effect. Not fixed: a
  stiffer VBN (more reference current) or a bench that lets the clock run longer before its first
  read would each cut it; neither is done (signoff/pending whole_circuit_drift_ss_hot).
- **The block transient's windows after a curve end were still moving at ss_hot**: with 3.2 ns holds
  the states after rotated Q- code 255 and after a change of ROT, SGQ and code read halves 0.09 and
  0.11 degree apart (the idle side's node takes its current back slowly). Fix: 4 ns holds after
  each end and for the Q polarity change at the rotated code-255 end, and the big select changes
  made into an end (6 ns); every window then read within 0.064 degree (ss_hot).
- **The step transient's first window was refused at ss_hot** (halves 153.997 and 153.876 degree):
  word 0 is read 4.95-6.75 ns into the run while lo_gen still creeps (154.06 degree at 4.95 ns,
  153.87 at 6.15), and a carrier crossing fell 0.1 ps inside the window's start, so the window held
  five crossings and its first half the steepest part of the creep (four crossings read 0.04 degree
  apart). It is a coincidence of phase and SCLK grid that can strike any first word at the slow
  corners. Fix: a lead-in word (446 once more, not read) before the groups, 5 ns more. The trim
  transient's first word has the same exposure (0.009 degree at ss_hot here) and no lead-in.
- **Cost.** Two groups of five words and a lead-in make the step transient 56.9 ns; the trim stays
  four words (21.9 ns); the block transient reads eleven states (49.5 ns). At a 4 ps largest step
  that is about 24 CPU-min a corner, over the 20 allowed a run. The largest step went to 8 ps: on the
  single-junction bench's own decks at tt the trim's four words moved by at most 0.013 degree and
  the step's five by 0.014 (step_deg 0.4108 against 0.4175), for 22 and 16 % less CPU; 12 ps took
  more CPU than 8 (328 against 262 s) and moved the trim's phases by 0.1 degree. Measured (user +
  system of each ngspice process, the machine shared with three other workers' simulations):

  | transient | simulated | tt, single junction, 4 ps | tt, both, 8 ps, no lead-in | tt | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|---|---|---|---|
  | block | 29.4 / 49.5 ns | 66 s | 96 s | 67 s | 79 s | 93 s | 82 s |
  | trim | 21.9 ns | 335 s | 341 s | 269 s | 274 s | 257 s | 282 s |
  | step | 26.9 / 51.9 / 56.9 ns | 514 s | 726 s | 807 s | 759 s | 800 s | 771 s |
  | whole run (signoff sim, /usr/bin/time) | | 909 s (15.2 min) | 1167 s (19.5 min) | 1148 s (19.1 min) | 1116 s (18.6 min) | 1154 s (19.2 min) | 1139 s (19.0 min) |

  (tt .. ff_cold: both junctions, 8 ps, with the lead-in, commit 68f8627.)

  Against today's 15.7 CPU-min a corner the bench grows by about 3 CPU-min a corner (12 in CI's
  four runs); the aim of 15.7 is not met: the ten step words and four trim words are 15 whole-circuit
  words with the lead-in, about 14 CPU-s a simulated ns at 8 ps.

## Noise floor (review T6, T13)

Runs: signoff sim noise (every corner and range), probes by hand (a copy
of the tree with one change each, noise bench by hand at ss_hot, high range), bias + dac_array at DC;
their folders not kept.

- **noise_high at ss_hot had 0.95 dB of margin** (-145.95 dBc/Hz against -145; carrier 109.4 mV,
  3.902 nV/rtHz). The contributor table (.noise's per-device summary, now written by every run of the
  bench) splits the frozen density: dac_array's 255 unit sinks 47.8 %, quad's R_L 34.3 %, R_S 17.1 %,
  sample_ff 0.6 %, lo_gen and bias under 0.02 %. The full scale sagged to 1.72 mA at ss_hot (bias +
  dac_array at DC: 2.01 tt, 1.72 ss_hot, 1.63 ss_cold, 2.37 ff_cold). Of its 14.5 %, about 9 points
  are the rppd's +10 % at wcs, which cancels in I_FS R_L (R_L is the same rppd), and 5.5 points the
  supply's -5 % over VDD - VGS; the carrier lost 1.6 dB against tt: 0.6 dB from I_FS R_L, 1.0 dB in
  the switching and the poles. Tried (noise bench, ss_hot, high range):
  - I_FS forced to 1.98 mA at ss_hot (R_ref shorter, that corner only): carrier 122.2 mV (+0.96 dB),
    noise +0.16 dB: -146.75 dBc/Hz. The carrier grows as I_FS^0.8: the quad's switches under the
    0.30 V LO at ss_hot.
  - every CML tail +27 % (VBN's resistor shorter): carrier 117.1 mV, -146.54 dBc/Hz: the LO's
    amplitude is the other lever, and it costs lo_gen's 10 mA.
  - a tail current with less supply dependence: VBN's 100 uA mirrored (PMOS x10) from an L=10 diode
    at 0.29 V instead of drawn through the resistor into the 0.57 V tail device: tails at 81 % of tt
    at ss_hot (77 % as built), 77 % at ss_cold, 126 % at ff_cold (the NMOS copy's VDS differs from its
    diode's by 0.4 V, +10 % at tt). About +0.1 dB; not kept.
  - a full scale held against the rppd's corner: not available from this bias. Any on-chip V/R moves
    with R (a bandgap over rppd too); a self-biased loop or an amplifier is outside this bias's rules
    (and the locked limits carry no start-up row). Held against the supply: the same V/R with V
    independent of VDD, which needs a voltage reference.
  - R_S halved and C_S doubled (the same pole; ladder model R_L 120, C_L 0.4 pF): R_S's share of the
    noise falls from 17 % to 9 % (-0.25 dB) and the carrier at XP-XN by 1.2 dB (C_S loads lp): no.
  Fix: the full scale raised to 2.2 mA at tt (R_ref 214 um, 8.6 uA a unit): 1.88 mA at ss_hot, 1.79
  ss_cold, 2.60 ff_cold; I_FS R_L at most 0.279 V (ff_cold) against the plan's 0.28 V; +0.24 mW at
  tt. The architecture names the full scale as the noise lever (3 mA for the -150 stretch). Result
  (schematic, commit e69ca79): noise_high -149.03 tt, -146.45 ss_hot, -147.96 ss_cold, -151.35
  ff_cold (1.45 dB of margin at ss_hot); noise_low -145.46, -142.85, -144.41, -147.87.
- **The LO chain's jitter took most of that margin back** (T13, below: about -146.0 dBc/Hz direct and
  -145.0 rotated at ss_hot with it counted). The first pole at lp/ln (about 61 ps) took 2.8 dB of the
  fundamental. Tried (tt, quad + limiter bench with its stand-in trimmed to 2.2 mA; noise bench at
  ss_hot): quad's C_L MOS capacitor halved (32u to 16u, about 0.4 to 0.3 pF with the switch drains):
  carrier at XP-XN 135.8 to 145.9 mV at tt, 117.3 to 125.8 mV at ss_hot (+0.6 dB, the same 3.947
  nV/rtHz), largest step per code 0.470 to 0.474 deg (target 0.55): the second pole and the limiter
  keep the harmonics off the first switching point. Kept. Then, at commit 69c2a27 (signoff sim,
  schematic): phase_per_code 0.480 deg (its bench's stand-in at 2.0 mA; 0.475 before), function
  0.049 deg at tt and 0.102 at ss_hot, rotation 42.83-42.87 and 47.44-47.52 deg, power 19.57 mW at
  tt, carrier_quadrature 0.068 (tt) and 0.020 deg (ss_hot), edge_step 0.416 deg at ss_cold.
- **The LO chain frozen as a whole read its early stages through their gains** (T13,
  tb/blocks/lo_gen_jitter_tb.sp, ss_hot). With the retiming latch held transparent (its clock held
  at CK = 0.9, CKB = 0.6 V) and every stage at its crossing, LOIP - LOIN read 46.9 nV/rtHz direct and
  106.6 nV/rtHz rotated, 90 % of it from the crossbar and the divider stand-in, carried to the LO with
  the stages' small-signal gains (about 8 from the crossbar's input); over the LO's 4.28 mV/ps that is
  -138.3 dBc/Hz in the noise bench's measure, which is no edge's timing: the LO's edge is limited,
  not eight times the crossbar's. (Held at the clock's crossing, the first version read 862 nV/rtHz:
  the latch linearised at gm R about 1.) Fix: each stage's own noise at its own output over its own
  slope, the stages added in power. Result (ss_hot, schematic): retimed stages 2.00 as/rtHz direct
  (-153.1 dBc/Hz a carrier), 3.76 as/rtHz rotated (-147.6; the delay stage alone 3.21 as/rtHz);
  with the crossbar and the divider stand-in as if not retimed 2.88 and 4.29 as/rtHz. Added to the
  frozen -146.45 (a = 0.5 halves each carrier's share): -146.0 direct, -145.0 rotated; with the
  quad's C_L halved (frozen -147.06): -146.54 direct, -145.47 rotated. The first
  rebuild's record above ("6.0 fs/rtHz") is 6.0 as/rtHz: 14.7 nV/rtHz over 2.45 mV/ps; its -143.5
  dBc/Hz (single-sideband, the same as the noise bench's measure for a phase noise) stands.

## DAC unit array drawn (layout/dac_array.py)

- **The IC and IS buses coupled 0.56 pF to each other.** First drawing: the two buses as Metal4
  lines 0.5 um wide, 0.3 um apart, along every row over the steering pairs (16 x 208 um each).
  Extracted (signoff run signoff/dac_array.toml, bench dac_cap, code 128, 2.5 GHz): C(IC) 1.456 pF,
  C(IS) 1.455 pF at tt against 0.8 (schematic with its wire estimate: 0.71), of which 0.560 pF IC-IS,
  0.165 to VSS, 0.107 to the units' x nodes, 0.049 to VB. Cause: the bench holds the other bus at AC
  ground, as the quad nearly does, so lateral coupling between the buses counts in full. Fix: Metal5
  lines 0.3 um wide, 4.4 um apart (one over the drains, one reached by a Metal4 riser over the gate
  tracks), exchanged on every other row so each bus has the same length and neighbours; TopMetal1
  spines. Result: C(IC) 1.012, C(IS) 1.014 pF at tt (1.006-1.014 over the four corners), IC-IS 0.071.
- **Not met: C(IC), C(IS) <= 0.8 pF.** What is left on IC (extraction of the drawn array, tt):
  0.223 pF to VSS, 0.101 to the 255 x nodes (0.4 fF a unit: the drain strip between its two source
  strips, its via stack next to the source bar), 0.071 to IS, 0.053 to the gate lines, 0.054 to VB,
  over the devices' 0.5 pF. The VSS part is mostly fringe: Magic's IHP deck puts 27.5 aF/um on each
  edge of a Metal5 line to the substrate (7.1 aF/um^2 of area), 0.057 fF/um for a thin line whatever
  its width, so 16 rows x 208 um of bus cost 0.19 pF alone. The lever is the bus's length: the next
  drawing mirrors every other row so that two rows' steering pairs face each other and share one IC
  and one IS line (8 lines a bus instead of 16: about -0.1 pF), and brings the x node's via stack
  away from the source bar; estimated 0.75-0.85 pF, so the row stays pending until drawn and extracted.
- **DRC on the 3x3 patch (two rules):** M2.b, 0.18 um between the upper drain stack's Metal2 pad and
  the Metal2 pad of the gate's Via1 (fix: the gate stub is its own pad); M3.c1 (Via2 with no Metal3 round it), from the
  patch's ring taking the plan's bits instead of dummies (fix: ring positions are always dummies).
  Clean since then, on the patch and the whole array.
- **LU.b: the sinks' far ends were 46.3 um from a substrate tie (20 allowed).** Each unit had one
  tap, by its steering pair; a sink's diffusion is 41.8 um tall, so its far end lay out of reach, in
  all 324 units. The kit's KLayout deck, as the sign-off runs it, passed the drawing: its LU.b marks
  only an N+ Activ polygon that no tie's 20 um reach touches, and each sink is touched at its near
  end. Fix: a tie strip along each sink's right side (pSD Activ 0.4 um, a contact every um, Metal1 to
  the S strips), in the gap to the next unit's sink and left of the spines' x. Largest distance from
  N+ Activ to a tie now 10.4 um (the GDS's ties sized until every part of N+ Activ was reached: a
  one-off KLayout script, not kept). Cost, extracted at tt: 0.53 pF more between VB and VSS, 1 fF
  more on IC and on IS (C(IC) 0.772, C(IS) 0.768 pF; signoff sim signoff/dac_array.toml dac_cap).
- **The extracted array costs 3.4 times the schematic's devices.** Magic extracts each finger as a
  device (the sink's four 10 um fingers, each steering device's two) and keeps the 69 ring dummies
  and the one in row M (all terminals on VSS; LVS drops them, so the schematic keeps none): 2,592
  devices against 765. Device evaluation is 90 % of a whole-circuit run, so every bench that holds
  dac_array gets dearer: the mismatch bench's DC runs about 15 s a run against 4.2 s. Next step: the
  project's own extracted netlist (signoff's `extracted` key) with each unit's fingers merged back
  into its ng device (ad/as summed, every capacitor kept) and the all-VSS dummies dropped, which
  matches the schematic and holds all of Magic's capacitance.
- **The gradient run's operating point failed under KLU:** ngspice refused bias's .nodeset ("KLU mode
  cannot create a new element") and every op aborted. Fix: `.options sparse` in that deck.

## dac_array's own extracted netlist, the row pairs, the drawn gate lines and settling

- **Magic's flat netlist cost 2-4 times the schematic in every bench holding dac_array** (2,592
  devices: every finger its own device, 552 all-VSS dummy fingers). Fix: layout/extracted.py (run by
  `make layout` after `signoff extract -D merged=`) merges each device's fingers (same gate, bulk, l,
  finger width and drain/source nets) into one ng device, sums as/ad/ps/pd per net, drops devices
  whose four terminals are one net and keeps every capacitor; signoff's `extracted` key points both
  configurations at build/layout/dac_array.spice. Result: 765 devices, LVS matched, all 19.59 pF of
  Magic's capacitance kept (signoff run signoff/dac_array.toml --only lvs,pex). The merged areas
  equal the kit's ng rule exactly (sink as 10.6p ad 7.6p ps 62.12u pd 41.52u; steering as 0.9792p
  ad 0.5472p ps 7.12u pd 3.64u). tb/layout/finger_merge.sp (tt, by hand): merged, four fingers and
  the schematic's form give the same DC current to 7 digits (8.608065 uA sink, 49.89412 uA
  steering); mismatch over 200 seeds x 2 copies: sink 0.300 / 0.295 / 0.282 %, steering 7.17 / 6.65 /
  7.63 % (the kit draws delvto as 3.9 mV/sqrt(w l) of each instance: four 10 um fingers average to
  one 40 um device's draw). The mismatch bench with the merged array (signoff sim ... mismatch
  --corner tt --samples 8, build/lay2_mm): unit_dev_pct sigma 0.420 % (low range), 0.344 % (high),
  against the schematic's 0.369 / 0.309 % of 40 samples; the first drawing's 0.165 / 0.152 % with
  Magic's netlist were 4 samples. CPU 106.6 s for 16 runs (6.7 s a run; Magic's netlist 17 s).
- **C(IC), C(IS) over 0.8 pF (1.012 / 1.014 pF, first drawing): fixed by row pairs.** Odd rows
  mirrored so that two rows' steering pairs face each other and share one IC and one IS Metal5 line
  (8 lines a bus, 2.94 um apart, each over one row's drains; the other row's drains reach it by a
  2.94 um Metal4 riser; IC on the lower line in even pairs, the upper in odd ones); the TopMetal1
  spines (84 aF/um over 790 um, one of them over a VB column) became Metal4 spines over no Metal2
  (61 aF/um); the lines end at the last drains. Magic's wiring on IC from 502 to 338 fF (VSS 112,
  x nodes 108, IS 61, VB 23, gate lines 34); most of the x-node part is the steering PCell's own
  drain-source Metal1. Result (signoff run signoff/dac_array.toml, bench dac_cap, merged extracted
  netlist): C(IC) 0.771 / 0.769 / 0.764 / 0.771 pF, C(IS) 0.767 / 0.766 / 0.760 / 0.768 pF at tt /
  ss_hot / ss_cold / ff_cold (at most 0.8). DRC clean, LVS matched. The drains-exchanged fault now
  shorts IC to IS (the unit's risers meet the facing unit's) and is caught by lvs; its build draws
  the GDS alone (`make gds`), as `make layout`'s extraction refuses that layout and a failed build is
  no catch.
- **The drawn DS/DSB lines loaded sample_ff's drivers and VSW 2-4 times the estimate.** A bit's DS
  and DSB tracks lay on neighbouring slots (0.25 um apart) along all its rows: DS7-DSB7 338 fF,
  anti-phase on every code step; the gate spines in the channel at 0.8 um pitch coupled neighbours
  88 fF. DS7 carried 629 fF of wiring against the 168 fF that sample_ff's drivers were sized for
  (cells/dac_array.py's first estimate). At every code change the drivers' boost and then VSW's PMOS
  charged the lines: VSW sagged 44 mV at ss_cold (schematic 9 mV) and rose back over tens of ns; the
  phase rang 60 degrees over 2 ns and crept 2.5 degrees in the window read (no settle figure at
  ss_cold; at ss_hot the start-up window crept 0.12 degrees, VSW 13 mV low from the first word).
  The bus capacitance is not it: the schematic with 0.48 pF more on IC and IS (cparasitic, bench
  copy) read 1.875 / 1.676 ns at ss_cold, the schematic 1.874 / 1.675. Fix in the drawing: DS on
  slot 0, DSB on slot 4 (row M reordered so that no DS/DSB pair are neighbours), channel pitch
  1.6 um: DS7 316 fF (DS7-DSB7 52 fF). Result with the extracted array: settle_ns 2.274 / 1.675,
  edge_kick 0.034 deg at ss_hot; 2.275 / 1.675, 0.030 deg at ss_cold (schematic 1.873 / 1.675 both);
  1.481 / 1.280 ns, 0.060 deg at tt (the first drawing with Magic's netlist: 1.28 and 2.68 ns, 0.124 deg);
  VSW sags 20 mV at ss_cold. Not met: step 1 (code change) settles in 2.27 ns against 2; what
  remains is sample_ff's drive against the drawn lines (316 fF + 2^k gates on DS7 against its 168 fF
  estimate), which is that block's to resize, not the array's. Probed at ss_cold (bench copies of
  the settle deck, build/lay2_diag): VB moves 0.3 mV in both; IC and IS follow the currents; the slow
  nodes are VSW and the DS/DSB lines: in step 1 DS0 (row M, its driver sized for 30 fF, drawn 137 fF:
  it lies between DS2 and DSB2 there, 0.25 um apart) reads 0.89 V on the boost (0.4 ns average), falls to
  0 only 2.4 ns after the edge (schematic 1.2 ns); DSB7 reaches 0 0.4 ns later than in the schematic.

## sample_ff resized to the drawn gate lines
- **Settling missed with the extracted array** (2.274 and 2.275 ns at ss_hot and ss_cold, limit 2.0;
  the schematic 1.873 and 1.874): the drawn DS/DSB lines carry more wire than the schematic's
  estimate that sample_ff's drivers were sized for. From the project's extraction (wire only, the
  gates come with the devices): DS7/DSB7 316/333 fF (estimate 168), bit 6 198/205, bit 5 125/129,
  bit 4 70/72, and the shared row's bits 3-0 96-140 fF each (estimate 30-44: their spines run from
  the array's bottom edge to its middle row). With 2^k gates of about 0.8 fF the loads are 435,
  256, 155, 85, 146, 143, 141 and 138 fF against the 270, 158, 97, 53, 50, 45, 40 and 31 fF the
  drivers had; DS0 reached 0 V about 2.4 ns after the edge (1.2 ns on the schematic) and VSW sagged
  20 mV at ss_cold (9 mV).
- **Fix:** every steering driver scaled to its bit's drawn load from bit 7's ratios (PMOS 50 um,
  follower 20 um, pull-down 18 um a 270 fF; fingers of 5 um at most, the inverters too, where
  bit 7's 11 um PMOS had one finger), the pulsed header 60 -> 100 um with its two stages, and the
  VSW capacitor at the drivers 20 -> 40 pF (the rising lines' last charge comes from VSW).
  settle_ns with the extracted array: 1.873 / 1.675 ns at ss_hot and 1.874 / 1.675 ns at ss_cold;
  edge_kick 0.056 and 0.026 deg (signoff sim settle, commit 4962397). sff_kick's stand-in now carries
  the drawn line loads and the extraction's VB and IC/IS wire: 0.716 mV at ss_hot (limit 3).

## Real-number model and its bench (tb/model.py, model/phasor_model.sv)

All figures schematic, tt, by hand (python3 tb/model.py's functions, build/runs/model_tt) unless a
line says otherwise.
- **The quad + limiter bench alone did not carry lo_gen's rotated state.** First model: LO states
  from lo_gen's lines (code 128, four select windows), the quad's gain and feedthrough against the
  weight from a bench-LO quad + limiter deck. The model's theta_rot followed the LO lines (46.9
  degrees) while the output's was 42.7 (block_agree 2.26 degrees at code 128: the direct states
  +2.25, the rotated -2.25). The LO waveforms' shapes (a clipped switching function of each line's
  own waveform) moved it by 0.3-1 degree only. Fix: the carrier deck (lo_gen's own LO, code 128,
  every ROT and polarity) calibrates the bench's gain of each carrier and ROT by a complex factor
  (I: x 0.915 at 10.6 degrees direct, x 0.946 at 6.9 rotated): block fit 0.28 degree at code 128.
- **Code steps in one transient settle for nanoseconds.** A carrier deck that stepped the bench sinks'
  code (1, 85, 170, 254) in one transient read halves 0.16 degree apart 3.5 ns after a step of 84
  codes (the sinks, VB): the current's part is the quad deck's, each code a transient from its own
  operating point, and the carrier deck keeps code 128. An I polarity flip at code 128 turns the
  output by 90 degrees and still moved 0.19 degree in the read ending 2.6 ns after it: 3.4 ns after a
  flip, 3.6 after a ROT change.
- **The SCLK rising edge kicked the read.** Whole circuit at eight codes, 3.3 ns a word, SCLK rising
  mid-period: word 5 read halves 0.17 degree apart; the phase after each capture showed 0.3-0.7
  degree at 1.9 ns (the rising edge and the lines' change at sample_ff's inputs) decaying in about
  1 ns. Fix: SCLK rises 0.5 ns after each capture, the lines change 0.1 ns later: every window passed
  (settling to 1 degree 0.99-1.29 ns after the capture, 307 CPU-s for 28.6 ns).
- **The feedthrough at a = 0 is not the feedthrough in use.** The quad deck's I share at code 0 (the
  I pair without current) is 15 % of the full-scale fundamental and lies along the Q carrier (its
  source node floats and follows the LO). Taken as the feedthrough at every weight, the model's
  phase per code near a = 0.5 is about 12 % below the whole circuit's, and the agreement at codes
  89 and 166 reads 2.05 degrees (direct +2.0, rotated -2.05 after one offset); the intercept of a
  quadratic through the points with current gave 2.20, no feedthrough 1.41. **Not fixed**: the
  model_agreement row (0.5 degree) is missed at tt. What is known: the model reproduces the quad
  deck at its five codes and the carrier deck at code 128 (0.28 degree), and misses the whole
  circuit at a = 0.35 and 0.65 by a split between the direct and the rotated states; the LO lines
  move with the output's phase (the Q line by -5.3 degrees when the I carrier's polarity turns the
  output by 90 degrees at ROT 1), so the LO states read at code 128 are not those at other codes.
  Next: the gain against the weight with lo_gen's LO (each code a transient of its own, about 5 ns
  each with the divider's start) in place of the bench LO, and the LO states at the codes used.
- **signoff sim signoff/dill_phasor.toml model --corner tt --samples 2 -j 2** (commit after 66644d3,
  schematic): unseeded agree_deg 2.147 (row missed), evm_pct 0.053, edge_step_deg 0.656 (nominal
  table), 391.8 CPU-s of ngspice (whole circuit 325.6, carrier 43.4, quad 17.8, DC 5.0) and 15.7 of
  Icarus; sample 1 edge_step_deg 7.41 (26.7 + 5.8 CPU-s); sample 2 gave no figure: its short carrier
  deck read the Q LO line after a ROT change over a window still moving (halves 0.106 degree apart,
  3.6 ns after the change; lo_gen's VBN copy). Fix: 4.2 ns after each ROT change in the short deck
  (not rerun). Sample 1's LO lines show duty terms of +1.9 to +2.5 degrees direct and +5.4 to +6.1
  rotated, all of one sign (the unseeded deck: within 0.11), and its model breaks the quadrant
  symmetry by about 5 degrees at the lower junction (rotated carrier quadrant 3 against 0 less 90):
  junction steps of 3.2-7.4 degrees in every quadrant. Whether those duty terms are the sample's
  mismatch or the short deck's reading is not settled (the unseeded short deck did not pass its
  halves check to compare).

## Model agreement: the cause of the direct/rotated split (tb/model.py, model/phasor_model.sv)

Schematic, tt, by hand (tb/model.py's decks through python3, build/probe/, not kept) unless a line
says otherwise; the whole circuit's phases from build/model_tt2 (signoff, commit 5050619).
- **The split was the model's, not the circuit's rotation.** The carrier deck at code 128 reads the
  same rotation as the whole circuit (70.75 - 28.07 = 42.68 degrees, function bench 42.77); the
  carrier bench's 45.95 is the rotation of one carrier alone (code 255/0), not of both at a = 0.5.
  The eight agreement states are all direct on the high side of their segment's centre and all
  rotated on the low side, so a phase-per-code error reads as a direct/rotated split: the model's
  slope at a = 0.35 and 0.65 was 10-20 % low.
- **Cause 1: the quad pulls lo_gen's lines, by quadrant.** lo_gen's lines drive 160 um switch
  gates from 216 ohm; the switches' gate-drain capacitance feeds the drain signal back, so each
  line moves with where the output lies against its own carrier: at code 128 the I line reads 39.2
  degrees in carrier quadrants 0 and 2 and 44.0 in 1 and 3 (the Q line the other way round), and
  it moves about 1 degree over a = 0.35 .. 0.65. The model took one state per (carrier, ROT,
  polarity), averaged over the quadrants (41.6), so its two carriers stood 90 degrees apart where
  lo_gen puts them 94.8 or 85.2 apart; its separation of the carriers (pairs differing in SGI)
  then folded the other line's move into each share (the 0.915 calibration). A bench LO from 50
  ohm does not show it, nor does a bench with one carrier. Fix: LO states per (carrier, ROT,
  quadrant), read at codes 64 and 192 and affine in a between them (the drain signal is affine in
  a); each ROT's four quadrant windows separate the two carriers by least squares with each
  window's own LO states (fit within 0.06-0.13 % of |P| at the fundamental).
- **Cause 2: harmonics.** With the fundamental calibrated alone (one complex factor, applied as
  h phi at every harmonic), the model matched each window's |P| to 0.1 % and missed its output by
  +-1.7 (direct) and +-2.5 (rotated) degrees, alternating with the quadrant: the third harmonic
  (6 % of the fundamental after the limiter's pole) moves the zero crossing by degrees and the
  trapezoid's c_3 with one delay does not carry it. Fix: the same least-squares calibration at
  each odd harmonic (1, 3, 5, 7); the deck's windows rebuilt from their odd harmonics through the
  limiter fit read within 0.16 degree of their outputs.
- **Cause 3: ideal gate sources on the bench sinks.** After 1 and 2, the carrier deck itself read
  the whole circuit's rotated states 1.3 degrees early and its direct ones 0.5 (code 89 and 166,
  the same in all four quadrants; LO lines within 0.1-0.2 degree of the whole circuit's). Swapped
  one at a time: the real dac_array with ideal gate sources read as the bench sinks (to 0.001
  degree); the whole circuit with bench sinks in place of dac_array (41.597 / 145.874) and with
  lo_gen's selects from kit buffers (145.885) read as the whole circuit (41.602 / 145.932); the
  carrier deck with the gate sources through 2 kohm read 41.26 / 146.03. So the steering lines'
  impedance: IC and IS carry a 5 GHz ripple (11-13 mV) that the switches couple into their gates,
  and an ideal source on the gate changes the common-source node's load (more in the rotated
  states, whose LO edges are slower: 127 ps against 110). Fix: the bench sinks' lines carry the
  array's wire estimates and are driven by sample_ff's own line drivers (sff_sdrv, its sizes, VPU
  at VSW), in the carrier and the quad decks. Cost: a carrier deck 43 -> 92 CPU-s, the quad deck
  18 -> 73.
- **A crossing on a breakpoint reads off.** A carrier window read up to the sources' step read its
  last crossing 0.25 degree off the others (halves 0.13 apart, refused): the time step is cut at
  the PWL breakpoint. Fix: reads end 0.1 ns before the window's end (GUARD_S).
- **Icarus: an automatic array element as a task output crashes vvp** (segmentation fault, no
  message), and $sscanf inside an if's condition with range checks on its outputs read stale
  values. Fix: scalars as outputs, the fields read before they are checked.
- Result of the three fixes, by hand against build/model_tt2's whole circuit (not a row run):
  block_fit 0.10 degree, agreement 0.18 degree (the signoff runs are in the next section).
- **signoff sim signoff/dill_phasor.toml model --corner tt --samples 0 --out build/m_tt** (commit
  203f5bd, schematic): agree_deg 0.184 (row met; residuals -0.18 .. +0.15 after an offset of -0.43),
  block_fit_deg 0.101, evm_pct 0.0996, edge_step_deg 0.685 (nominal table), model_rotation_deg
  41.49. CPU 611 s (user + sys of signoff and its children): ngspice 581.8 (whole circuit 331.7,
  carrier decks 85.0 and 92.4, quad deck 68.1, DC 4.5), Icarus about 15.
- **The whole circuit's first word at the slow corners.** The same bench at ss_hot and ss_cold
  gave no figure: word 0, read over the 1.6 ns before the second capture at 4.6 ns, still moved
  (halves 0.27 and 0.13 degree apart; the output moved 0.4 degree at 3.2 ns and 0.05 at 4.0 ns
  after the start). Fix: the second capture at 5.8 ns (about 14 CPU-s more a corner).
- **Sample 1's one-signed duty terms are the sample's, not the short deck's.** The first model's
  full carrier deck (all eight states, code 128) run with signoff's header and netlist of
  build/model_tt2's sample 1 (the same seed, the same instances in the same order up to lo_gen)
  read, state for state, what the short deck read: I and Q duty terms +1.87 .. +2.47 degrees direct
  and +5.29 .. +6.09 rotated in every state and polarity (short deck: +1.89 .. +2.47 and +5.37 ..
  6.07; the two agree within 0.09 where the short deck's window had settled). The short deck's
  window after a ROT change had not (halves 1.3 degrees apart at 3.6 ns in that sample: the 4.2 ns
  windows stand). Not diagnosed here: why one draw gives all four lines a duty term of one sign.
- **Code steps in the whole circuit at the slow corners.** With the eight states in the order of
  rising phase the code stepped (89 <-> 166) at every other word, and at ss_hot and ss_cold a read
  1.9-3.3 ns after such a capture still moved 0.27 degree between its halves (the output 0.2-0.5
  degree off its final phase 2-3 ns after the step: the sinks' source nodes and VB); a change of
  ROT and polarity alone came within 0.03 degree in 2.2 ns at ss_hot. Fix: the four states at code
  89 first, then the four at 166 (one code step, each step 75-104 degrees forward), the word after
  the step held 5.5 ns, the others 3.8 ns (3.3 left a ROT change still moving 0.1 degree at
  ss_hot); reads end 0.1 ns before each capture (the last crossing before the SCLK source's
  breakpoint read 0.2 degree off the others). The first attempt put the long hold on the word
  before the step (an index slip in whole_timing), found in the run's lag trace.
- tt with 3.3 ns words and one code step (commit 3d68bf2, build/m_tt, the hold misplaced, every window
  passed): agree_deg 0.179, evm_pct 0.098, edge_step_deg 0.685, model_rotation_deg 41.49; 656 CPU-s
  (whole circuit 368.0, carrier decks 92.0 and 90.0, quad deck 70.8, DC 5.0, Icarus 16.3).
- **signoff sim ... model --samples 0 at the slow and fast corners** (commit 02c1c77, build/m_<corner>,
  schematic): ss_hot agree_deg 0.359, evm_pct 0.142, edge_step_deg 0.648, model_rotation_deg 46.99,
  632 CPU-s (whole circuit 353.6); ss_cold 0.170, 0.082, 0.622, 45.05, 649 CPU-s (366.8); ff_cold
  0.419, 0.393, 0.628, 39.44, 670 CPU-s (385.0). The row holds at every corner; ff_cold's margin
  is the smallest: its rotated states read +0.34/+0.42 at code 89 and -0.37/-0.34 at 166 after the
  offset, a slope the affine calibration between codes 64 and 192 leaves there.
- **Seeded runs** (by hand: signoff's header of build/model_tt2's samples with seeds 1-4, the same
  cells' netlist, tb/model.py's seeded path; build/seeded/): edge_step_deg 0.680, 0.921, 1.489,
  1.679 (the row's 1.0 missed by seeds 3 and 4), model_rotation_deg 46.79, 46.87, 47.05, 47.14
  (neutral quad terms: 5.3 degrees above the calibrated nominal model's 41.49). 31-36 CPU-s a run
  (DC 4.7, lean carrier deck 21.0, quad .ac 1.8, Icarus 4.5, the rest Python), not the 18 aimed at.
  The lean deck read seed 1's duty terms as the full deck did (1.85/2.02 direct, 5.43/5.61
  rotated on I): the devices before and in lo_gen draw alike in both. The first model's 7.41 at
  sample 1 came from its short deck's quadrants: it read quadrants 0 and 2 only and gave 1 and 3
  the same LO states, where the quad pulls each line the other way there (a 9.6-degree wrong
  spacing of the two carriers).
- **The fault.** A doubled load of lo_dly (l=35u) moved the rotated I line by about 12 degrees only
  (98.5 against 86.3 degrees, seed 1, its read not settled: halves 0.2 apart, no figure): the
  stage is slew-limited (0.4 mA into about 75 fF), so R sets its settling more than its crossing,
  and the rotation would have stayed within 20-70. The fault planted is a wiring slip instead: the
  delay stage's pair on the wrong inputs; by hand, seeds 1 and 2: model_rotation_deg -130.43 and
  -130.23 (row 20-70: fails by its figure; the LUT builder then makes no table, and the bench, which
  exited 1 there, now prints the rotation first and leaves the table's figures out).
- **signoff run ... --only faults is not a cheap check.** It starts with a clean run of every spec
  row ("clean-spec": the function bench at the four corners at once, and the rest) before the
  faults; stopped after about 4 minutes (its own process group). The fault above was checked by
  hand only; CI's faults check runs it.
## Logic: the mapper's bench, its flow and sample_ff's capture (review R8, case S2)

- **The logic bench was tried on hand-made slips** (rtl/phase_mapper.sv of commit f2730c2 edited by
  sed, compiled with tb/logic/phase_mapper_tb.sv, Icarus 13; copies in build/, not kept). Each was
  caught: complement from the word's quadrant w[8] instead of the carrier quadrant (5,895 failures;
  kept as the fault tests/faults/mapper_complement_word_quadrant.patch), complement in even carrier
  quadrants (16,390), carrier quadrant w + QOFF instead of w - QOFF (5,895), SGI = cq[1] (12,291),
  ROT from the QOFF bit (1,969), table written with LWE low (360: only the bench's LWE-low load
  cycles), no table reset (4,090 failures, 11,297 unknown output bits), word register without reset
  (11 unknown output bits: the first word after reset). The bench runs in about 1 CPU-s.
- **sample_ff's timing bench, first cuts** (tb/blocks/sff_timing_tb.sp, tt). (1) bias's .nodeset of
  the kick bench under KLU stopped the operating point with "doAnalyses: out of memory" (a .nodeset
  on a node with no matrix element, which KLU can't add); without it the operating point converges
  by gmin stepping at VB 0.269 V and VSW 0.711 V. (2) After `reset`, each run's vectors sit in a new
  plot, so the bisection's bounds were lost: they are kept as shell variables. (3) `<` and `>` in a
  control line are redirections: the comparisons wrote files and decided nothing; `lt` and `gt`.
  (4) A 5 ns period and a 5 ps maximum step cost 428 CPU-s for twelve runs; a 3 ns period (the
  master still open 1.5 ns before the edge) and 10 ps: 129-159 CPU-s a corner.
- **sample_ff's capture, as typed into flow/constraint.sdc** (make sff-timing, cells of 7efe569,
  schematic; bisection to 2.3 ps; setup: clock-to-Q pushed 10 %, hold: Q moves by 10 % of VDD):
  setup at the SCLK pin 0.182 / 0.246 / 0.131 ns (tt / ss_hot / ff_cold), hold 0.032 / 0.047 /
  0.022 ns, SCLK pin to ck 0.104 / 0.149 / 0.074 ns, so against ck setup 0.286 / 0.395 / 0.205 and
  hold -0.073 / -0.102 / -0.052 ns; D input 24.0 / 22.8 / 24.8 fF (master gate and change
  detector), ROT, SGI, SGQ 12.0 / 11.3 / 12.4 fF. One OpenROAD session times both corners, so the SDC
  takes each bound at its worst corner (about 75 ps of pessimism in setup, 50 ps in hold, against
  2.5 ns of half period).
- **The first flow run wrote into $FLOW_HOME**: a relative WORK_HOME under `make -C $FLOW_HOME`
  counts from there. Its folder was removed; flow/flow.py passes an absolute path.
- **The mapper's power with its read tree as synthesised** (flow at commit f2730c2, after the tree,
  typical Liberty, LCLK idle): 5.13 mW with random words, 4.86 mW with the words of an 8-PSK signal
  (6.25 Msym/s, root-raised-cosine 0.35, 32 samples a symbol: bits 0-3 change in half the periods,
  bit 7 in 7 %). Over the 4 mW budget, and with the analog core's 19.53 mW over the goal's 24. Cause:
  the table read `table_q[word_q[7:0]]` becomes a tree whose first level (1,280 muxes and the buffer
  tree of their select) is switched by index bit 0, which moves most. Fix: the read selects by the
  index's top half first and its bottom half last (16 rows of 16, rtl/phase_mapper.sv), so the
  fast bits switch only the last 15 muxes of each output bit: 2.73 mW at synthesis (same words,
  OpenSTA on the netlist without wires); the logic bench passes unchanged. ABC_AREA = 1 was tried
  for the cell count: 14,408 cells after synthesis (the mux trees broken into gates) against 7,587;
  not kept.
- **The flow's first whole run: met, but far too long for CI** (signoff sim flow at commit d32c4fe,
  build/s_flow; signoff's 60-minute time-out stopped flow/flow.py after the flow's last stage, and
  its figures step was run again by hand on that run folder, with the same script). Routed with no
  violation (detailed routing 0, antennas 0); worst setup slack 0.248 ns at slow (word_q[4] through
  its select buffers and the read tree into d[5]), hold 0.125 ns at fast; the eleven outputs into
  sample_ff: setup slack 0.86 ns at slow (d[0] arrives 1.27 ns after SCLK rises, required by 2.13),
  hold 2.72 ns; power at typical 3.61 mW with the 8-PSK words (6.64 mW with random words); 9,390
  cells (2,581 flip-flops) against the plan's 8,000. CPU by stage: synthesis 37 s, floorplan 27 s,
  placement 203 s, clock tree 63 s, global routing 608 s (its pin access alone 7.7 CPU-min),
  detailed routing 4,369 s (pin access again 7.7 CPU-min, then 3,257 violations after the first
  pass, 16.0 CPU-min, and 14.3 CPU-min for the second), fill and report 94 s, figures 74 s: about
  91 CPU-min, against 8 aimed at and CI's 20 for any one run. Tried: the platform's own tracks
  (pin access ran pin by pin and was slower still; stopped), CORE_UTILIZATION 35 % (global routing
  9.4 CPU-min, the first detailed pass 11.3 CPU-min with 2,719 violations; stopped). Cause: 9,390
  instances of dense mux and flip-flop cells, whose Metal1 pins IHP's rules reach only by vias. Not
  fixed: the table in gated latches (the plan's other choice, R8) would drop the 2,560 enable muxes
  and about a quarter of the instances, and the write strobes need their own clock-gating checks.

## Logic: the flow's cost cut for CI (table in latches, padded placement)

- **Where the flow's 91 CPU-min went** (run folder of commit 526c3b0, build/s_flow, its stage logs
  read again): detailed routing 4,369 CPU-s, of which pin access 7.7 CPU-min, then iterations of
  16.0, 14.3, 12.1 and 4.3 CPU-min (3,257, 775, 650, 24 violations, then 0), then antenna repair and a
  second detailed routing (pin access again 8.4 CPU-min, two iterations of 4.2 and 4.1: 7, 2, 6, 0);
  global routing 608 CPU-s, of which pin access 7.7 CPU-min and the routing itself 2 s (19.4 % of the
  resources used, no overflow). Pin access ran three times at about 8 CPU-min each. Stack samples of
  a running pin access (gdb, three samples, build/fA) sit each time in
  FlexPA::genInstRowPattern -> getEdgeCost -> genPatternsGC: the access pattern of every pair of
  abutting instances in a row is checked against the IHP cells' Metal1 pin polygons. Cause: cells
  packed edge to edge (1,621 row groups of abutting cells at 55 % / 0.70); not the cell count.
- **The table in latches** (rtl/phase_mapper.sv, commit e654284): entry i is ten latches with reset,
  open while LCLK is low in a write of that entry (G = LCLK | ~(LWE & LADDR == i)) and closed on
  LCLK rising, so a loader that changes LWE, LADDR and LDATA just after LCLK rises writes what a
  flip-flop on LCLK rising with an enable would; the SDC infers clock-gating checks where LCLK meets
  LWE and LADDR (set_clock_gating_check 0.1 ns). The read is a tree of 2:1 selects, index bit 7 at
  the leaves and bit 0 at the root (the same order as before for power). Synthesis (ORFS synth,
  build/f1): 4,472 cells (2,560 sg13g2_dlhrq_1, 720 mux4, 21 flip-flops) against 7,587. Two slips
  on the way: (1) read_slang turns `if (!rstn) q <= 0; else if (en) q <= d;` in always_latch into a
  latch without reset whose gate is en | ~rstn and whose D is ldata & rstn (2,560 sg13g2_dlhq_1):
  right in simulation, a race at reset release in silicon (D moves through one gate, the gate
  closes through the decode); yosys's own reader makes $adlatch and dfflibmap maps it to
  sg13g2_dlhrq_1, so flow/config.mk drops SYNTH_HDL_FRONTEND = slang. (2) Icarus refuses a whole
  unpacked array assigned in always_comb and a loop bound that is not constant: the tree copies the
  table entry by entry and bounds its loop by 128. The logic bench passes (12,294 words, 0
  failures, 0 reset unknowns); the fault patch, moved to its new line, is caught (5,895 failures);
  the co-simulated mapper (tb/cosim, `make build`) gives the same output sequence as before for
  function.svh and settle.svh (Icarus, mapper_seq's own load, 41 SCLK periods compared). Slips tried
  by hand on the latch RTL: LWE dropped from the gate (360 failures), LADDR dropped (13,327), no
  reset (4,090 and 11,297 unknowns), select bits reversed (12,608); a latch open while LCLK is high
  is NOT caught (0 failures): both loaders hold LDATA through the whole LCLK period, so only the
  SDC's latch and gating checks see the phase. Not made into a bench.
- **Padding and density, flow runs by hand** (flow/flow.py, 2 threads, CPU from the stage logs):
  fA, latches at 55 % / 0.70: pin access 9.6 CPU-min in global routing and 9.7 again in detailed
  routing (1,621 and 1,627 row groups), stopped in its first routing pass. fB, 45 % / 0.60: pin access
  8.7 CPU-min, stopped. fD, CELL_PAD_IN_SITES 1 at 55 % / 0.70: detailed placement after the clock
  tree failed on two latches (DPL-0036); too dense with the padding. fC, CELL_PAD_IN_SITES 1 (global
  and detailed placement) at 45 % / 0.65: every instance its own group (6,429), pin access 43 CPU-s
  instead of 9.6 CPU-min; everything before detailed routing 411 CPU-s (placement 2.9 CPU-min, clock
  tree 1.3, global routing 2.7); but the first routing pass took 27.2 CPU-min and left 6,483
  violations, twice the flip-flop table's 3,257 (16.0 CPU-min): the maze search dominates (gdb
  samples in FlexGridGraph::search), and the padded cells' access points, chosen each alone, no
  longer agree with their neighbours'. Total wire after global routing 541 mm against 692 mm; its
  biggest shares (half-perimeter, build/fC): latch gates after the clock tree 50 mm, LDATA 36 mm,
  latch resets 25 mm, read selects 24 mm.
  fC's later passes: 27.6 CPU-min (1,991 violations), 26.3 CPU-min (2,091); stopped in the fourth
  pass at about 92 CPU-min in all, unrouted.
- **Global routing's layer adjustment 0.5 instead of 0.3** (fE, otherwise as fC; MAPPER_GRT_ADJUSTMENT
  in flow/fastroute.tcl): stages before routing 376 CPU-s, 548 mm of wire; detailed routing passes of
  21.7, 21.1 and 20.2 CPU-min leaving 4,337, 1,091 and 926 violations; stopped in the fourth pass at
  about 71 CPU-min, unrouted. Fewer violations than fC, but each pass still costs more than the
  whole 15 CPU-min aimed at.
- **Not met: the flow at 10-15 CPU-min.** No attempt reached it, and no attempt on the latch table
  has routed to the end, so the rows (violations, slack at slow and fast, power) are not confirmed
  for rtl/phase_mapper.sv as it now stands; the last clean run is the flip-flop table's (commit
  526c3b0, about 91 CPU-min). Cause, as far as measured: every detailed-routing pass costs 16-28
  CPU-min on any of these layouts, because each searches the whole array's 30,000-odd pins again
  (the table's rows of gates and columns of data and reads cross everywhere in a placement made by
  the placer); the cell count is not the lever (4,472 cells cost as much as 9,390). Not tried for
  want of time: the latch table without padding to the end (fA was stopped in its first pass), a
  placement that draws the table as a regular array (each entry's ten latches in one row, each bit's
  select tree under its column), and the global router's other engine (GLOBAL_ROUTE_ARGS -use_cugr).

## Planted faults against the restyled files
- **The model's circuit fault did not apply in CI** (CI run c4de9b4: "1 out of 1 hunk FAILED"): its
  patch (tests/faults/lo_dly_inputs_swapped.patch) was made against cells/lo_gen.sp before the
  style pass shortened its comments, and a patch's context lines are comments too. Fix: the patch
  remade against the restyled file, with the sample_ff and mapper patches, which had been remade at
  once; each patch is now checked with `git apply --check` after a change to the file it targets.
  With it, the model's rotation read -130.43 and -130.23 deg on seeds 1 and 2 at tt (a patched copy,
  signoff sim model -D model_runs=yes --samples 2), against 20-70.
