"""dill-phasor junction bench (a signoff command bench): the largest phase step across both junction types.

Method: doc/benches.md, section tb/junction.py.
"""
import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from phasor import kit  # noqa: E402
from phasor.measure import MeasureError, largest_step, phase, read_wrdata, wrap  # noqa: E402
import numpy as np  # noqa: E402
from phasor.post import READ_WINDOW, sclk_falls, window, word_phases  # noqa: E402
from phasor.post import MAPPER_LATENCY  # noqa: E402

STEP_DEG = 360.0 / 1024.0
QUADRANT = 1  # steps are taken one quadrant on from the calibration

# Curves: name -> (ROT, QOFF) of its table entries, the table codes that the block transient reads
# (the first is the one it unwraps about), and its end (the code whose phase places the junction).
# rot_lo's entries have QOFF = 1: in quadrant 0 the mapper sends 255 - CODE with Q inverted (carrier
# quadrant 3), and that state is what the block transient reads, at sent codes 127, 191, 255.
CURVES = {
    "dir_up": ((0, 0), (128, 64, 0), 0),
    "rot_up": ((1, 0), (127, 191, 255), 255),
    "rot_lo": ((1, 1), (128, 64, 0), 0),
    "dir_lo": ((0, 0), (128, 191, 255), 255),
}
# Junctions: name -> (J, curve of the words below J, curve of J and above). "rot": ROT alone changes
# (J = 192); "pol": ROT and the Q carrier's polarity change (J = 64).
JUNCTIONS = {"rot": (192, "dir_up", "rot_up"), "pol": (64, "rot_lo", "dir_lo")}


def words_of(name):
    """Table indices J-2 .. J+2 of a junction."""
    j = JUNCTIONS[name][0]
    return range(j - 2, j + 3)


def curve_of(name, i):
    j, below, above = JUNCTIONS[name]
    return below if i < j else above


def sent(rot, qoff, code, quadrant=0):
    """What the mapper sends for an entry in a quadrant: (ROT, SGI, SGQ, DAC code)."""
    cq = (quadrant - qoff) % 4
    return rot, (cq >> 1) ^ (cq & 1), cq >> 1, (255 - code) if cq & 1 else code


# Block transient: the states read, (ROT, SGQ, DAC code) with SGI = 0, in the order run, each held
# for its time in BLOCK_HOLDS, the first until BLOCK_START + its hold (consecutive states close; the
# large changes of selects and code go into states held long). The first state holds 5.5 ns: at
# ss_hot the divider starts at 2.3 ns and the phase still moved 0.2 degree in 0.4 ns at 4.5 ns.
# States with code 0 or 255 (curve ends) hold 6 ns: with no current on one side (IC at code 0, IS at
# code 255) that node drifts for nanoseconds after the change (0.3 degree 1 ns after it at tt;
# within 0.05 degree only 4.2-4.6 ns after it at ss_hot). The state after an end holds 4 ns: the
# idle side's node takes its current back slowly (at ss_hot a 3.2 ns hold read halves 0.09 degree
# apart after rotated Q- 255, 0.11 after a change of ROT, SGQ and code); the Q polarity change at
# the rotated code-255 end (Q carries no current) holds 4 ns. The others hold 3.2 ns.
BLOCK_STATES = [(0, 0, 128), (0, 0, 64), (0, 0, 0), (1, 0, 127), (1, 0, 191), (1, 0, 255),
                (1, 1, 255), (1, 1, 191), (1, 1, 127), (0, 0, 255), (0, 0, 191)]
