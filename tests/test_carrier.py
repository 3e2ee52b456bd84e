"""Tests of phasor/carrier.py on synthetic waveforms written as the bench writes them (carrier.dat):
known lags per window, worst-picks in both orders, and records that must give no figure."""
import itertools
import math

import numpy as np
import pytest

from phasor import carrier
from phasor.measure import MeasureError, wrap

F = 2.5e9
W = 2 * np.pi * F
DT = 5e-12
T_FIRST, T_WIN = 3.8e-9, 3.1e-9
# the bench's order of windows: (carrier 0 = I / 1 = Q, ROT, SGI, SGQ), one line changing at a time
ORDER = [(0, 0, 0, 0), (0, 0, 0, 1), (0, 0, 1, 1), (0, 0, 1, 0), (0, 1, 1, 0), (0, 1, 1, 1),
         (0, 1, 0, 1), (0, 1, 0, 0), (1, 1, 0, 0), (1, 1, 0, 1), (1, 1, 1, 1), (1, 1, 1, 0),
         (1, 0, 1, 0), (1, 0, 1, 1), (1, 0, 0, 1), (1, 0, 0, 0)]


def write_run(folder, lag_of, amp_of=lambda key: 0.15, drift=None, t_win=T_WIN, log="Initial op finished\n",
              div_err=0.0, keys=ORDER):
    """A run folder with carrier.dat and run.log; lag_of(key) is each window's lag in degrees."""
    n = len(keys)
    t_end = T_FIRST + (n - 1) * t_win + 0.45e-9
    t = np.arange(0.0, t_end, DT)
    bounds = [T_FIRST + k * t_win for k in range(n - 1)]
    k_of = np.searchsorted(np.array(bounds), t, side="right")
    # the output follows the selects 0.4 ns late, as lo_gen, quad and limiter make it
    k_out = np.searchsorted(np.array(bounds) + 0.4e-9, t, side="right")
    lag = np.array([lag_of(keys[k]) for k in range(n)])[k_out]
    amp = np.array([amp_of(keys[k]) for k in range(n)])[k_out]
    if drift is not None:
        lag = lag + drift(t, k_out)
    vout = 0.25 * np.sin(W * t - np.radians(lag))
    vx = amp * np.sin(W * t - np.radians(lag))
    vi = 0.45 * np.sin(W * t)
    vq = 0.45 * np.sin(W * t - np.radians(90.0 + div_err))
    levels = np.array(keys)[k_of]
    lines = {"rot": 1.2 * levels[:, 1], "sgi": 1.2 * levels[:, 2], "sgq": 1.2 * levels[:, 3],
             "seli": 0.7 * (1 - levels[:, 0]), "selq": 0.7 * levels[:, 0]}
    cols = [vout, vx, vi, vq, lines["rot"], lines["sgi"], lines["sgq"], lines["seli"], lines["selq"]]
    data = np.column_stack([x for c in cols for x in (t, c)])
    np.savetxt(folder / "carrier.dat", data, fmt="%.9e")
    (folder / "run.log").write_text(log)
    return folder


# Known states, degrees of lag. I+ direct 200.0; I- direct 380.6 (duty +0.6); Q+ direct 290.9 and
# Q- direct 470.5 (duty -0.4); so the polarity centres are I 200.3 and Q 290.7: quadrature +0.4.
# Rotated: I+ 248.0 and I- 428.9 (theta_rot 48.0 and 48.3: rot_pol_i +0.3, duty +0.9), Q+ 339.4 and
# Q- 519.0 (theta_rot 48.5 both, duty -0.4); theta_rot I 48.15, Q 48.5, overall 48.325, skew +0.35;
# polarity centres I 248.45, Q 339.2: quadrature rotated +0.75.
STATE = {(0, 0, 0): 200.0, (0, 0, 1): 380.6, (1, 0, 0): 290.9, (1, 0, 1): 470.5,
         (0, 1, 0): 248.0, (0, 1, 1): 428.9, (1, 1, 0): 339.4, (1, 1, 1): 519.0}


