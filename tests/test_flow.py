"""Tests of flow/flow.py's own parts: the figures reader, the stage CPU reader, the word activity."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.19e-04   1.87e-05   1.32e-06   3.39e-04   6.6%
----------------------------------------------------------------
Total                  {t}   1.21e-03   5.08e-06   {t}   100.0%
                          76.3%      23.6%       0.1%
"""
GOOD = ("check_setup begin\ncheck_setup end\nfigure setup_slack_slow 1.5290\nfigure hold_slack_slow 0.0210\n"
        "figure setup_slack_fast 2.1013\nfigure hold_slack_fast 0.0933\n"
        "[INFO ANT-0002] Found 2 net violations.\nfigure cells 9033\nfigure flops 2581\n"
        "power_case psk8\n" + POWER.format(t="2.50e-03") + "power_case random\n" + POWER.format(t="5.13e-03"))


def test_figures_are_read():
    f = flow.parse_figures(GOOD)
    assert f["setup_slack_ns"] == 1.529 and f["hold_slack_ns"] == 0.021
    assert f["power_psk8_mw"] == pytest.approx(2.5) and f["power_random_mw"] == pytest.approx(5.13)
    assert f["antenna_nets"] == 2 and f["cells"] == 9033 and f["setup_warnings"] == 0


def test_the_worst_corner_is_taken_in_either_order():
    swapped = (GOOD.replace("setup_slack_slow 1.5290", "setup_slack_slow 2.2000")
               .replace("hold_slack_fast 0.0933", "hold_slack_fast -0.0100"))
    f = flow.parse_figures(swapped)
    assert f["setup_slack_ns"] == 2.1013 and f["hold_slack_ns"] == -0.01


def test_check_setup_lines_are_counted():
    f = flow.parse_figures(GOOD.replace("check_setup end", "Warning: There is 1 unclocked register/latch pin.\n"
                                        "check_setup end"))
    assert f["setup_warnings"] == 1


@pytest.mark.parametrize("cut", ["figure hold_slack_fast 0.0933\n", "power_case random\n",
                                 "[INFO ANT-0002] Found 2 net violations.\n", "check_setup begin\n"])
def test_a_missing_figure_fails(cut):
    with pytest.raises(ValueError, match="missing"):
        flow.parse_figures(GOOD.replace(cut, ""))


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        flow.parse_figures(GOOD.replace("figure cells 9033", "figure cells 9033 cells"))
    with pytest.raises(ValueError):
        flow.parse_figures(GOOD.replace("figure cells 9033", "figure cells many"))


def test_stage_cpu_and_route_drc(tmp_path):
    (tmp_path / "3_3_place_gp.log").write_text("...\nElapsed time: 1:05.24[h:]min:sec. CPU time: user 82.10 sys "
                                               "9.06 (139%). Peak memory: 294300KB.\n")
    (tmp_path / "1_2_yosys.log").write_text("no time line\n")
    assert flow.stage_cpu(tmp_path) == {"3_3_place_gp": pytest.approx(91.16)}
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_drc(tmp_path / "5_2_route.json") == 3
    (tmp_path / "5_2_route.json").write_text(json.dumps({"route__wirelength": 3}))
    with pytest.raises(ValueError):
        flow.route_drc(tmp_path / "5_2_route.json")


def test_psk8_words_toggle_low_bits_most():
    a = flow.psk8_activity(symbols=300)
    assert len(a) == 10
    # the low bits change about every other sample, the top bit (a half turn) rarely
    assert 0.4 < a[0] < 0.6 and a[9] < 0.05 and a[4] > a[6] > a[8]
