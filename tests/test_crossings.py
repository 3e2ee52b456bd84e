"""Tests of tb/crossings.py's own parts: the crossing headers and the figure reader."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import crossings  # noqa: E402


def test_headers_pull_the_corner_apart():
    h = crossings.header("ss_hot_res_bcs")
    assert "cornerMOSlv.lib mos_ss" in h and "cornerRES.lib res_bcs" in h and "cornerCAP.lib cap_wcs" in h
    assert ".temp 85" in h and ".param vdd=1.14" in h
    h = crossings.header("ff_85_lv")
    assert "mos_ff" in h and "res_typ" in h and "cap_typ" in h and ".temp 85" in h and "vdd=1.14" in h
    # every point differs from each of CI's four corners in at least one of its five terms
    from phasor import kit
    ci = [(c["process"], c["vdd"], c["temp"], c.get("res", "typ"), c.get("cap", "typ")) for c in kit.corners().values()]
    for p in crossings.POINTS.values():
        assert (p["process"], p["vdd"], p["temp"], p["res"], p["cap"]) not in ci


def test_figures_are_read_from_logs_and_posts():
    log = ("idd_ma = 10.11\nNote: no such = thing\nxp_cm_v = 0.81  op_cm_v = 0.72  pa_tail_min_v = 0.2\n"
           "max_deg_per_code = 0.475 at pair starting 178\nidd_ma = 99\n")
    f = crossings.figures(log)
    assert f["idd_ma"] == 10.11  # the first value of a name
    assert f["xp_cm_v"] == 0.81 and f["op_cm_v"] == 0.72 and f["pa_tail_min_v"] == 0.2
    assert f["max_deg_per_code"] == 0.475  # words after the number are not the figure
    assert "such" not in f
