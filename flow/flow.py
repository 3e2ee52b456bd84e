"""Flow bench: the phase mapper through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2).

Runs $FLOW_HOME's Makefile on flow/config.mk (work folder: $SIGNOFF_DIR, or build/flow by hand), then
flow/figures.tcl on the routed design, and prints route_violations, setup_slack_ns, hold_slack_ns
(worst over the slow and fast corners, 5 % derate), power_mw (typical, 200 MHz, the words of an 8-PSK
signal, the table idle) and the cell count, with the CPU time of each stage. Exits non-zero when a
stage fails or a figure is missing from its report.
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
CPU = re.compile(r"CPU time: user ([\d.]+) sys ([\d.]+)")
ANTENNA = re.compile(r"ANT-0002\] Found (\d+) net violations")


def psk8_activity(symbols=2000, sps=32, alpha=0.35, span=8, seed=1):
    """Toggle rate of each phase-word bit (0..9) per SCLK period: 8-PSK, root-raised-cosine shaped
    (alpha, span in symbols), sps samples a symbol, the phase of each sample as a 10-bit word."""
    rng = np.random.default_rng(seed)
    x = np.zeros(symbols * sps, complex)
    x[::sps] = np.exp(1j * np.pi / 4 * rng.integers(0, 8, symbols))
    t = np.arange(-span * sps // 2, span * sps // 2 + 1) / sps
    with np.errstate(divide="ignore", invalid="ignore"):
        h = (np.sin(np.pi * t * (1 - alpha)) + 4 * alpha * t * np.cos(np.pi * t * (1 + alpha))) / (
            np.pi * t * (1 - (4 * alpha * t) ** 2))
    h[t == 0] = 1 - alpha + 4 * alpha / np.pi
    edge = np.isclose(np.abs(t), 1 / (4 * alpha))
    h[edge] = alpha / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * alpha))
                                    + (1 - 2 / np.pi) * np.cos(np.pi / (4 * alpha)))
    y = np.convolve(x, h, "same")[span * sps:-span * sps]
    w = np.round(np.angle(y) / (2 * np.pi) * 1024).astype(int) % 1024
    d = w[1:] ^ w[:-1]
    return [float(((d >> b) & 1).mean()) for b in range(10)]


def stage_cpu(logs):
    """CPU seconds (user + sys) of each ORFS stage, from the 'CPU time' line of its log."""
    cpu = {}
    for log in sorted(Path(logs).glob("*.log")):
        m = CPU.search(log.read_text(errors="replace"))
        if m:
            cpu[log.stem] = float(m.group(1)) + float(m.group(2))
    return cpu


def parse_figures(text):
    """Figures from figures.tcl's output: 'figure NAME VALUE' lines (slack per corner, cells), the
    check_setup lines, the antenna count and the total of each power case; the worst slack of the
    two corners. Raises ValueError on a missing or garbled one."""
    f = {}
    case = None
    for line in text.splitlines():
        parts = line.split()
        if line.startswith("figure "):
            if len(parts) != 3:
                raise ValueError(f"garbled: {line!r}")
            f[parts[1]] = float(parts[2])
        elif line == "check_setup begin":
            f["setup_warnings"] = 0
            case = "check_setup"
        elif line == "check_setup end":
            case = None
        elif case == "check_setup" and line.strip():
            f["setup_warnings"] += 1
        elif m := ANTENNA.search(line):
            f["antenna_nets"] = float(m.group(1))
        elif line.startswith("power_case "):
            case = parts[1]
        elif line.startswith("Total") and case:
            if len(parts) != 6:
                raise ValueError(f"garbled power total: {line!r}")
            f[f"power_{case}_mw"] = float(parts[4]) * 1e3
            case = None
    need = ["setup_slack_slow", "setup_slack_fast", "hold_slack_slow", "hold_slack_fast", "power_psk8_mw", "power_random_mw", "antenna_nets",
            "cells", "flops", "setup_warnings"]
    missing = [n for n in need if n not in f]
    if missing:
        raise ValueError(f"missing: {', '.join(missing)}")
    f["setup_slack_ns"] = min(f["setup_slack_slow"], f["setup_slack_fast"])
    f["hold_slack_ns"] = min(f["hold_slack_slow"], f["hold_slack_fast"])
    return f


def route_drc(metrics):
    """Detailed routing's violation count from the route stage's metrics (JSON)."""
    data = json.loads(Path(metrics).read_text())
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise ValueError(f"{metrics}: no {key}")
    return int(data[key])


def main():
    if "--runs" in sys.argv and sys.argv[sys.argv.index("--runs") + 1:][:1] == ["no"]:
        sys.exit("flow bench not run: the stock flow takes about 91 CPU-min (detailed routing passes of "
                 "16-28 CPU-min each) against CI's 20 a run; make flow runs it (-D flow_runs=yes); "
                 "signoff/pending lists its rows")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            sys.exit(f"flow: {tool} not found")
    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not hold OpenROAD-flow-scripts")
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("FLOW_CORES", "2")
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"FLOW_DIR={FLOW}", f"WORK_HOME={out}", f"NUM_CORES={cores}"]
    with open(out / "flow.log", "w") as log:
        if subprocess.run(make, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            sys.exit(f"flow: the ORFS flow failed ({out / 'flow.log'})")
    base = f"{PLATFORM}/phase_mapper/base"
    results, logs = out / "results" / base, out / "logs" / base
    act = psk8_activity()
    env = dict(os.environ, RESULTS=str(results), OUT=str(out), MAPPER_SDC=str(FLOW / "constraint.sdc"),
               PLATFORM_DIR=f"{os.environ['FLOW_HOME']}/platforms/{PLATFORM}",
               PHASE_ACTIVITY=" ".join(f"{a:.4f}" for a in act))
    sta = subprocess.run(["openroad", "-exit", "-no_splash", "-threads", "1", str(FLOW / "figures.tcl")],
                         env=env, capture_output=True, text=True, cwd=out)
    (out / "figures.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode != 0 or "[ERROR" in sta.stdout:
        sys.exit(f"flow: figures.tcl failed ({out / 'figures.log'})")
    try:
        f = parse_figures(sta.stdout)
        drc = route_drc(logs / "5_2_route.json")
    except (ValueError, OSError) as err:
        sys.exit(f"flow: {err}")
    if f["setup_warnings"] > 0:
        sys.exit(f"flow: check_setup is not clean ({out / 'figures.log'})")
    cpu = stage_cpu(logs)
    for stage, s in cpu.items():
        print(f"cpu {stage} {s:.1f} s")
    rusage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu all {rusage.ru_utime + rusage.ru_stime:.1f} s (stages {sum(cpu.values()):.1f} s)")
    print("phase bit toggle rates (8-PSK): " + " ".join(f"{a:.3f}" for a in act))
    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {int(f['antenna_nets'])}")
    print(f"route_violations = {drc + int(f['antenna_nets'])}")
    for c in ("slow", "fast"):
        print(f"setup_slack_{c}_ns = {f['setup_slack_' + c]:.4f}")
        print(f"hold_slack_{c}_ns = {f['hold_slack_' + c]:.4f}")
    print(f"setup_slack_ns = {f['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {f['hold_slack_ns']:.4f}")
    print(f"power_mw = {f['power_psk8_mw']:.3f}")
    print(f"power_random_mw = {f['power_random_mw']:.3f}")
    print(f"cells = {int(f['cells'])}")
    print(f"flops = {int(f['flops'])}")


if __name__ == "__main__":
    main()