BLOCK_HOLDS = [5.5e-9, 3.2e-9, 6.0e-9, 4.0e-9, 3.2e-9, 6.0e-9, 4.0e-9, 4.0e-9, 3.2e-9, 6.0e-9, 4.0e-9]
BLOCK_START = 1.5e-9
# Trim: the calibration of a curve (one whole-circuit word, the block's slope) is trusted within
# this many codes of its trim code; every target must lie within that reach.
TRIM_REACH = 4
# The step transient's lead-in: its first word is run once before the groups and not read. Word 0 of
# a whole-circuit run is read 4.95-6.75 ns into it, while lo_gen still creeps at ss_hot (0.2 degree
# over that window): a window holding four crossings read halves 0.04 degree apart, one that held a
# fifth crossing 0.1 ps inside its start read 0.12 apart, and the bench gave no figure.
LEAD = 1
# Words stepped at each junction, from J-2: junction rot's five are the edge_step row's nominal words
# (446-450); junction pol's four are two codes either side (318-321), which review T2 asks for. A
# fifth there cost 1.2 CPU-min a corner, and at ff_cold the bench took 21.2 CPU-min with it
# (whole run in a fresh clone, commit 51b7668) against 20 for any run.
STEP_WORDS = {"rot": 5, "pol": 4}
# Largest time step of every transient (ps). 8 ps: against 4 ps, the whole circuit's four trim words
# of the single-junction bench at tt read within 0.013 degree and its step transient's five words
# within 0.014 degree (step_deg 0.4108 against 0.4175), for 22 and 16 % less CPU; 12 ps took longer
# than 8 (notes/failures.md). The whole-circuit transients (trim and step) set trtol back to 7
# (ngspice lowers it to 1 for the mapper's XSPICE bridges): the trim and the step then carry the
# same truncation error, which the calibration takes out.
TMAX_PS = 8

# Whole-circuit timing (ps): the mapper is reset until RESET_PS and loads an entry every 4 ps
# (tb/cosim/mapper_seq.sv); T_CK_PS, RSTB_PS: when the carrier clock starts and RSTB rises.
RESET_PS, T_CK_PS, RSTB_PS = 5, 100, 600


def block_name(state):
    r, q, c = state
    return f"{'rot' if r else 'dir'}{'qn' if q else ''}{c}"


def block_points(curve):
    """The block states that give a curve's points, in the curve's code order."""
    (rot, qoff), codes, _ = CURVES[curve]
    return [(code, sent(rot, qoff, code)) for code in codes]


def timing(n_entries):
    """(t_ck, t_rst, t_sclk) in ps: the carrier clock starts at 0.1 ns, or 20 ps after the table
    load if that is later (it is held while the table loads); RSTB rises three clock periods later;
    SCLK's 200 MHz grid starts with the clock."""
    t_ck = max(T_CK_PS, RESET_PS + 4 * n_entries + 3 + 20)
    return t_ck, t_ck + RSTB_PS, t_ck


def svh(entries, words):
    """A sequence for tb/cosim/mapper_seq.sv: entries as (index, rot, qoff, code), words in order."""
    lines = ["// generated by tb/junction.py for one run; do not edit",
             f"localparam int RESET_PS = {RESET_PS};", f"localparam int SCLK_START_PS = {timing(len(entries))[2]};",
             f"localparam int N_ENTRIES = {len(entries)};", f"localparam int N_WORDS = {len(words)};",
             "function automatic logic [17:0] entry(input int i);", "  case (i)"]
    lines += [f"    {k}: return {{8'd{i}, 1'b{r}, 1'b{q}, 8'd{c}}};" for k, (i, r, q, c) in enumerate(entries)]
    lines += ["    default: return '0;", "  endcase", "endfunction",
              "function automatic logic [9:0] word(input int k);", "  case (k)"]
    lines += [f"    {k}: return 10'd{w};" for k, w in enumerate(words)]
    lines += [f"    default: return 10'd{words[-1]};", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def compile_seq(folder, name, text):
    (folder / f"{name}.svh").write_text(text)
    vvp = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), f'-DSEQ_FILE="{name}.svh"', "-o", str(vvp),
                    str(ROOT / "rtl/phase_mapper.sv"), str(ROOT / "tb/cosim/mapper_seq.sv")], check=True)
    return vvp


