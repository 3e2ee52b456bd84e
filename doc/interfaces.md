# dill-phasor: block interfaces

What each block of `cells/` gives and expects at its ports: levels, loads and timing. Sizes are the
blocks' own; this page fixes only what crosses a port. Budgets and the plan are in the architecture
(blocks, conventions, budgets); the limits are `signoff/dill_phasor.limits.toml`.

## Supplies and conventions

- VDD 1.14 to 1.26 V (corners tt 1.2, ss 1.14, ff 1.26), VSS = 0. Temperature -40 to 85 C.
- sg13_lv_nmos / sg13_lv_pmos only (bulk of every NMOS at VSS, of every PMOS at VDD), rppd resistors
  (bulk terminal to VSS), MOS capacitors. Wire loads on long nets: the kit's `cparasitic`
  (`xw a b cparasitic c=10f`), which follows the capacitance corner.
- Multi-finger devices give `ng` (the kit then computes junction areas). Unit devices that must
  mismatch independently are separate instances, never `m=`.
- Every device carries a short comment with the table row that sized it, for instance
  `* gm/ID 15, tables/mos_tt.csv n L=0.13: 5.5 uA/um -> 180 um for 1 mA`.

## Phase and signs

- The carrier is 2.5 GHz (period 400 ps). I and Q are the divider's outputs; Q lags I by 90 degrees.
- Phase is the lag of OP-ON against the divider's direct I output (lo_gen's internal nets `dip`/`din`).
- Code c sends bit k of the DAC to the cos side (IC) when DS[k] = 1; a = c/255.
- SGI = 1 inverts the I carrier (LOIP and LOIN exchanged), SGQ = 1 inverts Q. Carrier quadrant
  q = 0..3 is (SGI, SGQ) = (0,0), (1,0), (1,1), (0,1). ROT = 1 takes both carriers from the delayed
  (rotated) path, which lags the direct one by theta_rot (45 degrees, 50 ps, at tt).

## Ports

| port | from → to | level | notes |
|---|---|---|---|
| CKP CKN | bench → lo_gen | 5 GHz, 0.3 V p-p per side, common mode 0.75 V, 25 ps edges, 50 ohm a side | clock pairs of the divider's and the two retiming latches (four 48 um gates a line) and of the reset chain |
| RSTB | bench → lo_gen | CMOS 0..VDD, active low | retimed to CK inside lo_gen; after release the divider starts in one defined state (R11) |
| ROTL ROTLB SGIL SGILB SGQL SGQLB | sample_ff → lo_gen | CMOS 0..VDD, complementary | change on SCLK falling; each port drives lo_gen's select switch gates directly, from one inverter of sample_ff's (ROTL and ROTLB about 135 fF each, the SG lines about 22 fF each) |
| LOIP LOIN LOQP LOQN | lo_gen → quad | CML, 216 ohm and 2.1 mA a pair (0.45 V if fully switched). As built (tb/blocks/lo_gen_tb.sp, quad as load, a = 0.5): tt high VDD − 0.014, low VDD − 0.40, crossing VDD − 0.216, 10-90 % rise 128 ps, fall 100 ps; swing 0.30 V at ss_hot, 0.32 V at ss_cold, 0.46 V at ff_cold | each line drives one quad switch gate plus wire; carrier at XP-XN 124.8 mV at ss_hot, 151.0 mV at tt (noise bench, high range, CI run 8683eed; 109 and 131 mV before the 2.2 mA full scale and the quad's halved C_L) |
| VBN | bias → lo_gen, limiter | gate of the CML tail mirror | reference device sg13_lv_nmos w=4u l=0.5u ng=2 carries 100 uA at tt; a tail of n·100 uA is n such devices (own instances or ng); lo_gen takes it through 2.7 kohm into 1.6 pF of its own (a local copy, no DC current) |
| VB | bias → dac_array | gate of the unit sinks | RC filtered (corner ≤ 200 kHz); range set by RANGE |
| VSW | bias → sample_ff | rail of the steering-gate drivers (high level of DS/DSB) | source follower off a replica; ≈ VGS(steering) + VDS(sink) |
| RANGE | bench → bias | CMOS; 1 = high range (2.2 mA full scale at tt), 0 = low (1.1 mA) | benches set it from the parameter range_hi |
| SCLK | mapper clock → sample_ff | CMOS, 200 MHz, through a kit buffer | one clock tree inside sample_ff; the pin also drives the slaves' PMOS gates directly |
| D7..D0 ROT SGI SGQ | mapper → sample_ff | CMOS through kit buffers | change on SCLK rising |
| DS7..DS0 DSB7..DSB0 | sample_ff → dac_array | 0..VSW, DS and DSB cross high (make before break) | DS[k] drives 2^k steering gates on the cos side |
| IC IS | dac_array → quad | current into the quad's sources, ≥ VDSAT(steer) + VDSAT(sink) + 0.05 V at the LO crossing (R6) | ≤ 0.8 pF each (R9) |
| XP XN | quad → limiter | limiter input; common mode ≈ VDD − I_FS·R_L/2 | the quad holds both interpolation poles (R1) |
| OP ON | limiter → PA driver | CML | loaded in every whole-circuit bench by the PA-driver input: sg13_lv_nmos pair W 10 um L 0.13 um, 1 mA tail, 200 ohm rppd loads, and 20 fF of wire a side |
