"""Figures of dill-phasor's whole-circuit benches, from the waveforms their decks write.

    python3 -m phasor.post function|settle|mismatch [--dir RUN_FOLDER]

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

from phasor.measure import MeasureError, crossings, lags_in, phase, read_wrdata, settling, wrap

# The mapper registers word k on SCLK's rising edge k and its outputs on rising edge k+1, so word k
# leaves sample_ff on SCLK's falling edge k + MAPPER_LATENCY, counting from 0 after SCLK starts
# (tb/cosim/mapper_seq.sv).
MAPPER_LATENCY = 1
# Phase is read from this long after a capturing edge to the next edge (settling budget 1 ns, limit 2).
READ_AFTER_EDGE = 2.5e-9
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


def word_phases(t, out, ref, falls, count):
    """Phase of each of `count` words, word k read after falling edge k + MAPPER_LATENCY."""
    phases = []
    for k in range(count):
        e = k + MAPPER_LATENCY
        if e + 1 >= len(falls) + 1:
            raise MeasureError(f"word {k}: the run ends before its capturing edge")
        t0 = falls[e] + READ_AFTER_EDGE
        t1 = falls[e + 1] if e + 1 < len(falls) else t[-1]
        phases.append(phase(t, out, ref, t0, t1))
    return np.array(phases)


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
    start = falls[MAPPER_LATENCY] + READ_AFTER_EDGE
    keep = t >= start
    power = float(np.trapezoid(w["idd"][keep], t[keep]) / (t[keep][-1] - t[keep][0])) * supply * 1e3
    print(f"divider_first_edge = {n}")
    for k, p in enumerate(ph):
        print(f"phase_word{k * 128} = {p:.4f}")
    print(f"quarter_err_deg = {max(abs(q) for q in quarter):.4f}")
    for r in rotation:
        print(f"rotation_deg = {r:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"ic_min_v = {w['ic'][keep].min():.4f}")
    print(f"is_min_v = {w['is'][keep].min():.4f}")


def settle(folder):
    operating_point(folder)
    supply = vdd()
    t, w = read_wrdata(folder / "settle.dat", ["vout", "vi", "sclk", "ds7", "sgil", "vsw"])
    falls = sclk_falls(t, w["sclk"], supply)
    figures = []
    # The steps are at words 1 (128 -> 640) and 4 (191 -> 704); each new word is held a second period.
    for k in (1, 4):
        e = k + MAPPER_LATENCY
        if e + 2 >= len(falls):
            raise MeasureError(f"the run ends before word {k} is read")
        edge = falls[e]
        old = phase(t, w["vout"], w["vi"], falls[e - 1] + READ_AFTER_EDGE, edge)
        final = phase(t, w["vout"], w["vi"], falls[e + 1] + READ_AFTER_EDGE, falls[e + 2])
        times, lag = lags_in(t, w["vout"], w["vi"], falls[e - 1] + READ_AFTER_EDGE, falls[e + 1])
        figures.append(settling(times, lag, edge, final, before=old))
    # R2 probe at the second step: DS7 and SGIL move after SCLK falls at sample_ff, and not in the
    # half period before it, when SCLK rises and the mapper's outputs change.
    e = 4 + MAPPER_LATENCY
    delays = {}
    for name, level in (("ds7", np.median(w["vsw"]) / 2), ("sgil", supply / 2)):
        moves = np.concatenate([crossings(t, w[name] - level), crossings(t, w[name] - level, rising=False)])
        early = moves[(moves > falls[e] - 0.5 * (falls[e] - falls[e - 1])) & (moves < falls[e])]
        late = np.sort(moves[(moves >= falls[e]) & (moves < falls[e + 1])])
        if len(early):
            raise MeasureError(f"{name} moved at {early[0]:.4g} s, before SCLK fell at {falls[e]:.4g} s (R2)")
        if len(late) != 1:
            raise MeasureError(f"{name} crossed {len(late)} times after SCLK fell, expected once")
        delays[name] = (late[0] - falls[e]) * 1e12
    for f in figures:
        print(f"settle_ns = {f * 1e9:.4f}")
    print(f"ds7_delay_ps = {delays['ds7']:.2f}")
    print(f"sgil_delay_ps = {delays['sgil']:.2f}")


# Codes of the mismatch bench (tb/mismatch.sp), in the order clocked in.
MISMATCH_CODES = [128, 129]


def mismatch(folder):
    operating_point(folder)
    supply = vdd()
    t, w = read_wrdata(folder / "mismatch.dat", ["iic", "iis", "sclk"])
    falls = sclk_falls(t, w["sclk"], supply)
    if len(falls) < len(MISMATCH_CODES):
        raise MeasureError(f"{len(falls)} SCLK falling edges, {len(MISMATCH_CODES)} codes need as many")
    a, full = {}, {}
    for j, code in enumerate(MISMATCH_CODES):
        keep = (t >= falls[j] + 4.0e-9) & (t <= falls[j] + 4.9e-9)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"code {code}: no samples in its window")
        span = t[keep][-1] - t[keep][0]
        ic = float(np.trapezoid(w["iic"][keep], t[keep]) / span)
        is_ = float(np.trapezoid(w["iis"][keep], t[keep]) / span)
        if ic <= 0 or is_ <= 0:
            raise MeasureError(f"code {code}: I(IC) = {ic:.4g} A, I(IS) = {is_:.4g} A")
        a[code], full[code] = ic / (ic + is_), ic + is_
    # All 255 units conduct into IC or IS, so the mean unit is 1/255 of a's span.
    bit0 = a[129] - a[128]
    if not bit0 > 0:
        raise MeasureError(f"bit 0 does not move a up: a(129) - a(128) = {bit0:.4g}")
    print(f"ifs_ma = {full[128] * 1e3:.5f}")
    print(f"unit_dev_pct = {100.0 * (255.0 * bit0 - 1.0):.5f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bench", choices=["function", "settle", "mismatch"])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    try:
        {"function": function, "settle": settle, "mismatch": mismatch}[args.bench](Path(args.dir))
    except MeasureError as error:
        print(f"{args.bench}: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
