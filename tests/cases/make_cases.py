"""Writes the cases of tests/test_measure.py (generated files; run from the project root:
python3 tests/cases/make_cases.py).

Waveforms, ngspice wrdata files of two vectors, sig and ref, a 2.5 GHz carrier sampled every 5 ps
for 4 ns, sig lagging ref by 100 degrees:
- wave_good.dat: the whole record.
- wave_truncated.dat: the same record cut after 0.6 ns (less than two carrier periods) and mid-row.
- wave_garbled.dat: the whole record with one row's value replaced by text.
- wave_moving.dat: sig's lag moves from 100 to 100.5 degrees at 1.85 ns (a window still moving).
Bit currents of the mismatch bench (tb/mismatch.sp's mismatch.dat), full scale 2.04 mA (8 uA a
mean unit), bit k at 2^k units except bit 0 at 1.01 units and bit 7 at 127.49:
- mismatch_good.dat, mismatch_truncated.dat (bit 7's line missing), mismatch_garbled.dat (one
  current replaced by text), mismatch_swapped.dat (bits 1 and 2 in each other's lines).
raw_bytes() makes a binary raw file as ngspice writes it (`set filetype=binary`, `write`): time,
v(a) = a 0.15 V carrier at 2.5 GHz, v(b) = 0.6 V, i(v1), sampled every 5 ps for 4 ns; the tests
write it, and a copy with the last point cut in half, to a temporary folder (raw files are not
committed).
Records of the whole-circuit posts (phasor/post.py, tests/test_post.py), sampled every 50 ps. Every
carrier is a trapezoid whose edges are straight for 75 ps either side of each zero crossing, so that
post's linear interpolation reads each crossing exactly and the known answers hold to rounding:
- function_good.dat: the function bench's eight vectors (vout vi vck rstb sclk idd ic is). RSTB rises
  at 0.7 ns, the divider's I output first on the 4th CKP edge after it; SCLK falls at 0.8, 3.6 ns and
  every 2.4 ns on; word k lags 10 + 45 k + FUNCTION_ERR[k] degrees from 0.3 ns after its edge, so
  the quarter errors are FUNCTION_ERR[k + 2] - FUNCTION_ERR[k] (largest 0.6 deg) and the rotations
  44.8, 44.5, 45.3 and 45.4 deg; IDD is 16 mA over the reads (50 mA before, 0 after: 19.2 mW at
  1.2 V); IC is 0.62 V over the reads, 0.50 V once between two of them and 0.30 V before the first;
  IS 0.63 V, 0.55 V once between reads.
- function_garbled.dat: the same with one value replaced by text.
- settle_good.dat: the settle bench's six vectors (vout vi sclk ds7 sgil vsw), SCLK falling at 0.8 ns
  and every 3 ns on, words lagging 100, 280, 280, 100, 100 degrees; after each step's edge the
  output holds its old phase for 0.2 ns, lies 20 degrees past its new one until 1.0 ns, and is
  settled from the first crossing after that (SETTLE_NS); DS7 crosses VSW/2 150 ps and SGIL VDD/2
  120 ps after the first step's edge; VSW is 0.7 V.
- settle_garbled.dat: the same with one value replaced by text.
These four are generated files, and tests/cases/README.md lists them; they are not edited by hand.
"""
import math
import struct
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
F, DT, N, LAG = 2.5e9, 5e-12, 801, 100.0


def rows(step_at=None, step=0.0):
    for k in range(N):
        t = k * DT
        ref = math.sin(2 * math.pi * F * t)
        lag = LAG + (step if step_at is not None and t >= step_at else 0.0)
        sig = 0.3 * math.sin(2 * math.pi * F * t - math.radians(lag))
        yield f"{t:.6e} {sig:.6e} {t:.6e} {ref:.6e}"


def mismatch_lines():
    unit, iall = 8e-6, 2.04e-3
    weights = [1.01, 2, 4, 8, 16, 32, 64, 127.49]
    lines = [f"# VSW 0.711022 V; I(all) at code 0 {iall:g} A; then per k: k, I(bit k) and I(all) at code 2^k (A)"]
    lines += [f"{k} {w * unit:.6g} {iall:g}" for k, w in enumerate(weights)]
    return lines


