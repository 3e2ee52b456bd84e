"""dill-phasor junction bench (a signoff command bench): the largest phase step across the junction
below 180 degrees, with entries trimmed at the same junction of quadrant 0 (R3).

1. Block transient (carrier path with bench sinks, about a fifth of the whole circuit's cost a
   simulated ns): bias, lo_gen, quad and limiter as in the top, loaded by the PA-driver input; the
   DAC is replaced by bench sinks electrically equal to dac_array's (bit k: one sink w=40u l=10u and
   one steering pair w=2.88u l=0.13u, each m=2^k, on bias's VB; the IC and IS bus estimate of
   cells/dac_array.py), whose steering gates are driven to 0 or bias's VSW by bench inverters on the
   VSW rail; lo_gen's selects at CMOS levels from the kit's buffers. It measures the static phase of
   the direct carrier of quadrant 0 at codes 128, 64, 0 and of the rotated one at 255, 191, 127, one
   code every 3.2 ns (5.5 ns for the first, while the carrier starts, and 6 ns for the curve ends,
   whose idle side drifts), each read over the last 1.8 ns of its hold (in that order: consecutive
   codes close). Each curve's phase is a quadratic in the code through its three points. The junction is
   midway between the curves' ends at the junction (direct code 0, rotated code 255: the gaps);
   words J - 1 and J (J = 192) aim half a word below and above it, each word one step of 360/1024
   degrees on. The codes of words J-2,
   J-1 (direct) and J .. J+2 (rotated) are predicted on the quadratics.
   (Predictions from the ideal curves miss by up to 30 codes: the filtered, limited carrier sum bends
   the static curve, 0.25 deg a code near a = 0.3 and 0.45 near a = 0.7 at tt.)
2. Trim transient, the whole circuit with the mapper co-simulated: four words, the codes MARGIN
   below and above each curve's predicted codes (direct low, direct high, rotated low, rotated high:
   consecutive codes close). Each curve is calibrated on them: the block's quadratic plus a
   correction, linear in the code, that makes it pass through both measured phases; the curve ends
   move by the mean of the curve's two corrections. The junction and the targets are placed again
   on the calibrated curves. The bench gives no figure unless every target lies between the two
   measured phases of its curve (the trim bracketed it).
3. The LUT builder (model/lut_build.sv, +half=upper) places J midway between the calibrated ends and
   picks the five entries J-2 .. J+2 from the calibrated curves over each bracket. The bench gives
   no figure unless each pick lies within half a code's phase of its target.
4. Step: a third transient, the whole circuit, loads those five entries and steps the words
   256+190 .. 256+194 (the junction below 180 degrees, an odd carrier quadrant: codes complemented by
   the mapper).
Prints step_deg (the largest step between consecutive words), every measured phase, the predicted
and picked codes.

Whole-circuit transients: the table loads in picoseconds of Verilog time while the carrier clock is
held (tb/cosim/mapper_seq.sv); the clock starts at 0.1 ns and RSTB rises at 0.7 ns; word k leaves
sample_ff on SCLK's falling edge k and is read over the 1.8 ns before edge k + 1 (phasor/post.py);
a run ends 1.8 ns into its last word's read.

Run by signoff (command bench) with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; by hand:
python3 tb/junction.py --corner tt (writes build/runs/junction_tt). Exits non-zero on any failure.
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from phasor import kit  # noqa: E402
from phasor.measure import MeasureError, largest_step, phase, read_wrdata, wrap  # noqa: E402
import numpy as np  # noqa: E402
from phasor.post import MAPPER_LATENCY, READ_WINDOW, sclk_falls, word_phases  # noqa: E402

STEP_DEG = 360.0 / 1024.0
J_NOMINAL = 192
WORDS = range(J_NOMINAL - 2, J_NOMINAL + 3)
QUADRANT = 1  # steps are taken one quadrant on from the calibration

# Block transient: (rotated, code) in the order run, each held for its time in BLOCK_HOLDS, the
# first until BLOCK_START + its hold. The first code holds 5.5 ns: at ss_hot the divider starts at
# 2.3 ns and the phase still moved 0.2 degree in 0.4 ns at 4.5 ns. The curve ends hold 6 ns: with no
# current on one side (IC at direct code 0, IS at rotated code 255) that node drifts for nanoseconds
# after the change (0.3 degree 1 ns after it at tt; 0.05 degree in 0.4 ns 3 ns after it at ss_hot).
BLOCK_CODES = [(0, 128), (0, 64), (0, 0), (1, 255), (1, 191), (1, 127)]
BLOCK_HOLDS = [5.5e-9, 3.2e-9, 6.0e-9, 6.0e-9, 3.2e-9, 3.2e-9]
BLOCK_START = 1.5e-9
# Trim: codes this far below and above each curve's predicted codes. The block's curves sit up to
# 1.0 degree (about two codes) from the whole circuit's on the rotated carrier (ss_hot -0.94,
# ff_cold +1.00, tt -0.37 degree; direct within 0.41 degree), which the trim calibrates away.
MARGIN = 4

# Whole-circuit timing (ps): the mapper is reset until RESET_PS and loads an entry every 4 ps
# (tb/cosim/mapper_seq.sv); T_CK_PS, RSTB_PS: when the carrier clock starts and RSTB rises.
RESET_PS, T_CK_PS, RSTB_PS = 5, 100, 600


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
tran 1p {t_end:.4g} 0 4p
let vout = v(op) - v(on)
let vi = v(xdut.xlo.dip) - v(xdut.xlo.din)
wrdata {out} vout vi v(sclk)
.endc
.end
"""


