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
"""
import math
import struct
from pathlib import Path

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


def main():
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