def raw_bytes():
    names = [("time", "time"), ("v(a)", "voltage"), ("v(b)", "voltage"), ("i(v1)", "current")]
    head = ["Title: a case for read_raw", "Date: Mon Dec 21 00:00:00  2026", "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {N}", "Variables:"]
    head += [f"\t{k}\t{n}\t{kind}" for k, (n, kind) in enumerate(names)]
    body = b"".join(struct.pack("<4d", k * DT, 0.15 * math.sin(2 * math.pi * F * k * DT), 0.6, -1e-3)
                    for k in range(N))
    return ("\n".join(head) + "\nBinary:\n").encode("ascii") + body


# ---- whole-circuit post records (trapezoid carriers, 50 ps samples) ----
DT_POST, T_CAR, EDGE = 50e-12, 400e-12, 75e-12
FUNCTION_ERR = [0.0, 0.3, -0.2, 0.1, 0.4, -0.35, 0.05, 0.2]
FUNCTION_FALLS = [0.8e-9] + [3.6e-9 + 2.4e-9 * k for k in range(7)]
SETTLE_FALLS = [0.8e-9 + 3.0e-9 * k for k in range(5)]
SETTLE_LAGS = [100.0, 280.0, 280.0, 100.0, 100.0]


def trapezoid(t, rising, amp=0.3, edge=EDGE):
    """A carrier through given rising crossings (s), falling midway between them: straight for
    `edge` either side of each crossing, flat at +-amp between; -amp before the first crossing."""
    rising = np.asarray(rising, float)
    falling = 0.5 * (rising[:-1] + rising[1:])
    cross = np.sort(np.concatenate([rising, falling]))
    up = np.isin(cross, rising)
    v = np.full_like(t, -amp)
    k = np.searchsorted(cross, t)  # the next crossing after t is cross[k]
    for side in (k - 1, k):
        ok = (side >= 0) & (side < len(cross))
        s = np.clip(side, 0, len(cross) - 1)
        d = t - cross[s]
        near = ok & (np.abs(d) <= edge)
        sign = np.where(up[s], 1.0, -1.0)
        v = np.where(near, sign * amp * d / edge, v)
    # plateaus: after a rising crossing (beyond its edge) high, after a falling one low
    last = np.clip(k - 1, 0, len(cross) - 1)
    flat = (k >= 1) & (np.abs(t - cross[last]) > edge) & ((k >= len(cross)) | (np.abs(cross[np.clip(k, 0, len(cross) - 1)] - t) > edge))
    return np.where(flat, np.where(up[last], amp, -amp), v)


def lagged(base, lag_of):
    """Rising crossings at base times, each lagging lag_of(base time) degrees of the carrier."""
    return np.array([b + T_CAR * lag_of(b) / 360.0 for b in base])


def ramp(t, t_mid, low, high, width=100e-12):
    """A bench line stepping from low to high, straight over `width` about t_mid."""
    return low + (high - low) * np.clip((t - t_mid) / width + 0.5, 0.0, 1.0)


def sclk_wave(t, falls, vdd=1.2):
    """SCLK high for 0.7 ns before each falling edge (edges straight over 100 ps), low else."""
    v = np.zeros_like(t)
    for f in falls:
        v = np.maximum(v, np.minimum(ramp(t, f - 0.7e-9, 0, vdd), ramp(t, f, vdd, 0)))
    return v


def write_record(path, t, columns, garble=None):
    lines = []
    for k in range(len(t)):
        words = []
        for c in columns:
            words += [f"{t[k]:.4e}", f"{c[k]:.6f}"]
        lines.append(" ".join(words))
    if garble is not None:
        row = lines[garble].split()
        row[3] = "0.3x1"
        lines[garble] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")


