"""Tests of the model bench's measurements (phasor/model_fit.py): known answers tight enough to catch
a factor of two or a swapped sign, worst picks in both orders, and inputs that must fail."""
import math

import numpy as np
import pytest

from phasor import model_fit as mf
from phasor.measure import MeasureError

F0 = 2.5e9
W0 = 2 * math.pi * F0


def sine(lag_deg, amp=0.2, n=12, per=256, third=0.0):
    """A reference (rising crossings at k T) and a signal amp sin(w t - lag) (+ a third harmonic)."""
    t = np.arange(n * per) / (per * F0)
    ref = np.sin(W0 * t)
    th = W0 * t - math.radians(lag_deg)
    return t, amp * (np.sin(th) + third * np.sin(3 * th)), ref


@pytest.mark.parametrize("lag", [30.0, 120.0, 250.0, 340.0])
def test_window_phasor_known_answer_in_each_quadrant(lag):
    t, v, ref = sine(lag)
    p = mf.window_phasor(t, v, ref, 1e-9, 4e-9)
    assert abs(p) == pytest.approx(0.2, rel=2e-3)
    assert mf.lag_of(p) == pytest.approx(lag, abs=0.05)


def test_window_phasor_fails_on_garbled_or_short_input():
    t, v, ref = sine(30.0)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        mf.window_phasor(t, bad, ref, 1e-9, 4e-9)
    with pytest.raises(MeasureError):
        mf.window_phasor(t, v, ref, 1e-9, 1.5e-9)  # one period only


def square(rise_deg, fall_deg, edge_s, n=12, per=400):
    """An LO pair's differential wave: +-0.4 V, linear edges of edge_s (0-100 %) centred on the rising and
    falling crossings at the given lags."""
    t = np.arange(n * per) / (per * F0)
    ph = (t * F0 * 360.0) % 360.0
    tr = edge_s * F0 * 360.0
    def ramp(x):
        return np.clip(x / tr * 2.0, -1.0, 1.0)
    up = ramp(((ph - rise_deg + 180) % 360) - 180)
    down = ramp(((ph - fall_deg + 180) % 360) - 180)
    v = np.where(((ph - rise_deg) % 360) < ((fall_deg - rise_deg) % 360), 0.4, -0.4)
    # the edges: near each crossing, the ramp
    near_r = np.abs(((ph - rise_deg + 180) % 360) - 180) < tr / 2
    near_f = np.abs(((ph - fall_deg + 180) % 360) - 180) < tr / 2
    v = np.where(near_r, 0.4 * up, v)
    v = np.where(near_f, -0.4 * down, v)
    return t, v, np.sin(W0 * t)


def test_lo_state_reads_rise_fall_and_edge():
    t, v, ref = square(40.0, 225.0, 50e-12)
    rise, fall, edge = mf.lo_state(t, v, ref, 1e-9, 4e-9)
    assert rise == pytest.approx(40.0, abs=0.2)
    assert fall == pytest.approx(225.0, abs=0.2)  # a duty term of +5 degrees
    assert edge == pytest.approx(0.8 * 50e-12, rel=0.05)


def test_separate_known_answer():
    a_i, a_q = 0.1 - 0.05j, 0.03 + 0.2j
    s_i, s_q = mf.separate(a_i + a_q, -a_i + a_q)
    assert s_i == pytest.approx(a_i) and s_q == pytest.approx(a_q)
    with pytest.raises(MeasureError):
        mf.separate(complex("nan"), 1.0)


def test_rising_lag_through_a_pole():
    t, v, ref = sine(60.0, third=0.0)
    x = mf.harmonics(t, v, ref, 1e-9, 4e-9)
    assert mf.rising_lag(x) == pytest.approx(60.0, abs=0.05)
    tau = 40e-12
    assert mf.rising_lag(x, tau) == pytest.approx(60.0 + math.degrees(math.atan(W0 * tau)), abs=0.05)
    # a third harmonic in phase at the crossing leaves it; a pole then moves it by more than the fundamental's
    t, v, ref = sine(60.0, third=0.2)
    x3 = mf.harmonics(t, v, ref, 1e-9, 4e-9)
    assert mf.rising_lag(x3) == pytest.approx(60.0, abs=0.05)


