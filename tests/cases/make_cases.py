"""Writes the waveform cases of tests/test_measure.py (generated files; run from the project root:
python3 tests/cases/make_cases.py). Each is an ngspice wrdata file of two vectors, sig and ref,
a 2.5 GHz carrier sampled every 5 ps for 4 ns, sig lagging ref by 100 degrees.

- wave_good.dat: the whole record.
- wave_truncated.dat: the same record cut after 0.6 ns (less than two carrier periods) and mid-row.
- wave_garbled.dat: the whole record with one row's value replaced by text.
"""
import math
from pathlib import Path

HERE = Path(__file__).parent
F, DT, N, LAG = 2.5e9, 5e-12, 801, 100.0


def rows():
    for k in range(N):
        t = k * DT
        ref = math.sin(2 * math.pi * F * t)
        sig = 0.3 * math.sin(2 * math.pi * F * t - math.radians(LAG))
        yield f"{t:.6e} {sig:.6e} {t:.6e} {ref:.6e}"


def main():
    good = list(rows())
    (HERE / "wave_good.dat").write_text("\n".join(good) + "\n")
    cut = good[:121]
    cut[-1] = cut[-1][: len(cut[-1]) // 2]
    (HERE / "wave_truncated.dat").write_text("\n".join(cut) + "\n")
    bad = list(good)
    bad[400] = bad[400].replace(bad[400].split()[1], "nan-garbage", 1)
    (HERE / "wave_garbled.dat").write_text("\n".join(bad) + "\n")


if __name__ == "__main__":
    main()
