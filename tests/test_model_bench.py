"""Tests of the model bench's own bookkeeping (tb/model.py): the LO states it hands the model and the
line drivers it reads from sample_ff. Known answers, and inputs that must fail."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tb import model as M  # noqa: E402
from phasor.measure import MeasureError  # noqa: E402


def window(rot, q, code, li, lq):
    return {"rot": rot, "q": q, "code": code, "a": code / 255.0, "lo_i": li, "lo_q": lq}


def seeded_windows():
    # quadrants 0 and 1 in each ROT, code 128: I early and Q late in quadrant 0 (the output's pull)
    return [window(0, 0, 128, (39.0, 219.5, 110e-12), (134.0, 314.0, 118e-12)),
            window(0, 1, 128, (224.0, 44.0, 119e-12), (129.0, 309.0, 110e-12)),
            window(1, 1, 128, (271.5, 91.5, 128e-12), (176.0, 356.0, 128e-12)),
            window(1, 0, 128, (86.0, 266.0, 126e-12), (181.5, 1.5, 126e-12))]


def test_seeded_states_add_quadrants_2_and_3_half_a_period_later():
    lo = M.lo_states(seeded_windows(), seeded=True)
    a = 128 / 255.0
    assert len(lo) == 16
    assert lo[("I", 0, 2, a)] == pytest.approx((219.0, 39.5, 110e-12))
    assert lo[("Q", 0, 3, a)] == pytest.approx((309.0, 129.0, 110e-12))
    # not the other quadrant's: quadrant 2 follows 0, not 1 (the pull differs by about 5 degrees)
    assert lo[("I", 1, 2, a)][0] == pytest.approx(266.0)
    assert lo[("I", 1, 3, a)][0] == pytest.approx(91.5)


def test_unseeded_states_are_each_windows_own():
    wins = []
    for code in (64, 192):
        for rot in (0, 1):
            for q in range(4):
                wins.append(window(rot, q, code, (10.0 * q + code, 0.0, 1e-10), (20.0 * q + rot, 0.0, 1e-10)))
    lo = M.lo_states(wins, seeded=False)
    assert len(lo) == 32
    assert lo[("I", 1, 3, 192 / 255.0)][0] == pytest.approx(222.0)
    assert lo[("Q", 1, 2, 64 / 255.0)][0] == pytest.approx(41.0)


def test_a_missing_quadrant_fails():
    wins = seeded_windows()[:3]
    with pytest.raises(MeasureError):
        M.lo_states(wins, seeded=True)
    with pytest.raises(MeasureError):
        M.lo_states(seeded_windows(), seeded=False)   # quadrants 2 and 3 never read


def test_states_at_unequal_weights_fail():
    wins = seeded_windows()
    wins[0] = window(0, 0, 64, (39.0, 219.5, 110e-12), (134.0, 314.0, 118e-12))
    with pytest.raises(MeasureError):
        M.lo_states(wins, seeded=True)


def test_line_drivers_are_sample_ffs_own_sizes():
    drv = M.line_drivers()
    assert sorted(drv) == sorted([f"DS{k}" for k in range(8)] + [f"DSB{k}" for k in range(8)])
    assert drv["DS7"].startswith("wp=80.6u") and drv["DS0"].startswith("wp=25.6u")   # the drawn lines' loads


NETLIST = """* a cut-down extraction
.subckt other A B
C9 A B 5f
.ends
.subckt dac_array VB DS7 DS6 DS5 DS4 DS3 DS2 DS1 DS0 DSB7 DSB6 DSB5 DSB4 DSB3 DSB2 DSB1 DSB0 IC IS VSS
X0 IC DS7 x VSS sg13_lv_nmos w=2.88u l=0.13u ng=2
""" + "".join(f"C{i} {n} VSS {i + 1}f\n" for i, n in enumerate(M.WIRE_NETS)) + """C99 DS7 DSB7 0.5p
C98 IC IS 2e-15
.ends
"""


def test_drawn_wires_sum_each_nets_capacitors():
    w = M.drawn_wires(NETLIST)
    assert w["DS0"] == pytest.approx(1e-15)               # its own 1 fF, nothing from the other cell
    assert w["DS7"] == pytest.approx(8e-15 + 0.5e-12)     # both ends of a coupling count
    assert w["DSB7"] == pytest.approx(16e-15 + 0.5e-12)
    assert w["IC"] == pytest.approx(17e-15 + 2e-15) and w["IS"] == pytest.approx(18e-15 + 2e-15)


def test_drawn_wires_fail_on_garbled_or_missing_input():
    with pytest.raises(RuntimeError):
        M.drawn_wires(NETLIST.replace("dac_array", "dac_arrax"))
    with pytest.raises(RuntimeError):
        M.drawn_wires(NETLIST.replace("C99 DS7 DSB7 0.5p", "C99 DS7 DSB7 half"))
    with pytest.raises(RuntimeError):
        M.drawn_wires(NETLIST.replace("C0 DS0 VSS 1f", ""))                # DS0 with no wire


def test_line_drivers_fail_on_a_changed_netlist(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "sample_ff.sp").write_text("* no drivers here\n")
    monkeypatch.setattr(M, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        M.line_drivers()