def test_rising_lag_fails_on_two_crossings():
    x = np.zeros(8, complex)
    x[2] = 0.1  # twice the carrier: two rising crossings a period
    with pytest.raises(MeasureError):
        mf.rising_lag(x)


def test_limiter_fit_recovers_pole_and_ampm():
    xs, outs = [], []
    for k, (lag, amp) in enumerate([(10, 0.15), (80, 0.2), (150, 0.25), (200, 0.18), (300, 0.22), (20, 0.16)]):
        t, v, ref = sine(lag, amp=amp, third=0.1 * (k % 2))
        x = mf.harmonics(t, v, ref, 1e-9, 4e-9)
        xs.append(x)
        outs.append(mf.rising_lag(x, 35e-12) + 12.0 - 20.0 * (amp - 0.19))
    tau, d0, d1, pref, rms = mf.limiter_fit(xs, outs)
    assert tau == pytest.approx(35e-12, abs=1.5e-12)
    assert d1 == pytest.approx(-20.0, abs=1.0)
    assert rms < 0.02


def test_limiter_fit_fails_on_few_windows():
    t, v, ref = sine(10)
    x = mf.harmonics(t, v, ref, 1e-9, 4e-9)
    with pytest.raises(MeasureError):
        mf.limiter_fit([x, x, x], [1.0, 2.0, 3.0])


def test_agreement_known_offset_and_worst_in_both_orders():
    model = [10.0, 100.0, 200.0, 350.0]
    whole = [m + 5.0 for m in model]
    whole[1] += 0.4
    worst, offset, res = mf.agreement(model, whole)
    assert offset == pytest.approx(5.1, abs=1e-6)
    assert worst == pytest.approx(0.3, abs=1e-6)
    # the same residuals in reverse order: the same worst
    worst2, _, _ = mf.agreement(model[::-1], whole[::-1])
    assert worst2 == pytest.approx(worst)
    # a sign swap shows: whole less than the model by the same
    worst3, offset3, _ = mf.agreement(model, [m - 5.0 for m in model])
    assert offset3 == pytest.approx(-5.0) and worst3 == pytest.approx(0.0, abs=1e-9)


def test_agreement_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        mf.agreement([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        mf.agreement([1.0, float("nan")], [1.0, 2.0])


def test_steps_about_picks_the_largest_in_both_orders_and_wraps():
    ph = np.arange(1024) * 360.0 / 1024.0
    ph[5] += 0.5   # steps into word 5 (0.85) and out of it (-0.15)
    ph[1020] -= 0.3
    s, w = mf.steps_about(ph, 0, span=8)
    assert s == pytest.approx(360 / 1024 + 0.5) and w == 5
    s2, c2, w2 = mf.worst_step(ph[::-1].copy(), [1023 - 0], span=8)
    assert s2 == pytest.approx(360 / 1024 + 0.5)
    # across word 0 the 360-degree wrap is no step
    s3, _ = mf.steps_about(np.arange(1024) * 360.0 / 1024.0, 0)
    assert s3 == pytest.approx(360 / 1024)


def test_worst_step_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        mf.worst_step(np.zeros(10), [0])
    with pytest.raises(MeasureError):
        mf.worst_step(np.zeros(1024), [])


def table(j_lo=64, j_hi=192):
    return [(i, 1, 1, 0) if i < j_lo else (i, 0, 0, 0) if i < j_hi else (i, 1, 0, 0) for i in range(256)]


def test_junctions_known_answer_and_garbled_tables():
    assert mf.junctions(table(63, 193)) == [63, 193]
    bad = table()
    bad[100] = (100, 1, 0, 0)
    with pytest.raises(MeasureError):
        mf.junctions(bad)
    with pytest.raises(MeasureError):
        mf.junctions(table()[:255])


def test_settle_tau_known_answer_and_failures():
    assert mf.settle_tau(1e-9, math.e * 10.0, 10.0) == pytest.approx(1e-9)
    assert mf.settle_tau(2e-9, -45.0) == pytest.approx(2e-9 / math.log(45.0))
    with pytest.raises(MeasureError):
        mf.settle_tau(1e-9, 0.5)
    with pytest.raises(MeasureError):
        mf.settle_tau(0.0, 45.0)
