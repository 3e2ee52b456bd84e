"""Draw the dac_array layout of dill-phasor on SG13G2 with the kit's PCells (KLayout).

Method: doc/benches.md, section layout/dac_array.py.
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
SINK_H = 4 * SD + 0.30                         # sink diffusion's height (four fingers, five strips)
TIE_X = XS + 10.4                              # sink tie's left edge: 0.22 um right of the fingers' poly
YD = 42.75                                     # steering pair diffusion edge, before the mirror
GY = 90.8                                      # the steering group's mirror: y -> GY - y (ys)
XC, XD = 6.3, 9.0                              # xc, xd PCell origins
YDR = GY - (YD + 0.72)                         # steering drain via stack (drain strip centre)
TRK0, TRK = 45.7, 0.5                          # Metal3 gate slot 0 centre, slot pitch downwards
CH_PITCH = 1.6                                 # gate spine pitch in the channel (0.4 wide): at 0.8
                                               # neighbours coupled 88 fF (notes/failures.md)
# Gate slots (0 nearest the steering gates, 0.5 um apart): a bit's DS and DSB, which always move
# apart, never on neighbouring slots (at 0.25 um DS7 and DSB7 coupled 338 fF along their 8 rows)
ROW_SLOTS = {"DS": 0, "DSB": 4}                # rows of one bit
M_SLOTS = ["DS3", "DS1", "DSB3", "DSB1", "DS2", "DS0", "DSB2", "DSB0"]   # row M
SPINE_X, SPINE_W = 12.0, 1.64                  # IC/IS Metal4 spines' x in their unit; TopMetal1 port stub width

L = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "m1": (8, 0), "v1": (19, 0),
     "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
     "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
LABEL = {"m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
PIN = {"m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}

def sink_centre(r, c, rows=range(plan.ROWS), cols=range(plan.COLS)):
    """Centre of unit (r, c)'s sink in the drawn block, um (the ring is column/row -1); odd rows
    are drawn mirrored, their sinks at the top of the unit."""
    y = YS + 20.91
    return ((c - cols[0] + 1) * PX + XS + 5.0, (r - rows[0] + 1) * PY + (PY - y if r % 2 else y))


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


def ys(y):
    """The steering group's y: drawn at the y of a pair above the tracks (as first drawn), and put
    mirrored at the unit's top (GY - y), so that the gate tracks lie below it, over the sink."""
    return GY - y


