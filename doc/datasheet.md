# dill-phasor datasheet

A 10-bit digital-to-RF phase modulator for a 2.5 GHz carrier on IHP SG13G2 (1.2 V sg13_lv MOS, rppd
resistors, MOS capacitors), for the transmit chain of a radio chip ahead of an outphasing PA driver.
A 10-bit phase word, sampled at 200 MS/s, sets the phase of a constant-envelope 2.5 GHz CML output.

Every figure below names the run that made it and whether it comes from the **model**, the
**schematic** or the **extracted** DAC array (the rest of the circuit is schematic in every run;
only the DAC unit array is drawn). "CI run" is the whole `signoff run signoff/dill_phasor.toml` of
`.ci/run` in a fresh clone, named by its commit; the README has the method and the per-bench cost.

## How it works

One current-steering DAC of 255 unit sinks weights a·cos and (1 − a)·sin (a = code/255): each unit's
steering pair sends its current to the cos side (IC) or the sin side (IS), and the quad's two NMOS
commutating pairs multiply IC by the I carrier and IS by the Q carrier into shared rppd loads. The
quadrant is set by the carriers' polarities (SGI, SGQ). Carrier feedthrough leaves phases near each
quadrant edge that a single carrier pair cannot reach; a second carrier pair, delayed by about 45°
in a CML delay stage (ROT), fills them, so that a phase word selects one of eight curve segments of
about 45° ("A 12-bit Resolution, 200-MSample/second Phase Modulator for a 2.5GHz Carrier with
Discrete Carrier Pre-Rotation in 65nm CMOS", Barton, Chung, Godoy, Dawson, Sections II.A and II.B).
The phase mapper turns the word into the DAC code, ROT, SGI and SGQ through a 256-entry table
loaded from pins, shared by the four quadrants (odd carrier quadrants take the complement code).

```
 phase[9:0] ─► phase_mapper (SCLK rising; 256×10 table, written only on load) ─► D[7:0] ROT SGI SGQ
 SCLK ─────────────────────────────────────┐                                            │
                                           ▼                                            ▼
                    sample_ff: 11 master-slave flip-flops on SCLK falling, one clock tree
                      │ DS/DSB[7:0] (0..VSW)            │ ROTL SGIL SGQL (+ complements)
 CKP/CKN 5 GHz, RSTB ─► lo_gen: CML ÷2 ─► polarity crossbar ─► retiming latch ─► direct │ delay stage ─► ROT select/driver
                                                                                   │ LOIP/N LOQP/N
 RANGE ─► bias ─► VB VSW VBN      dac_array: 255 unit sinks + steering pairs ─► IC (cos) IS (sin)
                                                   ▼
                            quad: IC by LOI±, IS by LOQ±, rppd loads, two RC poles ─► XP/XN ─► limiter ─► OP/ON
```

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| CKP, CKN | in | 5 GHz differential, 0.3 V p-p a side about 0.75 V common mode, 25 ps edges, 50 ohm source a side | each line drives four 48 um clock-pair gates and the reset chain |
| RSTB | in | CMOS 0..VDD, active low | retimed to the clock inside lo_gen; after release the divider starts in one defined I/Q state; the I output first rises on the 4th CKP rising edge after RSTB rises |
| SCLK | in | CMOS, 200 MHz | the mapper registers on its rising edge, sample_ff captures on its falling edge |
| phase[9:0] | in | CMOS | the phase word, registered on SCLK rising; two SCLK periods of latency to the mapper's outputs, half a period more to the core |
| LCLK, LWE, LADDR[7:0], LDATA[9:0] | in | CMOS | table load: entry {ROT, QOFF, CODE[7:0]} written on LCLK rising while LWE is high; LCLK idle in operation |
| RSTN | in | CMOS, active low | the mapper's asynchronous reset: clears the word, the outputs and the table |
| RANGE | in | CMOS | 1: high range (2.2 mA full scale at tt); 0: half |
| OP, ON | out | CML, high VDD, low VDD − 0.25 V, common mode VDD − 0.125 V | drives the PA driver's input pair (W 10 um, L 0.13 um, 1 mA tail) and 20 fF of wire a side |
| VDD, VSS | supply | 1.14 to 1.26 V | the analog core; the mapper on the logic supply |

Inside the IP, between its blocks: D7..D0, ROT, SGI, SGQ (mapper → sample_ff, change on SCLK
rising; 2.5 ns of setup and hold to the falling edge), DS/DSB (0..VSW, make before break), the
selects (full swing, straight onto lo_gen's select switch gates), LOIP/N, LOQP/N (CML, about 0.45 V
swing at tt), IC/IS, XP/XN. `doc/interfaces.md` gives every port of every block.

## Operating conditions

| quantity | range | notes |
|---|---|---|
| supply VDD | 1.14 to 1.26 V | corners tt 1.2 V, ss 1.14 V, ff 1.26 V |
| temperature | −40 to 85 C | corners: tt 27 C; ss_hot 85 C; ss_cold −40 C; ff_cold −40 C |
| passives | the kit's rppd and MOS capacitance corners | wcs at the slow corners, bcs at ff_cold |
| input clock | 5 GHz, duty within ±0.27 % of 50 % for the 0.5° quadrature row at the worst corner (ff_cold) | the quadrature error moves 1.0 to 1.6° a 1 % of clock duty (`make carrier-sens`, schematic) |
| sample clock SCLK | 200 MHz | words change on its rising edge; the core follows 0.5 period later |
| phase word rate | up to 200 MS/s | settling within 1° in 2.0 ns after SCLK falls (the specification's row; values below) |
| table | one per corner and range, per die | built at the supply and temperature of use (below) |

## Results by corner

"CI run": `.ci/run` in a fresh clone of commit c4de9b4, 2026-12-21 (README, Results and R5): transistor
figures from the schematic blocks with the **extracted** DAC array. CI run c1012e7 (2026-12-24, the
drawing as now, a substrate tie along each sink) read the same in every row below that CI runs
(the least pre-rotation at ss_hot 47.2449°); C(IC) and C(IS) are its own. "By hand": the named
`signoff sim` run of the same circuit. **Model** figures come from the real-number model with its
parameters from block simulations at the same corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source, run |
|---|---|---|---|---|---|---|
| quarter-turn error, function (quarter_err_deg) | ≤ 5 at tt, ≤ 10 | 0.045° | 0.151° | 0.090° | 0.064° | extracted array, CI run |
| pre-rotation (rotation_deg, four quadrants) | 20–70° | 42.75–42.80° | 47.25–47.45° | 45.27–45.33° | 39.65–39.70° | extracted array, CI run |
| largest step across both junction types (edge_step) | ≤ 1.0° | 0.658° | 0.426° | 0.602° | 0.478° | extracted array, CI run |
| settling after a 180° step, high range (settle_ns) | ≤ 2.0 ns at ss | 1.48 ns | 1.873 ns | 1.874 ns | 1.48 ns | extracted array, CI run |
| phase kick of a same-word SCLK edge (edge_kick) | ≤ 0.2° (project) | 0.056° | 0.056° | 0.026° | 0.028° | extracted array, CI run |
| noise at 20 MHz, high range (estimate, switches frozen) | ≤ −145 dBc/Hz | −149.74 | −147.09 | −148.65 | −152.07 | extracted array, CI run |
| noise at 20 MHz, low range (estimate, switches frozen) | ≤ −139 dBc/Hz | −146.16 | −143.48 | −145.07 | −148.59 | extracted array, CI run |
| unit-current mismatch sigma, 40 seeds | ≤ 0.5 % | 0.341 % high, 0.409 % low | | | | extracted array, CI run |
| analog power, high range, 200 MS/s | ≤ 24 mW at tt | 19.75 mW | 14.63 mW | 14.24 mW | 26.24 mW | extracted array, CI run |
| C(IC), C(IS) at code 128 (R9) | ≤ 0.8 pF | 0.772, 0.768 | 0.770, 0.766 | 0.765, 0.761 | 0.772, 0.769 | extracted array, signoff/dac_array.toml, CI run c1012e7 |
| I/Q quadrature error (project) | ≤ 0.5° | 0.065° | 0.024° | | | schematic blocks, CI run |
| model against the whole circuit, eight codes (agree_deg) | ≤ 0.5° | 0.097° | 0.198° | 0.269° | 0.245° | **model**, by hand (not in CI) |
| model's largest step, all edges and junctions, under mismatch | ≤ 1.0° | 0.680, 0.600, 1.425, 1.791° (seeds 1–4) | | | | **model**, by hand (not in CI): **missed** |
| 8-PSK EVM, 6.25 Msym/s, 32x (stretch) | ≤ 3 % | 0.084 % | 0.118 % | 0.095 % | 0.082 % | **model**, by hand |
| logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | | RTL, Icarus, CI run |
| flow: route violations, setup and hold slack (slow, fast, 5 % derate) | 0, ≥ 0, ≥ 0 | 0, 0.248 ns, 0.125 ns | | | | stock OpenROAD flow, by hand (not in CI) |
| IP power (goal) | ≤ 24 mW | 23.36 mW | | | | analog 19.75 (CI run) + mapper 3.61 (flow, by hand) |

The power above 24 mW at ff_cold is outside the row, which the specification sets at tt; the DAC's
full scale follows the rppd reference (2.60 mA at ff_cold against 2.20 at tt) and lo_gen's tails
follow VBN.

## Static curves and the steps across the junctions

The model's static curves (each carrier's phase against the code in carrier quadrant 0, direct and
rotated) at the four corners, and the step from each word to the next through each corner's own
table, all 1,024 words, with the four quadrant edges and the eight junctions marked; grey: four
mismatch samples at tt, each with its own table (model: `signoff sim model -D model_runs=yes`,
commit c4de9b4's circuit, parameters from block simulations with the extracted DAC array):

![static curves](model_curves.png)

![steps](model_steps.png)

Most words step by one word's 0.35°; a word that lands on the same code as its neighbour steps by
0°, the next by about twice, because near the curve ends a code moves the phase by more than a
word (0.25-0.45° a code). On transistors, the junction bench steps two words either side of both
junction types one quadrant on (words 446-450 and 318-321), with the extracted array: see
edge_step in the results table. Under mismatch the model's largest step within eight words of
every edge and junction reads 0.680, 0.600, 1.425 and 1.791° on seeds 1-4 at tt against the
specification's 1.0°: lo_gen's carrier-state terms (duty, ROT skew, I/Q skew), which a table shared
by the quadrants cannot absorb (Carrier states in the README; the trims that silicon would need are
stated there). This row stands open in the pending list.

8-PSK at 6.25 Msymbol/s, 32 words a symbol, 2,000 symbols, the modulator's own settling included
(model, tt): rms EVM 0.084 % (0.118, 0.095 and 0.082 % at ss_hot, ss_cold, ff_cold); the specification's
stretch row asks for at most 3 %. The model leaves out the noise and the mismatch here.

![EVM](model_evm.png)

## Settling

Each output crossing's phase error after the two 180° steps of the settle bench (J − 1 → J + 512,
where the code, ROT and both polarities change; and w → w + 512, the code kept), against its time
after SCLK falls at sample_ff, at the slow corners (schematic blocks with the extracted DAC array,
`signoff sim settle`, commit 4962397's circuit):

![settling](settle.png)

The polarity step's tail is the LO chain's: a 180° polarity change skips one launch of lo_gen's
retiming latch, and the next edges come late for about ten carrier periods. The specification's
2.0 ns is met; the project's own target of 1.6 ns is not.

A falling SCLK edge that keeps the word moves the output by at most the edge_kick figure of the
results table: sample_ff pulses its steering drivers' rail only when a code bit changes.

## Layout

The DAC unit array is drawn by `layout/dac_array.py` (KLayout, the kit's sg13_lv_nmos PCell, one
device at a time) as `cells/dac_array.py` plans it: 16 columns by 16 rows of unit cells (13.0 by
48.8 um: the sink, four 10 um by 10 um fingers, turned with its gate on a Metal2 VB column, and its
steering pair), every row one bit (rows 7 6 7 5 7 6 7 4 | M 7 6 7 5 7 6 7 from the bottom, the
shared row M holding bits 3-0 and one dummy, centro-symmetric), so that each bit's centroid is the
array's centre; a ring of dummy units (69 with row M's, every terminal on VSS; drawn, not
simulated). Odd rows are mirrored so that two rows share one IC and one IS Metal5 line (8 lines a
bus, equal in length and neighbours for cos and sin, Metal4 spines); each bit's DS and DSB run on
their own Metal3 tracks along its rows (never neighbours), with spines in a Metal2 channel on the
left. 261 by 905 um, 0.236 mm2 with the ring.

![DAC unit array](dac_array.png)

Each unit has two substrate ties on VSS: a tap by its steering pair and a strip along its sink's
side, so that no part of N+ Activ lies more than 10.4 um from a tie (the kit's LU.b allows 20 um):
the sink's far edge to its strip in layout/dac_array.py, and the same on the drawn GDS by a one-off
KLayout measurement (the ties sized until every part of N+ Activ was reached; not in the repository).

Checks (`signoff run signoff/dac_array.toml`, kind analog): DRC clean in the kit's KLayout deck,
LVS matched (765 devices, 20 ports), capacitance-only extraction (18.8 pF of wiring). Every bench
that holds dac_array simulates the project's own extraction (`layout/extracted.py`: Magic's flat
netlist with each device's fingers merged back into its ng device, areas summed, the one-net
dummies dropped, every capacitor kept; LVS-matched and holding all of Magic's capacitance).

A linear threshold gradient of 1 mV over the array's width, from each unit's drawn position
(`make gradient`, schematic units at tt): the largest bit-weight error is 0.020 LSB with the
common-centroid placement against 1.51 LSB for the same units placed row by row.

## Noise

Noise floor at 20 MHz offset, at the limiter input, at the code of least carrier amplitude
(a = 0.5), as an **estimate from .noise with the switches frozen** at a zero crossing (ngspice has no
periodic noise analysis): see noise_high and noise_low in the results table. The ten largest
contributors at ss_hot, high range (schematic, `make noise-contrib`, commit 69c2a27's circuit;
every noise run writes its own contributors.txt):

| contributor | block | share |
|---|---|---|
| the 255 unit sinks (channel noise through the steering switches into R_L) | dac_array | 48.7 % |
| R_L, P and N sides | quad | 16.8 % each |
| R_S (the second interpolation pole's series resistor), P and N | quad | 8.4 % each |
| the PMOS holding DS7, DSB6, DSB5 at VSW | sample_ff | 0.47, 0.20, 0.08 % |
| the steering switches to IC and to IS | dac_array | 0.07 % each |

Not in the frozen estimate: the LO chain's jitter. `make lo-jitter` (schematic, ss_hot) puts the
retimed stages at 2.00 as/rtHz for a direct and 3.76 as/rtHz for a rotated carrier (−153.1 and
−147.6 dBc/Hz a carrier); added to the frozen floor at ss_hot the rotated carrier keeps about 0.5 dB
of margin to −145 dBc/Hz (pending row lo_jitter_t13). The stretch row of −150 dBc/Hz is met at
ff_cold only.

## Validity of the table in supply and temperature

The table is built per die, corner and range, and shared by the quadrants; theta_rot moves with the
supply and the temperature after it is built (review T8). `make carrier-sens` (schematic, each
corner's own VDD and temperature ±10 mV and ±10 K):

| corner | theta_rot per +10 mV | per +10 K | edge_step margin (1.0° less the step) |
|---|---|---|---|
| tt | −0.069° | +0.071° | 0.342° |
| ss_hot | −0.101° | +0.151° | 0.574° |
| ss_cold | −0.091° | +0.008° | 0.398° |
| ff_cold | −0.075° | +0.024° | 0.522° |

The sensitivities were measured on the schematic, the lo_gen of commit 4bbeb69 (`make
carrier-sens`); the margins are edge_step of CI run c4de9b4 (extracted array), each with the table
built at its own corner.

theta_rot's drift gives no window in which a table stays valid: it acts at the junctions where ROT
alone changes, and at the junction where ROT and the carrier's polarity change together the two
sides drift apart faster. A table built at tt and held while the supply rises 50 mV or the
temperature falls 48 K fails the edge_step row at that junction (words 319 to 320), as does one held
at 1.26 V, −40 C or 85 C. The table must be built at the supply and temperature at which it is used.

The clock's duty: the I/Q quadrature error moves 1.0-1.6° a 1 % of the 5 GHz clock's duty
(direct carrier 1.40, 1.01, 1.28, 1.63° at tt, ss_hot, ss_cold, ff_cold), so the carrier_quadrature
row of 0.5° holds for a duty within about ±0.27 % of 50 % at the worst corner.

## Power

| part | supply current at tt, high range | run |
|---|---|---|
| lo_gen | 10.11 mA | tb/blocks/lo_gen_tb.sp (by hand, quad as load, commit 4bbeb69's lo_gen, whose current the removal of its select inverters did not change) |
| quad (DAC full scale) | 2.20 mA | bias + the extracted dac_array at DC (mismatch bench, ifs_ma) |
| limiter | 3.49 mA | tb/blocks/quad_phase_tb.sp |
| bias | 0.29 mA | tb/blocks/dac_tb.sp (by hand) |
| sample_ff | about 0.37 mA | the whole circuit's current less the blocks above |
| analog core | 19.75 mW at 1.2 V | function bench, CI run |
| phase mapper | 3.61 mW at 200 MHz, an 8-PSK word stream (6.64 mW with random words) | stock OpenROAD flow, typical corner, by hand (`make flow`, commit 526c3b0's mapper) |
| the IP | 23.36 mW against 24 mW (goal ip_power_mw) | the two above; the flow is out of CI |

## Logic

`rtl/phase_mapper.sv`: the word is registered on SCLK rising, the table read, and the eleven
outputs registered on the next SCLK rising (two SCLK periods of latency to the outputs, half a
period more to the core). The table is 256 entries of {ROT, QOFF, CODE}, enable-gated flip-flops on
LCLK, written only on load (LWE high); LCLK is idle in operation, so no table bit is clocked at
200 MHz (R8). The carrier quadrant is w[9:8] − QOFF; in an odd carrier quadrant the code sent is the
complement; the carrier signs (SGI, SGQ) follow the carrier quadrant. RSTN (asynchronous, active
low) clears the word, the outputs and the table. The read selects by the index's top half first,
so that a modulated carrier's words, which move mostly their low bits, toggle only the last levels
(4.86 → 2.73 mW at synthesis for 8-PSK words).

- Self-checking bench (`make logic`, tb/logic/phase_mapper_tb.sv, CI): 12,294 words, every word of
  the four quadrants over five tables, against the bench's own model: 0 failures; the reset test
  (from power-up and with a table loaded): 0 unknown outputs.
- Stock OpenROAD flow (`make flow`, by hand; out of CI for its 91 CPU-min): slow and fast corners,
  5 % derate, the eleven outputs timed into sample_ff's falling SCLK edge with its measured setup
  (0.395 ns to its internal clock at ss_hot), hold, SCLK-tree delay (0.074-0.149 ns) and input load
  (24.8 fF a D pin at ff_cold): 0 route violations, worst setup slack 0.248 ns, worst hold slack
  0.125 ns, outputs into sample_ff 0.86 / 2.72 ns; 9,390 cells (2,581 flip-flops) against the plan's
  8,000.

## Model

`model/phasor_model.sv` (real numbers, Icarus) reads like its equations (its header): the bit
currents give each carrier's weight; each carrier's LO, per ROT and carrier quadrant, is the
trapezoid that lo_gen's lines make as the quad loads and pulls them (their crossings and edge,
affine in the weight), with harmonics to the 7th; each carrier's response through the quad's two
poles (measured by .ac) is calibrated per odd harmonic on lo_gen's own LO; the feedthrough; the
limiter's first pole and its AM-to-PM; the phase is the filtered sum's rising zero crossing (not
the fundamental's argument, R1). Its parameters come from block simulations at the same corner, in
one command bench (tb/model.py), which also writes the table through model/lut_build.sv (the one
LUT builder, which the junction bench uses too) and the EVM. Agreement with the whole circuit at
eight codes, one a segment, off the segment centres, after one common offset: 0.097, 0.198, 0.269
and 0.245° at tt, ss_hot, ss_cold and ff_cold (limit 0.5; `signoff sim model -D model_runs=yes`,
extracted array, commit c4de9b4's circuit). The bench costs about 11.9 CPU-min a corner and 0.5 a
mismatch sample, which CI's budget cannot carry: CI does not run it, and its rows stand open.

## Open rows

Everything not met stands in `signoff/pending`, which CI prints. In short:
- **Under mismatch the carrier states miss their own rows** (carrier_* sigma rows: duty terms
  0.80-1.14°, ROT skew 2.43°, direct I/Q skew 2.03° over CI's four seeds, against 0.3 and 0.7°), and
  so the model's edge step under mismatch misses 1.0° on two of four seeds (edge_step_model). The
  trims silicon would need are stated in the README (Carrier states).
- **Not in CI for its budget:** the model bench (model_agreement met by hand at every corner,
  edge_step_model, model_rotation and the circuit fault that moves it) and the stock flow (met by
  hand), so the goal ip_power_mw is open in CI.
- **Targets of the project not met:** settling in 1.6 ns (1.87 ns at the slow corners); the mapper's
  9,390 cells against 8,000; the CI budget with the model and the flow in it.
- **Traced, not fixed:** the whole circuit's start-up drift at ss_hot (lo_gen's tail bias settling
  after the clock starts, about 0.2° over 35 ns), the junction bench's picks read back at ss_hot, the
  rotated carrier's jitter margin (about 0.5 dB), lo_gen's driver tail at its VDSAT at ss_cold, one
  crossing point of the clocked DAC bench.
- **Not run yet:** the whole R1 sweep on transistors; the carrier terms over twenty seeds with the
  present select path.

## Design notes by block

The reasons behind the sizes, in more words than the labels beside the devices in `cells/`. Sizes
come from the project's gm/ID and delay tables (`tables/mos_<corner>.csv` at |VDS| = 0.4 V,
`tables/inv_<corner>.csv`); what failed before and why is in `notes/failures.md`.

### lo_gen
- **Chain.** The divider (master I on dip/din, slave Q on dqp/dqn; Q lags I by the clock's high
  time) feeds, per carrier, a CML polarity crossbar, a CML retiming latch clocked as that carrier's
  divider latch, then the driver's direct pair, or a CML delay stage and the driver's rotated pair.
  The driver is the ROT select. Everything after the divider is CML.
- **Why the retiming latch.** It launches each carrier's edges from the clock again after the
  polarity is chosen. The divider's and the crossbar's edge errors flip with the polarity and give
  duty terms; the latch keeps them off the LO lines, and its own errors do not flip with the
  polarity. Its regeneration also gives the driver square 0.5 V inputs. The crossbar crosses about
  25 ps (tt) before the clock; what the crossbar's timing still moves leaks through the latch's
  track pair.
- **Reset.** RSTB is retimed to CK by four CML latches (the first and last at 0.2 mA, 0.5 V swing:
  the first for a short setup, the last because the CMOS reset driver wants more than 0.34 V). The
  divider's I output first rises on the 4th CKP rising edge after RSTB rises. The reset driver
  (ratioed cross-coupled stage, Wp/Wn 1.25) holds the slave's and the Q retiming latch's forcing
  branch at VDD in reset and VSS when running; the idle forcing branches have their gates at VSS,
  so I and Q load alike.
- **Tails.** A tail unit is the VBN reference device, 4u/0.5u ng=2 at 100 uA (25 uA/um); every
  tail follows VBN, about 75 % of tt at ss_hot. lo_gen takes VBN through 2.7 kohm into 1.6 pF of its
  own (4 ns), so that the tails' kicks stay off the VBN that the limiter shares.
- **Loads.** rppd is about 260 ohm/sq x l/w + 35 ohm um/w at tt (+10 % at wcs); its sigma is about
  1.5 %/sqrt(w l / um2) and it adds about 1 fF a node at these areas, so loads are drawn large
  (36-70 um2: 0.18-0.26 % sigma).
- **Pairs.** sg13_lv_nmos VGS sigma at 25 uA/um (kit mismatch, 60 draws): 12u/0.13u 4.3 mV,
  24u/0.13u 3.1, 40u/0.13u 2.4, 16u/0.2u 2.0; at L = 0.13 the kit's length spread sets a floor of
  about 2 mV. Each pair that differs between carrier states moves an edge by its offset over the
  node's slope (0.2-0.4 ps a pair against 0.33 ps for 0.3 degree).
  - The crossbar's offsets (4.9 mV) move only the latch's data, not its edges.
  - The delay stage's pair is 16u/0.2u for matching (2.0 mV against 4.3 mV at 12u/0.13u); its edge
    is slow anyway.
  - The retiming latch's pairs stay at L = 0.13 for speed (16u/0.2u pairs cost 2 % of carrier at
    ss_hot).
- **Delay stage.** Its output pole, 1.15 kohm into the driver's rotated gates (40u/0.13u, about
  55 fF) and its own drains and wire (about 75 fF in all), sets theta_rot: 45.6 deg at tt, 48.1 at
  ss_hot, 47.1 at ss_cold, 43.2 at ff_cold at the limiter output (carrier bench). Its load's
  mismatch moves the pole of one side (rot_skew).
- **Driver.** Loads 216 ohm into about 245 fF a line (quad gate and wire) and its drains (about
  45 fF): 2.1 mA gives 0.45 V fully switched at tt and 0.33 V at ss_hot. The LO's fundamental, not
  its edge rate, sets the carrier, and the tail current holds it at the slow corner (1.5 mA into
  199 ohm left 0.17 V at ss_hot); tau about 60 ps.
  - The direct pair (24 um, 44 uA/um) switches fully at about +-0.3 V; the retiming latch gives
    +-0.55 V (tt) and +-0.41 V (ss_hot). L = 0.13 and 24 um keep its drains off the LO line
    (32u/0.2u pairs: 7 % less carrier at ss_hot).
  - The rotated pair is wider (26 uA/um, gm/ID 9.1): it switches fully on the delay stage's softer,
    smaller edge, and its gates are the delay stage's capacitance.
- **Selects.** The ports drive the select switches' gates directly from sample_ff's line drivers:
  ROTL/ROTLB each two 48 um gates (about 135 fF), SGIL etc. one 16 um gate (about 22 fF). An inverter
  in lo_gen added 50-130 ps to the time from SCLK to the LO lines, and a polarity or carrier change
  reaches the LO only on a retiming latch's clock edge.
- **As built** (tb/blocks/lo_gen_tb.sp, quad as load, schematic): LO high VDD - 0.014 V, low
  VDD - 0.40 V, crossing VDD - 0.22 V at tt; swing 0.30 V at ss_hot, 0.32 V at ss_cold, 0.46 V at
  ff_cold; supply current 10.1 mA at tt, 7.7 mA at ss_hot, 12.9 mA at ff_cold.

### bias
- **Reference.** An rppd resistor from VDD into a wide-swing cascode mirror whose reference unit is
  a replica of one DAC unit: a sink (w=40u l=10u ng=4) under a steering-switch replica (w=2.88u
  l=0.13u ng=2) whose gate is at VSW, so that the reference sink sits at the array's VDS. RANGE = 0
  turns on a second, equal replica unit: the reference current splits in two and the unit current
  halves. No amplifier and no self-biased loop: every current is a resistor from the supply.
- **Full scale.** I_ref = (1.2 - 0.27) / 111 kohm = 8.6 uA at tt, one high-range unit: 2.2 mA full
  scale (2.20 at tt, 1.88 ss_hot, 1.79 ss_cold, 2.60 ff_cold; bias + dac_array at DC). It was raised
  from 7.8 uA (2.0 mA) for the noise margin at ss_hot; it costs 0.24 mW at tt. The rppd's corner
  cancels in I_FS R_L (the quad's loads are rppd), and I_FS R_L stays within 0.28 V at every corner.
  The supply's -5 % at the slow corners is 6.5 % of this current and is not cancelled.
- **VB filter.** 10.5 kohm into the sinks' gate capacitance (255 x 2.5 pF): corner 24 kHz (target
  200 kHz at most).
- **VBN.** 6.3 kohm into the reference device (4u/0.5u ng=2, 100 uA at tt, gm/ID 6.6), 2 pF MOS
  decoupling against the tails' kickback.
- **VSW.** VSW = V(X) + VGS(steering): a replica steering switch (diode) on a level resistor sets
  VSWR (V(xrl) = 7.8 uA x 28 kohm = 0.22 V, the sink's VDSAT + 0.07 V); a PMOS diode replica shifts
  it down to the follower's gate; a PMOS source follower (150 uA, gm about 4 mS) rebuilds VSWR at VSW
  with a low output impedance. An NMOS follower would need its gate above VDD at ss_cold (VSW is
  about 0.8 V there). The PMOS follower sinks well; the steering lines' charge is sourced by its
  bias current, by the 10 pF MOS capacitor and by sample_ff's pulsed followers from VDD. Code steps
  move VSW by -20..+10 mV (tt), common to every on switch, so the ratio I(IC)/(I(IC) + I(IS)) does
  not see it; the follower restores it with C/gm of about 2.5 ns.
- **Current.** About 0.29 mA from VDD at tt (reference 8.6 uA, VBN 100 uA, PMOS reference 10 uA,
  VSW chain 12.5 uA, follower 150 uA).

### dac_array
- **Unit sink** w=40u l=10u ng=4 (W.L = 400 um2). High range 8.6 uA = 0.215 uA/um: gm/ID 14.4,
  VDSAT 0.148 V (the R6 headroom target 0.15); low range gm/ID 18. Mismatch with the kit's AVT
  3.9 mV.um and Abeta 0.5 %.um: sigma(I)/I = sqrt((18.5 x 3.9 mV / 20 um)^2 + (0.5 % / 20)^2) = 0.36 %
  in the low range. 200 um2 would give 0.51 %: at L = 10 um a VDSAT of 0.15 V in the high range means
  gm/ID about 18 in the low range. Cgg 62 fF/um: 2.5 pF a sink on VB (part of VB's filter).
- **Steering pair** w=2.88u l=0.13u ng=2 each: gm/ID about 17.5 at 8.6 uA (2.72 uA/um at gm/ID 18),
  VDSAT 0.137 V; two fingers share the drain, halving its junction on IC/IS. Cgg about 0.7 fF a
  gate on its line.
- **Each unit is its own instance**, so that each draws its own mismatch; the drawn array keeps
  them so (the project's extraction merges only each device's own fingers).
- **Drawn line loads** (wire, from the extraction): DS7/DSB7 316/333 fF, bit 6 198/205, bit 5
  125/129, bit 4 70/72, bits 3-0 96-140 fF (their spines run from the bottom edge to the middle
  row); IC 338 fF, IS 334 fF; VB 14.9 pF.

### sample_ff
- **Flip-flops.** Eleven master-slave flip-flops, master transparent while SCLK is high, slave while
  it is low, on one clock tree (SCLK -> nck -> ck, 11 loads a line, FO4 46 ps). The slave is
  written from both sides at once, so Q and QB move together and the DS and DSB drivers start their
  edges together. The slaves' PMOS take SCLK itself: a PMOS on ck (two stages) left the slave side
  that rises 60 ps behind the one that falls (ss_hot); opening the slave early is safe, as D holds
  2.5 ns either side of the falling edge. nck is Wn = 4 because it opens the slaves through their
  NMOS: with Wn = 2 it rose 85 ps after SCLK at ss_hot.
- **Steering drivers.** Rising edge: an NMOS follower from the pulsed rail vpu (VDD for about
  0.8 ns after a falling SCLK edge that changes the code, VSW otherwise) lifts the line to about
  VDD - VT (0.5-0.75 V by corner), so that most of its charge comes from VDD; a PMOS from VSW, one
  stage later, finishes the edge and holds it at VSW. Between pulses vpu sits at VSW, so the
  followers neither leak (0.6 uA/um at tt, 3.3 at ff_cold at VGS = VDD - VSW) nor pull. The PMOS's
  n-well is at VSW: with 0.4-0.5 V of back bias from VDD it finished the edge about 1 ns late at
  ss_cold, and each unit's source node recovered after it. Falling edge: two NMOS in series, one
  gated by the complementary line, so a line falls only once its complement has risen (make before
  break). Sizes scale with each line's drawn load (the extraction's wire and 2^k gates of about
  0.8 fF: bit 7 435 fF, bit 6 256, bit 5 155, bit 4 85, bits 3-0 138-146 with their spines to the
  middle row) from bit 7's first ratios at 270 fF: PMOS 50u x C/270 in fingers of 5 um at most (a
  wider sg13_lv_pmos finger loses its current in the model; the inverters too), follower 20u x
  C/270, pull-down 18u x C/270 over twice that. Sized for the schematic's wire estimate (bit 7
  270 fF, the small bits 31-50 fF), they left settling at 2.27 ns with the extracted array.
- **Change-only pulse.** A pulse returned vpu's charge (about 120 fC) to VSW when it ended: VSW
  stepped +12 mV at ss_hot, and the output phase moved 0.5-0.7 deg on a same-word edge. So the rail
  is pulsed only when a code bit changes: each bit's D xor Q (the new bit against the slave's old
  one, valid while SCLK is high), ORed over the eight bits and held in a latch that closes as SCLK
  falls (its PMOS closes with nck at about 50 ps; a Q moves about 60 ps after SCLK's mid-swing and
  the flag falls about 0.15 ns after that). The pulse is ck delayed by four slow inverters
  (L = 0.5 um, about 0.18 ns a stage) in a NAND3 with nck and the flag, then two stages (3u/6u and
  10u/20u) to the 100 um header (about 9 mA peak when every line of one side rises): at ss_cold the
  rail rose 0.3-0.7 ns after SCLK with 1u/3u stages.
- **VSW at the drivers.** 40 pF of MOS capacitance (960u/5u) beside the drivers, with bias's 10 pF:
  the followers stop at VDD - VT, so a code step draws the last part of every rising line's charge
  from VSW, which drooped 28 mV at ss_cold on the junction step with none, and 20 mV with 20 pF on
  the drawn lines.
- **Select drivers.** One inverter on VDD from the flip-flop's opposite output, straight into lo_gen's
  select switch gates over the 300 um select wire: ROTL/ROTLB 8u/16u (two 48 um gates, about
  135 fF, and 30 fF of wire, about FO 3.5), SG lines 4u/8u (one 16 um gate and the wire).

### quad
- **Topology.** IC (a I_FS) is commutated by LOIP/LOIN and IS ((1 - a) I_FS) by LOQP/LOQN; the
  LOIP and LOQP switches drain to the P load node, so V(XP) falls while LOIP is high (XP - XN is the
  inverted carrier sum; the limiter does not invert).
- **Two poles (R1).** Pole 1: the rppd load R_L to VDD with the switch drains and a MOS capacitor.
  Pole 2: the rppd series resistor R_S to XP/XN with a MOS capacitor, the limiter's input and the
  wire. With both here the carrier reaches the limiter's first switching point near-sinusoidal (a
  15 ps single pole gives about 15 deg a code at a = 0.5). Sizes from a numerical square-wave
  model (tanh switches, 50 ps LO edges, ladder R_L C_L R_S C_S) that trades phase per code against
  the carrier at XP - XN (the noise reference): R_L 120, R_S 60 ohm. A slower second pole (C_S
  0.6-1 pF, R_S 30-60 ohm) bought only 0.02-0.06 deg a code for 3-6 dB less carrier; R_S is about
  20 % of the noise at XP - XN.
- **Switches.** 1.1 mA each at the LO crossing (half of I_FS), up to 2.2 mA with the gate at VDD;
  160 um (6.25 uA/um, gm/ID about 14.5) keeps the gate load that lo_gen was sized for; 5 um fingers.
- **Loads.** R_L = 120 ohm at tt (w=10u l=4.35u): the full scale drops 0.26 V at tt, 0.25 V at
  ss_hot, 0.23 V at ss_cold, 0.28 V at ff_cold. C_L: the switch drains (2 x about 92 fF) and a
  16u/0.5u MOS capacitor (about 0.1 pF; 12.6 fF/um2 in inversion at 1.08 V), halved from 32u for
  the noise floor: at ss_hot the carrier at XP - XN rose from 117.3 to 125.8 mV (+0.6 dB, the same
  frozen noise), and the block bench's largest step per code moved from 0.470 to 0.474 deg at tt.
  C_S: 36u/0.5u (about 0.23 pF) with the limiter's input (about 0.05 pF) and 20 fF of wire.
- **Common mode** of XP/XN: VDD - I_FS R_L / 2 (1.07 V at tt).

### limiter
- Stage 1 is a gain stage (gm 9 mS x 260 ohm, gain about 2.3) that nearly clips on the 0.12 V peak
  carrier; its own output pole (about 35-60 ps) filters before stage 2 switches. Its input
  capacitance (about 50 fF a side) is part of the quad's second pole: a gm/ID 15 pair (128 um) cost
  1 dB of carrier at XP - XN for no harder limiting.
- Stage 2 switches fully and sets the output levels: high VDD, low VDD - 0.25 V, common mode
  VDD - 0.125 V, which keeps the PA driver's tail (1 mA, VDSAT about 0.24 V) in saturation. Its
  input common mode is VDD - 0.195 V, so tail 2 keeps about 0.4 V at tt.
- Tails mirror VBN: 15 + 20 reference devices as fingers, 3.5 mA.

### Top and wires
Wire loads between blocks are estimates from the floor plan (dac_array in the middle, quad beside
its IC/IS edge, lo_gen across the quad from it, sample_ff along the array's gate-line edge): LO
lines 30 fF each (counted in quad), select lines about 300 um (30 fF each), DS/DSB to the array's
edge about 40 um (5 fF each); the lines inside the array are dac_array's own.

### Whole-circuit benches
`tb/harness.sp` holds the sources, the mapper's bridges and the core's load for every whole-circuit
deck; the deck that includes it defines the mapper's sequence (`.model seqm d_cosim`, delay 1 ps so
that Verilog time is the analog time), `t_ck` and `t_rst` (clock start and RSTB release) and
`range_hi`. The 5 GHz clock is 0.3 V peak-to-peak a side about 0.75 V, 25 ps edges, 50 ohm a side,
held still until `t_ck` while the table loads in picoseconds of Verilog time; SCLK and the mapper's
eleven outputs reach the core through bridges (100 ps edges) and the kit's buffers on their own
supply; VDD feeds the analog core alone. Word k leaves sample_ff on SCLK's falling edge k (about
0.95 ns, then 1.75 ns + 5 ns k) and is read over the 1.8 ns before the next falling edge; a window
whose halves differ by more than 0.1 deg gives no figure. The settle bench runs words 191, 704,
704, 192 (steps J - 1 -> J + 512 and w -> w + 512, and a falling SCLK edge that keeps the word) in
21.85 ns; settle_ns runs from SCLK falling at sample_ff's pin to the first output crossing from
which every later one is within 1 deg of the new word's phase, and no figure is given if the
output moves before the edge (R2). The 8 ps largest step of these decks moved their figures by at
most 0.06 deg against 4 ps; the function bench runs at trtol 7 (rotation +0.17 deg against 1 on the
schematic, 19 % less CPU).
