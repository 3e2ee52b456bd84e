"""Tests of the junction bench's own logic (tb/junction.py): the pick tolerance of half a code, the
trim's calibration and reach, the junctions' targets, and what the mapper sends for each curve."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import junction  # noqa: E402
from phasor.measure import MeasureError  # noqa: E402


def line_curve(slope=-0.4, at0=80.0):
    """A straight curve: phase at0 + slope * code (its block quadratic is a line)."""
    return junction.Curve([0, 64, 128], [at0, at0 + 64 * slope, at0 + 128 * slope])


def test_pick_within_half_a_code_passes_and_the_neighbour_fails():
    c = line_curve()
    target = c(100) - 0.3 * 0.4  # 0.3 of a code past code 100 towards 101
    miss, half = junction.pick_miss(c, 100, target)
    assert miss == pytest.approx(0.12) and half == pytest.approx(0.2)
    junction.check_pick("dir_up", c, 190, 100, target)
    # code 101 is 0.7 of a code away: more than half, no figure
    with pytest.raises(MeasureError, match="more than half a code"):
        junction.check_pick("dir_up", c, 190, 101, target)


def test_pick_tolerance_is_exactly_half_a_code():
    c = line_curve()
    mid = 0.5 * (c(100) + c(101))
    # a target a hair on code 100's side of the middle: 100 passes, 101 fails; and the other way
    junction.check_pick("dir_up", c, 190, 100, mid + 0.001)
    with pytest.raises(MeasureError):
        junction.check_pick("dir_up", c, 190, 101, mid + 0.001)
    junction.check_pick("dir_up", c, 190, 101, mid - 0.001)
    with pytest.raises(MeasureError):
        junction.check_pick("dir_up", c, 190, 100, mid - 0.001)


def test_pick_tolerance_takes_the_step_on_the_targets_side():
    # a bent curve: 0.2 deg a code below code 50, 0.6 above; a target 0.25 deg past code 50
    # towards 49 (where the step is small) is more than half of that step away
    c = junction.Curve([0, 50, 100], [0.0, 10.0, 40.0])
    assert abs(c(49) - c(50)) < abs(c(51) - c(50))
    toward_49 = c(50) + 0.6 * (c(49) - c(50))
    miss, half = junction.pick_miss(c, 50, toward_49)
    assert half == pytest.approx(0.5 * abs(c(49) - c(50)))
    with pytest.raises(MeasureError):
        junction.check_pick("rot_up", c, 192, 50, toward_49)


def test_pick_tolerance_at_the_curve_ends():
    c = line_curve()
    junction.check_pick("dir_lo", c, 66, 255, c(255) + 0.1 * 0.4)
    with pytest.raises(MeasureError):
        junction.check_pick("dir_lo", c, 66, 255, c(255) + 0.9 * 0.4)
    junction.check_pick("rot_lo", c, 62, 0, c(0) - 0.1 * 0.4)


def test_calibration_moves_the_curve_onto_the_trim_word_and_keeps_the_slope():
    c = line_curve()
    c.calibrate(100, c(100) + 1.5)
    assert c.offset == pytest.approx(1.5)
    assert c(100) - c(101) == pytest.approx(0.4)
    assert c.reach() == (100 - junction.TRIM_REACH, 100 + junction.TRIM_REACH)
    # across 0/360: a whole-circuit phase read on the other side of the circle is unwrapped
    c2 = line_curve(at0=10.0)
    c2.calibrate(100, (c2(100) + 0.5) % 360.0)
    assert c2.offset == pytest.approx(0.5)


def test_junction_targets_half_a_word_either_side():
    curves = {name: line_curve() for name in junction.CURVES}
    curves["dir_up"] = junction.Curve([0, 64, 128], [70.0, 52.0, 34.0])
    curves["rot_up"] = junction.Curve([127, 191, 255], [77.0, 49.0, 25.0])
    ph, target = junction.junction_targets("rot", curves)
    assert ph == pytest.approx(0.5 * (70.0 + 25.0))
    step = 360.0 / 1024.0
    assert target[191] == pytest.approx(ph - 0.5 * step) and target[192] == pytest.approx(ph + 0.5 * step)
    assert target[190] == pytest.approx(ph - 1.5 * step) and target[194] == pytest.approx(ph + 2.5 * step)


def test_curves_and_what_the_mapper_sends():
    # junction rot: direct below, rotated above, quadrant 0, codes as written
    assert junction.curve_of("rot", 191) == "dir_up" and junction.curve_of("rot", 192) == "rot_up"
    assert junction.sent(1, 0, 200) == (1, 0, 0, 200)
    # junction pol: rotated of quadrant -1 below (in quadrant 0: carrier quadrant 3, code
    # complemented, Q inverted), direct above
    assert junction.curve_of("pol", 63) == "rot_lo" and junction.curve_of("pol", 64) == "dir_lo"
    assert junction.sent(1, 1, 56) == (1, 0, 1, 199)
    # one quadrant on (the step): the same entries send carrier quadrants 0 and 1
    assert junction.sent(1, 1, 56, quadrant=1) == (1, 0, 0, 56)
    assert junction.sent(0, 0, 163, quadrant=1) == (0, 1, 0, 92)
    # the block reads each curve's states, the direct code 128 once for both direct curves
    states = set(junction.BLOCK_STATES)
    for name in junction.CURVES:
        for _, (r, _, q, c) in junction.block_points(name):
            assert (r, q, c) in states
    assert len(junction.BLOCK_STATES) == len(states) == 11
