"""Figures of dill-phasor's whole-circuit benches, from the waveforms their decks write.

    python3 -m phasor.post function|settle|mismatch|mismatch_whole|mismatch_draws [--dir RUN_FOLDER]

Run by signoff after each run of the deck (post = ...), in the project's root, with the run folder
in $SIGNOFF_DIR and the corner's supply in $SIGNOFF_VDD. Prints "name = value" lines. A figure that
cannot be read, or a validity check that fails, prints no figure and exits non-zero, so that the row
fails rather than passes on a broken run.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from phasor.measure import MeasureError, crossings, excursion, lags_in, phase, read_wrdata, settling, wrap

# Word k leaves sample_ff on SCLK's falling edge k + MAPPER_LATENCY, counting from 0 after SCLK
# starts: the mapper's word register is loaded with word 0 before SCLK starts, and it sends word k's
# outputs out on rising edge k (tb/cosim/mapper_seq.sv).
MAPPER_LATENCY = 0
# A word's phase is read over the READ_WINDOW before the next capturing edge, or, for the last word,
# from READ_AFTER_EDGE after its own edge for as long, where the run ends; every window must have
# stopped moving (phasor/measure.py phase). At ss_hot a word takes about 3.4 ns from its edge to
# come within 0.1 degree (signoff sim of the settle and function benches at ss_hot; the settling
# row is not met yet), so a window from 2.5 ns after the edge was still moving; the last 1.8 ns of
# a 5 ns period hold four or five carrier periods. Word 0 is captured early (tb/cosim/mapper_seq.sv)
# and read before falling edge 1, like the others.
READ_WINDOW = 1.8e-9
READ_AFTER_EDGE = 5.0e-9 - READ_WINDOW
# lo_gen's reset (cells/lo_gen.sp, header): the divider's I output rises for the first time after
# RSTB on CKP's rising edge number DIVIDER_FIRST_EDGE after RSTB's rising edge (counting from 1).
DIVIDER_FIRST_EDGE = 4


def operating_point(folder):
    """The run's operating point must be ngspice's own (Newton, with gmin stepping at most). When
    Newton, gmin and source stepping all fail, ngspice falls back silently to a transient operating
    point, which leaves the 6.6 us VB filter (cells/bias.sp) wherever the ramp left it: a mismatch
    sample at tt once read 13 mA of full scale so (notes/failures.md). No figure then."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no ngspice log to check the operating point in")
    if "Transient op started" in log.read_text(errors="replace"):
        raise MeasureError("the operating point failed and ngspice fell back to a transient one")


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set: the corner's supply is unknown") from None


def sclk_falls(t, sclk, supply):
    falls = crossings(t, sclk - supply / 2, rising=False)
    if len(falls) < 2:
        raise MeasureError(f"SCLK has {len(falls)} falling edges")
    return falls


def window(t, falls, e):
    """The read window of the word captured on falling edge e: the READ_WINDOW before the next
    falling edge, or from READ_AFTER_EDGE after edge e to the end of the run."""
    if e >= len(falls):
        raise MeasureError(f"the run ends before SCLK's falling edge {e}")
    if e + 1 < len(falls):
        return falls[e + 1] - READ_WINDOW, falls[e + 1]
    return falls[e] + READ_AFTER_EDGE, t[-1]


def word_phases(t, out, ref, falls, count):
    """Phase of each of `count` words, word k read after falling edge k + MAPPER_LATENCY."""
    return np.array([phase(t, out, ref, *window(t, falls, k + MAPPER_LATENCY)) for k in range(count)])


def divider_start(t, vi, vck, rstb, supply):
    """R11: the count of CKP rising edges from RSTB's rise to the divider's first I rise."""
    r = crossings(t, rstb - supply / 2)
    if len(r) != 1:
        raise MeasureError(f"RSTB rises {len(r)} times, expected once")
    ck = crossings(t, vck)
    ck = ck[ck > r[0]]
    ic = crossings(t, vi)
    ic = ic[ic > r[0]]
    if len(ic) == 0 or len(ck) == 0:
        raise MeasureError("no divider or clock edge after RSTB")
    return int(np.sum(ck <= ic[0]))


