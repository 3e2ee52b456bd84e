"""The kit's models and ngspice's start-up file for the project's own scripts (tables, plots).

Benches run under signoff, which writes its own header; this module serves only scripts that signoff
does not run. Corners come from the locked limits file, so a script never holds its own copy of them.
"""
import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dill_phasor.limits.toml"


def corners():
    """The locked corners, by name: process, vdd, temp, res, cap."""
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in table["corner"]}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def header(corner):
    """Model lines for one corner (the same sections that signoff loads)."""
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    c = corners()[corner]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{c.get('cap', 'typ')}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]) + "\n"


def init_folder(folder):
    """Write a .spiceinit with the kit's compiled models into folder; return the environment for ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {p}" for p in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")


def stdcells():
    """The kit's standard-cell netlist (buffers between the mapper's bridges and the core)."""
    return pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def run(deck_text, folder, name="deck", timeout=600):
    """Run one deck in batch mode in folder; raise with the log's tail on any error."""
    folder = Path(folder)
    env = init_folder(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if l.lower().startswith(("error", "fatal")) or "aborted" in l
           or "Timestep too small" in l]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {deck}: " + " | ".join(bad[:5] or log.splitlines()[-5:]))
    return log


def main(argv=None):
    """Run a block bench by hand at one corner: python3 -m phasor.kit tb/blocks/quad_tb.sp --corner tt

    The deck's title line is kept, the corner's model lines are put after it, and the run folder
    (default build/runs/<deck>_<corner>) receives the deck, its log and whatever it writes.
    ${ROOT} in the deck is the project's root; .include paths may be relative to it.
    """
    import argparse
    ap = argparse.ArgumentParser(description=main.__doc__.split("\n")[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out")
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE, appended as .param")
    ap.add_argument("--stdcells", action="store_true", help="include the kit's standard-cell netlist")
    args = ap.parse_args(argv)
    deck = Path(args.deck)
    text = deck.read_text().replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    extra = "".join(f".param {p}\n" for p in args.param)
    if args.stdcells:
        extra += f".include {stdcells()}\n"
    out = Path(args.out or ROOT / "build" / "runs" / f"{deck.stem}_{args.corner}")
    log = run(f"{title}\n{header(args.corner)}{extra}{body}", out, deck.stem, timeout=7200)
    print("\n".join(l for l in log.split("\n") if "=" in l and not l.startswith(("Warning", "Note"))))
    print(f"run folder: {out}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
