"""Draw the dac_array layout of dill-phasor on SG13G2 with the kit's PCells (KLayout).

    make layout     # KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
                    #   -rd out=build/gds/dac_array.gds -r layout/dac_array.py
    -rd patch=1     draws rows 7..9, columns 6..8 of the plan alone (the 3x3 patch the unit was
                    checked on), with the same ports where they exist

The placement (which bit each unit belongs to) is cells/dac_array.py's, imported here; this script
adds the drawing: a unit pitch of PX x PY um, a ring of dummy units, the buses.

Unit cell (13 x 48.8 um, sink below, steering pair above):
  sink       sg13_lv_nmos w=40u l=10u ng=4 turned 90 degrees: four 10 x 10 um fingers stacked in y,
             its S/D strips horizontal (S0 D1 S2 D3 S4, bottom up); gate fingers joined by a poly bar
             on the left, contacted to a Metal1 line, Via1 to the VB column (Metal2, 0.4 um).
  VSS        Metal2 column 3 um wide over the sink, Via1 on S0, S2, S4 and the substrate tap.
  x          the sink's drain D1, D3 to the steering pair's sources: Metal2 column, Metal1 bar.
  xc, xd     sg13_lv_nmos w=2.88u l=0.13u ng=2 each, drain in the middle (one strip on IC / IS),
             gates joined by poly above, Via1-Via2 up to the unit's two Metal3 gate tracks.
  IC, IS     Metal5 lines (0.3 um) along every row, 4.4 um apart (at 0.3 um the two buses
             coupled 0.56 pF: notes/failures.md): a stacked via from each drain to the near track,
             or a Metal4 riser over the gate tracks to the far one; the two exchange places on
             every other row, so each bus has the same length, risers and neighbours (8 rows on
             either track); a TopMetal1 spine each, one either side of the array's centre line.
  gate lines eight Metal3 track slots at the top of each unit (row M needs DS3..DS0, DSB3..DSB0;
             the other rows use the first two); each row's tracks run left to a Metal2 spine per
             net in a channel left of the ring, whose bottom ends are the ports (drivers below).
Dummy units (ring, and the one in row M) have the same devices with every terminal on VSS: the sink
gate tied to S0 in Metal1, D1 and D3 on the VSS column, the steering pair shorted to x, x on S2.
Straps: VB (Metal3) under the bottom ring row; VSS (Metal3 + Metal4) under it and over the top ring.
"""
import importlib.util
import os

try:
    import pya                                 # KLayout; layout/gradient.py imports the geometry alone
except ImportError:
    pya = None

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("dac_plan", os.path.join(ROOT, "cells", "dac_array.py"))
plan = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plan)

PX, PY = plan.PITCH_X_UM, plan.PITCH_Y_UM     # unit pitch: the plan's numbers follow the drawing
XS, YS = 1.0, 0.3                              # sink diffusion's lower-left corner in the unit
SD = 10.38                                     # sink S/D strip pitch (PCell: l + contact row)
YD = 42.75                                     # steering pair diffusion bottom
XC, XD = 6.3, 9.0                              # xc, xd PCell origins
YDR = YD + 0.72                                # steering drain via stack (drain strip centre)
BUS_Y = (YDR, 47.9)                            # IC/IS Metal5 track centres (0.3 um wide)
TRK0, TRK = 45.0, 0.5                          # Metal3 gate slot 0 centre, slot pitch (0.25 wide)
CH_PITCH = 0.8                                 # gate spine pitch in the channel (0.4 wide)
SPINE_DX, SPINE_W = 6.5, 1.64                  # IC/IS TopMetal1 spines: offset from the centre, width

L = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "m1": (8, 0), "v1": (19, 0),
     "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
     "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