def state_of(key):
    c, rot, sgi, sgq = key
    return (c, rot, sgi if c == 0 else sgq)


def idle_sign(key):
    c, rot, sgi, sgq = key
    return 1 if (sgq if c == 0 else sgi) else -1


def known_lag(key, idle=0.0):
    return STATE[state_of(key)] + idle * idle_sign(key)


@pytest.fixture
def known(tmp_path):
    # the idle carrier moves each window by +-1.5 deg; the phasor mean of a state's two windows cancels it
    return carrier.figures(write_run(tmp_path, lambda k: known_lag(k, 1.5), div_err=-0.7))


def test_eight_states_read_their_known_lags(known):
    for (c, rot, pol), lag in STATE.items():
        name = f"phase_{'iq'[c]}{'pn'[pol]}_{('dir', 'rot')[rot]}_deg"
        assert abs(wrap(known[name] - lag)) < 0.01, name
    assert known["idle_shift_max_deg"] == pytest.approx(1.5, abs=0.01)


def test_terms_have_their_sign_and_size(known):
    expect = {"duty_i_dir_deg": 0.6, "duty_i_rot_deg": 0.9, "duty_q_dir_deg": -0.4, "duty_q_rot_deg": -0.4,
              "quad_err_dir_deg": 0.4, "quad_err_rot_deg": 0.75, "iq_quad_err_deg": 0.75,
              "theta_rot_ip_deg": 48.0, "theta_rot_in_deg": 48.3, "theta_rot_qp_deg": 48.5,
              "theta_rot_qn_deg": 48.5, "theta_rot_i_deg": 48.15, "theta_rot_q_deg": 48.5,
              "theta_rot_deg": 48.325, "rot_skew_deg": 0.35, "rot_pol_i_deg": 0.3, "rot_pol_q_deg": 0.0,
              "div_quad_err_deg": -0.7}
    for name, value in expect.items():
        # 0.01 deg: a swapped sign (-value) or a factor of 2 (2 value, value / 2) misses by 0.2 or more
        assert known[name] == pytest.approx(value, abs=0.01), name


def test_amplitude_is_the_fundamental_of_the_limiter_input(tmp_path):
    fig = carrier.figures(write_run(tmp_path, known_lag, amp_of=lambda k: 0.12 if k[0] == 0 else 0.18))
    assert fig["amp_ip_dir_mv"] == pytest.approx(120.0, rel=1e-3)
    assert fig["amp_qn_rot_mv"] == pytest.approx(180.0, rel=1e-3)


def test_quadrature_worst_picked_in_both_orders(tmp_path):
    # quadrature 0.2 direct and -0.5 rotated, then the other way round: the row reads 0.5 both times
    for qd, qr in ((0.2, -0.5), (-0.5, 0.2)):
        def lag(key):
            c, rot, _, _ = key
            return known_lag(key) - (0.4 if c and not rot else 0.75 if c else 0.0) + (qd if c and not rot else qr if c else 0)
        folder = tmp_path / f"q{qd}"
        folder.mkdir()
        fig = carrier.figures(write_run(folder, lag))
        assert fig["quad_err_dir_deg"] == pytest.approx(qd, abs=0.01)
        assert fig["quad_err_rot_deg"] == pytest.approx(qr, abs=0.01)
        assert fig["iq_quad_err_deg"] == pytest.approx(0.5, abs=0.01)


def test_worst_keeps_the_sign_of_the_largest_in_either_order():
    assert carrier.worst([0.1, -0.5, 0.3]) == -0.5
    assert carrier.worst([0.3, -0.5, 0.1]) == -0.5
    assert carrier.worst([-0.2, 0.7]) == 0.7
    assert carrier.worst([0.7, -0.2]) == 0.7
    with pytest.raises(MeasureError):
        carrier.worst([])


# ---- junction steps: against an independent computation by the mapper's rules ----