def deck(title, header, vvp, n_entries, n_words, out):
    """The whole-circuit harness with the mapper running one sequence. Word k leaves sample_ff on
    SCLK's falling edge k + MAPPER_LATENCY, edge k >= 1 at about t_sclk + 1.65 ns + 5 ns k (bridge
    and buffer); the run ends a read window after the last word's edge and 3.2 ns."""
    t_ck, t_rst, t_sclk = timing(n_entries)
    last = n_words - 1 + MAPPER_LATENCY
    t_end = (t_sclk + 1650 + 5000 * max(last, 1) + 5000 + 150) * 1e-12
    return f"""* {title}
{header}.model seqm d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
.param t_ck={t_ck}p t_rst={t_rst}p range_hi=1
.include {ROOT}/tb/harness.sp
.control
save v(op) v(on) v(xdut.xlo.dip) v(xdut.xlo.din) v(sclk)
set xtrtol=7
tran 1p {t_end:.4g} 0 {TMAX_PS}p
let vout = v(op) - v(on)
let vi = v(xdut.xlo.dip) - v(xdut.xlo.din)
wrdata {out} vout vi v(sclk)
.endc
.end
"""


def simulate(folder, name, text):
    """kit.simulate, and the CPU time (user + system, s) of its ngspice process, printed."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit.simulate(folder, name, text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"cpu_{name}_s = {cpu:.1f}")


def phases_of(folder, name, n_words, supply, lead=0):
    """Each word's phase, read as phasor/post.py reads it; the first `lead` words are not read."""
    t, w = read_wrdata(folder / f"{name}.dat", ["vout", "vi", "sclk"])
    falls = sclk_falls(t, w["sclk"], supply)
    if not lead:
        return word_phases(t, w["vout"], w["vi"], falls, n_words)
    return np.array([phase(t, w["vout"], w["vi"], *window(t, falls, k + MAPPER_LATENCY)) for k in range(lead, n_words)])


def block_ends():
    """When each state of the block transient ends."""
    return list(BLOCK_START + np.cumsum(BLOCK_HOLDS))


