"""Summary of the function bench under mismatch seeds (make function-seeds).

Reads the run folders that `signoff sim signoff/dill_phasor.toml function --corner tt --samples N`
leaves under build/signoff/dill_phasor.sim.function/spec/function/ (tt, tt_sample_1 .. N) and prints,
a line per run: the seed, quarter_err_deg, and the spread of rotation_deg over the die's four
quadrants. Fails if a run folder or one of its figures is missing, or if fewer samples ran than asked.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/dill_phasor.sim.function/spec/function"


def figures(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise RuntimeError(f"{log}: missing (the run gave no figures)")
    text = log.read_text(errors="replace")
    quarter = re.findall(r"^quarter_err_deg = (\S+)$", text, re.M)
    rotation = re.findall(r"^rotation_deg = (\S+)$", text, re.M)
    seed = re.search(r"seed=(\d+)", (folder / "run.sp").read_text())
    if len(quarter) != 1 or len(rotation) != 4 or not seed:
        raise RuntimeError(f"{folder}: expected one quarter_err_deg, four rotation_deg and a seed")
    rot = [float(r) for r in rotation]
    return int(seed[1]), float(quarter[0]), rot


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--samples", type=int, required=True)
    args = ap.parse_args(argv)
    rows = [("nominal", *figures(RUNS / "tt"))]
    rows += [(f"sample {k}", *figures(RUNS / f"tt_sample_{k}")) for k in range(1, args.samples + 1)]
    print("run        seed  quarter_err_deg  rotation_deg (4 quadrants)          spread_deg")
    for name, seed, quarter, rot in rows:
        spread = max(rot) - min(rot)
        seed = "-" if name == "nominal" else seed
        print(f"{name:<10} {seed:>4}  {quarter:>15.3f}  {' '.join(f'{r:7.2f}' for r in rot)}  {spread:>10.2f}")
    worst = max(r[2] for r in rows[1:])
    print(f"largest quarter_err_deg over the samples: {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"function-seeds: {error}", file=sys.stderr)
        sys.exit(1)
