dill-phasor: design review table
================================

Every finding of the project's design reviews, the case that shows it, its severity, the fix (or
the reason for none), and the test or run in this project that answers it, with its result. The
first review (R1-R11) was held on the plan before any circuit; the second (S1, S2) on the plan and
the specification with nothing simulated; the third (T1-T10) on the first whole circuit as built,
from its netlists, benches and the waveforms of a whole signoff run; the fourth (T11-T14) on the two
directions for rebuilding the LO path, with a behavioural model and no circuit simulation; the
fifth (U1-U8) on the drawn DAC array, the real-number model and the mapper's logic and flow, as
built, from their runs.

Figures are from the schematic unless a row says otherwise (rows U1-U8 and the later runs of R9 and
T9: the extracted DAC array; U5, U6: the model), and each names
the run that made it. "CI run 4bbeb69" is the whole ``signoff run signoff/dill_phasor.toml`` in a
fresh clone as ``.ci/run`` runs it (2026-12-21, commit 4bbeb69, verdict SIGNOFF OPEN), with the
retimed lo_gen; "CI run 8683eed" the same, later that day, with the rebuilt sample_ff, the 2.2 mA
full scale and both junction types (verdict SIGNOFF OPEN); "CI run b7275b4" and "CI run eba827a" are earlier whole runs with the first-cut
lo_gen (2026-12-21), "CI run 1" the first (2026-12-20, commit a04cb85). Severity: *high* breaks a
binding row or the product's use, *medium* hides or distorts a figure, *low* concerns the project's
records.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1: square-wave commutation into a hard limiter makes the static curve steep near a = 0.5
     - tt, high range: one 15 ps pole gives about 15 deg a code at code 127
     - high
     - two poles of about 60 ps before the limiter's first switching point: the quad's load pole
       and a second RC pole in series to XP/XN (cells/quad.sp); slow LO edges
     - R1 sweep ``make r1`` (tb/r1_sweep.py, whole circuit, mapper co-simulated); block bench
       tb/blocks/quad_phase_tb.sp, the project's row ``phase_per_code`` (at most 0.55 deg, tt)
     - 0.448 deg a code at most over codes 75-85, 123-133 and 170-180 at tt (make r1); 0.475 deg in
       the block bench (CI run eba827a, met). The whole span 75-180 is not run yet
       (signoff/pending r1_full_sweep)
   * - R2: a level latch "capturing on the falling edge" races the mapper
     - transparent while SCLK is high it passes the mapper's outputs 2.5 ns early; while low it
       closes on the launching edge
     - high
     - sample_ff: eleven master-slave flip-flops on one clock tree, capturing on SCLK falling
     - settle bench: no figure if the output moves before SCLK falls at sample_ff; probes of DS7
       and SGIL (ds7_delay_ps, sgil_delay_ps)
     - no output moved before SCLK fell at sample_ff in any settle run (the bench would give no
       figure); SCLK falling to DS7 582 ps and to SGIL 427 ps at ss_hot, 592 and 412 ps at ss_cold (CI
       run 4bbeb69); 411 and 312 ps at tt (CI run eba827a)
   * - R3: the edge-step rows could not see junctions outside quadrant 0
     - a 1 % LO duty error gives about 1 deg of step at the 157.5 deg junction and none at 67.5 deg
     - high
     - the junction bench trims in quadrant 0 and steps the same junction one quadrant on (words
       446-450, odd carrier quadrant, entries through the symmetry); the model takes +-8 words
       round all four edges and eight junctions
     - junction bench (tb/junction.py), row ``edge_step``; the model's row ``edge_step_model``
     - step_deg 0.418 tt, 0.451 ss_hot, 0.624 ss_cold, 0.593 ff_cold (CI run 4bbeb69, retimed lo_gen,
       schematic DAC array; first-cut lo_gen, CI run b7275b4: 0.539, 0.648, 0.570, 0.541); limit 1.0.
       Open: the model's +-8 words (model not built), and the extracted array
   * - R4: the 180 deg step moved neither the DAC nor the carrier select
     - w to w + 512 keeps index, QOFF and parity: only SGI and SGQ flip
     - high
     - settle prints the worse of 128 to 640 and 191 to 704 (J - 1 to J + 512: code, ROT and both
       polarities change)
     - settle bench, row ``settling``
     - settle_ns, 191 -> 704 and 704 -> 192: 1.91 and 2.11 ns at ss_hot and at ss_cold (CI run 4bbeb69;
       first cut 2.65/2.05 and 2.64/2.44 ns); missed at both slow corners (signoff/pending)
   * - R5: CI would need 800-1,800 CPU-minutes
     - about 1,300 PSP devices at about 1 ps steps; the model repeated a whole-circuit transient in
       each seeded run; the junction search ran about 130 ns
     - high
     - carrier held while the table loads; junction codes predicted, then trimmed; seeded model
       runs use the bit-current operating point and the model only; budget per run and per bench
     - the measured cost per simulated ns and each bench's CPU-minutes in the README (see T9)
     - see T9
   * - R6: headroom budgeted at the LO flat top, not at its crossing
     - ss_cold, 1.14 V, code 255: V(IC) falls to 0.12-0.27 V at the LO crossing against about
       0.36 V that sink and steering switch need
     - high
     - LO swing 0.30 V a side, quad gm/ID about 15, steering about 18, sink VDSAT about 0.15 V
     - function bench prints min V(IC), V(IS) over the words (ic_min_v, is_min_v) at every corner;
       line VDSAT(steer) + VDSAT(sink) + 0.05 V from tables/mos_<corner>.csv
     - min V(IC), V(IS) 0.521, 0.528 V at tt and 0.411, 0.413 V at ss_cold against lines of 0.34 and
       0.27 V (CI run 4bbeb69; the retimed lo_gen's lower LO crossing took about 0.06 V)
   * - R7: the quad that headroom needs cannot be driven within the LO budget
     - about 0.24 pF a switch; fast CML drivers at 0.45 V swing need about 11 mA
     - high
     - drivers sized from the quad load, 0.30 V swing and slow edges: about 3 mA
     - power row (function.power_mw) and the per-block current table in the README
     - 19.28 mW at tt (CI run 4bbeb69; limit 24, core budget 20); lo_gen 10.11, quad 2.00, limiter
       3.49, bias 0.29, sample_ff 0.29 mA (README, block benches)
   * - R8: a 256 x 10 flip-flop table clocked at 200 MHz burns about 20 mW outside the power row
     - 2,560 x 32 fJ x 200 MHz
     - high
     - table storage written only on load (rtl/phase_mapper.sv: flip-flops clocked by LCLK); the
       goal ip_power_mw adds the mapper's flow power
     - the flow's power figure (``logic_power``) and the goal ``ip_power_mw``
     - ``make flow`` by hand (commit 526c3b0's mapper, flip-flop table on LCLK, read by the index's
       top half first): 3.61 mW at typical, 200 MHz, an 8-PSK word stream (6.64 mW with random
       words); ip_power 19.75 + 3.61 = 23.36 mW against 24. Met by hand; open in CI, which does not
       run the flow (U8)
   * - R9: the array puts about 1 pF on IC and IS, so each carrier's gain and phase depend on its
       current
     - 255 steering drains plus bus; 2f_LO dips freeze the node at small currents
     - high
     - C(IC), C(IS) at most 0.8 pF each (bus on upper metal); the model fits g(I), phi(I) per
       carrier
     - tb/blocks/dac_cap_tb.sp (schematic with wire estimate), then row c_bus on the extraction;
       ``model_agreement``
     - extracted (row c_bus of signoff/dac_array.toml, CI run c1012e7): 0.765-0.772 pF over the four
       corners, 0.772 / 0.768 pF at tt (schematic estimate 0.71), met; the model's agreement 0.097-0.269
       deg at the four corners (by hand: its bench is out of CI, U8)
   * - R10: the noise bench's operating point had no defined code or latch state
     - at .op the co-simulated mapper was never clocked; latches can sit at mid-rail and read
       optimistic noise
     - high
     - code and selects from DC sources through kit buffers; the circuit run into the frozen state
       and every node's final voltage a .nodeset; validity checks
     - noise bench (tb/noise.py): no figure unless every flip-flop node is within 10 % of a rail,
       the divider and reset latches are resolved, I(IC) - I(IS) is one unit and
       abs(V(XP) - V(XN)) < 10 mV
     - checks pass at every corner and range (CI run 4bbeb69); carrier at XP-XN 131.2 mV at tt and
       109.4 mV at ss_hot, high range
   * - R11: the divide-by-2 starts in either of two states
     - two instances on one clock, or any power-up: 0 deg or 180 deg against CKP
     - high
     - RSTB retimed to CK sets one state
     - function bench: no figure unless I first rises on the 4th CKP rising edge after RSTB;
       tb/blocks/lo_gen_tb.sp: two starts give the same count
     - divider_first_edge = 4 at tt, ss_hot, ss_cold and ff_cold (CI run 4bbeb69)
   * - S1: slow LO edges do not act as the second 60 ps pole; phase per code about 0.85 deg
     - the LO drivers' edges are set by the quad's gate; the carrier sum sees one pole
     - high
     - the second pole in the signal path (rppd series resistor and MOS capacitance to XP/XN)
     - R1 sweep; row ``phase_per_code``
     - 22 ps second pole with a 61 ps load pole at tt; 0.448 deg a code (whole circuit, partial sweep)
       and 0.475 deg (row phase_per_code, CI run 4bbeb69), target 0.55; noise_high -148.51 dBc/Hz at tt
       and -145.95 at ss_hot (CI run 4bbeb69)
   * - S2: the flow does not time the mapper's outputs to the falling edge that captures them
     - outputs valid a clock-to-output delay after SCLK rising; sample_ff captures on falling
     - medium
     - constrain all 11 outputs to sample_ff's falling SCLK edge with its setup, hold, clock
       arrival and input load
     - rows ``flow_setup``, ``flow_hold``; sample_ff's setup, hold, tree delay and input load from
       tb/blocks/sff_timing_tb.sp (``make sff-timing``, schematic, tt, ss_hot, ff_cold) typed into
       flow/constraint.sdc
     - ``make flow`` by hand (commit 526c3b0's mapper): outputs into sample_ff 0.86 ns setup slack
       (slow), 2.72 ns hold slack; worst slack of the whole mapper 0.248 / 0.125 ns. Met by hand;
       open in CI, which does not run the flow (U8)
   * - T1: mismatch in lo_gen moves the carrier states by degrees; the shared table cannot absorb it
     - tb/blocks/lo_gen_tb.sp, 8 seeds at tt (first cut): theta_rot 44.0-51.7 deg, LO quadrature -1.2
       to +6.3 deg, LO duty 45.9-51.8 %, polarity shift 168-185 deg; function bench under seeds 1-4:
       quarter errors 4.29, 9.57, 4.73, 12.82 deg
     - high
     - carriers kept differential after the divider (cells/lo_gen.sp): a CML polarity crossbar right
       after the divider, then per carrier a CML retiming latch clocked as the divider latch that makes
       that carrier, a CML delay stage for the rotated carrier, and the driver whose two input pairs
       are the ROT select
     - carrier-state bench tb/blocks/carrier_tb.sp (limiter output; rows carrier_* in
       signoff/dill_phasor.toml, 4 seeds in CI, ``make carrier-seeds`` 20 seeds); ``make function-seeds``
       (function bench, seeds 1-4, tt)
     - function bench, seeds 1-4 at tt: quarter errors 0.45, 1.02, 1.71, 0.80 deg (first rebuild
       without the retiming latch: 1.45, 0.27, 2.87, 2.49), every seed within 2 deg; rotation spread
       over a die's quadrants 0.18, 0.66, 0.53, 0.34 deg (first cut up to 7.06). Carrier bench, 20
       seeds at tt: duty terms sigma 0.58-1.08 and 1.12-1.68 deg in two draws of twenty (first cut
       5.0-10.4), ROT by polarity 0.09-0.20 (2.8-3.6), I/Q skew 1.43-1.53 and 1.72-2.94 (3.7-4.2), ROT
       skew 1.97 and 2.56 (2.57). The duty, ROT-skew and I/Q-skew sigmas miss their targets (0.3, 0.3,
       0.7 deg; signoff/pending), see T11
   * - T2: the transistor junction row sees one junction type
     - words 318-322 (ROT and a polarity change) not stepped; 0.597 deg at ss_hot there
     - medium
     - both junction types in one transient: the block transient reads four curves (direct and
       rotated at J = 192 and J = 64), one whole-circuit trim word a curve calibrates each, the LUT
       builder picks both junctions' entries, and one step transient runs a lead-in word, words
       446-450 and 318-321 (tb/junction.py)
     - junction bench, row edge_step: step_deg the larger of step_rot_deg (446-450) and step_pol_deg
       (318-321); tests/test_junction.py (the pick tolerance at half a code)
     - step_deg (step_rot_deg, step_pol_deg) 0.451 (0.451, 0.425), 0.434 (0.434, 0.366), 0.396 (0.396, 0.392) and
       0.468 (0.411, 0.468) deg at tt, ss_hot, ss_cold, ff_cold (CI run 8683eed); the first-order steps that the carrier states add at both types are printed by the
       carrier bench (T11). Read back on the whole circuit in quadrant 0 (``make junction-verify``),
       the picks land within half a code at tt but not at ss_hot, where the whole circuit's phase
       drifts for tens of nanoseconds after its start (signoff/pending junction_picks_ss_hot,
       whole_circuit_drift_ss_hot)
   * - T3: settling misses the slow corners through three effects
     - ss_hot: about 1 deg kept 2.1-2.9 ns after 128 to 640; ss_cold: the junction step dips to
       -3.2 deg at 1.9 ns while VSW droops 26 mV
     - high
     - probed (notes/failures.md, settling): the junction step's tail was the unit source nodes and
       IC/IS recovering behind a slow rising gate-line edge (the pull-up PMOS back-biased, VSW
       drooping 28 mV); the polarity step's tail is the LO chain's own ISI (a 180 deg polarity
       change skips one retiming-latch launch). Fixes in sample_ff: the follower rail pulsed only on
       a code change, the select lines one inverter from the flip-flop straight onto lo_gen's switch
       gates, the hold PMOS's well at VSW, 20 pF on VSW at the drivers
     - settle bench (words 191, 704, 704, 192), row settling at every slow corner, the project's
       target 1.6 ns (signoff/pending settling_target)
     - settle_ns 1.87 and 1.67 ns at ss_hot, 1.47 and 1.67 ns at ss_cold (CI run 8683eed; CI run
       4bbeb69: 1.91 and 2.11 at both): the locked 2.0 ns met, the 1.6 ns target missed at both slow
       corners (one recorded attempt; signoff/pending settling_target: the polarity step's tail is
       the LO chain's ISI, the delay stage's and the quad's poles, which also set theta_rot and the
       phase per code)
   * - T4: a falling SCLK edge with no word change moves the phase
     - 640 to 640 and 704 to 704: 0.37 and 0.71 deg at ss_hot, 0.61 and 0.77 deg at ss_cold
     - medium
     - at the source: the pulsed rail returned about 120 fC to VSW at the end of every pulse (+12 mV
       at ss_hot, 1.3-1.6 ns after the edge); sample_ff now pulses it only when a code bit changes
       (each bit's D xor Q, ORed, latched as SCLK falls)
     - settle bench: edge_kick_deg after the same-word edge 704 -> 704, project row edge_kick (0.2 deg)
       at every corner; block bench sff_kick (VSW and an on gate line, row sff_kick at 3 mV, ss_hot)
       with the fault tests/faults/sff_change_flag_inverted.patch (Q and QB exchanged at the change
       detector's XORs), which the row must catch
     - edge_kick_deg 0.058, 0.056, 0.031, 0.028 at tt, ss_hot, ss_cold, ff_cold (CI run 8683eed), each
       the tail of the step before it 4.5-4.9 ns after the edge; nothing moves within 2 ns of the
       edge. sff_kick 1.10 mV at ss_hot (CI run 8683eed); with the fault 6.59 mV, the row fails (the
       run's faults check)
   * - T5: slow-corner figures are read from windows that have not settled
     - windows from 2.5 ns after the edge while ss_hot settles in 2.9 ns
     - medium
     - every word read over the last 1.8 ns before the next capturing edge; a window whose two halves
       differ by more than 0.1 deg gives no figure (phasor/measure.py, phasor/carrier.py)
     - tests/test_measure.py and tests/test_post.py (a moving window is refused); every whole-circuit
       and carrier run
     - fixed: every window of CI runs 4bbeb69 and 8683eed passed the halves check at every corner. A
       slower effect passes it: at ss_hot the whole circuit's phase creeps for tens of nanoseconds
       after its start (0.38 deg over 30 ns with no word change; signoff/pending
       whole_circuit_drift_ss_hot), so reads taken at different times in a run carry part of it
   * - T6: the noise pass at ss_hot lies inside the estimate's own error
     - 0.09 dB of margin at ss_hot, high range
     - medium
     - the full scale raised to 2.2 mA at tt (the reference resistor 214 um; its sag at ss_hot is
       mostly the rppd's +10 %, which the quad's rppd loads cancel in the carrier, the rest the
       supply's -5 %: no reference here is independent of both) and the quad's C_L halved (16u/0.5u):
       carrier +0.6 dB at every corner; the analog core 19.53 mW at tt (signoff sim function, tt)
     - noise bench, rows noise_high and noise_low at every corner; every run writes contributors.txt
       (README, Noise contributors: the ten largest at ss_hot)
     - noise_high -149.63, -147.00, -148.56, -151.95 dBc/Hz at tt, ss_hot, ss_cold, ff_cold, noise_low
       -146.06, -143.41, -145.00, -148.47 (CI run 8683eed): 2.0 dB of margin at the worst (ss_hot, high
       range), against 0.95 in CI run 4bbeb69. The ten largest contributors at ss_hot are in the
       README (the 255 unit sinks 48.7 %, the quad's R_L 33.6 %, R_S 16.8 %). With the LO chain's
       jitter counted (T13) the rotated carrier keeps about 0.5 dB (signoff/pending lo_jitter_t13)
   * - T7: the function row is blind to quadrature error and input clock duty
     - every function word sits at a = 0.5, the bisector of its two carriers
     - medium
     - the project's row carrier_quadrature (at most 0.5 deg at every corner, carrier-state bench at
       the limiter output) and the quadrature error's sensitivity to the clock's duty
     - carrier bench: row carrier_quadrature at tt and ss_hot in CI, ss_cold and ff_cold by signoff sim
       (CI's budget; signoff/pending carrier_quadrature_corners); ``make carrier-sens`` (clock duty 49
       and 51 %, every corner)
     - quadrature 0.078, 0.034, 0.092, 0.060 deg (tt, ss_hot: CI run 4bbeb69; ss_cold, ff_cold: signoff
       sim, same commit); the quadrature error moves 1.40, 1.01, 1.28 and 1.63 deg (direct; rotated
       1.35, 1.04, 1.20, 1.59) per 1 % of the clock's duty at tt, ss_hot, ss_cold and ff_cold (the
       divider's own 1.74, 1.54, 1.65, 1.88; ``make carrier-sens``), so the 0.5 deg row holds for a clock
       duty within about +-0.27 % of 50 % at the worst corner (ff_cold)
   * - T8: theta_rot drifts with supply and temperature after the table is built
     - about 0.4 deg per 10 mV and 0.03 deg per K (two inverter delays, first cut)
     - medium
     - the delay is a CML stage's RC pole (rppd into the rotated pair's gates), not inverter delays;
       the drift is measured
     - ``make carrier-sens`` about each corner (vdd +-10 mV, temp +-10 K)
     - theta_rot moves up to 0.101 deg per 10 mV, 0.151 per 10 K (``make carrier-sens``, schematic). A table is
       valid only at the supply and temperature where it was built: a held tt table fails edge_step at
       the ROT-and-polarity junction
   * - T9: CI would not finish on a 2-core machine
     - 421 CPU-min (CI run eba827a), over 200 min of wall time on 2 cores
     - high
     - fewer simulated nanoseconds: DC mismatch bench, table loaded in picoseconds, early first SCLK
       edge and a 4 ns first period, a junction trim of a block transient and four whole-circuit words,
       noise in one transient, the carrier bench's windows cut to lo_gen's settling, four carrier seeds
       in CI
     - the whole ``.ci/run`` in a fresh clone, CPU time per ngspice run read from /proc (README, R5)
     - CI run 8683eed: 170.6 CPU-min (user and system of .ci/run), 25.3 min on 8 cores; largest run
       19.8 CPU-min (junction, ff_cold), with both junction types, the settle bench at four corners
       and 8 ps as the benches' largest step (CI run 4bbeb69: 178.0, largest 15.9; the fresh clone of
       51b7668 between them: 177.6, its junction at ff_cold 21.2 and so over 20). Met, with a thin
       margin where two fresh-clone runs of the same benches have differed by up to 11 % a bench.
       CI run c4de9b4 (extracted array, trtol 7 in the function and junction benches, logic, the
       array's checks): 152.1 CPU-min, 25.4 min, largest run 15.5 (junction, ss_cold), with the model
       bench and the flow kept out (U8); signoff/pending ci_budget stays open
   * - T10: the review table's place
     - the specification keeps it in doc/design_review.rst; the project had docs/review.md
     - low
     - moved here as reStructuredText; docs/ became doc/
     - this file
     - done
   * - T11: the shared table turns 1 ps of a carrier's edge error into 1-2 deg of junction step
     - I/Q skew, each carrier's duty and polarity- or ROT-dependent delays are not absorbed
     - high
     - the terms cut at their source (T1, T12); what remains, and the trims silicon would need, stated
       in the README (Carrier states)
     - carrier-state bench, 20 seeds at tt (``make carrier-seeds``); perturbation study of every pair and
       load (notes/failures.md, lo_gen round 2)
     - 20 seeds at tt in two draws (the carrier bench with and without kit buffers on its CMOS lines,
       which changes the order of ngspice's mismatch draws; sigma in deg, first cut in brackets): duty
       I direct 0.58 and 1.12 (10.41), I rotated 0.67 and 1.26 (6.79), Q direct 0.95 and 1.49 (7.86), Q
       rotated 1.08 and 1.68 (5.04); ROT skew 1.97 and 2.56 (2.57); ROT by polarity 0.09-0.20
       (2.8-3.6); I/Q skew 1.53 and 1.72 direct, 1.43 and 2.94 rotated (4.16, 3.75; the divider's own
       0.84-0.90); added junction step (first-order, phasor/carrier.py) sigma largest of quadrants 1-3
       at word 192: mean 1.9 and 3.1 deg, at most 3.6 and 6.9 (first cut 11.8, at most 21.3); at word
       64: mean 1.4 and 1.4, at most 3.1 and 5.3 (first cut 7.1, at most 14.9). Mechanism: a duty error
       made before the polarity choice puts a DC term on XP-XN that flips with the polarity, about 5
       deg of duty term per 1 % of LO duty; 0.3 deg is 0.33 ps, out of reach for pairs whose offset
       over the edge slope is 0.2-0.4 ps each (notes/failures.md)
   * - T12: each CML pair that differs between carrier states adds its offset over the edge slope
     - a 6u/0.13u pair: about 6 mV sigma over 5-9 mV/ps
     - high
     - the polarity crossbar right after the divider, shared by the direct and rotated paths; a
       retiming latch after it, so that the crossbar's and the divider's edge errors reach the LO only
       through the latch's setup; the ROT select last (the driver's two pairs)
     - perturbation runs of the carrier bench, 2.5 mV forced on one crossbar pair at a time
       (notes/failures.md, lo_gen)
     - a crossbar pair's duty sensitivity fell to about a third with the retiming latch: 0.58-0.70 deg
       of duty-term sigma a pair (4.9 mV sigma at 6u/0.13u), against 0.9-1.0 deg (2.3 mV at 16u/0.2u)
       without it
   * - T13: every CML stage after the divider adds jitter that the frozen-switch noise row cannot see
     - four or five stages at 0.23 mA give about -143 dBc/Hz
     - medium
     - direct path: crossbar (0.5 mA), retiming latch (1.4 mA), driver (2.1 mA); rotated path: the same
       with the delay stage (0.4 mA) before the driver; the retiming latch launches its edges from the
       clock, so the stages before it should leave the LO edges
     - tb/blocks/lo_gen_jitter_tb.sp (make lo-jitter): the retiming latch frozen transparent, each
       stage's own noise over its own slope, ss_hot
     - 2.00 as/rtHz direct and 3.76 as/rtHz rotated for the stages that launch the edge (-153.1 and
       -147.6 dBc/Hz a carrier; the delay stage alone 3.21 as/rtHz); added to the frozen -147.06 dBc/Hz
       at a = 0.5 (signoff sim noise, ss_hot, commit 69c2a27) about -146.5 direct and -145.5 rotated:
       0.5 dB of margin for the rotated carrier with its jitter counted (signoff/pending
       lo_jitter_t13; the first rebuild's record, "6.0 fs/rtHz", should have read 6.0 as/rtHz)
   * - T14: a stacked CML select has no headroom at ss_cold, and switched tails kick VBN
     - a series select leaves the tail 0 V above VDSAT; three tails draw 31 fC each from VBN
     - high
     - lo_gen's own VBN copy (2.7 kohm into 1.6 pF, no DC current), complementary select switches that
       steer one tail between two pairs, select inverters local to lo_gen
     - tb/blocks/lo_gen_headroom_tb.sp at ss_cold (VDS - VDSAT of every tail at the LO crossing)
     - driver tail -0.001 V direct, +0.029 V rotated at ss_cold (first rebuild +0.12 V): at its VDSAT,
       open (a wider direct pair is the next step); the clocked latches' tails -0.02 to -0.06 V under
       the 0.75 V clock, as in the first cut; the LO still swings 0.32 V at ss_cold and noise_high
       reads -147.45 dBc/Hz there
   * - U1: the extracted array cost 2-4 times the schematic in every bench that holds it
     - Magic's flat netlist: every finger its own device, the 552 all-VSS dummy fingers kept: 2,592
       devices against 765; settle at tt 11.1 CPU-min against 5.3
     - high
     - the project's own extraction (layout/extracted.py, signoff's ``extracted`` key): each device's
       fingers merged back into its ng device, areas summed, one-net dummies dropped, every capacitor
       kept
     - LVS and pex on it (signoff run signoff/dac_array.toml); a DC deck of merged, four-finger and
       schematic units (tb/layout/finger_merge.sp, by hand, tt, 200 seeds)
     - 765 devices, LVS matched, all of Magic's capacitance kept (18.8 pF); DC currents equal to 7
       digits; sink sigma 0.300 / 0.295 / 0.282 % (the kit draws per instance by its w l); settle
       5.6-5.9 CPU-min a corner (signoff sim settle, extracted)
   * - U2: the first drawing put 1.01 pF on IC and IS (R9)
     - bus as 16 Metal5 lines a side, fringe to substrate 0.22 pF, IS 0.07, x nodes 0.10 (the first
       Metal4 drawing: 1.46 pF, 0.56 of it IC to IS)
     - high
     - row pairs: odd rows mirrored so that two rows share one IC and one IS line (8 lines a bus),
       Metal4 spines off the VB columns
     - row c_bus of signoff/dac_array.toml (bench dac_cap, extracted, four corners)
     - C(IC) 0.772 / 0.770 / 0.765 / 0.772 pF, C(IS) 0.768 / 0.766 / 0.761 / 0.769 pF at tt / ss_hot /
       ss_cold / ff_cold (at most 0.8; schematic estimate 0.71): met
   * - U3: the drawn gate lines carry 1.6-4.5 times the load that sample_ff's drivers were sized for
     - DS7 316 fF of wire (first drawing 629, DS7 beside DSB7), the shared row's bits 96-140 fF
       against 30-44 estimated; settle_ns 2.274 / 2.275 ns at ss_hot / ss_cold with the extracted
       array (limit 2.0), VSW sagging 20 mV at ss_cold
     - high
     - DS and DSB of a bit never neighbours (drawing); every steering driver, the pulsed header and
       VSW's capacitor (20 -> 40 pF) sized to the drawn loads (cells/sample_ff.sp)
     - settle bench, extracted array, ss_hot and ss_cold (signoff sim, commit 4962397); sff_kick with
       the drawn loads
     - settle_ns 1.873 / 1.675 ns at ss_hot and 1.874 / 1.675 at ss_cold, edge_kick 0.056 and 0.026
       deg; sff_kick 0.716 mV: met (the 1.6 ns target still missed: settling_target)
   * - U4: a linear gradient across the array must not reach the bit weights
     - 1 mV of threshold over the array's 234 um, each unit's drawn position
     - medium
     - common-centroid rows (each bit's centroid at the array's centre), the shared row
       centro-symmetric
     - ``make gradient`` (schematic units at tt, a source in series with each sink's gate)
     - largest bit-weight error 0.020 LSB, against 1.51 LSB for the same units placed row by row
   * - U5: the model missed the whole circuit by 2.1 deg (direct states +2.0, rotated -2.05)
     - first model, tt: LO states read at one code and averaged over the quadrants, the fundamental
       alone calibrated, ideal gate sources on the bench sinks
     - high
     - LO states per carrier, ROT and quadrant, affine in the weight (the quad pulls lo_gen's lines:
       5 deg between quadrants at tt); calibration at each odd harmonic; bench sinks driven by
       sample_ff's own line drivers with the drawn wire
     - row model_agreement (signoff sim model -D model_runs=yes, extracted array, commit c4de9b4's
       circuit)
     - 0.097 / 0.198 / 0.269 / 0.245 deg at tt / ss_hot / ss_cold / ff_cold (limit 0.5): met by hand;
       the bench is out of CI (U8)
   * - U6: under mismatch the model's edge steps exceed 1 deg
     - tt seeds 1-4: 0.680, 0.600, 1.425, 1.791 deg (row edge_step_model, limit 1.0)
     - high
     - none yet: lo_gen's carrier-state terms (T1, T11; carrier_* rows) are what the shared table
       cannot absorb; the trims stated in the README (Carrier states) are the answer
     - signoff sim model -D model_runs=yes --samples 4 at tt
     - missed (signoff/pending)
   * - U7: the mapper's table and its flow
     - 2,581 flip-flops behind enable muxes and ten 256:1 read selects: 9,390 cells against the
       plan's 8,000; the flow takes about 91 CPU-min, four detailed-routing passes of 4-16 CPU-min and
       pin access three times at about 8
     - medium
     - read order by the index's top half first (4.86 -> 2.73 mW at synthesis for 8-PSK words); a
       latch table (4,472 cells) and padding, density and routing-adjustment trials did not bring a
       routing pass under 20 CPU-min (notes/failures.md, Logic)
     - ``make flow`` (signoff sim flow -D flow_runs=yes, commit 526c3b0's mapper); tb/logic.py
     - 0 route violations, setup slack 0.248 ns (slow), hold 0.125 ns (fast), the outputs into
       sample_ff 0.86 / 2.72 ns, 3.61 mW at typical; logic bench 0 failures, 0 unknowns after reset:
       the flow's rows stand in pending because CI cannot carry it (U8)
   * - U8: CI cannot carry the model bench and the flow (R5, T9)
     - model about 11.9 CPU-min a corner unseeded and 0.5 a sample (about 66 for the rows' runs); flow
       about 91 CPU-min in one run; the rest of CI about 170
     - high
     - both benches kept out of CI by their configuration (model_runs, flow_runs = "no": they exit
       with an error and their rows stand in signoff/pending with their figures by hand); make
       model-runs and make flow run them
     - the fresh-clone CI run (README, R5)
     - open: ci_budget; the cuts named there (the model's decks leaner, the junction from the model's
       table, a flow placement that routes in fewer passes)