def mapper_output(m, quadrant, rot, qoff, a):
    """Output phasor for table weight a in word quadrant `quadrant` (rtl/phase_mapper.sv rules)."""
    cq = (quadrant + qoff) % 4
    sgi, sgq = int(cq in (1, 2)), int(cq in (2, 3))
    w_ic = a if cq % 2 == 0 else 1 - a
    return w_ic * m[(0, rot, sgi, sgq)] + (1 - w_ic) * m[(1, rot, sgi, sgq)]


def lag_deg(z):
    return math.degrees(-np.angle(z)) % 360.0


def bisect_weight(m, rot, qoff, target):
    lo, hi = 0.0, 1.0  # the lag falls as a rises in every quadrant
    for _ in range(80):
        mid = (lo + hi) / 2
        if wrap(lag_deg(mapper_output(m, 0, rot, qoff, mid)) - target) > 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def reference_steps(m, lo, hi):
    (lo_rot, lo_qoff), (hi_rot, hi_qoff) = lo, hi
    start = lag_deg(mapper_output(m, 0, hi_rot, hi_qoff, 1.0))
    stop = lag_deg(mapper_output(m, 0, lo_rot, lo_qoff, 0.0))
    target = start + wrap(stop - start) / 2
    a_lo, a_hi = bisect_weight(m, lo_rot, lo_qoff, target), bisect_weight(m, hi_rot, hi_qoff, target)
    steps = [wrap(lag_deg(mapper_output(m, q, hi_rot, hi_qoff, a_hi)) - lag_deg(mapper_output(m, q, lo_rot, lo_qoff, a_lo)))
             for q in range(4)]
    return [wrap(s - steps[0]) for s in steps[1:]]


def window_phasors(lag_of, amp_of=lambda key: 1.0):
    return {key: carrier.phasor(amp_of(key), lag_of(key)) for key in itertools.product((0, 1), repeat=4)}


def ideal_lag(key, theta=47.0, quad=0.0, duty_i=0.0):
    c, rot, sgi, sgq = key
    pol = sgi if c == 0 else sgq
    return 10.0 + 90.0 * c + quad * c + 180.0 * pol + theta * rot + (duty_i if c == 0 and pol else 0.0)


def with_feedthrough(theta, f, angle):
    """Windows of ideal carriers plus each LO's feedthrough, additive: F of a carrier state is f at
    `angle` from that state's own phase, so it turns with the carrier (I+ -> Q+ -> I- -> Q-)."""
    def lo(c, rot, pol):
        return carrier.phasor(1.0, ideal_lag((c, rot, pol, pol), theta))
    def window(key):
        c, rot, sgi, sgq = key
        active = lo(c, rot, sgi if c == 0 else sgq)
        ft = f * np.exp(-1j * np.radians(angle))
        return active + ft * (lo(0, rot, sgi) + lo(1, rot, sgq))
    return {key: window(key) for key in itertools.product((0, 1), repeat=4)}


@pytest.mark.parametrize("terms", [dict(quad=1.8), dict(duty_i=1.0), dict(quad=-0.7, duty_i=0.5, theta=35.0)])
def test_junction_steps_match_the_mapper_rules(terms):
    m = window_phasors(lambda k: ideal_lag(k, **terms), lambda k: 1.0 + 0.05 * k[0])
    for args, lo, hi in (((0, 0, 1), (0, 0), (1, 0)), ((1, -1, 0), (1, -1), (0, 0))):
        got = carrier.junction_steps(m, *args)
        ref = reference_steps(m, lo, hi)
        assert got == pytest.approx(ref, abs=1e-6)
        assert max(abs(x) for x in got) > 0.05  # the case moves the steps: it tests something


