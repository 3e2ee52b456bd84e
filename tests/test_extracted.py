"""Tests of layout/extracted.py on one drawn unit as Magic extracts it (tests/cases/extracted_unit.spice:
the sink's four fingers, each steering device's two, two all-VSS dummy fingers, three capacitors)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "extracted_unit.spice"
_spec = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
ext = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ext)


def devices(path):
    out = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            f = line.split()
            out[(f[2], f[1], f[3])] = dict(t.split("=") for t in f[6:])
    return out


def test_unit_merges_to_the_schematics_three_devices(tmp_path):
    dst = tmp_path / "dac_array.spice"
    ext.main(["extracted.py", str(CASE), str(dst)])
    dev = devices(dst)
    # sink: drain x, source VSS; steering: drain on IC / IS, source x (the schematic's orientation)
    assert set(dev) == {("VB", "net_40_59_44", "VSS"), ("DS0", "IC", "net_40_59_44"),
                        ("DSB0", "IS", "net_40_59_44")}
    sink = dev[("VB", "net_40_59_44", "VSS")]
    assert (sink["w"], sink["l"], sink["ng"]) == ("40u", "10u", "4")
    # summed over the fingers: the kit's ng rule gives the same (as 10.6p, ad 7.6p, ps 62.12u, pd 41.52u)
    assert ext.value(sink["as"]) == pytest.approx(10.6e-12)
    assert ext.value(sink["ad"]) == pytest.approx(7.6e-12)
    assert ext.value(sink["ps"]) == pytest.approx(62.12e-6)
    assert ext.value(sink["pd"]) == pytest.approx(41.52e-6)
    for key in (("DS0", "IC", "net_40_59_44"), ("DSB0", "IS", "net_40_59_44")):
        st = dev[key]
        assert (st["w"], st["l"], st["ng"]) == ("2.88u", "0.13u", "2")
        assert ext.value(st["ad"]) == pytest.approx(0.5472e-12)    # the shared middle strip
        assert ext.value(st["as"]) == pytest.approx(0.9792e-12)    # the two outer strips
        assert ext.value(st["pd"]) == pytest.approx(3.64e-6)
        assert ext.value(st["ps"]) == pytest.approx(7.12e-6)
        assert st["pre_layout"] == "0"
    caps = [l for l in dst.read_text().splitlines() if l.startswith("C")]
    assert len(caps) == 3 and "Cw1 IC net_40_59_44 3.9569e-16" in caps


def test_garbled_device_line_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("X4 net_40_59_44 VB VSS VSS", "X4 net_40_59_44 VB VSS"))
    with pytest.raises(SystemExit):
        ext.main(["extracted.py", str(bad), str(tmp_path / "out.spice")])


def test_missing_input_and_unknown_line_fail(tmp_path):
    with pytest.raises(SystemExit):
        ext.main(["extracted.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("Cw2 DS0 IS 1.5e-18", "R1 DS0 IS 10"))
    with pytest.raises(SystemExit):
        ext.main(["extracted.py", str(bad), str(tmp_path / "out.spice")])
