"""Phase, largest step, settling and excursion of dill-phasor's output, from waveforms.

The phase of a signal is its lag against a reference in degrees of the reference's period, read at
rising crossings of the differential signal through zero (linear interpolation between samples).
Each signal crossing is paired with the latest reference crossing at or before it; lags are averaged
on the circle. A settling time is read from the settled edge: the time, after a trigger, of the
first crossing from which every later crossing lies within a tolerance of the final phase.

Every function raises MeasureError rather than return a figure it cannot stand behind: a missing,
truncated or garbled waveform, too few crossings, or an undecided result gives no number.
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or a measurement that gives no figure."""


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file of len(names) vectors: columns (time, value) per vector.

    Returns (t, {name: values}). Fails on a missing or empty file, a row of another width, a
    non-numeric or non-finite value, time that does not rise, or columns whose times disagree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number: {line[:80]!r}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.abs(data[:, 0::2] - t[:, None]) > 1e-15 + 1e-9 * np.abs(t[:, None])):
        raise MeasureError(f"{path}: the vectors' time columns disagree")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def read_raw(path):
    """Read an ngspice binary raw file of one real-valued plot (`set filetype=binary`, `write`).

    Returns (names, kinds, data): the variables' names and kinds (time, voltage, current) as the
    header lists them, and data[point, variable]. Fails on a missing file, a header without its
    counts or variables, complex data, a body whose length is not points x variables x 8 bytes
    (a truncated or padded file), or a value that is not finite.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: no Binary section (not a binary raw file)")
    head = blob[:mark].decode("ascii", errors="replace").splitlines()
    fields, names, kinds, listing = {}, [], [], False
    for line in head:
        if listing:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1])
                kinds.append(words[2])
                continue
            listing = False
        key, sep, value = line.partition(":")
        if key == "Variables":
            listing = True
        elif sep:
            fields[key.strip()] = value.strip()
    try:
        n_vars, n_points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}: only real data is read")
    if len(names) != n_vars or n_vars < 2 or n_points < 1:
        raise MeasureError(f"{path}: {len(names)} variables listed, {n_vars} counted, {n_points} points")
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) != 8 * n_vars * n_points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {n_points} points of {n_vars} need {8 * n_vars * n_points}")
    data = np.frombuffer(body, dtype="<f8").reshape(n_points, n_vars)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, kinds, data


def crossings(t, v, rising=True):
    """Times at which v crosses zero upwards (or downwards), by linear interpolation."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) * (1 if rising else -1)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and values differ in shape")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasureError("a value is not finite")
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def period(ref_crossings):
    """Mean period of a reference from its crossings; fails on fewer than two or on a spread > 5 %."""
    ref = np.asarray(ref_crossings, float)
    if len(ref) < 2:
        raise MeasureError(f"{len(ref)} reference crossings: a period needs two")
    d = np.diff(ref)
    p = float(np.mean(d))
    if p <= 0 or np.max(np.abs(d - p)) > 0.05 * p:
        raise MeasureError(f"reference period spreads from {d.min():.4g} to {d.max():.4g} s")
    return p


def lags(sig_crossings, ref_crossings):
    """Lag in degrees (0 to 360) of each signal crossing after the latest reference crossing before it.

    Returns (times, lags) for the signal crossings that have a reference crossing before and after.
    """
    ref = np.asarray(ref_crossings, float)
    p = period(ref)
    times, out = [], []
    for ts in np.asarray(sig_crossings, float):
        k = np.searchsorted(ref, ts, side="right") - 1
        if k < 0 or k + 1 >= len(ref):
            continue
        local = ref[k + 1] - ref[k]
        if abs(local - p) > 0.05 * p:
            raise MeasureError(f"reference period {local:.4g} s at {ref[k]:.4g} s is off the mean {p:.4g} s")
        times.append(ts)
        out.append(360.0 * (ts - ref[k]) / local)
    return np.array(times), np.array(out)


def circular_mean(deg):
    """Mean of angles in degrees, on the circle, in [0, 360); fails on none or a spread over 20 degrees."""
    deg = np.asarray(deg, float)
    if len(deg) == 0:
        raise MeasureError("no angles to average")
    z = np.mean(np.exp(1j * np.radians(deg)))
    if abs(z) < math.cos(math.radians(20)):
        raise MeasureError(f"angles spread too far to average: {np.round(deg, 2).tolist()}")
    return float(np.degrees(np.angle(z)) % 360.0)


def wrap(deg):
    """An angle difference folded into (-180, 180]."""
    d = (np.asarray(deg, float) + 180.0) % 360.0 - 180.0
    return np.where(d == -180.0, 180.0, d) if np.ndim(d) else (180.0 if d == -180.0 else float(d))


def lags_in(t, sig, ref, t0, t1):
    """Lags of sig's rising crossings in [t0, t1) against ref, judged with the reference's crossings
    about the window only (one before it and one after), so that the period is checked where the
    phase is read, not where the reference had not yet started."""
    t = np.asarray(t, float)
    if t1 <= t0:
        raise MeasureError("empty window")
    if t[0] > t0 or t[-1] < t1:
        raise MeasureError(f"the waveform ({t[0]:.4g} to {t[-1]:.4g} s) does not span the window {t0:.4g} to {t1:.4g} s")
    rc = crossings(t, ref)
    lo = max(int(np.searchsorted(rc, t0)) - 1, 0)
    hi = int(np.searchsorted(rc, t1)) + 1
    sc = crossings(t, sig)
    return lags(sc[(sc >= t0) & (sc < t1)], rc[lo:hi])


