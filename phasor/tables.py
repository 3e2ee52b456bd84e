"""Sizing tables of dill-phasor: gm/ID, ID/W, gm/gds, fT of sg13_lv_nmos and sg13_lv_pmos, and the
delay of a CMOS inverter per size and fan-out, at the four locked corners, simulated with ngspice.

    python3 -m phasor.tables [--out tables] [--corner tt ...]

Writes tables/mos_<corner>.csv and tables/inv_<corner>.csv (generated files, committed with this
generator; `make tables` remakes them). Every device in cells/ cites the row that sized it, as
"tables/mos_tt.csv n L=0.13 gm/ID=15".

MOS rows: one device, W = 5 um in 5 fingers (so the junction areas are the kit's own for ng = 5),
source and bulk at ground (pmos: at the supply), |VDS| = 0.4 V (the stacks here sit at 0.15 to
0.6 V), VGS swept from 0.2 V to 1.2 V in 25 mV steps. fT = gm / (2 pi Cgg), Cgg from the PSP model: its
intrinsic cgg plus the overlap and fringe capacitances cgsol and cgdol (the intrinsic cgg alone is
about a quarter of the gate's load at L = 0.13 um; an AC measurement of the gate agrees with the sum).

Inverter rows: sg13_lv, L = 0.13 um, Wp = 2 Wn, driven by two inverters of its own size (a real
edge), loaded by FO copies of itself; delays at 50 % of the corner's supply, 800 ps period.
"""
import argparse
import csv
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from phasor import kit