def phases_of(folder, name, n_words, supply):
    t, w = read_wrdata(folder / f"{name}.dat", ["vout", "vi", "sclk"])
    falls = sclk_falls(t, w["sclk"], supply)
    return word_phases(t, w["vout"], w["vi"], falls, n_words)


def block_ends():
    """When each code of the block transient ends."""
    return list(BLOCK_START + np.cumsum(BLOCK_HOLDS))


def block_deck(header, codes):
    """The block transient: carrier path, bench sinks, codes (rotated, code) held BLOCK_HOLDS."""
    ends = block_ends()[:-1]

    def pwl(levels, high="vdd"):
        """A bench level (0 or `high`) stepping at each code change, 30 ps edges."""
        pts = [f"0 {{{levels[0]}*{high}}}"]
        for t, a, b in zip(ends, levels, levels[1:]):
            pts.append(f"{t * 1e9:.4g}n {{{a}*{high}}} {t * 1e9 + 0.03:.4g}n {{{b}*{high}}}")
        return "pwl(" + " ".join(pts) + ")"

    rot = [r for r, _ in codes]
    lines = [f".include {ROOT}/tb/pa_load.sp", ".param range_hi=1 vswl=0.7",
             "vdd vdd 0 {vdd}", "vddd vddd 0 {vdd}", "vddpa vddpa 0 {vdd}",
             # the 5 GHz clock and RSTB as in tb/harness.sp
             f"vckp ckp_s 0 pulse(0.6 0.9 {T_CK_PS}p 25p 25p 75p 200p)",
             f"vckn ckn_s 0 pulse(0.9 0.6 {T_CK_PS}p 25p 25p 75p 200p)",
             "rckp ckp_s ckp 50", "rckn ckn_s ckn 50",
             f"vrstb rstb_s 0 pwl(0 0 {T_CK_PS + RSTB_PS}p 0 {T_CK_PS + RSTB_PS + 50}p {{vdd}})",
             "xbrstb rstb rstb_s vddd 0 sg13g2_buf_1",
             "vrange range_s 0 {range_hi * vdd}", "xbrange range range_s vddd 0 sg13g2_buf_1",
             # lo_gen's selects (sample_ff's select drivers in the top): carrier quadrant 0, ROT per code
             f"vrot rot_s 0 {pwl(rot)}", f"vrotb rotb_s 0 {pwl([1 - r for r in rot])}",
             "vlo lo_s 0 0", "vhi hi_s 0 {vdd}",
             "xbrotl rotl rot_s vddd 0 sg13g2_buf_1", "xbrotlb rotlb rotb_s vddd 0 sg13g2_buf_1",
             "xbsgil sgil lo_s vddd 0 sg13g2_buf_1", "xbsgilb sgilb hi_s vddd 0 sg13g2_buf_1",
             "xbsgql sgql lo_s vddd 0 sg13g2_buf_1", "xbsgqlb sgqlb hi_s vddd 0 sg13g2_buf_1"]
    lines += [f"xw{n} {n} 0 cparasitic c=30f" for n in ("rotl", "rotlb", "sgil", "sgilb", "sgql", "sgqlb")]
    lines += ["xbias range vb vsw vbn vdd 0 bias", ".nodeset v(vb)=0.27 v(xbias.vbx)=0.27",
              "xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen"]
    # Bench sinks: bit k is one sink and one steering pair of dac_array's unit sizes with m = 2^k, so
    # IC and IS see the same devices' capacitance (plus the bus estimate of cells/dac_array.py). Their
    # gates are bench levels, 0 or vswl, set in .control to the VSW that bias makes in this run, with
    # 30 ps edges (the code changes only between reads; sample_ff's drivers are not in this bench).
    for k in range(8):
        m = 2 ** k
        bit = [(c >> k) & 1 for _, c in codes]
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
            + f"tran 1p {t_end:.4g} 0 4p\nlet vout = v(op) - v(on)\nlet vi = v(xlo.dip) - v(xlo.din)\n"
            + "wrdata block.dat vout vi\n.endc\n.end\n")


