"""Tests of the benches' own figures: the posts of the function, settle and mismatch benches and their
operating-point check (phasor/post.py), and the noise bench's carrier amplitude (tb/noise.py). Known
answers, and missing or garbled inputs that must fail. The records are tests/cases/*.dat, written by
tests/cases/make_cases.py."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from phasor.measure import MeasureError  # noqa: E402
from phasor import post  # noqa: E402
from phasor.post import bit_currents, bit_weights, mismatch  # noqa: E402
import noise  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_mismatch_good_case_reads_its_weights():
    vsw, ifs0, ibit, iall = bit_currents(CASES / "mismatch_good.dat")
    assert vsw == pytest.approx(0.711022) and ifs0 == pytest.approx(2.04e-3)
    w = bit_weights(ibit, iall)
    # bit 0 is 1.01 units: +1.000 %; a factor of 2 (I(all) / 127.5) would read -49.5 % or +102 %,
    # and I(IS) taken for I(IC) about +25,000 %
    assert 100 * (w[0] - 1) == pytest.approx(1.0, abs=1e-3)
    assert w[7] == pytest.approx(127.49, abs=1e-3)
    assert w[1:7] == pytest.approx([2, 4, 8, 16, 32, 64], abs=1e-3)


def test_mismatch_post_prints_the_row_figure(tmp_path, capsys):
    (tmp_path / "mismatch.dat").write_text((CASES / "mismatch_good.dat").read_text())
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    mismatch(tmp_path)
    out = capsys.readouterr().out
    assert "unit_dev_pct = 1.00000" in out
    assert "bit_weight_7 = 127.49" in out


def test_mismatch_swapped_bits_fail():
    _, _, ibit, iall = bit_currents(CASES / "mismatch_swapped.dat")
    with pytest.raises(MeasureError, match="bit 1 weighs 4"):
        bit_weights(ibit, iall)


def test_mismatch_truncated_and_garbled_and_missing_fail():
    with pytest.raises(MeasureError, match="7 bit lines"):
        bit_currents(CASES / "mismatch_truncated.dat")
    with pytest.raises(MeasureError, match="garbled line for bit 3"):
        bit_currents(CASES / "mismatch_garbled.dat")
    with pytest.raises(MeasureError, match="no such"):
        bit_currents(CASES / "mismatch_absent.dat")


def test_mismatch_transient_fallback_gives_no_figure(tmp_path):
    (tmp_path / "mismatch.dat").write_text((CASES / "mismatch_good.dat").read_text())
    (tmp_path / "run.log").write_text("Transient op started\n")
    with pytest.raises(MeasureError, match="fell back"):
        mismatch(tmp_path)


def test_full_scale_moving_with_the_code_fails():
    _, _, ibit, iall = bit_currents(CASES / "mismatch_good.dat")
    iall = iall.copy()
    iall[5] *= 1.02
    with pytest.raises(MeasureError, match="full scale moves"):
        bit_weights(ibit, iall)


def carrier_record(amp, grow=0.0):
    """XP-XN over the noise bench's run: a carrier of amplitude amp from T_CARRIER on, growing by
    the fraction `grow` over the read window."""
    t = np.arange(noise.T_CARRIER - 0.2e-9, noise.T_END, 2e-12)
    span = noise.N_PERIODS / noise.F_CARRIER
    a = amp * (1 + grow * np.clip((t - noise.T_CARRIER) / span, 0, 1))
    return t, a * np.sin(2 * math.pi * noise.F_CARRIER * t + 0.7)


def test_carrier_amplitude_known():
    t, v = carrier_record(0.15)
    # 150 mV: a factor of 2 (peak-to-peak, or the one-sided density's 2) would read 300 or 75 mV
    assert noise.carrier_amplitude(t, v) == pytest.approx(0.15, rel=1e-3)


def test_carrier_still_growing_fails_and_a_small_drift_passes():
    t, v = carrier_record(0.15, grow=0.03)
    with pytest.raises(MeasureError, match="still moving"):
        noise.carrier_amplitude(t, v)
    t, v = carrier_record(0.15, grow=-0.03)
    with pytest.raises(MeasureError, match="still moving"):
        noise.carrier_amplitude(t, v)
    t, v = carrier_record(0.15, grow=0.004)
    assert noise.carrier_amplitude(t, v) == pytest.approx(0.15, rel=3e-3)


def test_carrier_window_outside_the_run_fails():
    t, v = carrier_record(0.15)
    keep = t < noise.T_CARRIER + 1e-9
    with pytest.raises(MeasureError, match="does not span"):
        noise.carrier_amplitude(t[keep], v[keep])


# ---- the whole-circuit posts: function and settle (records of tests/cases/make_cases.py) ----

sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

CLEAN_LOG = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 4000\n"


def run_post(tmp_path, bench, case, log=CLEAN_LOG, vdd="1.2", monkeypatch=None):
    """The post as signoff runs it (main, the run folder in --dir); returns (exit code, figures,
    stderr) with figures as {name: [values]}."""
    if case is not None:
        (tmp_path / f"{bench}.dat").write_bytes((CASES / case).read_bytes())
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return post.main([bench, "--dir", str(tmp_path)])


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        out.setdefault(name, []).append(float(value))
    return out


def test_function_post_known_answer(tmp_path, capsys, monkeypatch):
    assert run_post(tmp_path, "function", "function_good.dat", monkeypatch=monkeypatch) == 0
    f = figures(capsys.readouterr().out)
    assert f["divider_first_edge"] == [4]
    # word k lags 10 + 45 k + err_k: each phase to 0.001 deg (a falling edge would read 180 off,
    # a sign error 360 - lag)
    for k, err in enumerate(make_cases.FUNCTION_ERR):
        assert f[f"phase_word{k * 128}"][0] == pytest.approx(10 + 45 * k + err, abs=1e-3)
    # quarter errors err_{k+2} - err_k, largest 0.6 at k = 2: not the 0.05 of k = 6 (wrapped) nor
    # a rotation's 45
    assert f["quarter_err_deg"] == [pytest.approx(0.6, abs=1e-3)]
    assert f["rotation_deg"] == pytest.approx([44.8, 44.5, 45.3, 45.4], abs=1e-3)
    # 16 mA over the seven SCLK periods of the reads at 1.2 V; the 50 mA before them and the 0 after
    # would move it
    assert f["power_mw"] == [pytest.approx(19.2, abs=1e-3)]
    # minima over the run from word 0's read on (the 0.30 V before it is not counted); means over
    # the reads alone (the dips between reads are not counted)
    assert f["ic_min_v"] == [pytest.approx(0.50)] and f["is_min_v"] == [pytest.approx(0.55)]
    assert f["ic_mean_v"] == [pytest.approx(0.62, abs=1e-4)] and f["is_mean_v"] == [pytest.approx(0.63, abs=1e-4)]


def test_function_post_garbled_and_missing_records_give_no_figure(tmp_path, capsys, monkeypatch):
    assert run_post(tmp_path, "function", "function_garbled.dat", monkeypatch=monkeypatch) == 1
    out, err = capsys.readouterr()
    assert out == "" and "not a number" in err and "no figure" in err
    (tmp_path / "function.dat").unlink()
    assert run_post(tmp_path, "function", None, monkeypatch=monkeypatch) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no such" in err


def test_function_post_needs_the_corner_supply(tmp_path, capsys, monkeypatch):
    assert run_post(tmp_path, "function", "function_good.dat", vdd=None, monkeypatch=monkeypatch) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_VDD" in err


def test_settle_post_known_answer(tmp_path, capsys, monkeypatch):
    assert run_post(tmp_path, "settle", "settle_good.dat", monkeypatch=monkeypatch) == 0
    f = figures(capsys.readouterr().out)
    # each step settles at the first crossing after the 1.0 ns of 20 degrees' error: not the 0.2 ns
    # where the output first moves
    assert f["settle_ns"] == pytest.approx([x * 1e9 for x in make_cases.settle_times()], abs=1e-4)
    assert f["settle_ns"] == pytest.approx([1.3611, 1.1611], abs=1e-4)
    assert f["ds7_delay_ps"] == [pytest.approx(150.0, abs=0.05)]
    assert f["sgil_delay_ps"] == [pytest.approx(120.0, abs=0.05)]


def test_settle_post_garbled_record_gives_no_figure(tmp_path, capsys, monkeypatch):
    assert run_post(tmp_path, "settle", "settle_garbled.dat", monkeypatch=monkeypatch) == 1
    out, err = capsys.readouterr()
    assert out == "" and "not a number" in err


def test_settle_post_refuses_a_function_record(tmp_path, capsys, monkeypatch):
    # eight vectors where six are expected: no figure
    assert run_post(tmp_path, "settle", "function_good.dat", monkeypatch=monkeypatch) == 1
    assert "columns" in capsys.readouterr().err


def test_mismatch_post_garbled_and_truncated_give_no_figure(tmp_path, capsys, monkeypatch):
    for case, why in (("mismatch_garbled.dat", "garbled line for bit 3"), ("mismatch_truncated.dat", "7 bit lines"),
                      ("mismatch_swapped.dat", "bit 1 weighs 4")):
        assert run_post(tmp_path, "mismatch", case, monkeypatch=monkeypatch) == 1
        out, err = capsys.readouterr()
        assert out == "" and why in err


def test_mismatch_post_known_answer_through_main(tmp_path, capsys, monkeypatch):
    assert run_post(tmp_path, "mismatch", "mismatch_good.dat", monkeypatch=monkeypatch) == 0
    f = figures(capsys.readouterr().out)
    assert f["unit_dev_pct"] == [pytest.approx(1.0, abs=1e-4)]
    assert f["vsw_v"] == [pytest.approx(0.71102, abs=1e-5)] and f["ifs_ma"] == [pytest.approx(2.04)]


# ---- the operating-point check: ngspice's silent fallback to a transient operating point ----

FALLBACK_LOG = ("Warning: singular matrix\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")


@pytest.mark.parametrize("bench,case", [("function", "function_good.dat"), ("settle", "settle_good.dat"),
                                        ("mismatch", "mismatch_good.dat")])
def test_transient_operating_point_gives_no_figure(tmp_path, capsys, monkeypatch, bench, case):
    # a good record, but the log shows the fallback: no figure from any post
    assert run_post(tmp_path, bench, case, log=FALLBACK_LOG, monkeypatch=monkeypatch) == 1
    out, err = capsys.readouterr()
    assert out == "" and "fell back" in err


@pytest.mark.parametrize("bench,case", [("function", "function_good.dat"), ("settle", "settle_good.dat")])
def test_missing_log_gives_no_figure(tmp_path, capsys, monkeypatch, bench, case):
    assert run_post(tmp_path, bench, case, log=None, monkeypatch=monkeypatch) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no ngspice log" in err


def test_operating_point_check_itself(tmp_path):
    with pytest.raises(MeasureError, match="no ngspice log"):
        post.operating_point(tmp_path)
    (tmp_path / "run.log").write_text(CLEAN_LOG + "Note: Starting dynamic gmin stepping\n")
    post.operating_point(tmp_path)  # gmin stepping is ngspice's own operating point: accepted
    (tmp_path / "run.log").write_text(CLEAN_LOG + "Note: Transient op started\n")
    with pytest.raises(MeasureError, match="fell back"):
        post.operating_point(tmp_path)
