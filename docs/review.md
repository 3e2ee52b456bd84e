# dill-phasor: review table

Every fault found in the reviews of the plan, the test or run in this project that answers it, and
its result, or 'open' with the part that will answer it. Figures are from the schematic (no layout
is drawn yet) unless a row says otherwise; each names the run that made it. The first review (R1-R11)
was held on the plan before any circuit; the second (S1, S2) was read from the plan and the
specification, with nothing simulated, and its cases are answered here in the project's words.
"CI run" is the whole `signoff run` in a fresh clone as CI runs it (2026-12-21, commit eba827a,
SIGNOFF OPEN); "CI run 1" the one before it (2026-12-20, a04cb85); "CI run b7275b4" the one after the
benches were cut for CI's time (R5; README, Results).

| finding | test or run | result |
|---|---|---|
| R1 — square-wave commutation into a hard limiter makes the static curve steep near a = 0.5 | the quad's two poles (cells/quad.sp) and slow LO edges (cells/lo_gen.sp); the R1 sweep `make r1` (tb/r1_sweep.py): static phase per code on transistors, whole circuit, codes 75-180 at tt; block bench tb/blocks/quad_phase_tb.sp | 0.448 deg a code at most over codes 75-85, 123-133, 170-180 at tt (make r1, whole circuit); 0.475 deg in the block bench, row phase_per_code, met (CI run); target 0.55. The whole span 75-180 is not run yet (signoff/pending r1_full_sweep) |
| R2 — a level latch "capturing on the falling edge" races the mapper | sample_ff is eleven master-slave flip-flops on one clock tree; the settle bench fails if the output moves before SCLK falls at sample_ff, and probes DS7 and SGIL (ds7_delay_ps, sgil_delay_ps) | no output moved before SCLK fell at sample_ff in any settle run (the bench would give no figure); SCLK falling to DS7 411 ps and to SGIL 312 ps at tt, 582 and 445 ps at ss_hot, 592 and 428 ps at ss_cold (CI run b7275b4; 595 and 430 ps in CI run) |
| R3 — the edge-step rows could not see junctions outside quadrant 0 | junction bench (tb/junction.py): trims at the junction below 90 degrees of quadrant 0 (a block transient predicts the codes, four whole-circuit words calibrate them, the LUT builder picks) and steps words 446-450 (odd carrier quadrant, entries through the symmetry); the model's ±8 words round all edges and junctions | step_deg 0.539 tt, 0.648 ss_hot, 0.570 ss_cold, 0.541 ff_cold (CI run b7275b4; schematic DAC array; CI run: 0.537, 0.562, 0.481, 0.517); limit 1.0. Stepped in quadrant 0 at ss_hot the same entries go forward (+0.535, +0.276, +0.504, +0.516 deg), one quadrant on the junction step goes back (-0.648 deg): the shared table's symmetry error (T2, T11). The model's +-8 words are open (model not built) |
| R4 — the 180-degree step moved neither the DAC nor the carrier select | settle bench: the worse of 191 -> 704 (J-1 -> J+512: code, ROT and both polarities) and 704 -> 192 (w -> w+512, code kept; 128 -> 640 until CI run eba827a) | settle_ns, 191 -> 704 and 704 -> 192: 2.65 and 2.05 ns at ss_hot, 2.64 and 2.44 ns at ss_cold (CI run b7275b4), 1.70 and 1.50 ns at tt; the row misses 2.0 ns at both slow corners (signoff/pending). CI run: 191 -> 704 2.75 and 2.74 ns, 128 -> 640 2.90 and 1.69 ns |
| R5 — CI would need 800-1,800 CPU-minutes | cost per simulated ns of the whole circuit and the CI run's time, per bench, in the README; table loaded in picoseconds of Verilog time with the carrier held; clock, RSTB and SCLK started at once, word 0 taken on an early SCLK edge, each word read over 1.8 ns and each run ended 1.8 ns into its last read; junction codes predicted by a block transient, then four whole-circuit words bracket and calibrate them; noise in one transient; mismatch as a DC bench | 19 CPU-s a simulated ns at tt, 23.5 at ff_cold; CI run (b7275b4): 187.7 CPU-min, 46.9 min on 8 cores (CI run eba827a: 421, 68.2), over the 180 CPU-min budget, and the junction at ff_cold 22.2 CPU-min against 20 a run (signoff/pending ci_budget) |
| R6 — headroom budgeted at the LO flat top, not at its crossing | function bench prints min V(IC), V(IS) over the words (ic_min_v, is_min_v), at every corner; line: VDSAT(steer) + VDSAT(sink) + 0.05 V | min V(IC), V(IS) 0.581, 0.579 V at tt and 0.479, 0.479 V at ss_cold against a line of 0.34 and 0.27 V (CI run 1; README) |
| R7 — the quad cannot be driven within the LO budget | power row (function.power_mw) and the per-block supply-current table in the README | power 17.50 mW at tt (limit 24; budget 18); per block: lo_gen 8.66, quad 2.00, limiter 3.49, bias 0.29, sample_ff 0.29 mA (README) |
| R8 — a 256×10 flip-flop table clocked at 200 MHz | rtl/phase_mapper.sv: table flip-flops clocked by LCLK, which moves only while the table loads; the flow's power figure and the goal ip_power_mw | open: the OpenROAD flow is not built yet (signoff/pending) |
| R9 — the array puts about 1 pF on IC and IS | schematic estimate in cells/dac_array.py (bus and steering drains); extracted C(IC), C(IS) once drawn; the model fits g(I), φ(I) per carrier | open: dac_array is not drawn and the model is not built (signoff/pending); schematic estimate 0.71 pF each at code 128, tt (tb/blocks/dac_cap_tb.sp) |
| R10 — the noise bench's operating point had no defined code or latch state | noise bench (tb/noise.py): code and selects from DC sources through kit buffers, divider held by RSTB; a transient runs the circuit into the frozen state (clock stopped, CKP high) and every node's final voltage becomes a .nodeset of the .op, which must converge without stepping; prints nothing unless every flip-flop node is within 10 % of a rail, the divider and reset latches are resolved, I(IC) - I(IS) is one unit and \|V(XP) - V(XN)\| < 10 mV | the checks pass at every corner and range in the CI run (at tt, high range: V(XP) - V(XN) = -0.94 mV, I(IC) - I(IS) = 0.998 unit); noise_dbc in the README. In the run before (CI run 1) the divider's slave was unresolved at ss_hot and the check refused the figure (notes/failures.md) |
| R11 — the divide-by-2 starts in either of two states | function bench: prints nothing unless the divider's I output first rises on the 4th CKP rising edge after RSTB (cells/lo_gen.sp header), at every corner | divider_first_edge = 4 at tt, ss_hot, ss_cold and ff_cold (CI run, and CI run b7275b4 with RSTB at 0.7 ns) |
| S1 — slow LO edges do not act as the second 60 ps pole, so phase per code is about 0.85 deg, not 0.55 | the second pole is in the signal path: rppd series resistor and MOS capacitance between the quad's loads and XP/XN, the limiter's input (cells/quad.sp); phase per code measured on transistors (R1 sweep and tb/blocks/quad_phase_tb.sp, which the project's row phase_per_code in signoff/dill_phasor.toml keeps at 0.55 degrees at most); noise rechecked (noise bench), settling rechecked (settle bench) | fixed: the second pole is in the circuit (22 ps at tt, with the load pole at 61 ps); phase per code 0.448 deg (whole circuit, partial sweep) and 0.475 deg (block bench, row phase_per_code), against 0.55; noise_high -147.47 dBc/Hz at tt and -145.09 at ss_hot (limit -145); settling 1.57 ns at tt but 2.90 ns at ss_hot (pending) |
| S2 — the flow does not time the mapper's outputs to the falling edge that captures them | the mapper's outputs come straight from flip-flops on SCLK rising (rtl/phase_mapper.sv), so they are valid a clock-to-output delay after the rising edge, 2.5 ns before sample_ff's falling edge; the flow must constrain all 11 outputs to sample_ff's falling SCLK edge with its setup, hold, clock arrival and input load, so that flow_setup and flow_hold judge the path | open: the flow is not built yet; the rule is written into the flow's entry in signoff/pending |