def block_phases(folder, codes):
    t, w = read_wrdata(folder / "block.dat", ["vout", "vi"])
    out = []
    for t1 in block_ends():
        out.append(phase(t, w["vout"], w["vi"], t1 - READ_WINDOW, min(t1, t[-1])))
    return out


class Curve:
    """One carrier's static phase against code: the block's quadratic through its three points,
    unwrapped about its first point, plus a linear correction set by calibrate()."""

    def __init__(self, codes, phases):
        self.ref = phases[0]
        ph = [self.ref + wrap(p - self.ref) for p in phases]
        self.poly = np.polyfit(np.array(codes, float), np.array(ph), 2)
        self.lo = self.hi = None
        self.d_lo = self.d_hi = 0.0

    def block(self, code):
        return float(np.polyval(self.poly, code))

    def __call__(self, code):
        """Calibrated phase (unwrapped) at a code."""
        if self.lo is None:
            return self.block(code)
        f = (code - self.lo) / (self.hi - self.lo)
        return self.block(code) + self.d_lo + f * (self.d_hi - self.d_lo)

    def unwrap(self, target):
        return self.ref + wrap(target - self.ref)

    def predict(self, target):
        """The code (0..255) whose phase is nearest the target."""
        t = self.unwrap(target)
        codes = np.arange(256)
        return int(codes[np.argmin([abs(self(c) - t) for c in codes])])

    def calibrate(self, lo, hi, ph_lo, ph_hi):
        self.d_lo = self.unwrap(ph_lo) - self.block(lo)
        self.d_hi = self.unwrap(ph_hi) - self.block(hi)
        self.lo, self.hi = lo, hi

    def end(self, code):
        """A curve end, moved by the mean of the two corrections."""
        return self.block(code) + 0.5 * (self.d_lo + self.d_hi)


