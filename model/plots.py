"""Datasheet plots of dill-phasor's real-number model from model bench runs (tb/model.py under signoff).

    python3 model/plots.py --run NAME=FOLDER [--run NAME=FOLDER ...] [--samples FOLDER ...] --out doc

Each FOLDER is one run folder of the model bench (build/<out>/spec/model/<corner>[_sample_N]); NAME is
the label its panel carries (the corner). Writes three small PNGs, each titled with the runs and
"model":
- model_curves.png: the static curves (phase against code) of the direct and the rotated carrier in
  carrier quadrant 0, one panel per run;
- model_steps.png: the step between consecutive words over the 1024 words through each run's own
  table, the quadrant edges and the table's junctions marked (unseeded runs, and --samples runs
  drawn thin);
- model_evm.png: the 8-PSK constellation of the first run that wrote one (symbols.txt), received
  (settling and quantisation included) against ideal.
Fails on a missing or garbled file.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_rows(path, width):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != width:
            raise SystemExit(f"{path}: a line of {len(words)} fields, expected {width}: {line[:60]!r}")
        rows.append([float(w) for w in words])
    if not rows:
        raise SystemExit(f"{path}: no data")
    return np.array(rows)


def curves(folder):
    """{rot: phase per code} of carrier quadrant 0, unwrapped about its middle."""
    d = read_rows(Path(folder) / "curves.txt", 6)
    out = {}
    for rot in (0, 1):
        sel = d[(d[:, 0] == rot) & (d[:, 1] == 0)]
        sel = sel[np.argsort(sel[:, 2])]
        if len(sel) != 256:
            raise SystemExit(f"{folder}: {len(sel)} codes of ROT {rot}, quadrant 0")
        ph = np.degrees(np.unwrap(np.radians(sel[:, 4])))
        out[rot] = ph - 360.0 * np.round((ph[128] - 180.0) / 360.0)
    return out


def word_steps(folder):
    w = read_rows(Path(folder) / "words.txt", 2)
    if len(w) != 1024:
        raise SystemExit(f"{folder}: {len(w)} words, expected 1024")
    ph = w[np.argsort(w[:, 0]), 1]
    return (np.diff(np.concatenate([ph, ph[:1]])) + 180.0) % 360.0 - 180.0


def junctions(folder):
    t = read_rows(Path(folder) / "table.txt", 4)
    seg = [(int(r[1]), int(r[2])) for r in t]
    return [i for i in range(1, len(seg)) if seg[i] != seg[i - 1]]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", action="append", required=True, help="NAME=FOLDER of an unseeded run")
    ap.add_argument("--samples", nargs="*", default=[], help="folders of seeded runs (steps only)")
    ap.add_argument("--samples-label", default="seeded samples", help="what the seeded runs are, for the steps' axis")
    ap.add_argument("--label", default="", help="the run's name for the titles (e.g. its output folder)")
    ap.add_argument("--out", default="doc")
    args = ap.parse_args(argv)
    runs = []
    for item in args.run:
        name, sep, folder = item.partition("=")
        if not sep:
            raise SystemExit(f"--run {item}: give NAME=FOLDER")
        runs.append((name, Path(folder)))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    label = args.label or ", ".join(str(f) for _, f in runs)
    plt.rcParams.update({"font.size": 7})

    # static curves
    fig, axes = plt.subplots(1, len(runs), figsize=(2.2 * len(runs) + 0.6, 2.4), sharey=True, squeeze=False)
    for ax, (name, folder) in zip(axes[0], runs):
        c = curves(folder)
        codes = np.arange(256)
        ax.plot(codes, c[0], lw=1.0, label="direct")
        ax.plot(codes, c[1], lw=1.0, label="rotated")
        ax.set_title(name)
        ax.set_xlabel("code")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("phase (lag, deg), carrier quadrant 0")
    axes[0][0].legend(loc="lower left")
    fig.suptitle(f"Static curves, model (parameters from block simulations): {label}")
    fig.tight_layout()
    fig.savefig(out / "model_curves.png", dpi=110)
    plt.close(fig)

    # steps over the words
    fig, ax = plt.subplots(figsize=(6.4, 2.4))
    for folder in args.samples:
        ax.plot(np.arange(1024), word_steps(folder), ".", ms=1.0, color="0.6")
    for name, folder in runs:
        ax.plot(np.arange(1024), word_steps(folder), ".", ms=1.5, label=name)
    jl, jh = junctions(runs[0][1])
    for q in range(4):
        ax.axvline(256 * q, color="k", lw=0.5, ls=":")
        for j in (jl, jh):
            ax.axvline(256 * q + j, color="r", lw=0.4, ls=":")
    ax.set_xlabel(f"word (edges dotted black, junctions of the first run red; {args.samples_label} grey)")
    ax.set_ylabel("step to the next word (deg)")
    ax.set_xlim(0, 1024)
    ax.grid(alpha=0.3)
    ax.legend(loc="lower right", ncol=len(runs), markerscale=4)
    ax.set_title(f"Word steps through each run's table, model:\n{label}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "model_steps.png", dpi=110)
    plt.close(fig)

    # constellation
    for name, folder in runs:
        path = folder / "symbols.txt"
        if path.is_file():
            s = read_rows(path, 5)
            fig, ax = plt.subplots(figsize=(3.0, 3.0))
            scale = np.sqrt(np.mean(s[:, 3] ** 2 + s[:, 4] ** 2))
            ax.plot(s[:, 3] / scale, s[:, 4] / scale, "o", ms=9, mfc="none", color="r", label="ideal", zorder=1)
            ax.plot(s[:, 1] / scale, s[:, 2] / scale, ".", ms=1.5, color="k", label="model output", zorder=2)
            ax.set_aspect("equal")
            ax.grid(alpha=0.3)
            ax.legend(loc="center", fontsize=6)
            evm = 100.0 * np.sqrt(np.mean((s[:, 1] - s[:, 3]) ** 2 + (s[:, 2] - s[:, 4]) ** 2)) / scale
            ax.set_title(f"8-PSK, 6.25 Msym/s, model: {name}, EVM {evm:.3f} %\n{folder}", fontsize=6)
            fig.tight_layout()
            fig.savefig(out / "model_evm.png", dpi=110)
            plt.close(fig)
            break
    else:
        raise SystemExit("no run wrote symbols.txt (the EVM's constellation)")
    for f in ("model_curves.png", "model_steps.png", "model_evm.png"):
        print(f"{out / f}: {(out / f).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