# A window whose two halves read phases further apart than this is still moving (degrees).
STILL_DEG = 0.1


def phase(t, sig, ref, t0, t1, min_crossings=4, still_deg=STILL_DEG):
    """Phase (lag, degrees) of sig against ref, from rising zero crossings of sig in [t0, t1).

    sig and ref are differential waveforms sampled at t. At least min_crossings signal crossings
    must fall in the window, else MeasureError (a truncated or stuck waveform). The window must
    have stopped moving: the mean lag of its first half of crossings and that of its second half
    (the later one when the count is odd) may differ by at most still_deg, else MeasureError.
    """
    times, lag = lags_in(t, sig, ref, t0, t1)
    need = max(min_crossings, 4 if still_deg is not None else 1)
    if len(lag) < need:
        raise MeasureError(f"{len(lag)} signal crossings in {t0:.4g} to {t1:.4g} s, need {need}")
    if still_deg is not None:
        half = len(lag) // 2
        first, second = circular_mean(lag[:half]), circular_mean(lag[half:])
        if abs(wrap(second - first)) > still_deg:
            raise MeasureError(f"the window {t0:.4g} to {t1:.4g} s is still moving: its halves read "
                               f"{first:.3f} and {second:.3f} deg (at most {still_deg} deg apart)")
    return circular_mean(lag)


def largest_step(phases):
    """The largest step between consecutive phases (degrees, folded into +-180), and its index.

    Returns (abs step, i) where the step is phases[i+1] - phases[i]. Fails on fewer than two values.
    """
    p = np.asarray(phases, float)
    if len(p) < 2 or not np.all(np.isfinite(p)):
        raise MeasureError("a largest step needs two or more finite phases")
    steps = np.abs(wrap(np.diff(p)))
    i = int(np.argmax(steps))
    return float(steps[i]), i


def settling(times, lag, t_edge, final, before=None, tol=1.0):
    """Settling time after t_edge of a phase given at crossing times, to within tol of final.

    The settled edge is the first crossing after t_edge from which every later crossing is within
    tol of final; the result is its time minus t_edge. With `before` (the old phase), every
    crossing before t_edge must lie within tol of it (the output must not move before its edge).
    Fails if no crossing follows t_edge, if the last crossing is not settled, or if the output
    moved early.
    """
    times = np.asarray(times, float)
    lag = np.asarray(lag, float)
    if len(times) != len(lag) or len(times) == 0:
        raise MeasureError("no crossings to judge settling")
    err = np.abs(wrap(lag - final))
    if before is not None:
        early = times < t_edge
        if not np.any(early):
            raise MeasureError("no crossing before the edge: the old phase is not seen")
        moved = np.abs(wrap(lag[early] - before))
        if np.max(moved) > tol:
            k = int(np.argmax(moved))
            raise MeasureError(f"the output moved {moved[k]:.3g} deg at {times[early][k]:.4g} s, before its edge at {t_edge:.4g} s")
    after = times >= t_edge
    if not np.any(after):
        raise MeasureError("no crossing after the edge")
    ta, ea = times[after], err[after]
    if ea[-1] > tol:
        raise MeasureError(f"not settled: the last crossing is {ea[-1]:.3g} deg from the final phase")
    outside = np.nonzero(ea > tol)[0]
    first_settled = 0 if len(outside) == 0 else outside[-1] + 1
    if len(ta) - first_settled < 2:
        raise MeasureError("fewer than two settled crossings after the edge: the window is too short to decide")
    return float(ta[first_settled] - t_edge)


def excursion(times, lag, t_edge, t_end, ref, min_crossings=4):
    """The largest phase excursion (degrees, magnitude) of the crossings in [t_edge, t_end) from
    ref, the phase held before t_edge: how far an edge that should change nothing moves the output.

    Returns (excursion, time of the crossing that sets it). Fails on lags that are not finite, on
    fewer than min_crossings crossings in the span (a truncated record would hide a late kick), or
    on a span whose last crossing lies more than two carrier periods of crossings short of t_end.
    """
    times = np.asarray(times, float)
    lag = np.asarray(lag, float)
    if len(times) != len(lag) or not np.all(np.isfinite(times)) or not np.all(np.isfinite(lag)):
        raise MeasureError("crossing times and lags differ in length or are not finite")
    if not np.isfinite(ref) or not t_end > t_edge:
        raise MeasureError("no reference phase or an empty span")
    span = (times >= t_edge) & (times < t_end)
    if np.count_nonzero(span) < min_crossings:
        raise MeasureError(f"{np.count_nonzero(span)} crossings from {t_edge:.4g} to {t_end:.4g} s, need {min_crossings}")
    ts = times[span]
    gaps = np.diff(ts)
    if len(gaps) and (t_end - ts[-1]) > 2.5 * np.median(gaps):
        raise MeasureError(f"the crossings stop at {ts[-1]:.4g} s, before the span's end at {t_end:.4g} s")
    dev = np.abs(wrap(lag[span] - ref))
    k = int(np.argmax(dev))
    return float(dev[k]), float(ts[k])
