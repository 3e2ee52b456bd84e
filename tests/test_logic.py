"""Tests of tb/logic.py: the logic bench's log reader, and its exit when it can't run."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402

GOOD = ("MISMATCH word 3: d ab rot 0 sgi 0 sgq 0, model d ab rot 1 sgi 0 sgq 0\n"
        "logic_bench words_checked 12294\nlogic_bench failures 3\nlogic_bench reset_unknowns 11\n"
        "logic_bench end\ntb/logic/phase_mapper_tb.sv:259: $finish called at 89470000 (1ps)\n")


def test_counts_are_read():
    f = logic.parse(GOOD)
    assert f == {"words_checked": 12294, "failures": 3, "reset_unknowns": 11}


@pytest.mark.parametrize("log, why", [
    (GOOD.replace("logic_bench end\n", ""), "no end line"),
    (GOOD.replace("logic_bench reset_unknowns 11\n", ""), "missing figures: reset_unknowns"),
    (GOOD.replace("failures 3", "failures x3"), "garbled"),
    (GOOD.replace("failures 3", "failures -3"), "garbled"),
    (GOOD + "logic_bench failures 0\n", "twice"),
    ("logic_bench timeout\n" + GOOD, "timed out"),
    ("", "no end line"),
])
def test_a_bad_log_fails(log, why):
    with pytest.raises(ValueError, match=why):
        logic.parse(log)


def test_no_icarus_is_an_error(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    proc = subprocess.run([sys.executable, str(ROOT / "tb" / "logic.py")], env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0 and "iverilog not found" in proc.stderr
    assert "failures =" not in proc.stdout
