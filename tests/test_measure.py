"""Tests of phasor/measure.py: signals with known answers, worst-picks in both orders, bad inputs."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from phasor.measure import (MeasureError, crossings, excursion, largest_step, lags, lags_in, phase,
                            read_raw, read_wrdata, settling, wrap)

CASES = Path(__file__).parent / "cases"
F = 2.5e9
T = 1 / F


def carrier(lag_deg, t_end=4e-9, dt=2e-12, amp=0.3):
    t = np.arange(0, t_end + dt / 2, dt)
    ref = np.sin(2 * np.pi * F * t)
    sig = amp * np.sin(2 * np.pi * F * t - np.radians(lag_deg))
    return t, sig, ref


@pytest.mark.parametrize("lag", [17.3, 101.9, 200.4, 289.7])
def test_phase_of_known_lag_in_each_quadrant(lag):
    t, sig, ref = carrier(lag)
    got = phase(t, sig, ref, 1e-9, 3.5e-9)
    # 0.05 deg: a factor of 2 (lag/2 or 2*lag), a falling edge (+180) or a sign (360 - lag) all miss.
    assert abs(wrap(got - lag)) < 0.05
    assert abs(wrap(got - 2 * lag)) > 10 and abs(wrap(got - lag / 2)) > 5
    assert abs(wrap(got - (360 - lag))) > 10 and abs(wrap(got - (lag + 180))) > 10


def test_falling_crossings_read_half_a_turn_away():
    t, sig, ref = carrier(40.0)
    rising = crossings(t, sig)
    falling = crossings(t, sig, rising=False)
    # Falling crossings of a sinusoid lagging 40 deg lie 180 deg after its rising ones.
    _, lag_r = lags(rising, crossings(t, ref))
    _, lag_f = lags(falling, crossings(t, ref))
    assert abs(wrap(np.mean(lag_r) - 40.0)) < 0.05
    assert abs(wrap(np.mean(lag_f) - 220.0)) < 0.05


def test_crossing_times_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, -0.5, 1.5, 2.0])
    assert crossings(t, v) == pytest.approx([1.25])


def test_largest_step_unequal_both_orders():
    small_then_big = [10.0, 10.3, 11.2, 11.5]
    big_then_small = [10.0, 10.9, 11.2, 11.5]
    assert largest_step(small_then_big) == (pytest.approx(0.9), 1)
    assert largest_step(big_then_small) == (pytest.approx(0.9), 0)
    # Across 0/360 the step is folded: 359.8 -> 0.4 is 0.6, not 359.4.
    assert largest_step([359.5, 359.8, 0.4]) == (pytest.approx(0.6), 1)
    # A negative step counts by its size.
    assert largest_step([20.0, 19.9, 18.6]) == (pytest.approx(1.3), 1)


def step_record(before, after, t_edge, tau, t_end=8e-9):
    """Crossing times once a period, the phase moving from before to after with time constant tau."""
    times = np.arange(0.2e-9, t_end, T)
    delta = wrap(after - before)
    lag = np.where(times < t_edge, before, after - delta * np.exp(-(times - t_edge) / tau))
    return times, lag % 360


def test_settling_of_a_rising_step():
    times, lag = step_record(10.0, 190.0, 2.0e-9, 0.2e-9)
    got = settling(times, lag, 2.0e-9, 190.0, before=10.0)
    # 180 deg decaying with tau 0.2 ns is within 1 deg after 0.2*ln(180) = 1.04 ns; crossings are
    # 0.4 ns apart, so the settled edge is the first crossing after 1.04 ns.
    expected = times[times >= 2.0e-9 + 0.2e-9 * math.log(180.0)][0] - 2.0e-9
    assert got == pytest.approx(expected)


def test_settling_of_a_sign_flipped_step():
    times, lag = step_record(190.0, 10.0, 2.0e-9, 0.2e-9)
    got = settling(times, lag, 2.0e-9, 10.0, before=190.0)
    expected = times[times >= 2.0e-9 + 0.2e-9 * math.log(180.0)][0] - 2.0e-9
    assert got == pytest.approx(expected)
    # The same record judged against the wrong final phase never settles.
    with pytest.raises(MeasureError):
        settling(times, lag, 2.0e-9, 190.0, before=190.0)


def test_settling_fails_when_the_output_moves_before_its_edge():
    times, lag = step_record(10.0, 190.0, 2.0e-9, 0.2e-9)
    with pytest.raises(MeasureError, match="before its edge"):
        settling(times, lag, 2.4e-9, 190.0, before=10.0)


def test_settling_fails_when_not_settled_at_the_end():
    times, lag = step_record(10.0, 190.0, 2.0e-9, 2e-9, t_end=4e-9)
    with pytest.raises(MeasureError, match="not settled"):
        settling(times, lag, 2.0e-9, 190.0)


def test_good_case_file_reads_its_phase():
    t, v = read_wrdata(CASES / "wave_good.dat", ["sig", "ref"])
    assert abs(wrap(phase(t, v["sig"], v["ref"], 1e-9, 3.5e-9) - 100.0)) < 0.05


def test_truncated_file_fails():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "wave_truncated.dat", ["sig", "ref"])


def test_record_too_short_for_its_window_fails():
    t, v = read_wrdata(CASES / "wave_good.dat", ["sig", "ref"])
    keep = t < 0.6e-9
    with pytest.raises(MeasureError, match="does not span"):
        phase(t[keep], v["sig"][keep], v["ref"][keep], 1e-9, 3.5e-9)


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(CASES / "wave_garbled.dat", ["sig", "ref"])


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(CASES / "wave_absent.dat", ["sig", "ref"])


def test_stuck_signal_gives_no_phase():
    t, sig, ref = carrier(30.0)
    with pytest.raises(MeasureError, match="crossings"):
        phase(t, np.full_like(sig, 0.2), ref, 1e-9, 3.5e-9)


def test_wrong_column_count_fails():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "wave_good.dat", ["sig", "ref", "extra"])


# ---- a window still moving (T5): the halves of a read window must agree within 0.1 degree ----

def stepped_carrier(step_deg, t_step=2.25e-9, t_end=4e-9, dt=2e-12):
    t = np.arange(0, t_end + dt / 2, dt)
    lag = np.where(t >= t_step, 40.0 + step_deg, 40.0)
    return t, 0.3 * np.sin(2 * np.pi * F * t - np.radians(lag)), np.sin(2 * np.pi * F * t)


def test_window_still_moving_is_refused():
    t, sig, ref = stepped_carrier(0.3)
    with pytest.raises(MeasureError, match="still moving"):
        phase(t, sig, ref, 1e-9, 3.5e-9)
    # a step the other way is refused too
    t, sig, ref = stepped_carrier(-0.3)
    with pytest.raises(MeasureError, match="still moving"):
        phase(t, sig, ref, 1e-9, 3.5e-9)


def test_window_that_has_stopped_is_read():
    # 0.05 deg between the halves is within the 0.1 deg allowed: read, as the mean of both halves
    t, sig, ref = stepped_carrier(0.05)
    got = phase(t, sig, ref, 1e-9, 3.5e-9)
    assert 40.0 < got < 40.05


def test_moving_case_file_is_refused_and_its_halves_read_alone():
    t, v = read_wrdata(CASES / "wave_moving.dat", ["sig", "ref"])
    with pytest.raises(MeasureError, match="still moving"):
        phase(t, v["sig"], v["ref"], 1e-9, 3.5e-9)
    # each side of the step, read alone, is still and gives its own lag
    assert abs(wrap(phase(t, v["sig"], v["ref"], 0.3e-9, 1.8e-9) - 100.0)) < 0.05
    assert abs(wrap(phase(t, v["sig"], v["ref"], 1.9e-9, 3.5e-9) - 100.5)) < 0.05


def test_window_needs_four_crossings():
    t, sig, ref = carrier(30.0)
    with pytest.raises(MeasureError, match="need 4"):
        phase(t, sig, ref, 1e-9, 2.1e-9)


# ---- binary raw files (tb/noise.py) ----

def raw_case(tmp_path, cut=0):
    sys.path.insert(0, str(CASES))
    from make_cases import raw_bytes
    path = tmp_path / "case.raw"
    blob = raw_bytes()
    path.write_bytes(blob[:len(blob) - cut])
    return path


def test_raw_file_reads_its_variables_and_last_point(tmp_path):
    names, kinds, data = read_raw(raw_case(tmp_path))
    assert names == ["time", "v(a)", "v(b)", "i(v1)"]
    assert kinds == ["time", "voltage", "voltage", "current"]
    assert data.shape == (801, 4)
    assert data[-1, 0] == pytest.approx(4e-9) and data[-1, 2] == pytest.approx(0.6)
    assert data[-1, 3] == pytest.approx(-1e-3)
    # v(a) is the 0.15 V carrier: a quarter period in, it is at its peak
    assert data[20, 1] == pytest.approx(0.15)


def test_truncated_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="bytes of data"):
        read_raw(raw_case(tmp_path, cut=16))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_raw(tmp_path / "absent.raw")


def kick_record(held=350.5, bump=-0.6, at=1.5e-9, t_edge=2.0e-9, t_end=7.0e-9, width=0.3e-9):
    """Crossing times once a period and a phase held at `held` (near the wrap) that an edge at
    t_edge bumps by `bump` degrees, a Gaussian in time `at` after it."""
    times = np.arange(0.2e-9, t_end, T)
    lag = held + bump * np.exp(-(((times - t_edge - at) / width) ** 2))
    return times, lag % 360


def test_excursion_of_a_known_kick_in_both_signs():
    for bump in (-0.6, 0.45):
        times, lag = kick_record(bump=bump)
        got, when = excursion(times, lag, 2.0e-9, 7.0e-9, 350.5)
        # the crossing nearest 3.5 ns sits 0.1 ns from the bump's top: exp(-(0.1/0.3)^2) = 0.895;
        # the phase sits near 360, so an unwrapped difference would read about 350 degrees
        assert got == pytest.approx(abs(bump) * math.exp(-(0.1 / 0.3) ** 2), rel=1e-6)
        assert when == pytest.approx(times[np.argmin(np.abs(times - 3.5e-9))])
    # crossings before the edge do not count: the bump placed before it reads nothing
    times, lag = kick_record(at=-1.0e-9)
    got, _ = excursion(times, lag, 2.0e-9, 7.0e-9, 350.5)
    assert got < 1e-3


def test_excursion_of_a_carrier_waveform():
    # a 0.5 degree lag added for one period 1.6 ns after the edge, read from the waveform itself
    t = np.arange(0, 6e-9, 1e-12)
    lag = 100.0 + 0.5 * ((t > 3.6e-9) & (t < 4.0e-9))
    sig = np.sin(2 * np.pi * F * t - np.radians(lag))
    ref = np.sin(2 * np.pi * F * t)
    times, lags_ = lags_in(t, sig, ref, 2.0e-9, 5.8e-9)
    got, when = excursion(times, lags_, 2.0e-9, 5.8e-9, 100.0)
    assert got == pytest.approx(0.5, abs=0.01)
    assert 3.6e-9 < when < 4.0e-9


def test_excursion_of_garbled_or_short_input_fails():
    times, lag = kick_record()
    bad = lag.copy()
    bad[9] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        excursion(times, bad, 2.0e-9, 7.0e-9, 350.5)
    with pytest.raises(MeasureError, match="differ in length"):
        excursion(times, lag[:-1], 2.0e-9, 7.0e-9, 350.5)
    # a record cut 1 ns after the edge: too few crossings, then crossings that stop short of the span
    keep = times < 3.0e-9
    with pytest.raises(MeasureError, match="crossings from"):
        excursion(times[keep], lag[keep], 2.0e-9, 7.0e-9, 350.5)
    keep = times < 4.5e-9
    with pytest.raises(MeasureError, match="stop at"):
        excursion(times[keep], lag[keep], 2.0e-9, 7.0e-9, 350.5)
    with pytest.raises(MeasureError, match="reference"):
        excursion(times, lag, 2.0e-9, 7.0e-9, float("nan"))
