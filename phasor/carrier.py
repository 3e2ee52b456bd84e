"""Carrier states of dill-phasor at the limiter output and the terms a shared table cannot absorb.

Method: doc/benches.md, section phasor/carrier.py.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from phasor.measure import MeasureError, circular_mean, crossings, lags_in, read_wrdata, wrap

DATA = "carrier.dat"
NAMES = ["vout", "vx", "vi", "vq", "rot", "sgi", "sgq", "seli", "selq"]
# Each window's phase is read from the last READ_PERIODS carrier periods before it ends.
READ_PERIODS = 4
# The read must start at least this long after the window began (a select reaches the output
# about 0.4-0.7 ns after its pin moves, so a shorter window would read the old state)...
MIN_SETTLE = 1.0e-9
# ...and its halves must agree within this (degrees).
HALVES_DEG = 0.1
# A control line must swing at least this much (volts) to be read.
MIN_SWING = 0.3
# Edges of several lines closer than this are one change of state (the sink's two steering gates,
# make before break); a window ends GUARD before the first line of its change starts to cross.
CLUSTER = 0.5e-9
GUARD = 0.25e-9
# Carrier quadrant from (SGI, SGQ).
QUADRANT = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}


def lag_of(z):
    """Lag in degrees [0, 360) of a phasor z = A exp(-j lag)."""
    return float(np.degrees(-np.angle(z)) % 360.0)


def phasor(amp, lag_deg):
    return amp * np.exp(-1j * np.radians(lag_deg))


def operating_point(folder):
    """ngspice's own operating point, not its transient fallback (which leaves the VB filter wherever
    its ramp left it: notes/failures.md)."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no ngspice log to check the operating point in")
    if "Transient op started" in log.read_text(errors="replace"):
        raise MeasureError("the operating point failed and ngspice fell back to a transient one")


def line_edges(t, v, name):
    """Times at which a control line crosses its mid-level, and a function giving its level (0/1)."""
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo < MIN_SWING:
        raise MeasureError(f"control line {name} swings {hi - lo:.3g} V: it never switched")
    mid = (lo + hi) / 2
    edges = np.sort(np.concatenate([crossings(t, v - mid), crossings(t, v - mid, rising=False)]))
    return edges, lambda when: int(np.interp(when, t, v) > mid)


def amplitude(t, v, ref, t0, t1):
    """Fundamental amplitude of v over the whole reference periods in [t0, t1]."""
    rc = crossings(t, ref)
    rc = rc[(rc >= t0) & (rc <= t1)]
    if len(rc) < 3:
        raise MeasureError(f"{len(rc)} reference crossings in {t0:.4g} to {t1:.4g} s: an amplitude needs two periods")
    n = len(rc) - 1
    grid = np.linspace(rc[0], rc[-1], 64 * n, endpoint=False)
    x = np.interp(grid, t, v)
    amp = 2.0 * abs(np.sum(x * np.exp(-2j * np.pi * n * np.arange(len(grid)) / len(grid)))) / len(grid)
    if not amp > 0:
        raise MeasureError(f"no carrier at the limiter input in {t0:.4g} to {t1:.4g} s")
    return float(amp)


def read_window(t, w, t_start, t_end):
    """Phasor of one window: (lag, amplitude, read start). Reads the last READ_PERIODS periods before
    t_end - GUARD."""
    t_end = t_end - GUARD
    rc = crossings(t, w["vi"])
    before = rc[rc < t_end]
    if len(before) < READ_PERIODS + 1:
        raise MeasureError(f"the divider has too few periods before {t_end:.4g} s")
    period = float(np.mean(np.diff(before[-(READ_PERIODS + 1):])))
    # a little over READ_PERIODS periods, so that at least READ_PERIODS output crossings fall in it
    t0 = t_end - (READ_PERIODS + 0.1) * period
    if t0 - t_start < MIN_SETTLE:
        raise MeasureError(f"the window {t_start:.4g} to {t_end:.4g} s leaves {(t0 - t_start) * 1e9:.3g} ns "
                           f"before its read, less than {MIN_SETTLE * 1e9:.3g} ns: it would read the old state")
    times, lag = lags_in(t, w["vout"], w["vi"], t0, t_end)
    if len(lag) < READ_PERIODS:
        raise MeasureError(f"{len(lag)} output crossings in {t0:.4g} to {t_end:.4g} s, need {READ_PERIODS}")
    half = len(lag) // 2
    first, second = circular_mean(lag[:half]), circular_mean(lag[-half:])
    if abs(wrap(second - first)) > HALVES_DEG:
        raise MeasureError(f"the window ending at {t_end:.4g} s has not settled: its halves read "
                           f"{first:.3f} and {second:.3f} deg")
    return circular_mean(lag), amplitude(t, w["vx"], w["vi"], t0, t_end), t0