LENGTHS_UM = (0.13, 0.2, 0.35, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
VDS = 0.4
INV_WN_UM = (0.5, 1.0, 2.0, 4.0)
FANOUTS = (1, 2, 4)


def mos_deck(corner, device, length):
    sign = 1 if device == "n" else -1
    dev = f"n.x1.nsg13_lv_{device}mos"
    vars_ = ["ids", "gm", "gds", "cgg", "vdss", "vth", "cgsol", "cgdol"]
    saves = " ".join(f"@{dev}[{v}]" for v in vars_)
    if device == "n":
        body = f"vg g 0 0\nvd d 0 {VDS}\nx1 d g 0 0 sg13_lv_nmos w=5u l={length}u ng=5\n"
    else:  # pmos: source and bulk at the corner's supply, gate and drain below it
        body = (f"vs s 0 {{vdd}}\nvg s g 0\nvd s d {VDS}\n"
                f"x1 d g s s sg13_lv_pmos w=5u l={length}u ng=5\n")
    return (f"* mos table {device} L={length}\n{kit.header(corner)}{body}"
            f".control\nsave {saves}\ndc vg 0.2 1.2 0.025\n"
            f"wrdata mos.dat {saves}\n.endc\n.end\n")


def inv_deck(corner, wn, fo):
    wp = 2 * wn
    inv = lambda name, a, y, m=1: f"x{name}n {y} {a} 0 0 sg13_lv_nmos w={wn}u l=0.13u m={m}\n" \
                                  f"x{name}p {y} {a} vdd vdd sg13_lv_pmos w={wp}u l=0.13u m={m}\n"
    body = ("vdd vdd 0 {vdd}\n"
            "vin in 0 pulse(0 {vdd} 100p 40p 40p 360p 800p)\n"
            + inv("a", "in", "n1") + inv("b", "n1", "n2") + inv("dut", "n2", "n3")
            + inv("ld", "n3", "n4", fo))
    return (f"* inverter table wn={wn} fo={fo}\n{kit.header(corner)}{body}"
            ".tran 1p 2.5n\n"
            ".meas tran tphl trig v(n2) val='vdd/2' rise=2 targ v(n3) val='vdd/2' fall=2\n"
            ".meas tran tplh trig v(n2) val='vdd/2' fall=2 targ v(n3) val='vdd/2' rise=2\n"
            ".meas tran trise trig v(n3) val='0.2*vdd' rise=2 targ v(n3) val='0.8*vdd' rise=2\n"
            ".control\nrun\n.endc\n.end\n")


def read_columns(path, count):
    """wrdata writes (sweep, value) pairs per vector; return the sweep and the values, checked."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            words = [float(w) for w in line.split()]
            if len(words) != 2 * count:
                raise RuntimeError(f"{path}: a row has {len(words)} numbers, not {2 * count}")
            rows.append(words)
    if not rows:
        raise RuntimeError(f"{path}: no rows")
    return rows


def mos_rows(corner, device, length, work):
    folder = Path(work, f"{corner}_{device}_{length}")
    kit.run(mos_deck(corner, device, length), folder)
    out = []
    for r in read_columns(folder / "mos.dat", 8):
        # Cgg: PSP's intrinsic cgg plus the gate's overlap and fringe to source and drain.
        vgs, ids, gm, gds, vdss, vth = r[0], abs(r[1]), abs(r[3]), abs(r[5]), abs(r[9]), r[11]
        cgg = abs(r[7]) + abs(r[13]) + abs(r[15])
        if ids <= 0 or gm <= 0:
            raise RuntimeError(f"{corner} {device} L={length}: no current at VGS={vgs}")
        out.append({
            "device": device, "L_um": length, "VGS": round(vgs, 4), "VDS": VDS,
            "ID_per_W_uA_um": f"{ids / 5.0 * 1e6:.4g}", "gm_ID": f"{gm / ids:.4g}",
            "gm_gds": f"{gm / gds:.4g}", "fT_GHz": f"{gm / (2 * math.pi * cgg) / 1e9:.4g}",
            "Cgg_fF_um": f"{cgg / 5.0 * 1e15:.4g}", "VDSAT": f"{vdss:.4g}", "VTH": f"{abs(vth):.4g}",
        })
    return out


def inv_row(corner, wn, fo, work):
    folder = Path(work, f"{corner}_inv_{wn}_{fo}")
    log = kit.run(inv_deck(corner, wn, fo), folder)
    vals = {}
    for line in log.split("\n"):
        w = line.replace("=", " ").split()
        if len(w) >= 2 and w[0] in ("tphl", "tplh", "trise"):
            vals[w[0]] = float(w[1])
    if set(vals) != {"tphl", "tplh", "trise"}:
        raise RuntimeError(f"{corner} inverter wn={wn} fo={fo}: measures missing ({sorted(vals)})")
    return {"Wn_um": wn, "Wp_um": 2 * wn, "fanout": fo,
            "tphl_ps": f"{vals['tphl'] * 1e12:.2f}", "tplh_ps": f"{vals['tplh'] * 1e12:.2f}",
            "tpd_ps": f"{(vals['tphl'] + vals['tplh']) * 0.5e12:.2f}",
            "trise_20_80_ps": f"{vals['trise'] * 1e12:.2f}"}


def write(path, rows):
    with open(path, "w", newline="") as f:
        f.write("# generated by phasor/tables.py (make tables); do not edit\n")
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def point(corner, device, length, gm_id, folder=None):
    """The row of tables/mos_<corner>.csv at length L nearest the given gm/ID, interpolated in VGS.

    Used from the shell while sizing: python3 -m phasor.tables --query tt n 0.13 15
    """
    path = Path(folder or kit.ROOT / "tables", f"mos_{corner}.csv")
    with open(path) as f:
        rows = [r for r in csv.DictReader(line for line in f if not line.startswith("#"))
                if r["device"] == device and float(r["L_um"]) == float(length)]
    if not rows:
        raise RuntimeError(f"{path}: no rows for {device} L={length}")
    for lo, hi in zip(rows, rows[1:]):
        g0, g1 = float(lo["gm_ID"]), float(hi["gm_ID"])
        if min(g0, g1) <= gm_id <= max(g0, g1) and g0 != g1:
            t = (gm_id - g0) / (g1 - g0)
            return {k: (f"{float(lo[k]) + t * (float(hi[k]) - float(lo[k])):.4g}"
                        if k not in ("device",) else lo[k]) for k in lo}
    raise RuntimeError(f"{path}: gm/ID {gm_id} is outside the {device} L={length} sweep")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(kit.ROOT / "tables"))
    ap.add_argument("--corner", nargs="*", default=list(kit.corners()))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--query", nargs=4, metavar=("CORNER", "DEVICE", "L_UM", "GM_ID"),
                    help="print the interpolated table row instead of simulating")
    args = ap.parse_args(argv)
    if args.query:
        c, d, l, g = args.query
        print(point(c, d, float(l), float(g)))
        return 0
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="phasor_tables_") as work, ThreadPoolExecutor(args.jobs) as pool:
        for corner in args.corner:
            mos = pool.map(lambda a: mos_rows(corner, a[0], a[1], work),
                           [(d, l) for d in "np" for l in LENGTHS_UM])
            write(out / f"mos_{corner}.csv", [r for rows in mos for r in rows])
            inv = pool.map(lambda a: inv_row(corner, a[0], a[1], work),
                           [(wn, fo) for wn in INV_WN_UM for fo in FANOUTS])
            write(out / f"inv_{corner}.csv", list(inv))
            print(f"tables: {corner} written", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
