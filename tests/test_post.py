"""Tests of the benches' own figures: the mismatch bench's bit weights (phasor/post.py) and the noise
bench's carrier amplitude (tb/noise.py). Known answers, and missing or garbled inputs that must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from phasor.measure import MeasureError  # noqa: E402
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