def windows(t, w):
    """The 16 windows: {(carrier, rot, sgi, sgq): (start, end)}, carrier 0 = I (IC), 1 = Q (IS).

    A window starts when the last line of a change has crossed its mid-level and ends when the first
    line of the next change does; the first starts at the divider's first rising crossing, the last
    ends at its last one."""
    level, edges = {}, []
    for name in ("seli", "selq", "rot", "sgi", "sgq"):
        e, level[name] = line_edges(t, w[name], name)
        edges.extend(e)
    rc = crossings(t, w["vi"])
    if len(rc) < READ_PERIODS + 2:
        raise MeasureError(f"the divider's I output has {len(rc)} rising crossings: it did not run")
    edges = np.sort(np.array(edges))
    groups = [[edges[0]]]
    for e in edges[1:]:
        if e - groups[-1][-1] < CLUSTER:
            groups[-1].append(e)
        else:
            groups.append([e])
    starts = [rc[0]] + [g[-1] for g in groups]
    ends = [g[0] for g in groups] + [rc[-1]]
    out = {}
    for s, e in zip(starts, ends):
        if e - s < MIN_SETTLE:
            raise MeasureError(f"a window from {s:.4g} to {e:.4g} s is shorter than {MIN_SETTLE * 1e9:.3g} ns")
        when = e - GUARD
        if level["seli"](when) == level["selq"](when):
            raise MeasureError(f"at {when:.4g} s the sink steers to both quad inputs or to neither")
        key = (level["selq"](when), level["rot"](when), level["sgi"](when), level["sgq"](when))
        if key in out:
            raise MeasureError(f"state {key} appears twice")
        out[key] = (s, e)
    if len(out) != 16:
        raise MeasureError(f"{len(out)} of the 16 select states were run")
    return out


def curve_ends(m, rot):
    """{k: (end of weight a, end of weight 1 - a)} of carrier quadrant k: the phasors of R^k(I), R^k(Q)."""
    ends = {}
    for (sgi, sgq), k in QUADRANT.items():
        i_alone, q_alone = m[(0, rot, sgi, sgq)], m[(1, rot, sgi, sgq)]
        # even quadrants: IC (the I carrier) takes a; odd ones: IS takes a (255 - CODE)
        ends[k] = (i_alone, q_alone) if k % 2 == 0 else (q_alone, i_alone)
    return ends


def weight_for(lag_deg, p_a, p_b):
    """The weight a in [0, 1] for which a p_a + (1 - a) p_b lags by lag_deg."""
    u = np.exp(1j * np.radians(lag_deg))
    ia, ib = (u * p_a).imag, (u * p_b).imag
    if ia == ib:
        raise MeasureError("the two curve ends are parallel: no weight reaches the junction")
    a = ib / (ib - ia)
    if not 0.0 <= a <= 1.0 or (u * (a * p_a + (1 - a) * p_b)).real <= 0:
        raise MeasureError(f"the junction at {lag_deg:.2f} deg lies off the curve (weight {a:.3f})")
    return float(a)


def junction_steps(m, lo_rot, lo_offset, hi_rot):
    """Added junction step in word quadrants 1, 2, 3 (list of three, degrees).

    Below the junction: carrier quadrant q + lo_offset with ROT = lo_rot; above: quadrant q with
    ROT = hi_rot. Calibrated in word quadrant 0 (module docstring)."""
    lo, hi = curve_ends(m, lo_rot), curve_ends(m, hi_rot)
    lo0, hi0 = lo[lo_offset % 4], hi[0]
    # the overlap runs from the upper curve's a = 1 end to the lower curve's a = 0 end
    start, stop = lag_of(hi0[0]), lag_of(lo0[1])
    overlap = wrap(stop - start)
    if overlap <= 0:
        raise MeasureError(f"the curves do not overlap at the junction ({overlap:.2f} deg)")
    junction = (start + overlap / 2) % 360.0
    a_lo = weight_for(junction, *lo0)
    a_hi = weight_for(junction, *hi0)

    def step(q):
        p_lo = a_lo * lo[(q + lo_offset) % 4][0] + (1 - a_lo) * lo[(q + lo_offset) % 4][1]
        p_hi = a_hi * hi[q][0] + (1 - a_hi) * hi[q][1]
        return wrap(lag_of(p_hi) - lag_of(p_lo))

    base = step(0)
    return [float(wrap(step(q) - base)) for q in (1, 2, 3)]


