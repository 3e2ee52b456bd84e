"""Logic bench: the phase mapper's self-checking Icarus bench and reset test (tb/logic/).

Compiles rtl/phase_mapper.sv with tb/logic/phase_mapper_tb.sv, runs it, and prints the bench's
figures, failures and reset_unknowns. Exits non-zero when Icarus is missing, the compile fails, the
simulation fails or its log lacks a figure or its end line.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "phase_mapper.sv", ROOT / "tb" / "logic" / "phase_mapper_tb.sv"]
FIGURES = ("words_checked", "failures", "reset_unknowns")
LINE = re.compile(r"^logic_bench (\w+) (\d+)$")


def parse(log):
    """The bench's figures from its log: {name: count}. Raises ValueError on a missing figure or end
    line, a figure given twice or garbled, or a timeout."""
    found = {}
    ended = False
    for line in log.splitlines():
        line = line.strip()
        if line == "logic_bench end":
            ended = True
            continue
        if line == "logic_bench timeout":
            raise ValueError("the bench timed out")
        if line.startswith("logic_bench "):
            m = LINE.match(line)
            if not m:
                raise ValueError(f"garbled line: {line!r}")
            if m.group(1) in found:
                raise ValueError(f"{m.group(1)} given twice")
            found[m.group(1)] = int(m.group(2))
    if not ended:
        raise ValueError("no end line: the bench did not finish")
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: {tool} not found")
    vvp = folder / "phase_mapper_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + [str(s) for s in SOURCES],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        sys.exit(f"logic: compile failed:\n{comp.stdout}{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder,
                         timeout=600)
    log = sim.stdout + sim.stderr
    (folder / "logic.log").write_text(log)
    if sim.returncode != 0:
        sys.exit(f"logic: simulation failed (exit {sim.returncode}):\n{log[-2000:]}")
    try:
        figures = parse(log)
    except ValueError as err:
        sys.exit(f"logic: {err} ({folder / 'logic.log'})")
    for line in log.splitlines():
        if line.startswith(("MISMATCH", "UNKNOWN", "...")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