def test_junction_steps_vanish_for_symmetric_carriers():
    # a common delay, any rotation, an amplitude change: no step
    m = window_phasors(lambda k: ideal_lag(k, theta=52.0) + 17.0, lambda k: 0.8)
    for args in ((0, 0, 1), (1, -1, 0)):
        assert carrier.junction_steps(m, *args) == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    # both LOs' feedthrough, turning with the carriers as the quadrants do: no step either
    m = with_feedthrough(41.0, 0.04, 70.0)
    for args in ((0, 0, 1), (1, -1, 0)):
        assert carrier.junction_steps(m, *args) == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_feedthrough_of_the_idle_carrier_cancels_in_the_states(tmp_path):
    # the same additive feedthrough in the waveforms: each state's phasor mean is its carrier plus its
    # own feedthrough, so quadrature and duty read 0 although each window moves by degrees
    m = with_feedthrough(45.0, 0.04, 70.0)
    fig = carrier.figures(write_run(tmp_path, lambda k: carrier.lag_of(m[k]), lambda k: 0.15 * abs(m[k])))
    assert fig["idle_shift_max_deg"] > 0.5
    for name in ("quad_err_dir_deg", "quad_err_rot_deg", "duty_i_dir_deg", "duty_q_rot_deg", "rot_skew_deg",
                 "jstep_rot_deg", "jstep_rotpol_deg"):
        assert fig[name] == pytest.approx(0.0, abs=0.01), name


def test_quadrature_error_gives_the_known_junction_step():
    # Q lags by 90 + e, nothing else: at the ROT-only junction, with a_lo on the direct curve's Q end and
    # a_hi on the rotated curve's I end, quadrant 2 uses (-I, -Q): the same angles as quadrant 0, so
    # its added step is 0; quadrants 1 and 3 swap the roles of the two carriers and see a step.
    m = window_phasors(lambda k: ideal_lag(k, quad=1.0))
    steps = carrier.junction_steps(m, 0, 0, 1)
    assert steps[1] == pytest.approx(0.0, abs=1e-9)
    assert abs(steps[0]) > 0.1 and steps[0] == pytest.approx(steps[2], abs=1e-9)


def test_jstep_worst_over_quadrants(tmp_path):
    fig = carrier.figures(write_run(tmp_path, lambda k: ideal_lag(k, quad=1.0, duty_i=0.5)))
    for name in ("rot", "rotpol"):
        steps = [fig[f"jstep_{name}_q{q}_deg"] for q in (1, 2, 3)]
        assert fig[f"jstep_{name}_deg"] == pytest.approx(max(abs(s) for s in steps))


# ---- records that must give no figure ----

def test_window_that_has_not_settled_fails(tmp_path):
    # window 5 drifts 0.6 deg over its length: its halves, 0.8 ns apart, differ by 0.17 deg
    def drift(t, k):
        start = T_FIRST + 3 * T_WIN
        return np.where(k == 4, 0.6 * (t - start) / T_WIN, 0.0)
    with pytest.raises(MeasureError, match="not settled"):
        carrier.figures(write_run(tmp_path, known_lag, drift=drift))


def test_window_too_short_for_its_read_fails(tmp_path):
    with pytest.raises(MeasureError, match="old state"):
        carrier.figures(write_run(tmp_path, known_lag, t_win=2.7e-9))


