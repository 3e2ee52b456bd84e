"""What the model bench (tb/model.py) reads from its block simulations for dill-phasor's real-number
model (model/phasor_model.sv), and the figures it reads from the model and the whole circuit.

Conventions (architecture, "Conventions"; phasor/measure.py): angles in degrees of the carrier, a
phase is a lag against a reference's rising differential crossings. A "phasor" is the sine-basis
fundamental: a waveform A sin(w t - lag) (t from a reference rising crossing) has the phasor
A exp(-j lag), so that a lag is -arg(phasor), as in phasor/carrier.py.

Every function raises MeasureError rather than return a figure it cannot stand behind.
"""
import math

import numpy as np

from phasor.measure import MeasureError, crossings, lags_in, phase, wrap, circular_mean


def window_phasor(t, v, ref, t0, t1):
    """Sine-basis fundamental phasor of v over the whole reference periods inside [t0, t1], its time
    origin at the first of the reference's rising crossings there. Fails on fewer than two whole
    periods or on a waveform that is not finite."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("a waveform to take the fundamental of is not finite or not as long as its time")
    rc = crossings(t, ref)
    rc = rc[(rc >= t0) & (rc <= t1)]
    if len(rc) < 3:
        raise MeasureError(f"{len(rc)} reference crossings in {t0:.4g} to {t1:.4g} s: a fundamental needs two periods")
    n = len(rc) - 1
    grid = np.linspace(rc[0], rc[-1], 64 * n, endpoint=False)
    x = np.interp(grid, t, v)
    c1 = np.mean(x * np.exp(-2j * np.pi * n * np.arange(len(grid)) / len(grid)))
    return complex(2j * c1)


def lag_of(p):
    """The lag (degrees, [0, 360)) of a sine-basis phasor."""
    return float(np.degrees(-np.angle(p)) % 360.0)


def edge_time(t, v, t0, t1):
    """Mean 10-90 % rise time (s) of a differential square-ish wave over [t0, t1): its levels are the
    window's extremes; each 90 % crossing is paired with the last 10 % crossing before it. Fails on a
    swing under 50 mV or fewer than three rising edges."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    keep = (t >= t0) & (t < t1)
    if np.count_nonzero(keep) < 8:
        raise MeasureError(f"too few samples in {t0:.4g} to {t1:.4g} s for an edge time")
    lo, hi = float(np.min(v[keep])), float(np.max(v[keep]))
    if hi - lo < 0.05:
        raise MeasureError(f"the LO swings {hi - lo:.3g} V in {t0:.4g} to {t1:.4g} s: no edges")
    tk, vk = t[keep], v[keep]
    c10 = crossings(tk, vk - (lo + 0.1 * (hi - lo)))
    c90 = crossings(tk, vk - (lo + 0.9 * (hi - lo)))
    pairs = []
    for c in c90:
        before = c10[c10 < c]
        if len(before):
            pairs.append(c - before[-1])
    if len(pairs) < 3:
        raise MeasureError(f"{len(pairs)} rising edges in {t0:.4g} to {t1:.4g} s, need 3")
    return float(np.mean(pairs))


def lo_state(t, v, ref, t0, t1):
    """One LO pair's state over a window: (rise, fall, edge): the lags (degrees) of its rising and of
    its falling differential crossings against the reference, and its 10-90 % rise time (s). Each
    crossing set must have stopped moving (phasor/measure.py phase: halves within 0.1 degree)."""
    v = np.asarray(v, float)
    rise = phase(t, v, ref, t0, t1)
    fall = phase(t, -v, ref, t0, t1)
    return rise, fall, edge_time(t, v, t0, t1)


def separate(p_direct, p_flipped):
    """Two windows that differ only in the I carrier's polarity (its LO shifted by half a period):
    the I carrier's share of the fundamental (its own feedthrough in it) and the Q carrier's,
    (p_direct - p_flipped) / 2 and (p_direct + p_flipped) / 2."""
    if not (np.isfinite(p_direct) and np.isfinite(p_flipped)):
        raise MeasureError("a phasor to separate is not finite")
    return (p_direct - p_flipped) / 2, (p_direct + p_flipped) / 2


