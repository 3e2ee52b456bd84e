# dill-phasor: review table

Every fault found in the reviews of the plan, the test or run in this project that answers it, and
its result, or 'open' with the part that will answer it. Figures are from the schematic (no layout
is drawn yet) unless a row says otherwise; each names the run that made it. The first review (R1-R11)
was held on the plan before any circuit; the second (S1, S2) was read from the plan and the
specification, with nothing simulated, and its cases are answered here in the project's words.

| finding | test or run | result |
|---|---|---|
| R1 — square-wave commutation into a hard limiter makes the static curve steep near a = 0.5 | the quad's two poles (cells/quad.sp) and slow LO edges (cells/lo_gen.sp); the R1 sweep `make r1` (tb/r1_sweep.py): static phase per code on transistors, whole circuit, codes 75-180 at tt; block bench tb/blocks/quad_phase_tb.sp | RESULT_R1 |
| R2 — a level latch "capturing on the falling edge" races the mapper | sample_ff is eleven master-slave flip-flops on one clock tree; the settle bench fails if the output moves before SCLK falls at sample_ff, and probes DS7 and SGIL (ds7_delay_ps, sgil_delay_ps) | RESULT_R2 |
| R3 — the edge-step rows could not see junctions outside quadrant 0 | junction bench (tb/junction.py): trims at the junction below 90 degrees of quadrant 0 and steps words 446-450 (odd carrier quadrant, entries through the symmetry); the model's ±8 words round all edges and junctions | RESULT_R3 |
| R4 — the 180-degree step moved neither the DAC nor the carrier select | settle bench: the worse of 128 -> 640 and 191 -> 704 (J-1 -> J+512: code, ROT and both polarities) | RESULT_R4 |
| R5 — CI would need 800-1,800 CPU-minutes | cost per simulated ns of the whole circuit and the CI run's time, in the README; carrier held while the table loads; junction codes predicted, then ±3 codes | RESULT_R5 |
| R6 — headroom budgeted at the LO flat top, not at its crossing | function bench prints min V(IC), V(IS) over the words (ic_min_v, is_min_v), at every corner; line: VDSAT(steer) + VDSAT(sink) + 0.05 V | RESULT_R6 |
| R7 — the quad cannot be driven within the LO budget | power row (function.power_mw) and the per-block supply-current table in the README | RESULT_R7 |
| R8 — a 256×10 flip-flop table clocked at 200 MHz | rtl/phase_mapper.sv: table flip-flops clocked by LCLK, which moves only while the table loads; the flow's power figure and the goal ip_power_mw | open: the OpenROAD flow is not built yet (signoff/pending) |
| R9 — the array puts about 1 pF on IC and IS | schematic estimate in cells/dac_array.py (bus and steering drains); extracted C(IC), C(IS) once drawn; the model fits g(I), φ(I) per carrier | open: dac_array is not drawn and the model is not built (signoff/pending); schematic estimate RESULT_R9 |
| R10 — the noise bench's operating point had no defined code or latch state | noise bench (tb/noise.py): code and selects from DC sources through kit buffers, divider held by RSTB, .nodeset on every latch; prints nothing unless every flip-flop node is within 10 % of a rail, the divider and reset latches are resolved, I(IC) - I(IS) is one unit and \|V(XP) - V(XN)\| < 10 mV | RESULT_R10 |
| R11 — the divide-by-2 starts in either of two states | function bench: prints nothing unless the divider's I output first rises on the 4th CKP rising edge after RSTB (cells/lo_gen.sp header), at every corner | RESULT_R11 |
| S1 — slow LO edges do not act as the second 60 ps pole, so phase per code is about 0.85 deg, not 0.55 | the second pole is in the signal path: rppd series resistor and MOS capacitance between the quad's loads and XP/XN, the limiter's input (cells/quad.sp); phase per code measured on transistors (R1 sweep and tb/blocks/quad_phase_tb.sp); noise rechecked (noise bench), settling rechecked (settle bench) | RESULT_S1 |
| S2 — the flow does not time the mapper's outputs to the falling edge that captures them | the mapper's outputs come straight from flip-flops on SCLK rising (rtl/phase_mapper.sv), so they are valid a clock-to-output delay after the rising edge, 2.5 ns before sample_ff's falling edge; the flow must constrain all 11 outputs to sample_ff's falling SCLK edge with its setup, hold, clock arrival and input load, so that flow_setup and flow_hold judge the path | open: the flow is not built yet; the rule is written into the flow's entry in signoff/pending |
