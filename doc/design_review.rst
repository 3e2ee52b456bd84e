dill-phasor: design review table
================================

Every finding of the project's design reviews, the case that shows it, its severity, the fix (or
the reason for none), and the test or run in this project that answers it, with its result. The
first review (R1-R11) was held on the plan before any circuit; the second (S1, S2) on the plan and
the specification with nothing simulated; the third (T1-T10) on the first whole circuit as built,
from its netlists, benches and the waveforms of a whole signoff run; the fourth (T11-T14) on the two
directions for rebuilding the LO path, with a behavioural model and no circuit simulation.

Figures are from the schematic (no layout is drawn yet) unless a row says otherwise, and each names
the run that made it. "CI run eba827a" is the whole ``signoff run signoff/dill_phasor.toml`` in a
fresh clone as ``.ci/run`` runs it (2026-12-21, commit eba827a, verdict SIGNOFF OPEN); "CI run 1"
the one before it (2026-12-20, commit a04cb85). Severity: *high* breaks a binding row or the
product's use, *medium* hides or distorts a figure, *low* concerns the project's records.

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
     - no output moved early in any settle run; SCLK falling to DS7 411 ps and to SGIL 312 ps at
       tt, 582 and 445 ps at ss_hot, 595 and 430 ps at ss_cold (CI run eba827a)
   * - R3: the edge-step rows could not see junctions outside quadrant 0
     - a 1 % LO duty error gives about 1 deg of step at the 157.5 deg junction and none at 67.5 deg
     - high
     - the junction bench trims in quadrant 0 and steps the same junction one quadrant on (words
       446-450, odd carrier quadrant, entries through the symmetry); the model takes +-8 words
       round all four edges and eight junctions
     - junction bench (tb/junction.py), row ``edge_step``; the model's row ``edge_step_model``
     - step_deg 0.537 tt, 0.562 ss_hot, 0.481 ss_cold, 0.517 ff_cold (CI run eba827a, schematic
       DAC array; limit 1.0). Open: the model is not built (signoff/pending)
   * - R4: the 180 deg step moved neither the DAC nor the carrier select
     - w to w + 512 keeps index, QOFF and parity: only SGI and SGQ flip
     - high
     - settle prints the worse of 128 to 640 and 191 to 704 (J - 1 to J + 512: code, ROT and both
       polarities change)
     - settle bench, row ``settling``
     - 2.90 and 2.75 ns at ss_hot, 1.69 and 2.74 ns at ss_cold (CI run eba827a), 1.57 and 1.40 ns
       at tt; missed at both slow corners (signoff/pending)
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
     - 0.581, 0.579 V at tt and 0.479, 0.479 V at ss_cold against lines of 0.34 and 0.27 V (CI
       run eba827a)
   * - R7: the quad that headroom needs cannot be driven within the LO budget
     - about 0.24 pF a switch; fast CML drivers at 0.45 V swing need about 11 mA
     - high
     - drivers sized from the quad load, 0.30 V swing and slow edges: about 3 mA
     - power row (function.power_mw) and the per-block current table in the README
     - 17.50 mW at tt (limit 24); lo_gen 8.66, quad 2.00, limiter 3.49, bias 0.29, sample_ff
       0.29 mA (README, block benches)
   * - R8: a 256 x 10 flip-flop table clocked at 200 MHz burns about 20 mW outside the power row
     - 2,560 x 32 fJ x 200 MHz
     - high
     - table storage written only on load (rtl/phase_mapper.sv: flip-flops clocked by LCLK); the
       goal ip_power_mw adds the mapper's flow power
     - the flow's power figure (``logic_power``) and the goal ``ip_power_mw``
     - open: the OpenROAD flow is not built yet (signoff/pending)
   * - R9: the array puts about 1 pF on IC and IS, so each carrier's gain and phase depend on its
       current
     - 255 steering drains plus bus; 2f_LO dips freeze the node at small currents
     - high
     - C(IC), C(IS) at most 0.8 pF each (bus on upper metal); the model fits g(I), phi(I) per
       carrier
     - tb/blocks/dac_cap_tb.sp (schematic with wire estimate); extracted C once drawn;
       ``model_agreement``
     - 0.71 pF each at code 128, tt (schematic). Open: layout and model (signoff/pending)
   * - R10: the noise bench's operating point had no defined code or latch state
     - at .op the co-simulated mapper was never clocked; latches can sit at mid-rail and read
       optimistic noise
     - high
     - code and selects from DC sources through kit buffers; the circuit run into the frozen state
       and every node's final voltage a .nodeset; validity checks
     - noise bench (tb/noise.py): no figure unless every flip-flop node is within 10 % of a rail,
       the divider and reset latches are resolved, I(IC) - I(IS) is one unit and
       abs(V(XP) - V(XN)) < 10 mV
     - checks pass at every corner and range (CI run eba827a; at tt, high range: -0.94 mV, 0.998
       unit)
   * - R11: the divide-by-2 starts in either of two states
     - two instances on one clock, or any power-up: 0 deg or 180 deg against CKP
     - high
     - RSTB retimed to CK sets one state
     - function bench: no figure unless I first rises on the 4th CKP rising edge after RSTB;
       tb/blocks/lo_gen_tb.sp: two starts give the same count
     - divider_first_edge = 4 at tt, ss_hot, ss_cold and ff_cold (CI run eba827a)
   * - S1: slow LO edges do not act as the second 60 ps pole; phase per code about 0.85 deg
     - the LO drivers' edges are set by the quad's gate; the carrier sum sees one pole
     - high
     - the second pole in the signal path (rppd series resistor and MOS capacitance to XP/XN)
     - R1 sweep; row ``phase_per_code``
     - 22 ps second pole with a 61 ps load pole at tt; 0.448 deg a code (whole circuit, partial
       sweep) and 0.475 deg (row phase_per_code), target 0.55 (CI run eba827a)
   * - S2: the flow does not time the mapper's outputs to the falling edge that captures them
     - outputs valid a clock-to-output delay after SCLK rising; sample_ff captures on falling
     - medium
     - constrain all 11 outputs to sample_ff's falling SCLK edge with its setup, hold, clock
       arrival and input load
     - rows ``flow_setup``, ``flow_hold``
     - open: the flow is not built yet (signoff/pending)
   * - T1: mismatch in lo_gen moves the carrier states by degrees; the shared table cannot absorb
       it
     - tb/blocks/lo_gen_tb.sp, 8 seeds at tt: theta_rot 44.0-51.7 deg, LO quadrature -1.2 to
       +6.3 deg, LO duty 45.9-51.8 %, polarity shift 168-185 deg; function bench under seeds 1-4:
       quarter errors 4.29, 9.57, 4.73, 12.82 deg
     - high
     - open
     - open
     - open
   * - T2: the transistor junction row sees one junction type
     - words 318-322 (ROT and a polarity change) not stepped; 0.597 deg at ss_hot there
     - medium
     - open: both junction types in one transient
     - open
     - open
   * - T3: settling misses the slow corners through three effects
     - ss_hot: about 1 deg kept 2.1-2.9 ns after 128 to 640; ss_cold: the junction step dips to
       -3.2 deg at 1.9 ns while VSW droops 26 mV
     - high
     - open
     - open
     - open
   * - T4: a falling SCLK edge with no word change moves the phase
     - 640 to 640 and 704 to 704: 0.37 and 0.71 deg at ss_hot, 0.61 and 0.77 deg at ss_cold
     - medium
     - open
     - open
     - open
   * - T5: slow-corner figures are read from windows that have not settled
     - windows from 2.5 ns after the edge while ss_hot settles in 2.9 ns
     - medium
     - open
     - open
     - open
   * - T6: the noise pass at ss_hot lies inside the estimate's own error
     - 0.09 dB of margin at ss_hot, high range
     - medium
     - open
     - open
     - open
   * - T7: the function row is blind to quadrature error and input clock duty
     - every function word sits at a = 0.5, the bisector of its two carriers
     - medium
     - open
     - open
     - open
   * - T8: theta_rot drifts with supply and temperature after the table is built
     - about 0.4 deg per 10 mV and 0.03 deg per K (two inverter delays)
     - medium
     - open
     - open
     - open
   * - T9: CI would not finish on a 2-core machine
     - 421 CPU-min (CI run eba827a), over 200 min of wall time on 2 cores
     - high
     - open
     - open
     - open
   * - T10: the review table's place
     - the specification keeps it in doc/design_review.rst; the project had docs/review.md
     - low
     - moved here as reStructuredText; docs/ became doc/
     - this file
     - done
   * - T11: the shared table turns 1 ps of a carrier's edge error into 1-2 deg of junction step
     - I/Q skew, each carrier's duty and polarity- or ROT-dependent delays are not absorbed
     - high
     - open
     - open
     - open
   * - T12: each CML pair that differs between carrier states adds its offset over the edge slope
     - a 6u/0.13u pair: about 6 mV sigma over 5-9 mV/ps
     - high
     - open
     - open
     - open
   * - T13: every CML stage after the divider adds jitter the frozen-switch noise row cannot see
     - four or five stages at 0.23 mA give about -143 dBc/Hz
     - medium
     - open
     - open
     - open
   * - T14: a stacked CML select has no headroom at ss_cold, and switched tails kick VBN
     - a series select leaves the tail 0 V above VDSAT; three tails draw 31 fC each from VBN
     - high
     - open
     - open
     - open
