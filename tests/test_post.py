"""Tests of the benches' own figures: the posts of the function, settle (steps and kick) and mismatch
benches and their operating-point check (phasor/post.py), and the noise bench's carrier amplitude
(tb/noise.py). Known answers, and missing or garbled inputs that must fail. The function and mismatch
records are tests/cases/*.dat, written by tests/cases/make_cases.py; the settle record is made here."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from phasor.measure import MeasureError  # noqa: E402
from phasor import post  # noqa: E402
from phasor.post import bit_currents, bit_weights, mismatch, settle  # noqa: E402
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


# The settle bench's record (tb/settle.sp's settle.dat), made up: SCLK falls at SETTLE_FALLS, the
# output lags the reference by a phase that jumps at given times.
F_LO = 2.5e9
SETTLE_FALLS = [0.95e-9, 6.75e-9, 11.75e-9, 16.75e-9, 21.75e-9]


def settle_record(path, jumps, kick=0.0, sgil_moves=1, t_end=21.85e-9, dt=2e-12, vdd=1.2):
    """Writes settle.dat: phase 60 deg, then each (time, phase) of `jumps`; `kick` degrees added from
    1.0 to 1.4 ns after the third falling edge (the same-word edge); DS7 rises 0.3 ns after the
    second falling edge, SGIL falls 0.2 ns after it (and rises again 0.5 ns later if sgil_moves is
    2). Columns as wrdata writes them: time and value for each vector."""
    t = np.arange(0, t_end, dt)
    ph = np.full_like(t, 60.0)
    for at, value in jumps:
        ph[t >= at] = value
    edge = SETTLE_FALLS[2]
    ph[(t >= edge + 1.0e-9) & (t < edge + 1.4e-9)] += kick
    ref = np.sin(2 * np.pi * F_LO * t)
    out = 0.2 * np.sin(2 * np.pi * F_LO * t - np.radians(ph))
    sclk = np.full_like(t, vdd)
    for fall in SETTLE_FALLS:
        sclk[(t >= fall) & (t < fall + 2.5e-9)] = 0.0
    sclk[t < 0.25e-9] = 0.0
    e1 = SETTLE_FALLS[1]
    ds7 = np.where(t >= e1 + 0.3e-9, 0.7, 0.0)
    sgil = np.where(t >= e1 + 0.2e-9, 0.0, vdd)
    if sgil_moves == 2:
        sgil = np.where(t >= e1 + 0.7e-9, vdd, sgil)
    vsw = np.full_like(t, 0.7)
    cols = [out, ref, sclk, ds7, sgil, vsw]
    with open(path / "settle.dat", "w") as f:
        for k in range(len(t)):
            f.write(" ".join(f"{t[k]:.6e} {c[k]:.6e}" for c in cols) + "\n")
    (path / "run.log").write_text("Doing analysis at TEMP = 85.000000\n")


def first_rising_crossing(after, phase_deg):
    """The first rising crossing at or after `after` of 0.2 sin(2 pi f t - phase)."""
    k = math.ceil((after * F_LO - phase_deg / 360.0) - 1e-9)
    return (k + phase_deg / 360.0) / F_LO


def test_settle_post_reads_known_steps_and_kick(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    e1, e3 = SETTLE_FALLS[1], SETTLE_FALLS[3]
    # steps land 1.1 ns and 0.9 ns after their edges, whole; a 0.6 deg kick after the same-word edge
    settle_record(tmp_path, [(e1 + 1.1e-9, 240.0), (e3 + 0.9e-9, 62.0)], kick=0.6)
    settle(tmp_path)
    out = capsys.readouterr().out
    got = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("settle_ns")]
    want = [(first_rising_crossing(e1 + 1.1e-9, 240.0) - e1) * 1e9, (first_rising_crossing(e3 + 0.9e-9, 62.0) - e3) * 1e9]
    assert got == pytest.approx(want, abs=2e-3)
    kick = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("edge_kick_deg")]
    assert kick == pytest.approx([0.6], abs=0.01)
    assert "ds7_delay_ps = 300" in out and "sgil_delay_ps = 200" in out


def test_settle_post_refuses_a_broken_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    e1, e3 = SETTLE_FALLS[1], SETTLE_FALLS[3]
    # a run cut before the last falling edge: the second step's own phase cannot be read
    settle_record(tmp_path, [(e1 + 1.1e-9, 240.0), (e3 + 0.9e-9, 62.0)], t_end=21.5e-9)
    with pytest.raises(MeasureError, match="run ends before word 3"):
        settle(tmp_path)
    # a select line that moves twice after its edge (R2 probe)
    settle_record(tmp_path, [(e1 + 1.1e-9, 240.0), (e3 + 0.9e-9, 62.0)], sgil_moves=2)
    with pytest.raises(MeasureError, match="sgil crossed 2 times"):
        settle(tmp_path)
    # one garbled value in the record
    settle_record(tmp_path, [(e1 + 1.1e-9, 240.0), (e3 + 0.9e-9, 62.0)])
    lines = (tmp_path / "settle.dat").read_text().splitlines()
    lines[5000] = lines[5000].replace(lines[5000].split()[1], "nan?", 1)
    (tmp_path / "settle.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        settle(tmp_path)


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


# ---- the noise bench's contributor table (tb/noise.py device_noise, contributors) ----
# noise_devices_small.txt: R_L 3 nV, two DAC sinks 2 nV each, a sample_ff device 1 nV, a bench
# resistor 1 nV: 9 + 4 + 4 + 1 + 1 = 19, against a total of 5 nV (25): the file is not whole.
# With the total at sqrt(19) nV it is: shares 47.4 % (R_L), 42.1 % (the two sinks together), 5.3 %.


def test_noise_devices_must_add_to_the_total():
    with pytest.raises(MeasureError):
        noise.device_noise(CASES / "noise_devices_small.txt")


def test_noise_contributors_known_answer(tmp_path):
    text = (CASES / "noise_devices_small.txt").read_text()
    total = math.sqrt(19) * 1e-9
    (tmp_path / "d.txt").write_text(text.replace("onoise_spectrum = 5.0000000000e-09",
                                                 f"onoise_spectrum = {total:.10e}"))
    totals, t = noise.device_noise(tmp_path / "d.txt")
    # device totals only: no sub-term (flicker, idid, body thermal) is read as a device
    assert sorted(totals) == ["rckp", "xdac.xu_r00c00.xs", "xdac.xu_r01c00.xs", "xquad.xrlp", "xsff.xd7.xfp"]
    top, shares = noise.contributors(totals, t, count=3)
    # the sinks are taken together (8 nV^2), below R_L (9 nV^2): squares, not densities, are added
    assert [r[0] for r in top] == ["xquad.xrlp", "xdac.xu_*.xs", "xsff.xd7.xfp"]
    assert top[0][4] == pytest.approx(100 * 9 / 19) and top[1][4] == pytest.approx(100 * 8 / 19)
    assert top[1][1] == 2 and top[1][3] == pytest.approx(math.sqrt(8) * 1e-9)
    assert shares["quad"] == pytest.approx(100 * 9 / 19) and shares["bench"] == pytest.approx(100 / 19)


def test_noise_devices_empty_file_fails(tmp_path):
    (tmp_path / "d.txt").write_text("frequency = 2e7\n")
    with pytest.raises(MeasureError):
        noise.device_noise(tmp_path / "d.txt")