def function_record():
    t = np.arange(0, FUNCTION_FALLS[-1] + 5.2e-9, DT_POST)
    # 5 GHz clock from 0.11 ns; RSTB rises through VDD/2 at 0.725 ns; the divider's first I rise at
    # 1.6 ns, between CKP's 4th (1.51 ns) and 5th edges after RSTB
    vck = np.where(t >= 0.11e-9, np.sin(2 * np.pi * 5e9 * (t - 0.11e-9)), -0.3)
    rstb = ramp(t, 0.725e-9, 0.0, 1.2, 50e-12)
    base = np.arange(1.6e-9, t[-1] + T_CAR, T_CAR)
    vi = trapezoid(t, base)

    def lag(b):
        k = max([j for j, f in enumerate(FUNCTION_FALLS) if b >= f + 0.3e-9] or [0])
        return 10.0 + 45.0 * k + FUNCTION_ERR[k]

    vout = trapezoid(t, lagged(base, lag))
    start, stop = FUNCTION_FALLS[1] - 1.8e-9, FUNCTION_FALLS[7] + 3.2e-9
    idd = np.where(t < start - 0.1e-9, 50e-3, np.where(t <= stop + 0.1e-9, 16e-3, 0.0))
    ic = np.full_like(t, 0.62)
    ic[np.argmin(abs(t - 1.0e-9))] = 0.30
    ic[np.argmin(abs(t - 3.9e-9))] = 0.50
    is_ = np.full_like(t, 0.63)
    is_[np.argmin(abs(t - 6.3e-9))] = 0.55
    return t, [vout, vi, vck, rstb, sclk_wave(t, FUNCTION_FALLS), idd, ic, is_]


def settle_times():
    """Each step's edge and the time from it to the first crossing at the new phase (s)."""
    base = np.arange(0.05e-9, SETTLE_FALLS[-1] + 5.4e-9, T_CAR)
    out = []
    for e in (1, 3):
        edge = SETTLE_FALLS[e]
        b = base[base >= edge + 1.0e-9][0]
        out.append(b + T_CAR * SETTLE_LAGS[e] / 360.0 - edge)
    return out


def settle_record():
    t = np.arange(0, SETTLE_FALLS[-1] + 5.2e-9, DT_POST)
    base = np.arange(0.05e-9, t[-1] + T_CAR, T_CAR)

    def lag(b):
        k = max([j for j, f in enumerate(SETTLE_FALLS) if b >= f] or [0])
        since = b - SETTLE_FALLS[k]
        if k in (1, 3) and since < 0.2e-9:
            return SETTLE_LAGS[k - 1]
        if k in (1, 3) and since < 1.0e-9:
            return SETTLE_LAGS[k] + 20.0
        return SETTLE_LAGS[k]

    vout = trapezoid(t, lagged(base, lag))
    vi = trapezoid(t, base)
    ds7 = ramp(t, SETTLE_FALLS[1] + 150e-12, 0.0, 0.7)
    sgil = ramp(t, SETTLE_FALLS[1] + 120e-12, 0.0, 1.2)
    return t, [vout, vi, sclk_wave(t, SETTLE_FALLS), ds7, sgil, np.full_like(t, 0.7)]


def main():
    t, cols = function_record()
    write_record(HERE / "function_good.dat", t, cols)
    write_record(HERE / "function_garbled.dat", t, cols, garble=200)
    t, cols = settle_record()
    write_record(HERE / "settle_good.dat", t, cols)
    write_record(HERE / "settle_garbled.dat", t, cols, garble=150)
    good = list(rows())
    (HERE / "wave_good.dat").write_text("\n".join(good) + "\n")
    cut = good[:121]
    cut[-1] = cut[-1][: len(cut[-1]) // 2]
    (HERE / "wave_truncated.dat").write_text("\n".join(cut) + "\n")
    bad = list(good)
    bad[400] = bad[400].replace(bad[400].split()[1], "nan-garbage", 1)
    (HERE / "wave_garbled.dat").write_text("\n".join(bad) + "\n")
    (HERE / "wave_moving.dat").write_text("\n".join(rows(step_at=1.85e-9, step=0.5)) + "\n")
    good = mismatch_lines()
    (HERE / "mismatch_good.dat").write_text("\n".join(good) + "\n")
    (HERE / "mismatch_truncated.dat").write_text("\n".join(good[:-1]) + "\n")
    bad = list(good)
    bad[4] = bad[4].replace(bad[4].split()[1], "7.9e-0x6", 1)
    (HERE / "mismatch_garbled.dat").write_text("\n".join(bad) + "\n")
    swapped = list(good)
    swapped[2] = "1 " + " ".join(good[3].split()[1:])
    swapped[3] = "2 " + " ".join(good[2].split()[1:])
    (HERE / "mismatch_swapped.dat").write_text("\n".join(swapped) + "\n")


if __name__ == "__main__":
    main()
