"""Bit-weight error under a linear threshold gradient: the drawn common-centroid placement against a
plain row-by-row one (make gradient; about 20 s at tt).

Each sink's threshold is shifted by g * (its centre - the array's centre), from the sink centres that
layout/dac_array.py draws, with g = 1 mV over the array's width (234 um, ring included), along x (the rows)
and then along y (across the rows, the same mV/um). The kit's sg13_lv_nmos holds delvto at 0 and
takes no instance threshold, so the shift is a DC source in series with each sink's gate in this
run's own copy of the array (a threshold rise of dV is a gate drive lower by dV at DC): a bench
perturbation, not a part of the circuit. Schematic array, bias from cells/bias.sp, ngspice at tt.

Bits are read as tb/mismatch.sp reads them: IC and IS held at 0.568 V, code 0 and then 2^k; the
weight of bit k is I(bit k) / (I(all) / 255) and its error weight - 2^k, in LSB (units). The plain
placement fills rows 0..15 in reading order with bit 7 (rows 0-7), 6 (8-11), 5 (12-13), 4 (14),
then bits 3..0 and the dummy in row 15.
"""
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from phasor import kit  # noqa: E402

_spec = importlib.util.spec_from_file_location("dac_layout", ROOT / "layout" / "dac_array.py")
lay = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lay)
plan = lay.plan
SLOPE_V_UM = 1e-3 / ((plan.COLS + 2) * lay.PX)          # 1 mV over the array's width


def plain():
    bits = [k for k in range(7, -1, -1) for _ in range(2 ** k)] + ["D"]
    pos = [(r, c) for r in range(plan.ROWS) for c in range(plan.COLS)]
    return dict(zip(pos, bits))


def deck(grid, axis):
    xs = [lay.sink_centre(r, c) for r, c in grid]
    mid = [sum(p[i] for p in xs) / len(xs) for i in (0, 1)]
    # Sparse 1.3: under KLU ngspice refused bias's .nodeset in this deck and the operating point failed
    lines = [kit.header("tt"), ".options sparse", f".include {ROOT}/cells/bias.sp",
             ".subckt unit_dvt VB G GB IC IS VSS dvt=0",
             "vt vbg VB {-dvt}",
             "xs x vbg VSS VSS sg13_lv_nmos w=40u l=10u ng=4",
             "xc IC G x VSS sg13_lv_nmos w=2.88u l=0.13u ng=2",
             "xd IS GB x VSS sg13_lv_nmos w=2.88u l=0.13u ng=2",
             ".ends unit_dvt",
             "vdd vdd 0 {vdd}", "vrange range 0 {vdd}",
             "xbias range vb vsw vbn vdd 0 bias", ".nodeset v(vb)=0.27 v(xbias.vbx)=0.27",
             "vic ic 0 0.568", "vis is 0 0.568"]
    for (r, c), v in sorted(grid.items()):
        if v == "D":
            continue
        dv = SLOPE_V_UM * (lay.sink_centre(r, c)[axis] - mid[axis])
        lines.append(f"xu_r{r:02d}c{c:02d} vb ds{v} dsb{v} ic is 0 unit_dvt dvt={dv:.6e}")
    for k in range(8):
        lines += [f"vg{k} ds{k} 0 0", f"vgb{k} dsb{k} 0 0.72"]
    lines += [".control", "op", "let vsw_v = v(vsw)", 'set vsw_v = "$&vsw_v"',
              "foreach k 7 6 5 4 3 2 1 0", "  alter vgb$k dc = $vsw_v", "end",
              "foreach k 0 1 2 3 4 5 6 7",
              "  alter vg$k dc = $vsw_v", "  alter vgb$k dc = 0", "  op",
              "  let ibit = -i(vic)", "  let iall = -i(vic) - i(vis)",
              '  echo "BIT $k $&ibit $&iall"',
              "  alter vg$k dc = 0", "  alter vgb$k dc = $vsw_v", "end", ".endc", ".end"]
    return "* dac_array threshold-gradient run\n" + "\n".join(lines) + "\n"


def weights(log):
    """{k: error of bit k in LSB} from the BIT lines of a run's log; every bit must be there."""
    errs = {}
    for line in log.splitlines():
        f = line.split()
        if len(f) == 4 and f[0] == "BIT":
            k, ibit, iall = int(f[1]), float(f[2]), float(f[3])
            errs[k] = ibit / (iall / 255) - 2 ** k
    if sorted(errs) != list(range(8)):
        raise SystemExit(f"gradient run gave bits {sorted(errs)}, not 0..7")
    return errs


def main():
    print(f"threshold gradient {SLOPE_V_UM * 1e6:.3f} uV/um (1 mV over the array's "
          f"{(plan.COLS + 2) * lay.PX:.0f} um width, ring included); bit-weight error in LSB, tt, schematic")
    print("placement        axis  " + " ".join(f"{'bit' + str(k):>8}" for k in range(8)) + "   largest")
    for name, grid in (("common-centroid", plan.placement()), ("row-by-row", plain())):
        for axis, aname in ((0, "x"), (1, "y")):
            folder = ROOT / "build" / "gradient" / f"{name}_{aname}"
            errs = weights(kit.run(deck(grid, axis), folder, name="gradient"))
            worst = max(errs.values(), key=abs)
            print(f"{name:16s} {aname:>4}  " + " ".join(f"{errs[k]:+8.4f}" for k in range(8))
                  + f"  {worst:+8.4f}")


if __name__ == "__main__":
    main()
