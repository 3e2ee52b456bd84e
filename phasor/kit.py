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


def options():
    """The simulator options of the project's configuration ([spice] options), as signoff sets them."""
    config = tomllib.loads((ROOT / "signoff" / "dill_phasor.toml").read_text())
    return config.get("spice", {}).get("options", "")


def header(corner):
    """Model lines for one corner (the same sections that signoff loads) and the project's options."""
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    c = corners()[corner]
    return "\n".join([
        f".option {options()}",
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


LEAF_CELLS = ("lo_gen", "bias", "dac_array", "sample_ff", "quad", "limiter")


def command_bench(name, corner):
    """Where a command bench works and what it includes: (folder, header lines, supply volts).

    Under signoff: its run folder, $SIGNOFF_HEADER (models, corner, seed, options) and
    $SIGNOFF_NETLIST (the cells as signoff simulates them). By hand: build/runs/<name>_<corner>,
    this module's header, the kit's standard cells and the schematics in cells/.
    """
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        lines = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
        return folder, lines, float(os.environ["SIGNOFF_VDD"])
    folder = ROOT / "build" / "runs" / f"{name}_{corner}"
    os.environ.update(init_folder(folder))
    lines = header(corner) + f".include {stdcells()}\n"
    lines += "".join(f".include {ROOT}/cells/{cell}.sp\n" for cell in LEAF_CELLS)
    return folder, lines, corners()[corner]["vdd"]


def simulate(folder, name, text, timeout=7200, optran=False):
    """Run one deck written by a command bench in its folder; raise on any error, or on an operating
    point found by ngspice's transient fallback unless the deck asked for it (optran=True)."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if l.lower().startswith(("error", "fatal")) or "aborted" in l
           or "Timestep too small" in l or ("Transient op" in l and not optran)]
    if optran and "Transient op finished successfully" not in log:
        bad.append("the transient operating point did not finish")
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {name}: " + " | ".join(bad[:3] or log.splitlines()[-3:]))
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
    ap.add_argument("--cells", action="store_true", help="include the leaf blocks' schematics (cells/*.sp)")
    args = ap.parse_args(argv)
    deck = Path(args.deck)
    text = deck.read_text().replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    extra = "".join(f".param {p}\n" for p in args.param)
    if args.stdcells:
        extra += f".include {stdcells()}\n"
    if args.cells:
        extra += "".join(f".include {ROOT}/cells/{cell}.sp\n" for cell in LEAF_CELLS)
    out = Path(args.out or ROOT / "build" / "runs" / f"{deck.stem}_{args.corner}")
    # The corner's lines go first; --param and --stdcells go last, so that they win over the deck's defaults.
    body = body.rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4]
    # Written as <deck>_run.sp, so that a deck kept in the run folder is never overwritten.
    log = run(f"{title}\n{header(args.corner)}{body}\n{extra}.end\n", out, f"{deck.stem}_run", timeout=7200)
    print("\n".join(l for l in log.split("\n") if "=" in l and not l.startswith(("Warning", "Note"))))
    print(f"run folder: {out}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