def block_deck(header, states):
    """The block transient: carrier path, bench sinks, states (rot, sgq, code) held BLOCK_HOLDS."""
    ends = block_ends()[:-1]

    def pwl(levels, high="vdd"):
        """A bench level (0 or `high`) stepping at each state change, 30 ps edges."""
        pts = [f"0 {{{levels[0]}*{high}}}"]
        for t, a, b in zip(ends, levels, levels[1:]):
            pts.append(f"{t * 1e9:.4g}n {{{a}*{high}}} {t * 1e9 + 0.03:.4g}n {{{b}*{high}}}")
        return "pwl(" + " ".join(pts) + ")"

    rot = [r for r, _, _ in states]
    sgq = [q for _, q, _ in states]
    lines = [f".include {ROOT}/tb/pa_load.sp", ".param range_hi=1 vswl=0.7",
             "vdd vdd 0 {vdd}", "vddd vddd 0 {vdd}", "vddpa vddpa 0 {vdd}",
             # the 5 GHz clock and RSTB as in tb/harness.sp
             f"vckp ckp_s 0 pulse(0.6 0.9 {T_CK_PS}p 25p 25p 75p 200p)",
             f"vckn ckn_s 0 pulse(0.9 0.6 {T_CK_PS}p 25p 25p 75p 200p)",
             "rckp ckp_s ckp 50", "rckn ckn_s ckn 50",
             f"vrstb rstb_s 0 pwl(0 0 {T_CK_PS + RSTB_PS}p 0 {T_CK_PS + RSTB_PS + 50}p {{vdd}})",
             "xbrstb rstb rstb_s vddd 0 sg13g2_buf_1",
             "vrange range_s 0 {range_hi * vdd}", "xbrange range range_s vddd 0 sg13g2_buf_1",
             # lo_gen's selects (sample_ff's select drivers in the top): SGI = 0, ROT and SGQ per state
             f"vrot rot_s 0 {pwl(rot)}", f"vrotb rotb_s 0 {pwl([1 - r for r in rot])}",
             f"vsgq sgq_s 0 {pwl(sgq)}", f"vsgqb sgqb_s 0 {pwl([1 - q for q in sgq])}",
             "vlo lo_s 0 0", "vhi hi_s 0 {vdd}",
             "xbrotl rotl rot_s vddd 0 sg13g2_buf_1", "xbrotlb rotlb rotb_s vddd 0 sg13g2_buf_1",
             "xbsgil sgil lo_s vddd 0 sg13g2_buf_1", "xbsgilb sgilb hi_s vddd 0 sg13g2_buf_1",
             "xbsgql sgql sgq_s vddd 0 sg13g2_buf_1", "xbsgqlb sgqlb sgqb_s vddd 0 sg13g2_buf_1"]
    lines += [f"xw{n} {n} 0 cparasitic c=30f" for n in ("rotl", "rotlb", "sgil", "sgilb", "sgql", "sgqlb")]
    lines += ["xbias range vb vsw vbn vdd 0 bias", ".nodeset v(vb)=0.27 v(xbias.vbx)=0.27",
              "xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen"]
    # Bench sinks: bit k is one sink and one steering pair of dac_array's unit sizes with m = 2^k, so
    # IC and IS see the same devices' capacitance (plus the bus estimate of cells/dac_array.py). Their
    # gates are bench levels, 0 or vswl, set in .control to the VSW that bias makes in this run, with
    # 30 ps edges (the code changes only between reads; sample_ff's drivers are not in this bench).
    for k in range(8):
        m = 2 ** k
        bit = [(c >> k) & 1 for _, _, c in states]
        lines += [f"xsk{k} s{k} vb 0 0 sg13_lv_nmos w=40u l=10u ng=4 m={m}",
                  f"xsc{k} ic g{k} s{k} 0 sg13_lv_nmos w=2.88u l=0.13u ng=2 m={m}",
                  f"xsd{k} is gb{k} s{k} 0 sg13_lv_nmos w=2.88u l=0.13u ng=2 m={m}",
                  f"vg{k} g{k} 0 {pwl(bit, 'vswl')}", f"vgb{k} gb{k} 0 {pwl([1 - b for b in bit], 'vswl')}"]
    lines += ["xwic ic 0 cparasitic c=183f", "xwis is 0 cparasitic c=183f",
              "xquad ic is loip loin loqp loqn xp xn vdd 0 quad",
              "xlim xp xn vbn op on vdd 0 limiter",
              "xpa op on vddpa 0 pa_load", "xwop op 0 cparasitic c=20f", "xwon on 0 cparasitic c=20f"]
    t_end = block_ends()[-1] + 0.4e-9  # one carrier period more: the last read needs the reference after it
    return ("* dill-phasor junction: block transient, carrier path with bench sinks\n" + header
            + "\n".join(lines) + "\n.control\n"
            + "op\nlet vsw_v = v(vsw)\necho \"block_vsw_v = $&vsw_v\"\nalterparam vswl = $&vsw_v\nreset\n"
            + "save v(op) v(on) v(xlo.dip) v(xlo.din)\n"
            + f"tran 1p {t_end:.4g} 0 {TMAX_PS}p\nlet vout = v(op) - v(on)\nlet vi = v(xlo.dip) - v(xlo.din)\n"
            + "wrdata block.dat vout vi\n.endc\n.end\n")


def block_phases(folder):
    t, w = read_wrdata(folder / "block.dat", ["vout", "vi"])
    return [phase(t, w["vout"], w["vi"], t1 - READ_WINDOW, min(t1, t[-1])) for t1 in block_ends()]