def unit(name, active, tracks=(0, 1), swap=False):
    """One unit cell. active: a live unit on VB, G, GB, IC, IS; else a dummy (all on VSS).
    tracks: the Metal3 slots of its G and GB; swap: IC on the far line (over the facing row's drains)."""
    u = ly.create_cell(name)
    u.insert(pya.DCellInstArray(SINK.cell_index(), pya.DTrans(1, False, XS + 10, YS)))
    for x0 in (XC, XD):
        u.insert(pya.DCellInstArray(STEER.cell_index(), pya.DTrans(0, True, x0, ys(YD))))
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
    # substrate tap under the VSS column, beside the steering pair
    box("act", 2.0, ys(YD), 3.6, ys(YD + 1.44), u)
    box("psd", 1.97, ys(YD - 0.03), 3.63, ys(YD + 1.47), u)
    box("m1", 2.0, ys(YD), 3.6, ys(YD + 1.44), u)
    for xc in (2.3, 2.8, 3.3):
        for yc in (YD + 0.3, YD + 1.14):
            box("cont", xc - 0.08, ys(yc) - 0.08, xc + 0.08, ys(yc) + 0.08, u)
        via("v1", xc, ys(YD + 0.72), u)
    # substrate tie along the sink's right side (LU.b: every part of N+ Activ within 20 um of a tie;
    # the tap above leaves the sink's far end 46 um away, this one at most 10.4 um): 0.4 um of pSD
    # Activ in the gap to the next unit's sink, left of the IC/IS spine's x (12 um), joined to the
    # S strips' Metal1 (VSS)
    box("act", TIE_X, YS, TIE_X + 0.4, YS + SINK_H, u)
    box("psd", TIE_X - 0.03, YS - 0.03, TIE_X + 0.43, YS + SINK_H + 0.03, u)
    box("m1", TIE_X + 0.05, YS, TIE_X + 0.35, YS + SINK_H, u)
    for i in range(int(SINK_H) - 1):
        yc = YS + 0.5 + i
        box("cont", TIE_X + 0.12, yc - 0.08, TIE_X + 0.28, yc + 0.08, u)
    for k in (0, 2, 4):
        box("m1", XS + 9.85, strip_y(k) - 0.15, TIE_X + 0.1, strip_y(k) + 0.15, u)
    # x: the sink's drains (dummy: S2) up a Metal2 column to the steering sources' Metal1 bar
    box("m2", 4.9, strip_y(1) - 0.2, 5.3, ys(42.4) + 0.2, u)
    for k in ((1, 3) if active else (2,)):
        box("m1", 4.95, strip_y(k) - 0.15, 5.25, strip_y(k) + 0.15, u)
        via("v1", 5.1, strip_y(k), u)
    box("m1", 4.85, ys(42.25), XD + 1.25, ys(42.55), u)
    via("v1", 5.1, ys(42.4), u)
    for x0 in (XC, XD):
        for xs in (0.07, 1.09):                             # source strips to the bar
            box("m1", x0 + xs, ys(42.25), x0 + xs + 0.16, ys(YD + 0.2), u)
        # gates: poly bar below the device, one contact, Metal1 pad
        box("poly", x0 + 0.34, ys(44.3), x0 + 0.98, ys(44.7), u)
        box("cont", x0 + 0.58, ys(44.44), x0 + 0.74, ys(44.6), u)
        box("m1", x0 + 0.46, ys(44.39), x0 + 0.86, ys(44.65), u)
    if not active:
        for x0 in (XC, XD):                                 # drain and gate shorted to the sources
            box("m1", x0 + 0.58, ys(42.25), x0 + 0.74, ys(YD), u)
            box("m1", x0 - 0.35, ys(42.25), x0 - 0.19, ys(44.65), u)
            box("m1", x0 - 0.35, ys(44.39), x0 + 0.86, ys(44.65), u)
        return u
    for i, x0 in enumerate((XC, XD)):                       # i = 0: xc (G, IC); 1: xd (GB, IS)
        xd_ = x0 + 0.66
        far = bool(i) != bool(swap)                         # xd on the far line, unless swapped
        yb = YDR + (2 * (PY - YDR) if far else 0.0)         # far: over the facing row's drains
        box("m1", x0 + 0.51, YDR - 0.15, x0 + 0.81, YDR + 0.15, u)
        via("v1", xd_, YDR, u)
        via("v2", xd_, YDR, u)
        via("v3", xd_, YDR, u)
        box("m4", xd_ - 0.195, YDR - 0.195, xd_ + 0.195, yb + 0.195, u)
        via("v4", xd_, yb, u, track=True)
        yt = TRK0 - TRK * tracks[i]                         # gate stub left of the device, down
        box("m1", x0 - 0.4, ys(44.39), x0 + 0.86, ys(44.65), u)  # to its track below
        via("v1", x0 - 0.2, ys(44.52), u, track=True)       # the Metal2 stub is its pad
        box("m2", x0 - 0.4, yt - 0.2, x0, ys(44.37), u)
        via("v2", x0 - 0.2, yt, u, track=True)
    return u


def bus_lines(p, y0):
    """IC's and IS's line of the pair of rows (2p, 2p + 1) whose lower row starts at y0: the lower
    line over the lower row's drains, the upper over the mirrored upper row's."""
    lo, hi = y0 + YDR, y0 + 2 * PY - YDR
    return {"IC": lo, "IS": hi} if p % 2 == 0 else {"IC": hi, "IS": lo}


