# dill-phasor: how the command benches and scripts measure

The methods of the project's own scripts, as their authors wrote them beside the code; each script
now opens with one line and points here. Figures quoted in a section are those of the run it names.

## tb/junction.py

dill-phasor junction bench (a signoff command bench): the largest phase step across both types of
junction, with entries trimmed at the same junctions of quadrant 0 (R3, review T2).

Quadrant 0's table has two junctions. At J = 192 ("rot") only ROT changes: words 190, 191 use the
direct carrier near its code-0 end, words 192 .. 194 the rotated carrier near its code-255 end. At
J = 64 ("pol") ROT and the Q carrier's polarity both change: words 62, 63 use the rotated carrier of
quadrant -1 (QOFF = 1: in quadrant 0 the mapper sends 255 - CODE with Q inverted), near CODE 0, and
words 64 .. 66 the direct carrier near its code-255 end. Each junction lies midway between its two
curves' ends (lut_build's definition), and its words J - 1 and J aim half a word below and above it,
each word one step of 360/1024 degrees on. Four curves, each one state and one stretch of codes:
dir_up and rot_up (junction rot), rot_lo and dir_lo (junction pol); a curve maps a table code to
the phase of that entry in quadrant 0.

1. Block transient (carrier path with bench sinks, about a fifth of the whole circuit's cost a
   simulated ns): bias, lo_gen, quad and limiter as in the top, loaded by the PA-driver input; the
   DAC is replaced by bench sinks electrically equal to dac_array's (bit k: one sink w=40u l=10u and
   one steering pair w=2.88u l=0.13u, each m=2^k, on bias's VB; the IC and IS bus estimate of
   cells/dac_array.py), whose steering gates are bench levels at the VSW that bias makes in the
   same run; lo_gen's selects at CMOS levels from the kit's buffers. It reads eleven states
   (BLOCK_STATES), three codes of each curve, direct code 128 shared, each over the last 1.8 ns of
   its hold (5.5 ns for the first, while the carrier starts; 6 ns where one side carries no current
   and drifts; 3.2 ns else). Each curve's phase is a quadratic in the code through its three points;
   the codes of every word are predicted on the quadratics.
2. Trim transient, the whole circuit with the mapper co-simulated: one word a curve, four in all, at
   the code in the middle of the curve's predicted codes (the trim code). Each curve is calibrated
   on it: the block's quadratic moved by a constant, the whole circuit's phase at the trim code less
   the block's; the block's quadratic gives the slope. The junctions and the targets are placed
   again on the calibrated curves. The calibration is trusted within TRIM_REACH codes of the trim
   code (at tt the block's slope agrees with the whole circuit's there to 0.045 degree over the
   reach, and the picks read on the whole circuit (--verify) within 0.037 degree of the calibrated
   curve; at ss_hot the whole circuit drifts by more than that with time in the run, which no trim
   in another transient calibrates: notes/failures.md). In place of the two-word bracket of a
   single junction's trim, the bench gives no figure unless every target lies within the
   calibrated phases of its curve's codes trim code +- TRIM_REACH (the trim reaches it).