class Curve:
    """One curve's phase in quadrant 0 against its table code: the block's quadratic through its
    three points, unwrapped about its first point, plus a constant set by calibrate() (the whole
    circuit's phase at the trim code less the block's)."""

    def __init__(self, codes, phases):
        self.ref = phases[0]
        ph = [self.ref + wrap(p - self.ref) for p in phases]
        self.codes = (min(codes), max(codes))
        self.poly = np.polyfit(np.array(codes, float), np.array(ph), 2)
        self.offset = 0.0
        self.trim = None

    def block(self, code):
        return float(np.polyval(self.poly, code))

    def __call__(self, code):
        """Calibrated phase (unwrapped) at a code."""
        return self.block(code) + self.offset

    def unwrap(self, target):
        return self.ref + wrap(target - self.ref)

    def predict(self, target):
        """The code, within the codes the block read, whose phase is nearest the target."""
        t = self.unwrap(target)
        codes = np.arange(self.codes[0], self.codes[1] + 1)
        return int(codes[np.argmin([abs(self(c) - t) for c in codes])])

    def calibrate(self, code, ph):
        self.trim = code
        self.offset = self.unwrap(ph) - self.block(code)

    def reach(self):
        """The codes the calibration is trusted over: the trim code +- TRIM_REACH, within 0..255."""
        return max(self.trim - TRIM_REACH, 0), min(self.trim + TRIM_REACH, 255)


def pick_miss(curve, code, target):
    """How far a pick's phase lies from its target, and half a code's phase there: half the step
    from the pick to its neighbouring code on the target's side (the pick is the nearest code
    exactly when the miss is at most that). Returns (miss, half), degrees."""
    t = curve.unwrap(target)
    here = curve(code)
    side = 1 if (t - here) * (curve(min(code + 1, 255)) - here) > 0 else -1
    neighbour = min(max(code + side, 0), 255)
    if neighbour == code:
        neighbour = code - side
    return abs(here - t), 0.5 * abs(curve(neighbour) - here)


def check_pick(name, curve, i, code, target):
    """No figure unless the pick lies within half a code's phase of its target."""
    miss, half = pick_miss(curve, code, target)
    if miss > half:
        raise MeasureError(f"entry {i}: {name} code {code} is {miss:.3f} deg from its target, "
                           f"more than half a code ({half:.3f} deg)")
    return miss, half


def midway(a, b):
    """The phase midway between a and b, on a's side of the circle."""
    return a + 0.5 * wrap(b - a)


def junction_targets(name, curves):
    """A junction's phase, midway between its two curves' ends, and each word's target: the
    junction lies midway between words J - 1 and J, so that J - 1 is the last word on the lower
    curve and J the first on the upper one, half a word from it on either side (with J aimed at
    the junction itself, the LUT builder's choice of curve for J was a tie that the printed decimals
    decided)."""
    j, below, above = JUNCTIONS[name]
    lo, hi = curves[below], curves[above]
    ph = midway(lo(CURVES[below][2]), hi(CURVES[above][2]))
    return ph, {i: ph + (i - j + 0.5) * STEP_DEG for i in words_of(name)}


def curve_lines(name, curve):
    """lut_build's lines of a curve over its reach: rot_lo as the quadrant-0 rotated curve (its
    phase plus 90: lut_build takes 90 off entries with QOFF = 1)."""
    (rot, qoff), _, end = CURVES[name]
    lo, hi = curve.reach()
    kind, shift = ("rot" if rot else "dir"), 90.0 * qoff
    codes = sorted(set(range(lo, hi + 1)) | {end})
    return [f"{kind} {c} {curve(c) + shift:.5f}" for c in codes]