def worst(values):
    """The value of largest magnitude (its sign kept)."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no finite values to pick the worst of")
    return max(values, key=abs)


def figures(folder):
    """Every figure of one run folder, as an ordered dict name -> value."""
    folder = Path(folder)
    operating_point(folder)
    t, w = read_wrdata(folder / DATA, NAMES)
    wins = windows(t, w)
    m, lags, reads = {}, {}, {}
    for key, (s, e) in wins.items():
        lag, amp, reads[key] = read_window(t, w, s, e)
        lags[key] = lag
        m[key] = phasor(amp, lag)
    fig = {}
    state, amp_of, idle = {}, {}, []
    for c, cname in ((0, "i"), (1, "q")):
        for rot, mname in ((0, "dir"), (1, "rot")):
            for pol, pname in ((0, "p"), (1, "n")):
                # the active carrier's select is pol; the idle carrier's takes both values
                keys = [(c, rot, pol, x) if c == 0 else (c, rot, x, pol) for x in (0, 1)]
                z = (m[keys[0]] + m[keys[1]]) / 2
                state[(c, rot, pol)] = lag_of(z)
                amp_of[(c, rot, pol)] = abs(z)
                idle.append(wrap(lags[keys[1]] - lags[keys[0]]) / 2)
                fig[f"phase_{cname}{pname}_{mname}_deg"] = state[(c, rot, pol)]
    for c, cname in ((0, "i"), (1, "q")):
        for rot, mname in ((0, "dir"), (1, "rot")):
            for pol, pname in ((0, "p"), (1, "n")):
                fig[f"amp_{cname}{pname}_{mname}_mv"] = amp_of[(c, rot, pol)] * 1e3
    fig["idle_shift_max_deg"] = abs(worst(idle))
    rot_of = {}
    for c, cname in ((0, "i"), (1, "q")):
        for pol, pname in ((0, "p"), (1, "n")):
            rot_of[(c, pol)] = wrap(state[(c, 1, pol)] - state[(c, 0, pol)])
            fig[f"theta_rot_{cname}{pname}_deg"] = rot_of[(c, pol)]
    th_i = wrap(circular_mean([rot_of[(0, 0)], rot_of[(0, 1)]]))
    th_q = wrap(circular_mean([rot_of[(1, 0)], rot_of[(1, 1)]]))
    fig["theta_rot_i_deg"] = th_i
    fig["theta_rot_q_deg"] = th_q
    fig["theta_rot_deg"] = wrap(circular_mean([th_i, th_q]))

    def centre(c, rot):
        return circular_mean([state[(c, rot, 0)], state[(c, rot, 1)] - 180.0])

    quad = {}
    for rot, mname in ((0, "dir"), (1, "rot")):
        quad[rot] = wrap(centre(1, rot) - centre(0, rot) - 90.0)
        fig[f"quad_err_{mname}_deg"] = quad[rot]
    fig["iq_quad_err_deg"] = abs(worst(quad.values()))
    for c, cname in ((0, "i"), (1, "q")):
        for rot, mname in ((0, "dir"), (1, "rot")):
            fig[f"duty_{cname}_{mname}_deg"] = wrap(state[(c, rot, 1)] - state[(c, rot, 0)] - 180.0)
    fig["rot_skew_deg"] = wrap(th_q - th_i)
    fig["rot_pol_i_deg"] = wrap(rot_of[(0, 1)] - rot_of[(0, 0)])
    fig["rot_pol_q_deg"] = wrap(rot_of[(1, 1)] - rot_of[(1, 0)])
    # the divider's own quadrature, over every read
    qlags = []
    for key, (s, e) in wins.items():
        qlags.extend(lags_in(t, w["vq"], w["vi"], reads[key], e)[1])
    fig["div_quad_err_deg"] = wrap(circular_mean(qlags) - 90.0)
    for name, args in (("rot", (0, 0, 1)), ("rotpol", (1, -1, 0))):
        steps = junction_steps(m, *args)
        for q, s in zip((1, 2, 3), steps):
            fig[f"jstep_{name}_q{q}_deg"] = s
        fig[f"jstep_{name}_deg"] = abs(worst(steps))
    fig["settle_min_ns"] = min(reads[k] - wins[k][0] for k in wins) * 1e9
    return fig


def bench(folder):
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4f}")


def summary(folders):
    """Mean and sigma (n - 1) of every figure over the run folders; junction steps first."""
    runs = [figures(f) for f in folders]
    if len(runs) < 2:
        raise MeasureError(f"{len(runs)} runs: a sigma needs two")
    names = list(runs[0])
    print(f"runs = {len(runs)}")
    for name in names:
        v = np.array([r[name] for r in runs])
        print(f"{name}: mean = {np.mean(v):.4f}  sigma = {np.std(v, ddof=1):.4f}  "
              f"min = {np.min(v):.4f}  max = {np.max(v):.4f}")


def only_run(folder):
    """The single run folder (holding carrier.dat) at or under folder."""
    found = sorted(p.parent for p in Path(folder).rglob(DATA))
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} runs of the carrier bench, expected one")
    return found[0]


# Sensitivities (make carrier-sens; design review T7, T8): each swept quantity about its corner value,
# the figures read, and the change reported per `per` of it.
SWEEPS = {  # name: (quantity, offset below and above the corner value, per, unit, figures)
    "vdd": ("vdd", 0.010, 0.010, "10mV", ["theta_rot_deg", "theta_rot_i_deg", "theta_rot_q_deg"]),
    "temp": ("temp", 10.0, 10.0, "10K", ["theta_rot_deg", "theta_rot_i_deg", "theta_rot_q_deg"]),
    "duty": ("ck_duty", 0.01, 0.01, "1pct", ["quad_err_dir_deg", "quad_err_rot_deg", "div_quad_err_deg"]),
}


def at_points(corner):
    """The --at arguments of the sensitivity runs about a corner: (folder name, NAME=VALUE)."""
    from phasor.kit import corners
    c = corners()[corner]
    centre = {"vdd": c["vdd"], "temp": c["temp"], "ck_duty": 0.5}
    points = []
    for name, (quantity, offset, _, _, _) in SWEEPS.items():
        for side, sign in (("lo", -1), ("hi", 1)):
            points.append((f"{name}_{side}", f"{quantity}={centre[quantity] + sign * offset:.4g}"))
    return points


def sens(folder):
    """Change of each swept figure per its unit, from the runs in folder/<name>_lo and folder/<name>_hi."""
    folder = Path(folder)
    for name, (_, offset, per, unit, names) in SWEEPS.items():
        lo, hi = figures(only_run(folder / f"{name}_lo")), figures(only_run(folder / f"{name}_hi"))
        for figure in names:
            change = wrap(hi[figure] - lo[figure]) * per / (2 * offset)
            print(f"{folder.name}: d_{figure}_per_{unit} = {change:.4f}  ({lo[figure]:.4f} -> {hi[figure]:.4f})")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("bench")
    b.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    s = sub.add_parser("summary")
    s.add_argument("folders", nargs="+")
    a = sub.add_parser("at")
    a.add_argument("corner")
    a.add_argument("point", nargs="?", help="one point (e.g. vdd_lo): print its NAME=VALUE alone")
    d = sub.add_parser("sens")
    d.add_argument("folder", help="holds one run folder per point, named as `at` names them")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "bench":
            bench(Path(args.dir))
        elif args.cmd == "summary":
            summary(args.folders)
        elif args.cmd == "at":
            points = dict(at_points(args.corner))
            if args.point:
                if args.point not in points:
                    raise MeasureError(f"no sensitivity point {args.point}: {', '.join(points)}")
                print(points[args.point])
            else:
                for name, at in points.items():
                    print(name, at)
        else:
            sens(args.folder)
    except MeasureError as error:
        print(f"carrier: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