def function(folder):
    operating_point(folder)
    supply = vdd()
    names = ["vout", "vi", "vck", "rstb", "sclk", "idd", "ic", "is"]
    t, w = read_wrdata(folder / "function.dat", names)
    n = divider_start(t, w["vi"], w["vck"], w["rstb"], supply)
    if n != DIVIDER_FIRST_EDGE:
        raise MeasureError(f"divider started on CKP edge {n} after RSTB, not {DIVIDER_FIRST_EDGE} (R11)")
    falls = sclk_falls(t, w["sclk"], supply)
    ph = word_phases(t, w["vout"], w["vi"], falls, 8)
    quarter = [wrap(ph[(k + 2) % 8] - ph[k] - 90.0) for k in range(8)]
    rotation = [wrap(ph[(2 * m) % 8] - ph[(2 * m - 1) % 8]) for m in range(4)]
    # Power over the seven whole SCLK periods from word 0's read to word 7's; headroom and the mean
    # voltage of IC and IS (the quad's common source) over every word's read.
    start, stop = window(t, falls, MAPPER_LATENCY)[0], window(t, falls, 7 + MAPPER_LATENCY)[0]
    span = (t >= start) & (t <= stop)
    power = float(np.trapezoid(w["idd"][span], t[span]) / (t[span][-1] - t[span][0])) * supply * 1e3
    keep = t >= start
    print(f"divider_first_edge = {n}")
    for k, p in enumerate(ph):
        print(f"phase_word{k * 128} = {p:.4f}")
    print(f"quarter_err_deg = {max(abs(q) for q in quarter):.4f}")
    for r in rotation:
        print(f"rotation_deg = {r:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"ic_min_v = {w['ic'][keep].min():.4f}")
    print(f"is_min_v = {w['is'][keep].min():.4f}")
    reads = np.zeros_like(t, dtype=bool)
    for k in range(8):
        t0, t1 = window(t, falls, k + MAPPER_LATENCY)
        reads |= (t >= t0) & (t < t1)
    print(f"ic_mean_v = {np.trapezoid(np.where(reads, w['ic'], 0), t) / np.trapezoid(reads * 1.0, t):.4f}")
    print(f"is_mean_v = {np.trapezoid(np.where(reads, w['is'], 0), t) / np.trapezoid(reads * 1.0, t):.4f}")


# The settle bench's sequence (tb/cosim/settle.svh): the steps' words and the same-word edge.
SETTLE_STEPS = (1, 3)
SETTLE_SAME_WORD = 2


def settle(folder):
    """The settle bench (tb/settle.sp, tb/cosim/settle.svh): words 191, 704, 704, 192. The steps are
    word 1 (191 -> 704: J - 1 -> J + 512, code, ROT and both polarities) and word 3 (704 -> 192:
    w -> w + 512, code and ROT kept); each is judged against its own settled phase, read over the
    1.8 ns before the next falling edge. Word 2 repeats word 1: its edge must move nothing, and
    edge_kick_deg is the largest excursion of the output phase after it from word 1's settled phase,
    over every crossing up to the next edge (review T4)."""
    operating_point(folder)
    supply = vdd()
    t, w = read_wrdata(folder / "settle.dat", ["vout", "vi", "sclk", "ds7", "sgil", "vsw"])
    falls = sclk_falls(t, w["sclk"], supply)
    figures = []
    for k in SETTLE_STEPS:
        e = k + MAPPER_LATENCY
        if e + 1 >= len(falls):
            raise MeasureError(f"the run ends before word {k} is read")
        edge = falls[e]
        old = phase(t, w["vout"], w["vi"], *window(t, falls, e - 1))
        final = phase(t, w["vout"], w["vi"], *window(t, falls, e))
        times, lag = lags_in(t, w["vout"], w["vi"], window(t, falls, e - 1)[0], falls[e + 1])
        figures.append(settling(times, lag, edge, final, before=old))
    # T4: the same word again; its settled phase before the edge is the reference.
    e = SETTLE_SAME_WORD + MAPPER_LATENCY
    if e + 1 >= len(falls):
        raise MeasureError(f"the run ends before word {SETTLE_SAME_WORD} is read")
    held = phase(t, w["vout"], w["vi"], *window(t, falls, e - 1))
    times, lag = lags_in(t, w["vout"], w["vi"], falls[e], falls[e + 1])
    kick, at = excursion(times, lag, falls[e], falls[e + 1], held)
    # R2 probe at the junction step (word 1): DS7 and SGIL move after SCLK falls at sample_ff, and
    # not in the half period before it, when SCLK rises and the mapper's outputs change.
    e = 1 + MAPPER_LATENCY
    delays = {}
    for name, level in (("ds7", np.median(w["vsw"]) / 2), ("sgil", supply / 2)):
        moves = np.concatenate([crossings(t, w[name] - level), crossings(t, w[name] - level, rising=False)])
        early = moves[(moves > falls[e] - 2.5e-9) & (moves < falls[e])]
        late = np.sort(moves[(moves >= falls[e]) & (moves < falls[e + 1])])
        if len(early):
            raise MeasureError(f"{name} moved at {early[0]:.4g} s, before SCLK fell at {falls[e]:.4g} s (R2)")
        if len(late) != 1:
            raise MeasureError(f"{name} crossed {len(late)} times after SCLK fell, expected once")
        delays[name] = (late[0] - falls[e]) * 1e12
    for f in figures:
        print(f"settle_ns = {f * 1e9:.4f}")
    print(f"edge_kick_deg = {kick:.4f}")
    print(f"edge_kick_at_ns = {(at - falls[SETTLE_SAME_WORD + MAPPER_LATENCY]) * 1e9:.3f}")
    print(f"ds7_delay_ps = {delays['ds7']:.2f}")
    print(f"sgil_delay_ps = {delays['sgil']:.2f}")


def bit_currents(path, bits=8):
    """The mismatch bench's file (tb/mismatch.sp): a comment line "# VSW <v> V; I(all) at code 0
    <i> A; ...", then one line a bit, "k I(bit k) I(all)", k = 0 .. bits - 1, from the operating
    point at code 2^k. Returns (vsw, ifs0, ibit, iall); fails on a missing file, a missing or garbled
    line, a bit out of order, or a current that is not positive."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [l.strip() for l in path.read_text(errors="replace").splitlines() if l.strip()]
    if not lines or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: no header line")
    words = lines[0].replace(";", " ").split()
    try:
        vsw = float(words[words.index("VSW") + 1])
        ifs0 = float(words[words.index("0") + 1])
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: garbled header: {lines[0][:80]!r}") from None
    rows = lines[1:]
    if len(rows) != bits:
        raise MeasureError(f"{path}: {len(rows)} bit lines, expected {bits}")
    ibit, iall = np.zeros(bits), np.zeros(bits)
    for k, row in enumerate(rows):
        parts = row.split()
        try:
            if len(parts) != 3 or int(parts[0]) != k:
                raise ValueError
            ibit[k], iall[k] = float(parts[1]), float(parts[2])
        except ValueError:
            raise MeasureError(f"{path}: garbled line for bit {k}: {row[:80]!r}") from None
    values = np.concatenate([[vsw, ifs0], ibit, iall])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{path}: a voltage or current is not positive")
    return vsw, ifs0, ibit, iall


def bit_weights(ibit, iall):
    """Each bit's current in mean units, I(bit k) / (I(all) / 255), I(all) from the same operating
    point. Fails unless every weight is within 10 % of 2^k (a gate left at the wrong level moves a
    weight by 100 %; mismatch moves it by well under 1 %) and I(all) is the same at every code
    within 1 %."""
    ibit, iall = np.asarray(ibit, float), np.asarray(iall, float)
    weights = ibit / (iall / 255.0)
    nominal = 2.0 ** np.arange(len(weights))
    bad = np.nonzero(np.abs(weights / nominal - 1) > 0.1)[0]
    if len(bad):
        k = int(bad[0])
        raise MeasureError(f"bit {k} weighs {weights[k]:.3f} units, not about {2 ** k}")
    if np.max(iall) > 1.01 * np.min(iall):
        raise MeasureError(f"the full scale moves with the code: {np.min(iall):.4g} to {np.max(iall):.4g} A")
    return weights


def mismatch(folder, bits=8):
    operating_point(folder)
    vsw, ifs0, ibit, iall = bit_currents(folder / "mismatch.dat", bits)
    weights = bit_weights(ibit, iall)
    print(f"vsw_v = {vsw:.5f}")
    print(f"ifs_ma = {ifs0 * 1e3:.5f}")
    for k, wk in enumerate(weights):
        print(f"bit_weight_{k} = {wk:.6f}")
    print(f"unit_dev_pct = {100.0 * (weights[0] - 1.0):.5f}")


# Codes of the whole-circuit mismatch deck (tb/mismatch_whole.sp, make mismatch-whole), in the order
# clocked in.
MISMATCH_WHOLE_CODES = [128, 129]


def mismatch_whole(folder):
    """The whole-circuit mismatch deck: a = I(IC) / (I(IC) + I(IS)) at codes 128 and 129, averaged
    from 4.0 ns to 4.9 ns after each code's capturing edge; the bit-0 unit against the mean unit is
    255 (a(129) - a(128)), since every unit conducts into IC or IS."""
    operating_point(folder)
    supply = vdd()
    t, w = read_wrdata(folder / "mismatch_whole.dat", ["iic", "iis", "sclk"])
    falls = sclk_falls(t, w["sclk"], supply)
    a, full = {}, {}
    for j, code in enumerate(MISMATCH_WHOLE_CODES):
        keep = (t >= falls[j] + 4.0e-9) & (t <= falls[j] + 4.9e-9)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"code {code}: no samples in its window")
        span = t[keep][-1] - t[keep][0]
        ic = float(np.trapezoid(w["iic"][keep], t[keep]) / span)
        is_ = float(np.trapezoid(w["iis"][keep], t[keep]) / span)
        if ic <= 0 or is_ <= 0:
            raise MeasureError(f"code {code}: I(IC) = {ic:.4g} A, I(IS) = {is_:.4g} A")
        a[code], full[code] = ic / (ic + is_), ic + is_
    bit0 = a[129] - a[128]
    if not bit0 > 0:
        raise MeasureError(f"bit 0 does not move a up: a(129) - a(128) = {bit0:.4g}")
    print(f"ifs_ma = {full[128] * 1e3:.5f}")
    print(f"unit_dev_pct = {100.0 * (255.0 * bit0 - 1.0):.5f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    benches = {"function": function, "settle": settle, "mismatch": mismatch, "mismatch_whole": mismatch_whole,
               "mismatch_draws": lambda folder: mismatch(folder, bits=1)}
    ap.add_argument("bench", choices=sorted(benches))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    try:
        benches[args.bench](Path(args.dir))
    except MeasureError as error:
        print(f"{args.bench}: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