def lut_build(folder, name, curves, target):
    """The LUT builder over one junction's calibrated curves: its entries (index, rot, qoff, code)."""
    j, below, above = JUNCTIONS[name]
    lines = [f"# static phase, quadrant 0 (deg, lag against the divider's I output), junction {name}: the",
             "# block's quadratic through three codes, moved onto the trim's whole-circuit word, over each reach"]
    lines += curve_lines(below, curves[below]) + curve_lines(above, curves[above])
    args = ["+half=upper"]
    if name == "pol":  # both junctions' ends: the upper one's, from junction rot's curves
        lines += [f"dir 0 {curves['dir_up'](0):.5f}", f"rot 255 {curves['rot_up'](255):.5f}"]
        args = []
    lines.append(f"anchor {j} {target[j]:.5f}")
    path = folder / f"curves_{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    out = folder / f"table_{name}.txt"
    words = words_of(name)
    build = subprocess.run(["vvp", "-n", str(ROOT / "build/model/lut_build.vvp"), f"+curves={path}", f"+out={out}",
                            f"+first={words[0]}", f"+last={words[-1]}"] + args, capture_output=True, text=True)
    print(build.stdout.strip(), file=sys.stderr)
    if build.returncode != 0 or not out.is_file():
        raise RuntimeError(f"lut_build failed: {build.stdout[-300:]} {build.stderr[-300:]}")
    try:
        table = [tuple(int(x) for x in line.split()) for line in out.read_text().split("\n") if line.strip()]
    except ValueError:
        raise RuntimeError(f"lut_build wrote an unparsed table: {out}") from None
    if [e[0] for e in table] != list(words) or any(len(e) != 4 for e in table):
        raise RuntimeError(f"lut_build gave entries {table}, expected indices {list(words)}")
    return table