def test_missing_state_fails(tmp_path):
    with pytest.raises(MeasureError, match="of the 16"):
        carrier.figures(write_run(tmp_path, known_lag, keys=ORDER[:12]))


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("ok\n")
    with pytest.raises(MeasureError, match="no such"):
        carrier.figures(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, known_lag)
    rows = (tmp_path / "carrier.dat").read_text().splitlines()
    rows[3000] = rows[3000].replace(rows[3000].split()[1], "1.2e-0x5", 1)
    (tmp_path / "carrier.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        carrier.figures(tmp_path)


def test_truncated_waveform_fails(tmp_path):
    write_run(tmp_path, known_lag)
    rows = (tmp_path / "carrier.dat").read_text().splitlines()
    cut = rows[: len(rows) // 2]
    cut[-1] = cut[-1][:40]
    (tmp_path / "carrier.dat").write_text("\n".join(cut) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        carrier.figures(tmp_path)


def test_transient_operating_point_fails(tmp_path):
    write_run(tmp_path, known_lag, log="Transient op started\n")
    with pytest.raises(MeasureError, match="transient"):
        carrier.figures(tmp_path)


def test_post_exits_nonzero_and_prints_no_figure(tmp_path, capsys):
    assert carrier.main(["bench", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_post_prints_figures_of_a_good_run(tmp_path, capsys):
    write_run(tmp_path, known_lag)
    assert carrier.main(["bench", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert float(lines["iq_quad_err_deg"]) == pytest.approx(0.75, abs=0.01)
    # every figure once: a statistic over samples needs one value a sample
    assert len(lines) == len(out.splitlines())


def test_sink_steering_to_both_sides_fails(tmp_path):
    write_run(tmp_path, known_lag)
    data = np.loadtxt(tmp_path / "carrier.dat")
    # the Q side's gate high through the first I windows too: there the sink steers to both inputs
    data[data[:, 0] < T_FIRST + 2 * T_WIN, 17] = 0.7
    np.savetxt(tmp_path / "carrier.dat", data, fmt="%.9e")
    with pytest.raises(MeasureError, match="both quad inputs"):
        carrier.figures(tmp_path)


def test_stuck_select_line_fails(tmp_path):
    write_run(tmp_path, known_lag)
    data = np.loadtxt(tmp_path / "carrier.dat")
    data[:, 11] = 0.0  # SGIL never moves
    np.savetxt(tmp_path / "carrier.dat", data, fmt="%.9e")
    with pytest.raises(MeasureError, match="never switched"):
        carrier.figures(tmp_path)


def test_summary_gives_mean_and_sigma_over_runs(tmp_path, capsys):
    # two runs whose I duty term is +0.6 and +1.0: mean 0.8, sigma (n - 1) 0.2828
    for k, shift in enumerate((0.0, 0.4)):
        folder = tmp_path / f"run{k}"
        folder.mkdir()
        write_run(folder, lambda key: known_lag(key) + (shift if state_of(key) == (0, 0, 1) else 0.0))
    assert carrier.main(["summary", str(tmp_path / "run0"), str(tmp_path / "run1")]) == 0
    line = [l for l in capsys.readouterr().out.splitlines() if l.startswith("duty_i_dir_deg:")][0]
    words = line.split()
    assert float(words[words.index("mean") + 2]) == pytest.approx(0.8, abs=0.005)
    assert float(words[words.index("sigma") + 2]) == pytest.approx(0.2828, abs=0.005)


def test_summary_of_one_run_fails(tmp_path):
    write_run(tmp_path, known_lag)
    assert carrier.main(["summary", str(tmp_path)]) == 1


def test_sensitivity_points_straddle_the_corner(capsys):
    assert carrier.main(["at", "ss_hot", "vdd_lo"]) == 0
    assert capsys.readouterr().out.strip() == "vdd=1.13"
    assert carrier.main(["at", "ss_cold", "temp_hi"]) == 0
    assert capsys.readouterr().out.strip() == "temp=-30"
    assert carrier.main(["at", "tt", "duty_hi"]) == 0
    assert capsys.readouterr().out.strip() == "ck_duty=0.51"
    assert carrier.main(["at", "tt", "vdd_middle"]) == 1


def test_sensitivity_is_the_change_per_unit(tmp_path, capsys):
    # theta_rot 49.0 at the low point and 48.0 at the high one, 20 mV apart: -0.5 deg per 10 mV
    for name, theta in (("vdd_lo", 49.0), ("vdd_hi", 48.0), ("temp_lo", 48.0), ("temp_hi", 48.0),
                        ("duty_lo", 48.0), ("duty_hi", 48.0)):
        folder = tmp_path / "tt" / name / "run"
        folder.mkdir(parents=True)
        write_run(folder, lambda key: known_lag(key) + (theta - 48.0 if key[1] else 0.0))
    assert carrier.main(["sens", str(tmp_path / "tt")]) == 0
    out = capsys.readouterr().out
    line = [l for l in out.splitlines() if "d_theta_rot_deg_per_10mV" in l][0]
    assert float(line.split("=")[1].split()[0]) == pytest.approx(-0.5, abs=0.005)