3. The LUT builder (model/lut_build.sv) places each junction midway between the calibrated ends and
   picks the entries J-2 .. J+2 of both junctions from the calibrated curves over each reach (junction
   rot with +half=upper; junction pol with both junctions' ends). The bench gives no figure unless
   each entry lies on its junction's side and each pick lies within half a code's phase of its
   target (pick_miss: half the step to the neighbouring code on the target's side).
4. Step: a third transient, the whole circuit, loads those ten entries and steps the words 256+190 ..
   256+194 (junction rot one quadrant on: words 446-450, the row's nominal words) and then 256+62 ..
   256+65 (junction pol one quadrant on: words 318-321, two either side of J = 320); carrier
   quadrant 1 at junction rot and 0 and 1 at junction pol. Word 446 is run once before them as a lead-in and not read (LEAD: the run's
   first read falls while lo_gen still creeps at ss_hot). The jump from word 450 to word 318 is no
   step; word 318 is read like any other word, over the 1.8 ns before the next edge, and a window
   still moving gives no figure.
Prints step_deg (the largest step between consecutive words within either group), step_rot_deg and
step_pol_deg (each group's largest step), every measured phase, the predicted, trim and picked codes,
and each transient's CPU time (cpu_*_s: user + system of its ngspice process).

Whole-circuit transients: the table loads in picoseconds of Verilog time while the carrier clock is
held (tb/cosim/mapper_seq.sv); the clock starts at 0.1 ns and RSTB rises at 0.7 ns; word k leaves
sample_ff on SCLK's falling edge k and is read over the 1.8 ns before edge k + 1 (phasor/post.py);
a run ends 1.8 ns into its last word's read.

Run by signoff (command bench) with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; by hand:
python3 tb/junction.py --corner tt (writes build/runs/junction_tt). Exits non-zero on any failure.

## tb/noise.py

dill-phasor noise bench (a signoff command bench): the noise floor at 20 MHz offset at the limiter
input, least-amplitude code (a = 0.5), as an estimate from .noise with the switches frozen (R10).

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
estimate: the clocked circuit is frozen in the state it has at a zero crossing of the output
(the I current into XP, the Q current into XN), its small-signal noise at 20 MHz is taken from
.noise, and it is referred to the carrier measured in a transient of the same circuit running.

1. One transient (8.4 ns), the blocks as in the top, with ammeters in IC and IS; the code 128
   (a = 0.502: I(IC) - I(IS) is one unit) and the selects (direct carrier, SGI = SGQ = 0: carrier
   quadrant 0) from DC sources through the kit's buffers, captured by one SCLK pulse (falling at
   1 ns); the 5 GHz clock runs from 0.2 ns and RSTB rises at 0.5 ns.
   Carrier A: the fundamental of V(XP) - V(XN), a Fourier sum over the six whole carrier periods
   from 4.0 to 6.4 ns; the carrier must have stopped growing (the sums over the first and the last
   three periods within 0.5 %), else no figure.
   Freeze: RSTB falls at 6.4 ns; the clock runs five more periods, so the reset chain takes RSTB's
   low level and the divider settles into reset, and stops at 7.4 ns with CKP high and CKN low, so
   that the divider's master is transparent and its slave holds Q = 0 (with the slave transparent
   instead, the reset branch and the master's I = 1 fight in it: 0.066 V apart at ss_hot,
   unresolved); 1 ns of still clock follows. Every node's voltage at the end (8.4 ns) is read from
   the run's binary raw file (all nodes are stored from 4.0 ns on).
2. Noise: the same circuit with every source at that final, DC value; .nodeset puts every node at
   the run's final voltage, so that the operating point's first Newton iteration starts at the
   solution with every latch where the run left it (a run that needs gmin or source stepping,
   which drops nodesets, gives no figure); .op, then .noise of V(XP, XN) at 20 MHz (.options sparse:
   KLU breaks .noise). With SGI = SGQ = 0 the divider's reset state (LOIN and LOQN high, read in
   a run by hand at tt) puts the I current on XP and the Q current on XN, the zero-crossing state. The state reached is checked, not assumed:
   valid only if every node of sample_ff's flip-flops is within 10 % of a rail, every CML latch of
   the divider and reset is resolved (|QP - QN| > 0.15 V), I(IC) - I(IS) is one unit within 25 %,
   |V(XP) - V(XN)| < 10 mV and V(XP) < V(XN) (the larger current on XP). Otherwise no figure.
Prints noise_dbc = 10 log10(S / (A^2/2)), S the one-sided density of V(XP) - V(XN) (V^2/Hz), and
carrier_mv, s_nv_rthz and the checked quantities. range_hi sets the range.

## tb/model.py

dill-phasor model bench (a signoff command bench): the real-number model (model/phasor_model.sv)
with its parameters from block simulations at the run's corner, the table for that corner, and the
model's rows: agree_deg (model_agreement), edge_step_deg (edge_step_model), evm_pct (evm_stretch).

Block simulations (each through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in $SIGNOFF_DIR; nothing cached
or shared between runs):
1. Bit currents, DC (tb/mismatch.sp, the mismatch bench's deck): bias + dac_array, every bit's
   weight in mean units (phasor/post.py bit_currents, bit_weights).
2. Carrier states (carrier_deck): bias, lo_gen, quad, limiter and the PA driver's input, the DAC
   replaced by bench sinks of dac_array's unit sizes (m = 2^k) whose steering lines carry the
   drawn array's wire (summed from the simulated netlist) and are driven by sample_ff's own line drivers (sinks); lo_gen's selects
   from the kit's buffers. Every window shows lo_gen's LO lines as the quad loads and pulls them:
   the lags of their rising and falling differential crossings against the divider's I output and
   their 10-90 % edge (phasor/model_fit.py lo_state) give the model each LO state (carrier, ROT,
   carrier quadrant, weight). Unseeded runs: all eight (ROT, SGI, SGQ) at codes 64 and 192, each
   code a transient of its own (carrier_full, CARRIER_CODES); XP - XN's odd harmonics in the four
   quadrants of a ROT and code separate the two carriers' responses (the model's calibration of
   the quad deck on lo_gen's own LO, per harmonic), and the output against XP - XN's harmonics
   joins the limiter's fit. Seeded runs: the lean deck (one sink and switch a side, code 128),
   carrier quadrants 0 and 1 in each ROT (CARRIER_SEEDED), the LO states only.
3. Quad + limiter (quad_deck): the bench sinks and their line drivers, the LO from bench pulses at lo_gen's measured levels
   and edge through 50 ohm of rppd a line, a reference pulse at the I LO's timing. An .ac of the
   frozen circuit (a differential test current at the quad's load nodes, 2.5 to 17.5 GHz) gives H
   at the carrier's harmonics 1..7 (the two poles with the limiter's input), in every run. Unseeded
   runs add one transient at each of codes 0, 64, 128, 192, 255 with the I LO in each polarity (10
   runs, each from its own operating point): the two polarities separate each carrier's share
   (model_fit separate), code 0 and 255 give each carrier's feedthrough, the others its gain against
   its weight; with the carrier deck's windows they give the limiter's pole and AM-to-PM
   (model_fit limiter_fit).
4. Unseeded only: ONE whole-circuit transient (whole_deck: the top with the kit's buffers on every
   digital input, words from bench sources, as tb/noise.py feeds them) at eight codes, one in each
   segment at a = 89/255 or 166/255 (AGREE_STATES: the four at one code, then the four at the other),
   each held WORD_PS (CODE_STEP_PS after the code step) and read over the READ_S ending GUARD_S
   before the next capture (the last one's likewise), every window's halves within 0.1 degree
   (phasor/measure.py phase); the settling after each change (phasor/measure.py settling, within 1
   degree, from SCLK falling at sample_ff) gives the model's settling time constant.

Then the model: its static curves (2 ROT x 4 carrier quadrants x 256 codes), the LUT builder
(model/lut_build.sv) over carrier quadrant 0's curves for the whole table, and every word's phase
through that table. Prints:
- edge_step_deg: the largest step between consecutive words within eight words either side of the
  four quadrant edges (words 0, 256, 512, 768) and of the eight junctions (the table's two, in each
  quadrant), the model's words (phasor/model_fit.py worst_step). Seeded runs (mismatch samples) take
  their own bit currents and LO states, and the neutral quad terms (the model's header says which).
- agree_deg (unseeded): the largest difference between the whole circuit's eight phases and the
  model's, after one common offset (model_fit agreement); block_fit_deg, the same against the
  carrier deck the model was fitted to (a check of the fit, not a row).
- evm_pct (unseeded): the model's EVM (model/phasor_model.sv), and its constellation (symbols.txt).
- model_rotation_deg: the model's rotated carrier less its direct one at code 128, the mean over
  the carrier quadrants (model_rotation_q<k>_deg each), in every run.
- cpu_<deck>_s for each simulation (user + system of its process) and cpu_ngspice_s, their sum.
Exits non-zero on any failed simulation or check of a simulation's waveform; when the LUT builder
makes no table of the model's curves it says why and leaves edge_step_deg and evm_pct unprinted.

Run by signoff (command bench, cell lists its blocks); by hand: python3 tb/model.py --corner tt
(writes build/runs/model_tt).

## phasor/carrier.py

Carrier states of dill-phasor at the limiter output, the terms a shared table cannot absorb, and
the junction steps they add (bench tb/blocks/carrier_tb.sp).

    python3 -m phasor.carrier bench [--dir RUN_FOLDER]    the bench's post (signoff; $SIGNOFF_DIR)
    python3 -m phasor.carrier summary RUN_FOLDER...       mean and sigma of each figure over runs
    python3 -m phasor.carrier at CORNER [POINT]           the sensitivity runs' --at arguments
    python3 -m phasor.carrier sens FOLDER                 figures' change per 10 mV, 10 K, 1 % duty

Conventions (architecture, "Conventions"; rtl/phase_mapper.sv). A phase is the lag, in degrees of
the carrier, of OP-ON's rising differential crossings against the divider's direct I output
(dip - din), phasor/measure.py. Carrier quadrant k sets (SGI, SGQ) = (0,0), (1,0), (1,1), (0,1); the
table's code weight a goes to R^k(I) and 1 - a to R^k(Q), with R(I) = Q and R(Q) = -I: so the DAC's
IC (cos) current carries a in even quadrants and 1 - a in odd ones (the mapper sends 255 - CODE).

The bench. The DAC stand-in sends the whole full scale to IC (the I carrier alone, code 255) or to
IS (the Q carrier alone, code 0). The carrier that carries no current still has its LO toggling
its switch pair, and its feedthrough reaches the output: the phase of a carrier state moves by
degrees with the select of the idle carrier. So each carrier state is measured twice, once with
the idle carrier in each polarity: 16 windows, which are the two ends of the static curve in each
of the four carrier quadrants, direct and rotated. In each window the control lines (ROTL, SGIL,
SGQL and the sink's two steering gates) hold still; the post finds the boundaries on those lines
and reads the last READ_PERIODS carrier periods that end GUARD before each boundary. A window gives
no figure unless its read starts at least MIN_SETTLE after the window began and the mean phases of
the first and the second half of its crossings differ by at most HALVES_DEG.

Each window gives a phasor M = A exp(-j phi): phi the lag at the limiter output, A the fundamental
of XP - XN (the limiter's input) over the read periods.

Terms (all in degrees; "dir" direct, "rot" rotated carrier):
- phase_<c><p>_<m>_deg: the eight carrier states (c = i, q; p = p(ositive), n(egative); m = dir, rot),
  each the phasor mean of its two windows, so that the idle carrier's feedthrough (which flips
  with its select) cancels; what stays is the carrier with its own feedthrough.
- idle_shift_max_deg: the largest half-difference between a state's two windows (the idle
  carrier's feedthrough, as seen in that state's phase).
- theta_rot_<c><p>_deg, theta_rot_i_deg, theta_rot_q_deg, theta_rot_deg: rotated minus direct,
  per state, per carrier (polarity mean) and overall.
- quad_err_<m>_deg: Q minus I minus 90, each carrier taken as the circular mean of its two
  polarities (one shifted by 180), so that the duty terms do not enter; iq_quad_err_deg is the
  larger magnitude of the two.
- duty_<c>_<m>_deg: a carrier's negative minus its positive polarity, minus 180 (its duty term).
- rot_skew_deg: theta_rot of Q minus theta_rot of I (polarity means): the ROT-dependent delay
  difference between the carriers; rot_pol_<c>_deg: theta_rot of a carrier's negative polarity
  minus that of its positive one (equal to its rotated minus its direct duty term).
- div_quad_err_deg: the divider's own Q (dqp - dqn) against I, minus 90, over the read periods.
- jstep_<type>_q<k>_deg, jstep_<type>_deg: the junction step that the states' deviations add in
  word quadrant k = 1, 2, 3 when the table is calibrated in quadrant 0, and the largest magnitude.
  Type "rot" is the junction at word 192 (direct entries below, rotated above, the same carrier
  quadrant); type "rotpol" the one at word 64 (rotated entries of carrier quadrant k - 1 below,
  direct entries of quadrant k above: ROT and a carrier's polarity change).

The junction step is a first-order estimate, made so. The output for table weight a in carrier
quadrant k is taken as the phasor sum a M_I(k) + (1 - a) M_Q(k) of the two windows that are that
quadrant's curve ends (same selects, so the feedthrough of both LOs is the quadrant's own and
enters once): linear in a, fundamental only. In quadrant 0 the junction is placed midway between
the upper curve's a = 1 end and the lower curve's a = 0 end (the middle of their overlap, as the
LUT builder centres it between the curves' gaps), and each curve's weight that puts its sum at the
junction is solved; those weights, the table's entries, are then used in quadrants 1-3, and the
step is the phase of the upper sum minus that of the lower. Left out: the bend of the static curve
from the harmonics and the limiter (R1), a current-dependent feedthrough, AM-to-PM of the limiter
(its delay is common to both sides of a junction to first order), the DAC's own mismatch and the
quantisation of the entries to codes. It is exact for the terms it models (tests/test_carrier.py).

Any waveform that cannot be read, a window that has not settled, a missing state or an
operating point found by ngspice's transient fallback gives no figure and a non-zero exit.

## layout/dac_array.py

Draw the dac_array layout of dill-phasor on SG13G2 with the kit's PCells (KLayout).

    make layout     # KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz                     #   -rd out=build/gds/dac_array.gds -r layout/dac_array.py
    -rd patch=1     draws rows 7..9, columns 6..8 of the plan alone (the 3x3 patch the unit was
                    checked on), with the same ports where they exist

The placement (which bit each unit belongs to) is cells/dac_array.py's, imported here; this script
adds the drawing: a unit pitch of PX x PY um, a ring of dummy units, the buses.

Unit cell (13 x 48.8 um, sink below, gate tracks above it, steering pair at the top):
  sink       sg13_lv_nmos w=40u l=10u ng=4 turned 90 degrees: four 10 x 10 um fingers stacked in y,
             its S/D strips horizontal (S0 D1 S2 D3 S4, bottom up); gate fingers joined by a poly bar
             on the left, contacted to a Metal1 line, Via1 to the VB column (Metal2, 0.4 um).
  VSS        Metal2 column 3 um wide over the sink, Via1 on S0, S2, S4 and the substrate tap.
  tie        a second substrate tie along the sink's right side: pSD Activ 0.4 x 41.8 um, a contact
             every 1 um, Metal1 to S0, S2 and S4; 0.22 um from the fingers' poly, in the gap to the
             next unit's sink and left of the spines' x. With the tap by the steering pair, no part
             of N+ Activ lies more than 10.4 um from a tie (the kit's LU.b: 20 um).
  x          the sink's drain D1, D3 to the steering pair's sources: Metal2 column, Metal1 bar at the
             unit's top edge.
  xc, xd     sg13_lv_nmos w=2.88u l=0.13u ng=2 each, drain in the middle (one strip on IC / IS),
             gates joined by poly below, Via1 and a Metal2 stub down to the unit's two Metal3 tracks.
  gate lines eight Metal3 track slots between the sink and the steering pair (row M needs DS3..DS0,
             DSB3..DSB0; the other rows use slots 0 and 4, so that DS and DSB are not neighbours);
             each row's tracks run left to a Metal2 spine per net in a channel left of the ring (1.6 um
             pitch), whose bottom ends are the ports (drivers below).
  rows       odd rows are drawn mirrored, so that rows 2p and 2p + 1 face each other with their steering
             pairs, their drains 2.94 um apart (the first drawing had every row alike: notes/failures.md).
  IC, IS     one Metal5 line (0.3 um) each per pair of rows, one over either row's drains: a stacked via
             from the drain under its own line, a Metal4 riser to the facing row's line; IC has the
             lower line in even pairs, the upper in odd ones, so each bus has the same length, risers
             and neighbours (8 lines each; 128 risers on IC, 127 on IS: row M has its dummy). A Metal4
             spine each at x = 12 um in the two middle columns joins its lines and drops to a
             TopMetal1 port under the straps.
Dummy units (ring, and the one in row M) have the same devices with every terminal on VSS: the sink
gate tied to S0 in Metal1, D1 and D3 on the VSS column, the steering pair shorted to x, x on S2.
Straps: VB (Metal3) under the bottom ring row; VSS (Metal3 + Metal4) under it and over the top ring.

## tb/crossings.py

dill-phasor crossings outside CI: each block's shortest bench once at corners that CI's four do not
cross (`make crossings`; one pass, two simulations at a time, about an hour of CPU).

CI's corners tie the process, supply, temperature and passives together (tt; ss, 1.14 V, 85 C and
-40 C, passives wcs; ff, 1.26 V, -40 C, passives bcs). These points pull them apart:
- ss_m40: ss MOS, 1.14 V, -40 C, typical rppd and capacitors (ss_cold's transistors, its passives typical)
- ff_85_lv: ff MOS, 1.14 V, 85 C, typical passives (fast devices at the low supply and hot)
- tt_pass_bcs, tt_pass_wcs: tt MOS, 1.2 V, 27 C, rppd and capacitors both at bcs, both at wcs
- ss_hot_res_bcs: ss_hot (ss MOS, 1.14 V, 85 C, capacitors wcs) with rppd at bcs
- ff_cold_res_wcs: ff_cold (ff MOS, 1.26 V, -40 C, capacitors bcs) with rppd at wcs
Each is a header of the kit's corner files (cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib) and the
project's simulator options, as phasor/kit.py writes for a locked corner, put after the deck's title.

Benches (the block benches as their own run lines run them, by hand, schematic; high range):
- lo_gen: tb/blocks/lo_gen_tb.sp (lo_gen with the quad as load; reset count, LO duty, quadrature,
  theta_rot, supply current)
- quad_phase: tb/blocks/quad_phase_tb.sp (quad + limiter, binary stand-in DAC, 29 codes; the
  project row phase_per_code's figure)
- carrier: tb/blocks/carrier_tb.sp and its post phasor/carrier.py (bias, lo_gen, quad, limiter; the
  eight carrier states)
- dac: tb/blocks/dac_tb.sp (bias, sample_ff, dac_array at 200 MS/s of codes; full scale and bit
  weights)
- mismatch: tb/mismatch.sp and its post (bias + dac_array at DC, nominal devices: full scale and VSW)
Each run's folder is build/crossings/<point>/<bench>; build/crossings/summary.md gathers the figures
that doc/crossings.md tabulates. A run that fails or prints no figure is listed as such, and the
script then exits non-zero.

    python3 tb/crossings.py [--points P ...] [--benches B ...] [-j 2]

## layout/extracted.py

dac_array's extracted netlist with each device's fingers merged back, as the schematic has it.

    python3 layout/extracted.py [MAGIC_NETLIST [OUT]]
        defaults: build/extracted/dac_array.spice (signoff extract signoff/dac_array.toml dac_array)
                  build/layout/dac_array.spice    (signoff's `extracted` key points here)

Magic extracts every gate finger as a device of its own (a sink's four 10 um fingers, a steering
device's two 1.44 um ones) and keeps the dummy units, whose every terminal is on VSS. This script
  - drops each device whose drain, gate, source and bulk are one net (netgen drops them too; the
    junction and gate capacitance of such a device lies between a net and itself);
  - merges the fingers that share gate, bulk, model, l, finger width and the pair of drain/source
    nets into one device with ng = fingers and w = their sum. The junction areas and perimeters
    follow their nets: each net's as/ad and ps/pd are summed over the fingers (Magic gives a shared
    strip half to each finger), so the merged device's AS/AD/PS/PD are what its fingers had; as they
    are given (not 0), the kit's model takes them as they are and adds no ng rule of its own;
  - keeps every capacitor as Magic wrote it.
The source is the net shared with the bulk if there is one (a sink: VSS), else the one that is not
a port of the subcircuit (a steering device: x, with the drain on IC or IS); every device keeps
Magic's pre_layout=0. The merged device is named after its first finger.
Prints the count of devices in and out, the merged devices by size and the capacitors kept; exits
non-zero on a line it can't read, a device that already has ng or m, or no .subckt line.