def verify(folder):
    """Outside CI: the whole circuit reads the picked entries themselves in quadrant 0, where they
    were calibrated (one transient of words 190 .. 194 and 62 .. 66 with the run's table, header
    and cells), and each word's phase is compared with its target. Shows whether the picks made on
    the block's slope and one trim word a curve land within half a code's phase of their targets
    on the whole circuit. Prints verify_word{i}_deg, verify_miss{i}_deg and verify_worst_share (the
    largest miss as a share of that word's half code); exits non-zero if a pick misses by more."""
    folder = Path(folder).resolve()
    picks = json.loads((folder / "picks.json").read_text())
    supply = float(os.environ.get("SIGNOFF_VDD") or kit.corners()[folder.name.split("_sample")[0]]["vdd"])
    header = f".include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n"
    if "SIGNOFF_DIR" not in os.environ:  # by hand: the kit's models and the project's root for ngspice
        os.environ.update(kit.init_folder(folder))
    table = [tuple(p["entry"]) for p in picks.values()]
    words = [int(i) for i in picks]
    seq = words[:LEAD] + words
    vvp = compile_seq(folder, "verify", svh(table, seq))
    simulate(folder, "verify", deck("dill-phasor junction: picks read in quadrant 0", header, vvp, len(table),
                                    len(seq), "verify.dat"))
    ph = phases_of(folder, "verify", len(seq), supply, lead=LEAD)
    worst = 0.0
    for (i, p), got in zip(picks.items(), ph):
        miss = float(wrap(got - p["target_deg"]))
        print(f"verify_word{i}_deg = {got:.4f}")
        print(f"verify_miss{i}_deg = {miss:.4f}")
        print(f"verify_half{i}_deg = {p['half_code_deg']:.4f}")
        worst = max(worst, abs(miss) / p["half_code_deg"])
    print(f"verify_worst_share = {worst:.3f}")
    if worst > 1.0:
        raise MeasureError(f"a pick lies {worst:.2f} half codes from its target on the whole circuit")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", help="by hand only; under signoff the corner is signoff's")
    ap.add_argument("--verify", metavar="RUN_FOLDER",
                    help="outside CI: read a finished run's picks in quadrant 0 on the whole circuit")
    args = ap.parse_args(argv)
    if args.verify:
        return verify(args.verify)
    folder, header, supply = kit.command_bench("junction", args.corner)
    folder.mkdir(parents=True, exist_ok=True)

    # 1. Block transient: three codes of each curve; quadratics; predicted codes.
    simulate(folder, "block", block_deck(header, BLOCK_STATES))
    bp = dict(zip(BLOCK_STATES, block_phases(folder)))
    for s, p in bp.items():
        print(f"block_{block_name(s)}_deg = {p:.4f}")
    curves = {}
    for name in CURVES:
        pts = block_points(name)
        curves[name] = Curve([c for c, _ in pts], [bp[(r, q, c)] for _, (r, _, q, c) in pts])
    trim = {}
    for jn in JUNCTIONS:
        _, target = junction_targets(jn, curves)
        for i in words_of(jn):
            c = curves[curve_of(jn, i)].predict(target[i])
            print(f"predicted{i}_code = {c}")
            trim.setdefault(curve_of(jn, i), []).append(c)
    trim = {name: min(max(int(round(np.mean(c))), 1), 254) for name, c in trim.items()}

    # 2. Trim transient: one whole-circuit word a curve, at its trim code, in quadrant 0.
    order = ["dir_up", "rot_up", "rot_lo", "dir_lo"]  # consecutive words close in phase
    entries = [(k, *CURVES[name][0], trim[name]) for k, name in enumerate(order)]
    vvp = compile_seq(folder, "trim", svh(entries, list(range(len(entries)))))
    simulate(folder, "trim", deck("dill-phasor junction trim", header, vvp, len(entries), len(entries), "trim.dat"))
    tp = phases_of(folder, "trim", len(entries), supply)
    for name, p in zip(order, tp):
        curves[name].calibrate(trim[name], p)
        print(f"trim_{name}{trim[name]}_deg = {p:.4f}")
        print(f"trim_{name}_offset_deg = {curves[name].offset:.4f}")
    targets = {}
    for jn in JUNCTIONS:
        ph, targets[jn] = junction_targets(jn, curves)
        print(f"junction_{jn}_deg = {ph:.4f}")
        for i in words_of(jn):
            name = curve_of(jn, i)
            curve = curves[name]
            lo, hi = curve.reach()
            t = curve.unwrap(targets[jn][i])
            if not min(curve(lo), curve(hi)) <= t <= max(curve(lo), curve(hi)):
                raise MeasureError(f"word {i}: its target {targets[jn][i]:.3f} deg lies outside the trim's reach on "
                                   f"{name}: codes {lo} ({curve(lo):.3f}) to {hi} ({curve(hi):.3f})")

    # 3. LUT builder over the calibrated curves, one junction at a time.
    table, picks = [], {}
    for jn in JUNCTIONS:
        j, below, above = JUNCTIONS[jn]
        for i, r, q, c in lut_build(folder, jn, curves, targets[jn]):
            name = below if i < j else above
            print(f"entry{i}_rot = {r}")
            print(f"entry{i}_qoff = {q}")
            print(f"entry{i}_code = {c}")
            lo, hi = curves[name].reach()
            if (r, q) != CURVES[name][0] or not lo <= c <= hi:
                raise MeasureError(f"entry {i}: lut_build picked rot {r} qoff {q} code {c}; junction {jn} "
                                   f"wants {name} (rot, qoff {CURVES[name][0]}) within codes {lo}..{hi}")
            miss, half = check_pick(name, curves[name], i, c, targets[jn][i])
            table.append((i, r, q, c))
            picks[i] = {"junction": jn, "curve": name, "entry": [i, r, q, c], "target_deg": targets[jn][i],
                        "pick_deg": curves[name](c), "half_code_deg": half}
    (folder / "picks.json").write_text(json.dumps(picks, indent=1) + "\n")

    # 4. Step transient one quadrant on: a lead-in word (the first group word, not read), junction
    # rot's five words, then junction pol's.
    groups = {jn: [256 * QUADRANT + i for i in words_of(jn)][:STEP_WORDS[jn]] for jn in JUNCTIONS}
    words = groups["rot"] + groups["pol"]
    seq = words[:LEAD] + words
    vvp = compile_seq(folder, "step", svh(table, seq))
    simulate(folder, "step", deck("dill-phasor junction step", header, vvp, len(table), len(seq), "step.dat"))
    ph = dict(zip(words, phases_of(folder, "step", len(seq), supply, lead=LEAD)))
    for w, p in ph.items():
        print(f"step_word{w}_deg = {p:.4f}")
    steps = {jn: largest_step([ph[w] for w in groups[jn]])[0] for jn in JUNCTIONS}
    for jn, s in steps.items():
        print(f"step_{jn}_deg = {s:.4f}")
    print(f"step_deg = {max(steps.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"junction: no figure: {error}", file=sys.stderr)
        sys.exit(1)