LABEL = {"m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
PIN = {"m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}

def sink_centre(r, c, rows=range(plan.ROWS), cols=range(plan.COLS)):
    """Centre of unit (r, c)'s sink in the drawn block, um (the ring is column/row -1)."""
    return ((c - cols[0] + 1) * PX + XS + 5.0, (r - rows[0] + 1) * PY + YS + 20.91)


def box(layer, x1, y1, x2, y2, cell=None):
    cell = top if cell is None else cell
    cell.shapes(li[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(kind, x, y, cell, track=False):
    """One 0.19 um via at (x, y) with 0.39 um pads on the metals either side (0.3 on Metal1);
    track: the upper metal is a gate track or stub, which is its own pad."""
    lower = {"v1": "m1", "v2": "m2", "v3": "m3", "v4": "m4"}[kind]
    upper = {"v1": "m2", "v2": "m3", "v3": "m4", "v4": "m5"}[kind]
    box(kind, x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)
    h = 0.15 if lower == "m1" else 0.195
    box(lower, x - h, y - h, x + h, y + h, cell)
    if not track:
        box(upper, x - 0.195, y - 0.195, x + 0.195, y + 0.195, cell)


def pcell(w, l, ng):
    """The kit's sg13_lv_nmos PCell, one at a time, parameters as strings."""
    c = ly.create_cell("nmos", "SG13_dev", {"w": w, "l": l, "ng": ng})
    if c is None:
        raise SystemExit("SG13_dev nmos PCell not found: set KLAYOUT_PATH to the kit's klayout folder")
    return c



def strip_y(k):
    return YS + SD * k + 0.15          # centre of sink S/D strip k (0..4)


def unit(name, active, tracks=(0, 1), swap=False):
    """One unit cell. active: a live unit on VB, G, GB, IC, IS; else a dummy (all on VSS).
    tracks: the Metal3 slots of its G and GB; swap: IC on the upper Metal4 track."""
    u = ly.create_cell(name)
    u.insert(pya.DCellInstArray(SINK.cell_index(), pya.DTrans(1, False, XS + 10, YS)))
    for x0 in (XC, XD):
        u.insert(pya.DCellInstArray(STEER.cell_index(), pya.DTrans(x0, YD)))
    fingers = [YS + 5.34 + SD * i for i in range(4)]
    # sink gate: poly bar joining the four fingers on the left, contacts, Metal1 line
    box("poly", XS - 0.72, YS + 0.34, XS - 0.18, YS + 41.48, u)
    for yf in fingers:
        for dy in (-3.0, 0.0, 3.0):
            box("cont", XS - 0.53, yf + dy - 0.08, XS - 0.37, yf + dy + 0.08, u)
    box("m1", XS - 0.6, YS + (0.34 if active else 0.07), XS - 0.3, YS + 41.48, u)
    if active:                                              # Via1 to the VB column (drawn on top)
        for yf in fingers:
            via("v1", XS - 0.45, yf, u)
    else:
        box("m1", XS - 0.3, YS + 0.07, XS + 0.1, YS + 0.23, u)  # gate tied to S0 (VSS)
    # VSS column and its vias: S strips; on a dummy the D strips too
    box("m2", 1.3, 0, 4.3, PY, u)
    for k in range(5):
        if k % 2 == 0 or not active:
            box("m1", 1.45, strip_y(k) - 0.15, 4.15, strip_y(k) + 0.15, u)
            for xv in (1.75, 2.8, 3.85):
                via("v1", xv, strip_y(k), u)
    # substrate tap under the VSS column, above the sink
    box("act", 2.0, YD, 3.6, YD + 1.44, u)
    box("psd", 1.97, YD - 0.03, 3.63, YD + 1.47, u)
    box("m1", 2.0, YD, 3.6, YD + 1.44, u)
    for xc in (2.3, 2.8, 3.3):
        for yc in (YD + 0.3, YD + 1.14):
            box("cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08, u)
        via("v1", xc, YD + 0.72, u)
    # x: the sink's drains (dummy: S2) up a Metal2 column to the steering sources' Metal1 bar
    box("m2", 4.9, strip_y(1) - 0.2, 5.3, 42.4 + 0.2, u)
    for k in ((1, 3) if active else (2,)):
        box("m1", 4.95, strip_y(k) - 0.15, 5.25, strip_y(k) + 0.15, u)
        via("v1", 5.1, strip_y(k), u)
    box("m1", 4.85, 42.25, XD + 1.25, 42.55, u)
    via("v1", 5.1, 42.4, u)
    for x0 in (XC, XD):
        for xs in (0.07, 1.09):                             # source strips down to the bar
            box("m1", x0 + xs, 42.25, x0 + xs + 0.16, YD + 0.2, u)
        # gates: poly bar above, one contact, Metal1 pad
        box("poly", x0 + 0.34, 44.3, x0 + 0.98, 44.7, u)
        box("cont", x0 + 0.58, 44.44, x0 + 0.74, 44.6, u)
        box("m1", x0 + 0.46, 44.39, x0 + 0.86, 44.65, u)
    if not active:
        for x0 in (XC, XD):                                 # drain and gate shorted to the sources
            box("m1", x0 + 0.58, 42.25, x0 + 0.74, YD, u)
            box("m1", x0 - 0.35, 42.25, x0 - 0.19, 44.65, u)
            box("m1", x0 - 0.35, 44.39, x0 + 0.86, 44.65, u)
        return u
    for i, x0 in enumerate((XC, XD)):                       # i = 0: xc (G, IC); 1: xd (GB, IS)
        xd_ = x0 + 0.66
        yb = BUS_Y[i ^ int(swap)]                           # the near track, or the far one
        box("m1", x0 + 0.51, YDR - 0.15, x0 + 0.81, YDR + 0.15, u)
        via("v1", xd_, YDR, u)
        via("v2", xd_, YDR, u)
        via("v3", xd_, YDR, u)
        box("m4", xd_ - 0.195, YDR - 0.195, xd_ + 0.195, yb + 0.195, u)
        via("v4", xd_, yb, u, track=True)
        yt = TRK0 + TRK * tracks[i]                         # gate stub left of the device,
        box("m1", x0 - 0.4, 44.39, x0 + 0.86, 44.65, u)     # clear of the bus riser above it
        via("v1", x0 - 0.2, 44.52, u, track=True)           # the Metal2 stub is its pad
        box("m2", x0 - 0.4, 44.37, x0, yt + 0.2, u)
        via("v2", x0 - 0.2, yt, u, track=True)
    return u


def draw(rows, cols, grid):
    """rows, cols: the plan's indices drawn (a ring of dummies is added round them)."""
    r0, c0 = rows[0], cols[0]
    nr, nc = len(rows), len(cols)
    X = lambda c: (c - c0 + 1) * PX            # unit left edge; the ring column is column c0 - 1
    Y = lambda r: (r - r0 + 1) * PY
    width, height = (nc + 2) * PX, (nr + 2) * PY
    cache = {}

    def cell_for(key):
        if key not in cache:
            name = "dummy" if key[0] == "D" else "unit_g%d%s" % (key[1][0], "_swap" if key[2] else "")
            cache[key] = unit(name, key[0] == "A", *key[1:])
        return cache[key]

    nets = {}                                  # gate net -> rows (plan indices) it occupies
    for r in [r0 - 1] + list(rows) + [rows[-1] + 1]:
        for c in [c0 - 1] + list(cols) + [cols[-1] + 1]:
            v = grid[(r, c)] if r in rows and c in cols else "D"
            if v == "D":
                key = ("D",)
            else:
                shared = plan.ROW_BITS[r] == "M"
                slot = 2 * (3 - v) if shared else 0
                key = ("A", (slot, slot + 1), r % 2 == 1)
                nets.setdefault("DS%d" % v, (set(), slot))[0].add(r)
                nets.setdefault("DSB%d" % v, (set(), slot + 1))[0].add(r)
            top.insert(pya.DCellInstArray(cell_for(key).cell_index(), pya.DTrans(X(c), Y(r))))
    # VB columns join the bottom strap; VSS columns join both straps (Metal3 + Metal4, 8 um)
    ybot = -14.0
    box("m3", 0, ybot, width, ybot + 2.0)                               # VB strap
    box("m3", 0, ybot + 3.0, width, ybot + 11.0)                        # VSS strap, bottom
    box("m4", 0, ybot + 3.0, width, ybot + 11.0)
    box("m3", 0, height + 1.0, width, height + 9.0)                     # VSS strap, top
    box("m4", 0, height + 1.0, width, height + 9.0)
    for i in range(nc + 2):
        x = i * PX
        box("m2", x + 1.3, ybot + 3.0, x + 4.3, 0)
        box("m2", x + 1.3, height, x + 4.3, height + 9.0)
        for xv in (1.75, 2.8, 3.85):
            for yv in (ybot + 4.0, ybot + 7.0, ybot + 10.0):
                via("v2", x + xv, yv, top)
                via("v3", x + xv, yv, top)
            for yv in (height + 2.0, height + 5.0, height + 8.0):
                via("v2", x + xv, yv, top)
                via("v3", x + xv, yv, top)
        if 0 < i < nc + 1:          # VB: live columns, through the bottom ring and row M's dummy
            box("m2", x + 0.35, ybot, x + 0.75, Y(rows[-1]) + PY)
            via("v2", x + 0.55, ybot + 1.0, top)
    # IC and IS: Metal5 along each live row, a TopMetal1 spine either side of the centre line
    xmid = width / 2
    spines = {"IC": xmid - SPINE_DX, "IS": xmid + SPINE_DX}
    for r in rows:
        y = Y(r)
        for i, net in enumerate(("IC", "IS")):
            yb = y + BUS_Y[i ^ (r % 2)]
            box("m5", PX, yb - 0.15, width - PX, yb + 0.15)
            box("tv1", spines[net] - 0.21, yb - 0.21, spines[net] + 0.21, yb + 0.21)
            box("m5", spines[net] - 0.31, yb - 0.31, spines[net] + 0.31, yb + 0.31)
    for net, x in spines.items():
        box("tm1", x - SPINE_W / 2, ybot - 4.0, x + SPINE_W / 2, Y(rows[-1]) + PY)
        label(net, "tm1", x, ybot - 3.0, SPINE_W)
    # gate lines: each row's tracks run left over the ring column to the net's Metal2 spine
    order = sorted(nets, key=lambda n: (n.startswith("DSB"), -int(n.lstrip("DSB"))))
    xch = -1.0 - CH_PITCH * len(order)
    for j, net in enumerate(order):
        xs = xch + CH_PITCH * j
        used, slot = nets[net]
        for r in used:
            yt = Y(r) + TRK0 + TRK * slot
            box("m3", xs - 0.2, yt - 0.125, width - PX, yt + 0.125)
            via("v2", xs, yt, top, track=True)
        box("m2", xs - 0.2, ybot - 4.0, xs + 0.2, max(Y(r) for r in used) + TRK0 + TRK * slot + 0.2)
        label(net, "m2", xs, ybot - 3.0, 0.4)
    label("VB", "m3", width / 2, ybot + 1.0, 2.0)
    label("VSS", "m3", width / 2, ybot + 7.0, 8.0)


def label(net, metal, x, y, w):
    top.shapes(ly.layer(*PIN[metal])).insert(pya.DBox(x - w / 2, y - w / 2, x + w / 2, y + w / 2))
    top.shapes(ly.layer(*LABEL[metal])).insert(pya.DText(net, pya.DTrans(x, y)))


if __name__ == "__main__":
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell("dac_array")
    li = {k: ly.layer(*v) for k, v in L.items()}
    SINK = pcell("40u", "10u", 4)          # 400 um^2: sigma(I)/I 0.36 % (cells/dac_array.sp)
    STEER = pcell("2.88u", "0.13u", 2)     # drain strip in the middle: one strip on IC or IS
    grid = plan.placement()
    if globals().get("patch"):
        draw(*plan.PATCH, grid)
    else:
        draw(range(plan.ROWS), range(plan.COLS), grid)
    out = globals().get("out", os.path.join(ROOT, "build", "gds", "dac_array.gds"))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    print("wrote %s: %.1f x %.1f um" % (out, top.dbbox().width(), top.dbbox().height()))
