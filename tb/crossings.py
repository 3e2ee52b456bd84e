"""dill-phasor crossings: each block's shortest bench once at the points that lie between the locked
corners (supply, temperature, passives against transistors), outside CI.

    python3 tb/crossings.py [--jobs 2] [--only POINT ...]     (make crossings)

Points: ss MOS at 1.14 V and -40 C and ff MOS at 1.14 V and 85 C (typical passives: the supply and
temperature against the process); the passives against the transistors: tt MOS with rppd and
capacitors both at bcs and both at wcs (1.2 V, 27 C), ss MOS with res bcs (1.14 V, 85 C, as ss_hot),
ff MOS with res wcs (1.26 V, -40 C, as ff_cold). Blocks and their benches:
  lo_gen           tb/blocks/lo_gen_tb.sp (reset count, duty, quadrature, theta_rot)
  bias + dac_array tb/mismatch.sp, post mismatch (full scale, VSW; nominal: no mismatch)
  quad + limiter   tb/blocks/quad_phase_tb.sp (phase per code, row phase_per_code)
  carrier path     tb/blocks/carrier_tb.sp, phasor/carrier.py (row carrier_quadrature)
  sample_ff        tb/blocks/dac_tb.sp (bias + sample_ff + dac_array: gate-line delays and crossing)
Each run's folder is build/runs/crossings/<point>/<bench>; every figure goes to
build/runs/crossings/figures.json, and the table (doc/crossings.md) is written from it with the
rows that each bench bears on. A run that fails gives "failed" in the table, never a figure.
"""
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from phasor import kit  # noqa: E402

OUT = ROOT / "build" / "runs" / "crossings"
DOC = ROOT / "doc" / "crossings.md"

POINTS = {
    "ss_1v14_m40": dict(process="ss", vdd=1.14, temp=-40, res="typ", cap="typ"),
    "ff_1v14_85": dict(process="ff", vdd=1.14, temp=85, res="typ", cap="typ"),
    "tt_rc_bcs": dict(process="tt", vdd=1.2, temp=27, res="bcs", cap="bcs"),
    "tt_rc_wcs": dict(process="tt", vdd=1.2, temp=27, res="wcs", cap="wcs"),
    "ss_res_bcs": dict(process="ss", vdd=1.14, temp=85, res="bcs", cap="typ"),
    "ff_res_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="typ"),
}

# bench: (deck, needs the kit's standard cells, needs cells/*.sp, post module or None); every run is
# in the high range (.param range_hi=1, as the rows that these benches bear on)
BENCHES = {
    "lo_gen": ("tb/blocks/lo_gen_tb.sp", False, False, None),
    "bias_dac": ("tb/mismatch.sp", True, True, ["phasor.post", "mismatch"]),
    "quad_phase": ("tb/blocks/quad_phase_tb.sp", False, False, None),
    "carrier": ("tb/blocks/carrier_tb.sp", True, True, ["phasor.carrier", "bench"]),
    "sample_ff": ("tb/blocks/dac_tb.sp", True, False, None),
}

# The figures the table shows, with the bound of the row they bear on (None: shown, not judged).
SHOWN = {
    "lo_gen": [("reset1_ckp_edges", (4, 4)), ("reset2_ckp_edges", (4, 4)), ("theta_rot_deg", (28.0, 62.0)),
               ("quad_err_d0a_deg", None), ("duty_i_d0a_deg", None), ("lo_low_v", None), ("idd_ma", None)],
    "bias_dac": [("ifs_ma", None), ("vsw_v", None)],
    "quad_phase": [("max_deg_per_code", (None, 0.55))],
    "carrier": [("iq_quad_err_deg", (None, 0.5)), ("theta_rot_deg", (28.0, 62.0))],
    "sample_ff": [("t_ds7", None), ("t_dsb7", None), ("t_sgil", None), ("vcross7", None), ("vic_min", None)],
}


