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