def harmonics(t, v, ref, t0, t1, count=7):
    """Complex Fourier coefficients X_1 .. X_count of v (v = sum_h 2 Re{X_h exp(j h theta)} + X_0,
    theta = 0 at a reference rising crossing) over the whole reference periods inside [t0, t1].
    Returns an array of count + 1 (X_0 first). Fails as window_phasor does."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("a waveform to take harmonics of is not finite or not as long as its time")
    rc = crossings(t, ref)
    rc = rc[(rc >= t0) & (rc <= t1)]
    if len(rc) < 3:
        raise MeasureError(f"{len(rc)} reference crossings in {t0:.4g} to {t1:.4g} s: harmonics need two periods")
    n = len(rc) - 1
    grid = np.linspace(rc[0], rc[-1], 256 * n, endpoint=False)
    x = np.interp(grid, t, v)
    k = np.arange(len(grid))
    return np.array([np.mean(x * np.exp(-2j * np.pi * h * n * k / len(grid))) for h in range(count + 1)])


def rising_lag(x, tau=0.0, f0=2.5e9, points=3600):
    """The lag (degrees, [0, 360)) of the one rising zero crossing of sum_h 2 Re{x_h L_h exp(j h
    theta)} (x as harmonics() gives it, X_0 left out), L_h = 1 / (1 + j h 2 pi f0 tau): the sum
    through a pole of tau seconds. Fails unless there is exactly one rising crossing in a period."""
    x = np.asarray(x, complex)
    th = np.linspace(0.0, 2.0 * np.pi, points, endpoint=False)
    y = np.zeros_like(th)
    for h in range(1, len(x)):
        y += 2.0 * np.real(x[h] / (1.0 + 1j * h * 2.0 * np.pi * f0 * tau) * np.exp(1j * h * th))
    nxt = np.roll(y, -1)
    up = np.nonzero((y < 0) & (nxt >= 0))[0]
    if len(up) != 1:
        raise MeasureError(f"{len(up)} rising zero crossings in a period, expected one")
    i = int(up[0])
    step = 2.0 * np.pi / points
    return float(np.degrees(th[i] - y[i] * step / (nxt[i] - y[i])) % 360.0)


def limiter_fit(xs, out_lags, taus=np.arange(0.0, 120.5e-12, 1e-12)):
    """The limiter as a pole and a delay that depends on its input's amplitude: for windows whose
    input harmonics are xs (harmonics() of XP - XN) and whose output lags are out_lags, the pole
    tau (one of taus) and the least-squares d0 + d1 (|P| - pref) (|P| = 2 |X_1|, pref their mean) for
    which rising_lag(x, tau) + d0 + d1 (|P| - pref) fits the output best (least rms residual).
    Returns (tau, d0, d1, pref, rms). Fails on fewer than four windows, values that are not finite,
    or a best pole at either end of taus (the fit did not find a minimum)."""
    if len(xs) != len(out_lags) or len(xs) < 4:
        raise MeasureError(f"{len(xs)} windows and {len(out_lags)} output lags: a limiter fit needs four of each")
    out = np.asarray(out_lags, float)
    if not np.all(np.isfinite(out)) or not all(np.all(np.isfinite(x)) for x in xs):
        raise MeasureError("a limiter fit's input is not finite")
    amps = np.array([2.0 * abs(x[1]) for x in xs])
    pref = float(np.mean(amps))
    best = None
    for tau in taus:
        r = np.array([wrap(o - rising_lag(x, tau)) for x, o in zip(xs, out)])
        r = r[0] + wrap(r - r[0])
        d1, d0 = np.polyfit(amps - pref, r, 1)
        rms = float(np.sqrt(np.mean((r - d0 - d1 * (amps - pref)) ** 2)))
        if best is None or rms < best[4]:
            best = (float(tau), float(d0), float(d1), pref, rms)
    if best[0] in (float(taus[0]), float(taus[-1])):
        raise MeasureError(f"the limiter's pole fits best at the end of its range ({best[0] * 1e12:.0f} ps)")
    return best


def agreement(model_deg, whole_deg):
    """Model against the whole circuit after one common offset: (worst, offset, residuals), the
    offset the circular mean of whole - model, each residual wrap(whole - model - offset), worst
    the largest magnitude. Fails on unequal lengths, fewer than two points or values not finite."""
    m = np.asarray(model_deg, float)
    w = np.asarray(whole_deg, float)
    if m.shape != w.shape or m.ndim != 1 or len(m) < 2:
        raise MeasureError("the model's and the whole circuit's phases differ in count or are too few")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(w))):
        raise MeasureError("a phase to compare is not finite")
    d = wrap(w - m)
    offset = wrap(circular_mean(d))
    res = np.array(wrap(d - offset), float)
    return float(np.max(np.abs(res))), float(offset), res


def steps_about(word_phase, centre, span=8):
    """The largest step between consecutive words from centre - span to centre + span (words taken
    modulo the table's length; each step folded into +-180): (abs step, the word it ends on)."""
    p = np.asarray(word_phase, float)
    n = len(p)
    if n < 2 * span + 1 or not np.all(np.isfinite(p)):
        raise MeasureError(f"{n} word phases: the steps about a word need {2 * span + 1} finite ones")
    words = [(centre + k) % n for k in range(-span, span + 1)]
    steps = np.abs(wrap(np.diff(p[words])))
    i = int(np.argmax(steps))
    return float(steps[i]), words[i + 1]


def worst_step(word_phase, centres, span=8):
    """The largest step about any of the centres: (abs step, centre, word it ends on)."""
    centres = list(centres)
    if not centres:
        raise MeasureError("no edges or junctions to take steps about")
    best = None
    for c in centres:
        s, w = steps_about(word_phase, c, span)
        if best is None or s > best[0]:
            best = (s, c, w)
    return best


def junctions(table):
    """The words of a table (rows INDEX ROT QOFF CODE, 256 of them, in order) at which the carrier
    select changes: the first index of each new segment. Fails unless the table has 256 rows in
    order and exactly two junctions (the lower one from rotated QOFF 1 to direct, the upper one
    from direct to rotated QOFF 0)."""
    rows = list(table)
    if len(rows) != 256 or [r[0] for r in rows] != list(range(256)):
        raise MeasureError(f"a table of {len(rows)} rows, not the 256 indices in order")
    seg = [(r[1], r[2]) for r in rows]
    found = [i for i in range(1, 256) if seg[i] != seg[i - 1]]
    if len(found) != 2 or seg[0] != (1, 1) or seg[found[0]] != (0, 0) or seg[found[1]] != (1, 0):
        raise MeasureError(f"the table's segments change at {found}: not rotated (QOFF 1), direct, rotated")
    return found


def settle_tau(settle_s, step_deg, tol_deg=1.0):
    """The time constant (s) of an exponential approach that comes within tol_deg of its final phase
    settle_s after a step of step_deg: settle_s / ln(|step| / tol). Fails on a step within tol or a
    settling time that is not positive."""
    if not (math.isfinite(settle_s) and settle_s > 0):
        raise MeasureError(f"settling time {settle_s!r} is not positive")
    if not abs(step_deg) > tol_deg:
        raise MeasureError(f"a step of {step_deg:.3g} degrees is within the tolerance: no time constant")
    return settle_s / math.log(abs(step_deg) / tol_deg)