def header(p):
    models = kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f".option {kit.options()}",
        f".lib {models}/cornerMOSlv.lib mos_{p['process']}",
        f".lib {models}/cornerRES.lib res_{p['res']}",
        f".lib {models}/cornerCAP.lib cap_{p['cap']}",
        f".temp {p['temp']}",
        f".param vdd={p['vdd']}",
    ]) + "\n"


def figures(text):
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition("=")
        if not eq or " " in name.strip():
            continue
        try:
            out[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            pass
    return out


def run_one(point, bench):
    deck, std, cells, post = BENCHES[bench]
    folder = OUT / point / bench
    text = (ROOT / deck).read_text().replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    body = body.rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4]
    extra = ".param range_hi=1\n" + (f".include {kit.stdcells()}\n" if std else "")
    if cells:
        extra += "".join(f".include {ROOT}/cells/{c}.sp\n" for c in kit.LEAF_CELLS)
    try:
        log = kit.run(f"{title}\n{header(POINTS[point])}{extra}{body}\n.end\n", folder, bench, timeout=None)
        found = figures(log)
        if post:
            env = dict(kit.init_folder(folder), SIGNOFF_VDD=str(POINTS[point]["vdd"]))
            (folder / "run.log").write_text(log)
            proc = subprocess.run([sys.executable, "-m", *post, "--dir", str(folder)], cwd=ROOT, env=env,
                                  capture_output=True, text=True)
            if proc.returncode != 0:
                raise RuntimeError(f"post: {proc.stderr.strip().splitlines()[-1:]}")
            found.update(figures(proc.stdout))
        return point, bench, {"ok": True, "figures": found}
    except Exception as error:  # a failed run is reported as failed, never as a figure
        return point, bench, {"ok": False, "error": str(error)[:300]}


def judge(value, bound):
    if bound is None:
        return ""
    lo, hi = bound
    return "" if (lo is None or value >= lo) and (hi is None or value <= hi) else " (misses)"


def table(results):
    lines = ["# Crossings: each block's shortest bench between the corners", "",
             "Generated by tb/crossings.py (`make crossings`) from its runs (schematic); do not edit by hand.",
             "Bounds: theta_rot 28-62 deg (the rotation row's 20-70 deg with 8 deg kept from each limit),",
             "phase_per_code 0.55 deg, carrier_quadrature 0.5 deg, the divider's first edge 4 (R11).", ""]
    for bench, shown in SHOWN.items():
        lines.append(f"## {bench} ({BENCHES[bench][0]})")
        lines.append("")
        lines.append("| point | " + " | ".join(n for n, _ in shown) + " |")
        lines.append("|---" * (len(shown) + 1) + "|")
        for point in POINTS:
            r = results.get(point, {}).get(bench)
            if r is None:
                cells = ["not run"] * len(shown)
            elif not r["ok"]:
                cells = ["failed: " + r["error"].replace("|", "/")[:80]] + [""] * (len(shown) - 1)
            else:
                cells = []
                for name, bound in shown:
                    v = r["figures"].get(name)
                    cells.append("no figure" if v is None else f"{v:.4g}{judge(v, bound)}")
            lines.append(f"| {point} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", nargs="*", choices=sorted(POINTS))
    ap.add_argument("--bench", nargs="*", choices=sorted(BENCHES))
    args = ap.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    store = OUT / "figures.json"
    results = json.loads(store.read_text()) if store.is_file() else {}
    jobs = [(p, b) for p in (args.only or POINTS) for b in (args.bench or BENCHES)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for point, bench, r in pool.map(lambda j: run_one(*j), jobs):
            results.setdefault(point, {})[bench] = r
            print(f"{point} {bench}: {'ok' if r['ok'] else 'FAILED ' + r['error']}", flush=True)
            store.write_text(json.dumps(results, indent=1))
    DOC.write_text(table(results) + "\n")
    failed = [(p, b) for p in results for b, r in results[p].items() if not r["ok"]]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
