"""dill-phasor crossings outside CI: each block's shortest bench at corners that CI's do not cross.

Method: doc/benches.md, section tb/crossings.py.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from phasor import kit  # noqa: E402

POINTS = {
    "ss_m40": dict(process="ss", vdd=1.14, temp=-40, res="typ", cap="typ"),
    "ff_85_lv": dict(process="ff", vdd=1.14, temp=85, res="typ", cap="typ"),
    "tt_pass_bcs": dict(process="tt", vdd=1.2, temp=27, res="bcs", cap="bcs"),
    "tt_pass_wcs": dict(process="tt", vdd=1.2, temp=27, res="wcs", cap="wcs"),
    "ss_hot_res_bcs": dict(process="ss", vdd=1.14, temp=85, res="bcs", cap="wcs"),
    "ff_cold_res_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="bcs"),
}

# name: (deck, extra .param lines, include the kit's standard cells, include the leaf cells, post,
#        the figures that the summary keeps)
BENCHES = {
    "lo_gen": ("tb/blocks/lo_gen_tb.sp", [], False, False, None,
               ["idd_ma", "duty_div_pct", "quad_err_div_deg", "quad_err_d0a_deg", "theta_rot_deg"]),
    "quad_phase": ("tb/blocks/quad_phase_tb.sp", ["range_hi=1"], False, False, None,
                   ["max_deg_per_code", "carrier_xpxn_fund_mv", "out_opon_peak_v", "i_quad_ma", "i_limiter_ma"]),
    "carrier": ("tb/blocks/carrier_tb.sp", [], True, True, "phasor.carrier bench",
                ["iq_quad_err_deg", "theta_rot_deg", "div_quad_err_deg", "idle_shift_max_deg", "settle_min_ns"]),
    "dac": ("tb/blocks/dac_tb.sp", ["range_hi=1"], True, False, None,
            ["fs_total", "lsb", "w0", "w7", "vsw_avg", "vb_avg"]),
    "mismatch": ("tb/mismatch.sp", ["range_hi=1"], True, True, "phasor.post mismatch",
                 ["ifs_ma", "vsw_v", "unit_dev_pct"]),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9][0-9.eE+-]*)(\s|$)")


def header(point):
    """Model lines of one crossing: the kit's MOS, rppd and capacitor corners, its temperature and
    supply, the project's simulator options (as phasor/kit.py header() writes them)."""
    c = POINTS[point]
    models = kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f".option {kit.options()}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]) + "\n"


def figures(text):
    """'name = number' lines of a log or a post's output (words may follow the number, as in
    quad_phase's "max_deg_per_code = 0.475 at pair starting 178"), each name's first value."""
    out = {}
    for line in text.splitlines():
        for part in re.split(r"\s{2,}", line.strip()):
            m = FIGURE.match(part)
            if m and m.group(1) not in out:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:  # a date or a range, not a number
                    pass
    return out


def run(point, bench):
    """One bench at one point; returns (figures, error or None)."""
    deck, params, stdcells, cells, post, _ = BENCHES[bench]
    folder = ROOT / "build" / "crossings" / point / bench
    text = (ROOT / deck).read_text().replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    body = body.rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4]
    extra = "".join(f".param {p}\n" for p in params)
    if stdcells:
        extra += f".include {kit.stdcells()}\n"
    if cells:
        extra += "".join(f".include {ROOT}/cells/{cell}.sp\n" for cell in kit.LEAF_CELLS)
    try:
        log = kit.run(f"{title}\n{header(point)}{body}\n{extra}.end\n", folder, "run", timeout=7200)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        return {}, f"ngspice: {str(error)[:200]}"
    (folder / "run.log").write_text(log)
    figs = figures(log)
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(POINTS[point]["vdd"]))
        proc = subprocess.run([sys.executable, "-m", *post.split(), "--dir", str(folder)], cwd=ROOT, env=env,
                              capture_output=True, text=True)
        (folder / "post.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            return figs, f"post: {proc.stderr.strip()[-200:]}"
        figs.update(figures(proc.stdout))
    if "ERROR" in log:
        return figs, "the deck printed ERROR: " + [l for l in log.splitlines() if "ERROR" in l][0][:160]
    missing = [f for f in BENCHES[bench][5] if f not in figs]
    if missing:
        return figs, f"no figure {', '.join(missing)}"
    return figs, None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--points", nargs="+", default=list(POINTS), choices=list(POINTS))
    ap.add_argument("--benches", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    ap.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time (one thread each)")
    args = ap.parse_args(argv)
    jobs = [(p, b) for b in args.benches for p in args.points]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda pb: run(*pb), jobs)))
    lines = ["# Crossings (tb/crossings.py): each bench's figures at each point, schematic", ""]
    failed = []
    for b in args.benches:
        keep = BENCHES[b][5]
        lines += [f"## {b} ({BENCHES[b][0]})", "", "| point | " + " | ".join(keep) + " | note |",
                  "|---|" + "---|" * (len(keep) + 1)]
        for p in args.points:
            figs, error = results[(p, b)]
            cells = [f"{figs[f]:.4g}" if f in figs else "-" for f in keep]
            lines.append(f"| {p} | " + " | ".join(cells) + f" | {error or ''} |")
            if error:
                failed.append(f"{p}/{b}: {error}")
        lines.append("")
    out = ROOT / "build" / "crossings" / "summary.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        print("crossings: runs without their figures:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
