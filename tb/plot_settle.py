"""Datasheet plot of the settle bench: each output crossing's phase error against its time after SCLK
falls, for both 180-degree steps, from settle runs' folders (signoff sim settle ... --out DIR).

    python3 tb/plot_settle.py --out doc/settle.png --label "..." ss_hot=DIR/spec/settle/ss_hot ...
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from phasor.measure import lags_in, phase, read_wrdata, wrap  # noqa: E402
from phasor.post import MAPPER_LATENCY, SETTLE_STEPS, sclk_falls, window  # noqa: E402


def step_errors(folder, supply):
    """Per step: (times after SCLK falls in ns, phase error against the step's settled phase)."""
    t, w = read_wrdata(Path(folder) / "settle.dat", ["vout", "vi", "sclk", "ds7", "sgil", "vsw"])
    falls = sclk_falls(t, w["sclk"], supply)
    out = []
    for k in SETTLE_STEPS:
        e = k + MAPPER_LATENCY
        final = phase(t, w["vout"], w["vi"], *window(t, falls, e))
        times, lag = lags_in(t, w["vout"], w["vi"], falls[e], falls[e + 1])
        out.append(((np.asarray(times) - falls[e]) * 1e9, np.array([wrap(x - final) for x in lag])))
    return out


def main(argv=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs", nargs="+", help="CORNER=FOLDER of a settle run")
    ap.add_argument("--out", required=True)
    ap.add_argument("--label", required=True)
    ap.add_argument("--vdd", type=float, default=1.14)
    args = ap.parse_args(argv)
    names = ["J-1 -> J+512 (code, ROT, both polarities)", "w -> w+512 (code kept)"]
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.2), sharey=True)
    for run in args.runs:
        corner, folder = run.split("=", 1)
        for ax, (tt, err) in zip(axes, step_errors(folder, args.vdd)):
            ax.plot(tt, err, ".-", ms=3, lw=0.8, label=corner)
    for ax, name in zip(axes, names):
        ax.axhspan(-1, 1, color="0.9")
        ax.axvline(2.0, color="r", lw=0.8, ls=":")
        ax.set_ylim(-20, 20)
        ax.set_xlim(0, 5)
        ax.set_title(name, fontsize=9)
        ax.set_xlabel("time after SCLK falls (ns)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("phase error of each crossing (deg)")
    axes[1].legend(fontsize=8)
    fig.suptitle(f"Settling, {args.label}", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out, dpi=80)
    print(f"{args.out}: {Path(args.out).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