def junction_targets(direct, rotated):
    """Junction phase midway between the direct curve's code-0 end and the rotated curve's code-255
    end, and each word's target: the junction lies midway between words J - 1 and J, so that J - 1
    is the last direct word and J the first rotated one, half a word from it on either side (with J
    aimed at the junction itself, the LUT builder's choice of curve for J was a tie that the
    printed decimals decided)."""
    top, bottom = direct.end(0), rotated.end(255)
    j = top + 0.5 * wrap(bottom - top)
    return j, {i: j + (i - J_NOMINAL + 0.5) * STEP_DEG for i in WORDS}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", help="by hand only; under signoff the corner is signoff's")
    args = ap.parse_args(argv)
    folder, header, supply = kit.command_bench("junction", args.corner)
    folder.mkdir(parents=True, exist_ok=True)

    # 1. Block transient: three codes of each curve; quadratics; predicted codes.
    kit.simulate(folder, "block", block_deck(header, BLOCK_CODES))
    bp = block_phases(folder, BLOCK_CODES)
    for (r, c), p in zip(BLOCK_CODES, bp):
        print(f"block_{'rot' if r else 'dir'}{c}_deg = {p:.4f}")
    direct = Curve([c for r, c in BLOCK_CODES if r == 0], [p for (r, _), p in zip(BLOCK_CODES, bp) if r == 0])
    rotated = Curve([c for r, c in BLOCK_CODES if r == 1], [p for (r, _), p in zip(BLOCK_CODES, bp) if r == 1])
    _, target = junction_targets(direct, rotated)
    pred_dir = [direct.predict(target[i]) for i in WORDS if i < J_NOMINAL]
    pred_rot = [rotated.predict(target[i]) for i in WORDS if i >= J_NOMINAL]
    print(f"predicted_dir_code_lo = {min(pred_dir)}")
    print(f"predicted_dir_code_hi = {max(pred_dir)}")
    print(f"predicted_rot_code_lo = {min(pred_rot)}")
    print(f"predicted_rot_code_hi = {max(pred_rot)}")

    # 2. Trim transient: each curve MARGIN codes below and above its predictions.
    span = {0: (max(min(pred_dir) - MARGIN, 1), min(max(pred_dir) + MARGIN, 254)),
            1: (max(min(pred_rot) - MARGIN, 1), min(max(pred_rot) + MARGIN, 254))}
    points = [(0, span[0][0]), (0, span[0][1]), (1, span[1][0]), (1, span[1][1])]
    entries = [(k, r, 0, c) for k, (r, c) in enumerate(points)]
    vvp = compile_seq(folder, "trim", svh(entries, list(range(len(points)))))
    kit.simulate(folder, "trim", deck("dill-phasor junction trim", header, vvp, len(entries), len(points), "trim.dat"))
    tp = dict(zip(points, phases_of(folder, "trim", len(points), supply)))
    for (r, c), p in tp.items():
        print(f"trim_{'rot' if r else 'dir'}{c}_deg = {p:.4f}")
    for curve, r in ((direct, 0), (rotated, 1)):
        lo, hi = span[r]
        curve.calibrate(lo, hi, tp[(r, lo)], tp[(r, hi)])
        print(f"trim_{'rot' if r else 'dir'}_offset_deg = {0.5 * (curve.d_lo + curve.d_hi):.4f}")
    j_phase, target = junction_targets(direct, rotated)
    for i in WORDS:
        curve, r = (direct, 0) if i < J_NOMINAL else (rotated, 1)
        lo, hi = span[r]
        t = curve.unwrap(target[i])
        if not min(curve(lo), curve(hi)) <= t <= max(curve(lo), curve(hi)):
            raise MeasureError(f"word {i}: its target {target[i]:.3f} deg lies outside the trim's "
                               f"{'rot' if r else 'dir'} codes {lo} ({curve(lo):.3f}) and {hi} ({curve(hi):.3f})")

    # 3. LUT builder over the calibrated curves.
    curves = ["# static phase, carrier quadrant 0 (deg, lag against the divider's I output): the block's",
              "# quadratic through three codes, calibrated on the trim's two whole-circuit codes a curve"]
    for curve, r in ((direct, 0), (rotated, 1)):
        lo, hi = span[r]
        curves += [f"{'rot' if r else 'dir'} {c} {curve(c):.5f}" for c in range(lo, hi + 1)]
    curves += [f"dir 0 {direct.end(0):.5f}", f"rot 255 {rotated.end(255):.5f}", f"anchor {J_NOMINAL} {target[J_NOMINAL]:.5f}"]
    (folder / "curves.txt").write_text("\n".join(curves) + "\n")
    build = subprocess.run(["vvp", "-n", str(ROOT / "build/model/lut_build.vvp"), f"+curves={folder / 'curves.txt'}",
                            f"+out={folder / 'table.txt'}", f"+first={WORDS[0]}", f"+last={WORDS[-1]}",
                            "+half=upper"], capture_output=True, text=True)
    print(build.stdout.strip(), file=sys.stderr)
    if build.returncode != 0:
        raise RuntimeError(f"lut_build failed: {build.stdout[-300:]} {build.stderr[-300:]}")
    table = [tuple(int(x) for x in line.split()) for line in (folder / "table.txt").read_text().split("\n") if line.strip()]
    if [e[0] for e in table] != list(WORDS):
        raise RuntimeError(f"lut_build gave entries {[e[0] for e in table]}, expected {list(WORDS)}")
    for i, r, q, c in table:
        print(f"entry{i}_rot = {r}")
        print(f"entry{i}_code = {c}")
        curve = rotated if r else direct
        lo, hi = span[r]
        if (r == 1) != (i >= J_NOMINAL) or not lo <= c <= hi:
            raise MeasureError(f"entry {i}: lut_build picked {'rot' if r else 'dir'} {c}, outside the trim's codes")
        half = 0.5 * max(abs(curve(min(c + 1, 255)) - curve(c)), abs(curve(c) - curve(max(c - 1, 0))))
        miss = abs(curve(c) - curve.unwrap(target[i]))
        if miss > half:
            raise MeasureError(f"entry {i}: {'rot' if r else 'dir'} {c} is {miss:.3f} deg from its target, "
                               f"more than half a code ({half:.3f} deg)")

    # 4. Step transient across the junction one quadrant on.
    words = [256 * QUADRANT + i for i in WORDS]
    vvp = compile_seq(folder, "step", svh(table, words))
    kit.simulate(folder, "step", deck("dill-phasor junction step", header, vvp, len(table), len(words), "step.dat"))
    ph = phases_of(folder, "step", len(words), supply)
    for w, p in zip(words, ph):
        print(f"step_word{w}_deg = {p:.4f}")
    step, k = largest_step(ph)
    print(f"step_deg = {step:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"junction: no figure: {error}", file=sys.stderr)
        sys.exit(1)