def swapped(r):
    """Does row r's xc (IC) drain take the far line? Its near line is the lower one in an even
    (unmirrored) row, the upper in an odd one; IC has the lower line in even pairs."""
    ic_lower = (r // 2) % 2 == 0
    near_lower = r % 2 == 0
    return ic_lower != near_lower


def track_y(r, slot, yr):
    """The y of a gate slot's Metal3 track in row r, whose unit cells start at yr."""
    yl = TRK0 - TRK * slot
    return yr + (PY - yl if r % 2 else yl)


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
            name = "dummy" if key[0] == "D" else "unit_g%d%d%s" % (key[1] + ("_swap" if key[2] else "",))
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
                if shared:
                    sg, sgb = M_SLOTS.index("DS%d" % v), M_SLOTS.index("DSB%d" % v)
                else:
                    sg, sgb = ROW_SLOTS["DS"], ROW_SLOTS["DSB"]
                key = ("A", (sg, sgb), swapped(r))
                nets.setdefault("DS%d" % v, (set(), sg))[0].add(r)
                nets.setdefault("DSB%d" % v, (set(), sgb))[0].add(r)
            if r % 2:                          # odd rows mirrored: steering pairs face in pairs
                t = pya.DTrans(0, True, X(c), Y(r) + PY)
            else:
                t = pya.DTrans(X(c), Y(r))
            top.insert(pya.DCellInstArray(cell_for(key).cell_index(), t))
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
    # IC and IS: one Metal5 line each per pair of rows (2p, 2p + 1), over the two rows' drains
    # (2.94 um apart), from the first column's drains to the last's; IC takes the lower line in even
    # pairs and the upper one in odd pairs, so each bus has the same length, risers and neighbours.
    # A Metal4 spine each at the same place in the two middle columns (x = 12 um in the unit, over
    # no Metal2: the first drawing's TopMetal1 spines lay over a VB column and cost 84 aF/um), down
    # to a TopMetal1 stub under the straps that is the port.
    xl, xr = X(cols[0]) + XC + 0.46, X(cols[-1]) + XD + 0.86
    mid = cols[len(cols) // 2]
    spines = {"IC": X(mid - 1) + SPINE_X, "IS": X(mid) + SPINE_X}
    ytop = {}
    for p in sorted({r // 2 for r in rows}):
        for net, yb in bus_lines(p, Y(2 * p)).items():
            box("m5", xl, yb - 0.15, xr, yb + 0.15)
            via("v4", spines[net], yb, top, track=True)
            ytop[net] = max(ytop.get(net, yb), yb)
    ystub = -1.5                               # below the bottom ring row: to TopMetal1
    for net, x in spines.items():
        box("m4", x - 0.15, ystub - 0.35, x + 0.15, ytop[net] + 0.2)
        box("m4", x - 0.35, ystub - 0.35, x + 0.35, ystub + 0.35)
        box("v4", x - 0.095, ystub - 0.095, x + 0.095, ystub + 0.095)
        box("m5", x - 0.31, ystub - 0.31, x + 0.31, ystub + 0.31)
        box("tv1", x - 0.21, ystub - 0.21, x + 0.21, ystub + 0.21)
        box("tm1", x - SPINE_W / 2, ybot - 4.0, x + SPINE_W / 2, ystub + 0.82)
        label(net, "tm1", x, ybot - 3.0, SPINE_W)
    # gate lines: each row's tracks run left over the ring column to the net's Metal2 spine
    order = sorted(nets, key=lambda n: (n.startswith("DSB"), -int(n.lstrip("DSB"))))
    xch = -1.0 - CH_PITCH * len(order)
    for j, net in enumerate(order):
        xs = xch + CH_PITCH * j
        used, slot = nets[net]
        for r in used:
            yt = track_y(r, slot, Y(r))
            box("m3", xs - 0.2, yt - 0.125, width - PX, yt + 0.125)
            via("v2", xs, yt, top, track=True)
        box("m2", xs - 0.2, ybot - 4.0, xs + 0.2, max(track_y(r, slot, Y(r)) for r in used) + 0.2)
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
