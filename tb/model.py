"""dill-phasor model bench (a signoff command bench): the real-number model and its rows.

Method: doc/benches.md, section tb/model.py.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402

from phasor import kit  # noqa: E402
from phasor import model_fit as mf  # noqa: E402
from phasor.measure import MeasureError, lags_in, phase, read_wrdata, settling, wrap  # noqa: E402
from phasor.post import bit_currents, bit_weights, sclk_falls  # noqa: E402

TMAX_PS = 8              # largest time step of every transient, as the whole-circuit benches
T_CK_PS, RSTB_PS = 100, 600   # the carrier clock starts, and RSTB rises RSTB_PS later (tb/harness.sp)
PERIOD = 400e-12
READ_S = 1.6e-9          # a read: the last four carrier periods of a window
GUARD_S = 0.1e-9         # the carrier decks' reads end this long before the window's end

# Carrier-state decks: windows (ROT, SGI, SGQ, code, hold), each read over the last READ_S of its
# hold; the first ends at its hold (the divider starts about 1.5 ns in). The code stays at 128: after
# a code step of 84 codes the output still moved 0.16 degree between the halves of a read ending
# 3.5 ns after it at tt (the sinks and VB), so the current's part is the quad deck's, each code a
# transient of its own. A polarity change settles within 0.01 degree in 2.2 ns at tt: 2.6 ns after
# one, 3.2 ns after a ROT change.
# Unseeded runs: every (ROT, SGI, SGQ), in a Gray order: the pairs that differ in SGI alone separate
# the carriers' shares at a = 0.5 in each ROT (the model's calibration of the quad deck's gains on
# lo_gen's own LO), every LO state shows, and the output against XP - XN's harmonics joins the
# limiter's fit. Seeded runs: the LO states only, in four windows.
CARRIER_CODE = 128       # the quad deck's bench LO is read at this code
FLIP, ROTATE = 3.8e-9, 3.6e-9


def carrier_full(code):
    """Every (ROT, SGI, SGQ) at one code, in a Gray order."""
    return [(0, 0, 0, code, 5.0e-9), (0, 1, 0, code, FLIP), (0, 1, 1, code, FLIP), (0, 0, 1, code, FLIP),
            (1, 0, 1, code, ROTATE), (1, 1, 1, code, FLIP), (1, 1, 0, code, FLIP), (1, 0, 0, code, FLIP)]


# Unseeded runs: the full set at two codes, a = 0.25 and 0.75 (each code a transient of its own;
# the model's LO states and calibration are affine in a between them, and extended beyond).
CARRIER_CODES = (64, 192)
# Seeded runs: carrier quadrants 0 and 1 in each ROT at code 128 (each line in both of the ways the
# output pulls it); quadrants 2 and 3 are 0 and 1 with both lines half a period later (polarity is
# the retiming latch's clock edge). SGI flips settle within 0.1 degree in 3.0 ns at tt, a ROT change
# needs 4.2 ns (lo_gen's VBN copy).
CARRIER_SEEDED = [(0, 0, 0, 128, 4.6e-9), (0, 1, 0, 128, 3.0e-9), (1, 1, 0, 128, 4.2e-9), (1, 0, 0, 128, 3.0e-9)]

# Quad deck: codes, each with the I LO in both polarities, each (code, polarity) a transient of
# QUAD_TRUN from its own operating point, read over QUAD_READ; the I LO and the reference start at LO_TD.
QUAD_CODES = [0, 64, 128, 192, 255]
QUAD_TRUN = 3.8e-9
QUAD_READ = (2.0e-9, 3.6e-9)
LO_TD = 50e-12

# Whole circuit: eight (ROT, carrier quadrant, code), one in each segment (the direct carrier is
# centred on 45 + 90 k, the rotated one on 90 (k + 1)), a = 0.35 or 0.65: the four at code 89 first,
# then the four at 166, each step 75-104 degrees forward. One code step only: after a step of 77
# codes the output still moved 0.2-0.5 degree 2-3 ns after the capture at ss_hot (the sinks' source
# nodes and VB), where a change of ROT and polarity alone settles within 0.01 degree in 2.1 ns.
AGREE_STATES = [(0, 0, 89), (1, 1, 89), (0, 2, 89), (1, 3, 89),
                (1, 0, 166), (0, 1, 166), (1, 2, 166), (0, 3, 166)]
FIRST_FALL_PS = 800      # sample_ff takes word 0 here (as tb/cosim/mapper_seq.sv)
SECOND_FALL_PS = 5800    # ... and word 1 here; word 0 is read over the READ_S before it (at 4600
                         # ss_hot and ss_cold refused it: the output still moved 0.4 degree at
                         # 3.2 ns and 0.05 at 4.0 after the divider's start)
WORD_PS = 3800           # then one word every WORD_PS (3300 left a change of ROT and polarity still
                         # moving 0.1 degree between the read's halves at ss_hot),
CODE_STEP_PS = 5500      # but a word after a code step is held this long
EDGE_PS = 100            # the bench sources' edges (the harness's bridges: 100 ps)
# SCLK rises RISE_PS after each capture (not half a period later) and the next word's lines change
# EDGE_PS after that: the rising edge and the lines' change kick the output by 0.3-0.7 degree for
# about 1 ns (seen at tt with the rise at mid-period, 1.65 ns, where the kick fell into the read);
# so early, the kick decays with the capture's own settling, before the read.
RISE_PS = 500

SIGNS = {0: (0, 0), 1: (1, 0), 2: (1, 1), 3: (0, 1)}  # carrier quadrant -> (SGI, SGQ)
QUADRANT = {v: k for k, v in SIGNS.items()}
CPU = {}


def simulate(folder, name, text):
    """kit.simulate, and the CPU time (user + system, s) of its ngspice process, printed."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit.simulate(folder, name, text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"cpu_{name}_s = {CPU[name]:.1f}")


def run_vvp(args, what):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["vvp", "-n"] + [str(a) for a in args], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU["vvp_" + what] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    out = proc.stdout + proc.stderr
    if proc.returncode != 0 or "error" in out.lower():
        raise RuntimeError(f"{what} failed: {out[-400:]}")
    return out


# ---------------------------------------------------------------- 1. bit currents (DC)
def dc_deck(header):
    body = (ROOT / "tb" / "mismatch.sp").read_text()
    return "* dill-phasor model: bit currents at DC (tb/mismatch.sp)\n" + header + body + "\n.end\n"


def bit_weights_of(folder):
    _, ifs0, ibit, iall = bit_currents(folder / "mismatch.dat")
    return bit_weights(ibit, iall), ifs0


# ---------------------------------------------------------------- shared bench parts
def line_drivers():
    """sample_ff's steering-line drivers as it instantiates them (cells/sample_ff.sp: sff_sdrv, each
    line's sizes): {line: driver parameters}. Fails unless all sixteen lines are found."""
    drv = {}
    for line in (ROOT / "cells" / "sample_ff.sp").read_text().splitlines():
        m = re.match(r"x[db]\d\s+\S+\s+(DSB?\d)\s+\S+\s+VSW\s+vpu\s+VDD\s+VSS\s+sff_sdrv\s+(.*)$", line)
        if m:
            drv[m.group(1)] = m.group(2).strip()
    if len(drv) != 16:
        raise RuntimeError(f"{len(drv)} line drivers in cells/sample_ff.sp, expected 16")
    return drv


WIRE_NETS = [f"DS{k}" for k in range(8)] + [f"DSB{k}" for k in range(8)] + ["IC", "IS"]
UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def drawn_wires(text):
    """The drawn array's wire on each gate line and on IC, IS (F): the sum of the capacitors on that
    net in the dac_array subcircuit of an extracted netlist (the one the bench simulates). Fails on
    no dac_array subcircuit, a capacitor value it cannot read, or a net with none."""
    body = re.search(r"^\.subckt\s+dac_array\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise RuntimeError("no dac_array subcircuit in the simulated netlist")
    total = dict.fromkeys(WIRE_NETS, 0.0)
    for line in body.group(1).splitlines():
        w = line.split()
        if not w or w[0][0] not in "cC":
            continue
        m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([afpn]?)", w[3]) if len(w) >= 4 else None
        if not m:
            raise RuntimeError(f"unread capacitor in dac_array: {line.strip()[:80]}")
        value = float(m.group(1)) * UNIT.get(m.group(2), 1.0)
        for net in w[1:3]:
            if net in total:
                total[net] += value
    empty = [n for n, v in total.items() if v <= 0]
    if empty:
        raise RuntimeError(f"no wire capacitance on {', '.join(empty)} in dac_array's netlist")
    return total


def simulated_netlist_text():
    """The cells as this run simulates them: $SIGNOFF_NETLIST under signoff (its .include lines
    followed once), else the project's extraction (build/layout/dac_array.spice, `make layout`)."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        path = ROOT / "build" / "layout" / "dac_array.spice"
    text = Path(path).read_text()
    for inc in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        p = Path(inc.strip("'\""))
        if p.is_file():
            text += "\n" + p.read_text()
    return text


def sinks(level):
    """Bench sinks of dac_array's unit sizes (bit k: one sink w=40u l=10u and one steering pair
    w=2.88u l=0.13u, each m = 2^k, on bias's VB), their steering drains on icb/isb, with ammeters to
    the quad's pins and the drawn array's IC/IS wire. Their gate lines DS/DSB carry the drawn
    array's wire (drawn_wires, from the netlist this run simulates) and are driven as in the top: by sample_ff's own line drivers (sff_sdrv,
    its sizes), held at bias's VSW by their PMOS (VPU at VSW, as between code changes) or pulled low.
    The lines' impedance matters: the quad's common source (IC, IS) carries a 5 GHz ripple that the
    steering switches couple into their gates; with ideal gate sources the carrier deck read the
    rotated states 1.3 degrees and the direct ones 0.5 degree before the whole circuit (code 89, tt,
    notes/failures.md). level(k, side) gives
    the source value (0 or vdd) of the driver input of bit k's line to IC (side 1) or IS (side 0)."""
    drv = line_drivers()
    wire = drawn_wires(simulated_netlist_text())
    lines = []
    for k in range(8):
        m = 2 ** k
        lines += [f"xsk{k} s{k} vb 0 0 sg13_lv_nmos w=40u l=10u ng=4 m={m}",
                  f"xsc{k} icb ds{k} s{k} 0 sg13_lv_nmos w=2.88u l=0.13u ng=2 m={m}",
                  f"xsd{k} isb dsb{k} s{k} 0 sg13_lv_nmos w=2.88u l=0.13u ng=2 m={m}",
                  f"vda{k} da{k} 0 {level(k, 1)}", f"vdb{k} dba{k} 0 {level(k, 0)}",
                  f"xdd{k} da{k} ds{k} dsb{k} vsw vsw vdd 0 sff_sdrv {drv[f'DS{k}']}",
                  f"xdb{k} dba{k} dsb{k} ds{k} vsw vsw vdd 0 sff_sdrv {drv[f'DSB{k}']}"]
    lines += [f"xw_{n.lower()} {n.lower()} 0 cparasitic c={wire[n] * 1e15:.1f}f" for n in WIRE_NETS[:16]]
    lines += ["vic icb ic 0", "vis isb is 0", f"xwic ic 0 cparasitic c={wire['IC'] * 1e15:.1f}f",
              f"xwis is 0 cparasitic c={wire['IS'] * 1e15:.1f}f"]
    return lines


def supplies():
    return [f".include {ROOT}/tb/pa_load.sp", ".param range_hi=1",
            "vdd vdd 0 {vdd}", "vddd vddd 0 {vdd}", "vddpa vddpa 0 {vdd}",
            "vrange range_s 0 {range_hi * vdd}", "xbrange range range_s vddd 0 sg13g2_buf_1",
            "xbias range vb vsw vbn vdd 0 bias", ".nodeset v(vb)=0.27 v(xbias.vbx)=0.27"]


def output_stage():
    return ["xquad ic is loip loin loqp loqn xp xn vdd 0 quad",
            "xlim xp xn vbn op on vdd 0 limiter",
            "xpa op on vddpa 0 pa_load", "xwop op 0 cparasitic c=20f", "xwon on 0 cparasitic c=20f"]


def pwl_steps(levels, ends, high="vdd", edge=30e-12):
    """A bench level (0 or high) per window, stepping at each window's end with 30 ps edges."""
    pts = [f"0 {{{levels[0]}*{high}}}"]
    for t, a, b in zip(ends, levels, levels[1:]):
        pts.append(f"{t * 1e9:.5g}n {{{a}*{high}}} {(t + edge) * 1e9:.5g}n {{{b}*{high}}}")
    return "pwl(" + " ".join(pts) + ")"


# ---------------------------------------------------------------- 2. carrier states
def window_ends(windows):
    return list(np.cumsum([wd[4] for wd in windows]))


def carrier_deck(header, windows, data="carrier", lean=False):
    """bias, lo_gen, quad, limiter, PA-driver input; bench sinks whose line drivers' inputs step with
    the windows' codes (30 ps edges); lo_gen's selects from the kit's buffers. lean (the seeded runs'
    deck, LO lines only, code 128): the sinks as one sink and steering switch a side (128 units to IC,
    127 to IS) with the switches' gates on bias's VSW, no line drivers; the output stage as in use."""
    ends = window_ends(windows)
    lines = supplies() + [
        f"vckp ckp_s 0 pulse(0.6 0.9 {T_CK_PS}p 25p 25p 75p 200p)",
        f"vckn ckn_s 0 pulse(0.9 0.6 {T_CK_PS}p 25p 25p 75p 200p)",
        "rckp ckp_s ckp 50", "rckn ckn_s ckn 50",
        f"vrstb rstb_s 0 pwl(0 0 {T_CK_PS + RSTB_PS}p 0 {T_CK_PS + RSTB_PS + 50}p {{vdd}})",
        "xbrstb rstb rstb_s vddd 0 sg13g2_buf_1"]
    for i, name in enumerate(("rot", "sgi", "sgq")):
        lv = [wd[i] for wd in windows]
        lines += [f"v{name} {name}_s 0 {pwl_steps(lv, ends)}",
                  f"v{name}b {name}b_s 0 {pwl_steps([1 - x for x in lv], ends)}"]
    lines += ["xbrotl rotl rot_s vddd 0 sg13g2_buf_1", "xbrotlb rotlb rotb_s vddd 0 sg13g2_buf_1",
              "xbsgil sgil sgi_s vddd 0 sg13g2_buf_1", "xbsgilb sgilb sgib_s vddd 0 sg13g2_buf_1",
              "xbsgql sgql sgq_s vddd 0 sg13g2_buf_1", "xbsgqlb sgqlb sgqb_s vddd 0 sg13g2_buf_1"]
    lines += [f"xw{n} {n} 0 cparasitic c=30f" for n in ("rotl", "rotlb", "sgil", "sgilb", "sgql", "sgqlb")]
    lines += ["xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen"]
    if lean:
        if any(wd[3] != 128 for wd in windows):
            raise RuntimeError("the lean carrier deck runs code 128 only")
        lines += ["xskc sc vb 0 0 sg13_lv_nmos w=40u l=10u ng=4 m=128",
                  "xscc ic vsw sc 0 sg13_lv_nmos w=2.88u l=0.13u ng=2 m=128",
                  "xsks ss vb 0 0 sg13_lv_nmos w=40u l=10u ng=4 m=127",
                  "xscs is vsw ss 0 sg13_lv_nmos w=2.88u l=0.13u ng=2 m=127",
                  "xwic ic 0 cparasitic c=183f", "xwis is 0 cparasitic c=183f"]
    else:
        lines += sinks(lambda k, side: pwl_steps([((wd[3] >> k) & 1) ^ (1 - side) for wd in windows], ends))
    lines += output_stage()
    t_end = ends[-1] + 0.45e-9
    return ("* dill-phasor model: carrier states, lo_gen + quad + limiter with bench sinks\n" + header
            + "\n".join(lines) + "\n.control\n"
            + "save v(op) v(on) v(xp) v(xn) v(xlo.dip) v(xlo.din) v(loip) v(loin) v(loqp) v(loqn)\n"
            + f"tran 1p {t_end:.5g} 0 {TMAX_PS}p\n"
            + "let vout = v(op) - v(on)\nlet vi = v(xlo.dip) - v(xlo.din)\nlet vx = v(xp) - v(xn)\n"
            + "let vli = v(loip) - v(loin)\nlet vlq = v(loqp) - v(loqn)\n"
            + f"wrdata {data}.dat vout vi vx vli vlq v(loip)\n.endc\n.end\n")


def circ_mean(values):
    return float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(values))))) % 360.0)


def carrier_windows(folder, name, windows, with_output):
    """Per window of {name}.dat: its (ROT, carrier quadrant, a), the I and Q LO states (rise, fall,
    edge) as lo_gen makes them under the quad's load there, LOIP's levels, and with_output the
    XP - XN phasor and harmonics and the output's lag."""
    t, w = read_wrdata(folder / f"{name}.dat", ["vout", "vi", "vx", "vli", "vlq", "loip"])
    per = []
    for (rot, sgi, sgq, code, _), end in zip(windows, window_ends(windows)):
        # (the read stops GUARD_S before the next change: a crossing on the sources' breakpoint, where
        # the time step is cut, read 0.25 degree off the others at tt)
        t0, t1 = end - GUARD_S - READ_S, end - GUARD_S
        keep = (t >= t0) & (t < t1)
        d = {"rot": rot, "q": QUADRANT[(sgi, sgq)], "code": code, "a": code / 255.0,
             "lo_i": mf.lo_state(t, w["vli"], w["vi"], t0, t1), "lo_q": mf.lo_state(t, w["vlq"], w["vi"], t0, t1),
             "levels": (float(np.max(w["loip"][keep])), float(np.min(w["loip"][keep])))}
        if with_output:
            d["p"] = mf.window_phasor(t, w["vx"], w["vi"], t0, t1)
            d["x"] = mf.harmonics(t, w["vx"], w["vi"], t0, t1)
            d["out"] = phase(t, w["vout"], w["vi"], t0, t1)
        per.append(d)
    return per


def half_period(state):
    """An LO state half a period later."""
    rise, fall, edge = state
    return ((rise + 180.0) % 360.0, (fall + 180.0) % 360.0, edge)


def lo_states(per, seeded):
    """The model's LO states {(carrier, ROT, carrier quadrant, a): (rise, fall, edge)}: each window's
    own; seeded runs (quadrants 0 and 1 read) give quadrants 2 and 3 as 0 and 1 half a period later."""
    lo = {}
    for d in per:
        lo[("I", d["rot"], d["q"], d["a"])] = d["lo_i"]
        lo[("Q", d["rot"], d["q"], d["a"])] = d["lo_q"]
        if seeded:
            lo[("I", d["rot"], d["q"] + 2, d["a"])] = half_period(d["lo_i"])
            lo[("Q", d["rot"], d["q"] + 2, d["a"])] = half_period(d["lo_q"])
    per_state = {}
    for (c, r, q, a) in lo:
        per_state.setdefault((c, r, q), set()).add(a)
    if len(per_state) != 16 or len({tuple(sorted(v)) for v in per_state.values()}) != 1:
        raise MeasureError(f"LO states of {len(per_state)} of the 16 (carrier, ROT, quadrant), not at the same weights")
    return lo


# ---------------------------------------------------------------- 3. quad + limiter
def quad_deck(header, lo_hi, lo_lo, edge, sweep):
    """Quad + limiter, the bench sinks, the LO from bench pulses at lo_gen's levels (lo_hi, lo_lo:
    LOIP's high and low in the carrier deck, V) and 10-90 % edge (s; linear ramps edge / 0.8 long)
    through 50 ohm of rppd a line, Q a quarter period after I; a reference pulse at the I LO's
    timing. First .ac of the frozen circuit (the operating point: LOIP, LOQP low, LOIN, LOQN high),
    a differential test current at the quad's load nodes: H at 2.5 GHz x 1..7 (V(XP) - V(XN) per
    ampere sunk from lp less ln). With sweep, one transient a (code, I polarity) of QUAD_CODES."""
    ramp = edge / 0.8
    pw = 200e-12 - ramp   # high for half a period between the mid-level crossings
    lines = supplies() + sinks(lambda k, side: f"{{{'b' + str(k) if side else '(1-b' + str(k) + ')'}*vdd}}")
    lines += [".param " + " ".join(f"b{k}={(128 >> k) & 1}" for k in range(8)) + f" tdi={LO_TD * 1e12:.1f}p",
              f".param lo_hi={lo_hi:.5f} lo_lo={lo_lo:.5f} ramp={ramp * 1e12:.3f}p pw={pw * 1e12:.3f}p",
              "vsip sip 0 pulse({lo_lo} {lo_hi} {tdi} {ramp} {ramp} {pw} 400p)",
              "vsin sin 0 pulse({lo_hi} {lo_lo} {tdi} {ramp} {ramp} {pw} 400p)",
              f"vsqp sqp 0 pulse({{lo_lo}} {{lo_hi}} {(LO_TD + 100e-12) * 1e12:.1f}p {{ramp}} {{ramp}} {{pw}} 400p)",
              f"vsqn sqn 0 pulse({{lo_hi}} {{lo_lo}} {(LO_TD + 100e-12) * 1e12:.1f}p {{ramp}} {{ramp}} {{pw}} 400p)",
              "xrip sip loip 0 rppd w=10u l=1.65u", "xrin sin loin 0 rppd w=10u l=1.65u",
              "xriq sqp loqp 0 rppd w=10u l=1.65u", "xrqn sqn loqn 0 rppd w=10u l=1.65u",
              f"vref ref 0 pulse(-1 1 {LO_TD * 1e12:.1f}p {{ramp}} {{ramp}} {{pw}} 400p)",
              "iinj xquad.lp xquad.ln dc 0 ac 0.5"]
    lines += output_stage()
    ctl = ["ac lin 7 2.5g 17.5g", "let hre = real(v(xp) - v(xn))", "let him = imag(v(xp) - v(xn))",
           "wrdata quad_h.dat hre him", "destroy all"]
    if sweep:
        ctl.append("save v(op) v(on) v(xp) v(xn) v(loip) v(loin) v(loqp) v(loqn) v(ref) vic#branch vis#branch")
        for code in QUAD_CODES:
            for pol in (0, 1):
                ctl += [*[f"alterparam b{k}={(code >> k) & 1}" for k in range(8)],
                        f"alterparam tdi={(LO_TD + pol * 200e-12) * 1e12:.1f}p", "reset",
                        f"tran 1p {QUAD_TRUN:.4g} 0 {TMAX_PS}p",
                        "let vout = v(op) - v(on)", "let vx = v(xp) - v(xn)",
                        "let vli = v(loip) - v(loin)", "let vlq = v(loqp) - v(loqn)",
                        "let iic = -vic#branch", "let iis = -vis#branch",
                        f"wrdata quad_{code}_{pol}.dat vout vx vli vlq v(ref) iic iis", "destroy all"]
    return ("* dill-phasor model: quad + limiter, bench LO, bench sinks\n" + header
            + "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def quad_sweep(folder):
    """Per run (code, pol): the weight a, the XP - XN phasor and harmonics, the output's lag; the bench
    LO's states at code 128 (polarity 0); each carrier's shares {carrier: [(a, share)]} (model_fit
    separate), the feedthrough in the share at a = 0."""
    runs, lo_i, bench_lo = {}, {}, None
    t0, t1 = QUAD_READ
    for code in QUAD_CODES:
        for pol in (0, 1):
            t, w = read_wrdata(folder / f"quad_{code}_{pol}.dat", ["vout", "vx", "vli", "vlq", "ref", "iic", "iis"])
            keep = (t >= t0) & (t < t1)
            ic, is_ = float(np.mean(w["iic"][keep])), float(np.mean(w["iis"][keep]))
            if ic < -1e-6 or is_ < -1e-6 or ic + is_ <= 0:
                raise MeasureError(f"code {code}: I(IC) = {ic:.4g} A, I(IS) = {is_:.4g} A")
            runs[(code, pol)] = {"a": max(ic, 0.0) / (ic + is_), "p": mf.window_phasor(t, w["vx"], w["ref"], t0, t1),
                                 "x": mf.harmonics(t, w["vx"], w["ref"], t0, t1),
                                 "out": phase(t, w["vout"], w["ref"], t0, t1)}
            li = mf.lo_state(t, w["vli"], w["ref"], t0, t1)
            if pol == 0:
                lo_i[code] = li
                if code == CARRIER_CODE:  # the bench LO as loaded at the carrier deck's code
                    bench_lo = {"I": li, "Q": mf.lo_state(t, w["vlq"], w["ref"], t0, t1)}
            elif abs(wrap(li[0] - lo_i[code][0] - 180.0)) > 10.0:
                # (the line's load moves it by a few degrees where its pair carries no current)
                raise MeasureError(f"code {code}: the I LO's other polarity is {wrap(li[0] - lo_i[code][0]):.2f} deg "
                                   "from the first, not about 180")
    if bench_lo is None:
        raise MeasureError(f"the quad deck ran no code {CARRIER_CODE}")
    share = {code: mf.separate(runs[(code, 0)]["p"], runs[(code, 1)]["p"]) for code in QUAD_CODES}
    a = {code: 0.5 * (runs[(code, 0)]["a"] + runs[(code, 1)]["a"]) for code in QUAD_CODES}
    gains = {"I": sorted((a[c], share[c][0]) for c in QUAD_CODES),
             "Q": sorted((1.0 - a[c], share[c][1]) for c in QUAD_CODES)}
    return runs, bench_lo, gains


def quad_h(folder):
    """H_h, h = 1..7 (complex, V/A) from the .ac; fails unless its frequencies are 2.5 GHz x h."""
    t, w = read_wrdata(folder / "quad_h.dat", ["hre", "him"])
    if len(t) != 7 or np.max(np.abs(t / (2.5e9 * np.arange(1, 8)) - 1)) > 1e-6:
        raise MeasureError(f"the .ac gave frequencies {t.tolist()}, not 2.5 GHz x 1..7")
    h = w["hre"] + 1j * w["him"]
    if not np.all(np.isfinite(h)) or abs(h[0]) < 1.0:
        raise MeasureError(f"H at the carrier is {abs(h[0]):.3g} ohm: the test current did not reach the loads")
    return h


# ---------------------------------------------------------------- 4. whole circuit
def whole_timing():
    """Capture (SCLK falling) times in ps of the eight words, and the run's end."""
    falls = [FIRST_FALL_PS, SECOND_FALL_PS]
    for k in range(1, len(AGREE_STATES) - 1):
        falls.append(falls[-1] + hold_ps(k))
    return falls, falls[-1] + hold_ps(len(AGREE_STATES) - 1) + 450


def hold_ps(k):
    """How long word k is held before the next capture (the last one: before the run's end)."""
    if k == 0:
        return SECOND_FALL_PS - FIRST_FALL_PS
    return CODE_STEP_PS if AGREE_STATES[k][2] != AGREE_STATES[k - 1][2] else WORD_PS


def whole_deck(header):
    falls, t_end = whole_timing()
    # SCLK: high from 100 ps to the first fall (as the harness), then from RISE_PS after each fall to the next
    pts = [(0, 0), (T_CK_PS, 0), (T_CK_PS + EDGE_PS, 1), (falls[0], 1), (falls[0] + EDGE_PS, 0)]
    for prev, f in zip(falls, falls[1:]):
        pts += [(prev + RISE_PS, 0), (prev + RISE_PS + EDGE_PS, 1), (f, 1), (f + EDGE_PS, 0)]
    sclk = "pwl(" + " ".join(f"{t}p {{{v}*vdd}}" for t, v in pts) + ")"
    # each word's lines change EDGE_PS after the SCLK rise before its capture (the mapper's clock to Q)
    change = [prev + RISE_PS + 2 * EDGE_PS for prev in falls[:-1]]

    def line(levels):
        p = [f"0 {{{levels[0]}*vdd}}"]
        for t, a, b in zip(change, levels, levels[1:]):
            p.append(f"{t}p {{{a}*vdd}} {t + EDGE_PS}p {{{b}*vdd}}")
        return "pwl(" + " ".join(p) + ")"

    lines = [f".include {ROOT}/tb/pa_load.sp", f".include {ROOT}/cells/dill_phasor.sp", ".param range_hi=1",
             "vdd vdd 0 {vdd}", "vddd vddd 0 {vdd}", "vddpa vddpa 0 {vdd}",
             f"vckp ckp_s 0 pulse(0.6 0.9 {T_CK_PS}p 25p 25p 75p 200p)",
             f"vckn ckn_s 0 pulse(0.9 0.6 {T_CK_PS}p 25p 25p 75p 200p)",
             "rckp ckp_s ckp 50", "rckn ckn_s ckn 50",
             f"vrstb rstb_s 0 pwl(0 0 {T_CK_PS + RSTB_PS}p 0 {T_CK_PS + RSTB_PS + 50}p {{vdd}})",
             "vrange range_s 0 {range_hi * vdd}",
             "xbrstb rstb rstb_s vddd 0 sg13g2_buf_1", "xbrange range range_s vddd 0 sg13g2_buf_1",
             f"vsclk sclk_s 0 {sclk}", "xbsclk sclk sclk_s vddd 0 sg13g2_buf_4"]
    for k in range(8):
        lines += [f"vd{k} d{k}_s 0 {line([(c >> k) & 1 for _, _, c in AGREE_STATES])}",
                  f"xbd{k} d{k} d{k}_s vddd 0 sg13g2_buf_1"]
    for name, idx in (("rot", None), ("sgi", 0), ("sgq", 1)):
        lv = [r if idx is None else SIGNS[q][idx] for r, q, _ in AGREE_STATES]
        lines += [f"v{name} {name}_s 0 {line(lv)}", f"xb{name} {name} {name}_s vddd 0 sg13g2_buf_1"]
    lines += ["xdut vdd 0 ckp ckn rstb sclk range d7 d6 d5 d4 d3 d2 d1 d0 rot sgi sgq op on dill_phasor",
              ".nodeset v(xdut.vb)=0.27 v(xdut.xbias.vbx)=0.27",
              "xpa op on vddpa 0 pa_load", "xwop op 0 cparasitic c=20f", "xwon on 0 cparasitic c=20f"]
    return ("* dill-phasor model: whole circuit at eight codes, words from bench sources through kit buffers\n"
            + header + "\n".join(lines) + "\n.control\n"
            + "save v(op) v(on) v(xdut.xlo.dip) v(xdut.xlo.din) v(sclk)\n"
            + f"tran 1p {t_end}p 0 {TMAX_PS}p\n"
            + "let vout = v(op) - v(on)\nlet vi = v(xdut.xlo.dip) - v(xdut.xlo.din)\n"
            + "wrdata whole.dat vout vi v(sclk)\n.endc\n.end\n")


def whole_phases(folder, supply):
    """Each word's phase (read over the READ_S ending GUARD_S before the next capture; the last one's
    likewise before its hold ends), and each change's settling time and step."""
    t, w = read_wrdata(folder / "whole.dat", ["vout", "vi", "sclk"])
    falls = sclk_falls(t, w["sclk"], supply)
    n = len(AGREE_STATES)
    if len(falls) != n:
        raise MeasureError(f"SCLK fell {len(falls)} times, expected {n}")
    # each read stops GUARD_S before the next capture (a crossing on the SCLK source's breakpoint, where
    # the time step is cut, read 0.2 degree off the others at ss_hot and ss_cold)
    ends = [f - GUARD_S for f in falls[1:]] + [falls[-1] + hold_ps(n - 1) * 1e-12 - GUARD_S]
    ph = [phase(t, w["vout"], w["vi"], e - READ_S, e) for e in ends]
    settle = []
    for k in range(1, n):
        times, lag = lags_in(t, w["vout"], w["vi"], ends[k - 1] - READ_S, ends[k])
        s = settling(times, lag, falls[k], ph[k], before=ph[k - 1])
        settle.append((s, float(wrap(ph[k] - ph[k - 1]))))
    return ph, settle


# ---------------------------------------------------------------- the model
def write_params(path, weights, lo, h, quad, tau_s):
    """The model's parameter file (model/phasor_model.sv reads it): bit weights, LO states, H, and in
    unseeded runs the quad deck's LO and shares, the carrier deck's shares at a = 0.5 and the limiter."""
    lines = ["# dill-phasor model parameters, written by tb/model.py from this run's block simulations"]
    lines += [f"weight {k} {wk:.7f}" for k, wk in enumerate(weights)]
    for (c, r, q, a), (rise, fall, edge) in sorted(lo.items()):
        lines.append(f"lo {c} {r} {q} {a:.6f} {rise:.5f} {fall:.5f} {edge * 1e12:.3f}")
    lines += [f"h {k + 1} {v.real:.6g} {v.imag:.6g}" for k, v in enumerate(h)]
    if quad is not None:
        bench_lo, gains, per, (tau_l, d0, d1, pref, _) = quad
        for c, (rise, fall, edge) in bench_lo.items():
            lines.append(f"bench_lo {c} {rise:.5f} {fall:.5f} {edge * 1e12:.3f}")
        for c, points in gains.items():
            lines += [f"gain {c} {a:.6f} {z.real:.6g} {z.imag:.6g}" for a, z in points]
        for d in sorted(per, key=lambda d: (d["rot"], d["a"], d["q"])):
            x = " ".join(f"{d['x'][h].real:.6g} {d['x'][h].imag:.6g}" for h in (1, 3, 5, 7))
            lines.append(f"window {d['rot']} {d['q']} {d['a']:.6f} {x}")
        lines.append(f"limiter {tau_l * 1e12:.2f} {d0:.5f} {d1:.5f} {pref:.6f}")
    if tau_s is not None:
        lines.append(f"settle {tau_s * 1e12:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_curves(path):
    """{(rot, cq, code): (a, phase, amp)} from the model's curves file."""
    out = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        r, q, c, a, ph, amp = line.split()
        out[(int(r), int(q), int(c))] = (float(a), float(ph), float(amp))
    if len(out) != 2048:
        raise MeasureError(f"{path}: {len(out)} static phases, expected 2048")
    return out


def read_table(path):
    try:
        rows = [tuple(int(x) for x in l.split()) for l in Path(path).read_text().splitlines() if l.strip()]
    except ValueError:
        raise MeasureError(f"{path}: an unparsed table line") from None
    if any(len(r) != 4 for r in rows):
        raise MeasureError(f"{path}: a table line without four fields")
    return rows


def read_words(path):
    ph = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            w, p = line.split()
            ph[int(w)] = float(p)
    if sorted(ph) != list(range(1024)):
        raise MeasureError(f"{path}: not the 1024 words")
    return np.array([ph[w] for w in range(1024)])


def model_table(folder, params):
    """Run the model's curves (printing the model's rotation), the LUT builder over them, and return
    (curves, table); table is None, with the reason on stderr, when the LUT builder can make no table
    of these curves (a model broken by its parameters: the figures that need the table are then left
    unprinted, and their rows fail as unmeasured, while the others are still read)."""
    vvp = ROOT / "build" / "model" / "phasor_model.vvp"
    lut = ROOT / "build" / "model" / "lut_build.vvp"
    for f in (vvp, lut):
        if not f.is_file():
            raise RuntimeError(f"{f} is not built (make build)")
    out = run_vvp([vvp, f"+params={params}", f"+curves={folder / 'curves.txt'}", f"+lut={folder / 'lut_curves.txt'}"],
                  "curves")
    print(out.strip(), file=sys.stderr)
    curves = read_curves(folder / "curves.txt")
    # the model's own rotation, printed before the table is built (a slip that breaks the table
    # still shows here): the rotated carrier's static phase less the direct one's at code 128
    # (a = 0.5), in each carrier quadrant; model_rotation_deg is their mean
    rotation = [wrap(curves[(1, q, 128)][1] - curves[(0, q, 128)][1]) for q in range(4)]
    for q, r in enumerate(rotation):
        print(f"model_rotation_q{q}_deg = {r:.4f}")
    print(f"model_rotation_deg = {float(np.mean(rotation)):.4f}")
    try:
        out = run_vvp([lut, f"+curves={folder / 'lut_curves.txt'}", f"+out={folder / 'table.txt'}"], "lut_build")
        print(out.strip(), file=sys.stderr)
        table = read_table(folder / "table.txt")
        mf.junctions(table)
    except (RuntimeError, MeasureError) as error:
        print(f"model: no table: {error}", file=sys.stderr)
        return curves, None
    return curves, table


def model_words(folder, params, evm):
    vvp = ROOT / "build" / "model" / "phasor_model.vvp"
    args = [vvp, f"+params={params}", f"+curves={folder / 'curves.txt'}", f"+table={folder / 'table.txt'}",
            f"+words={folder / 'words.txt'}"] + (["+evm=1", f"+symbols={folder / 'symbols.txt'}"] if evm else [])
    out = run_vvp(args, "words")
    figures = {}
    for line in out.splitlines():
        m = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return read_words(folder / "words.txt"), figures


def edge_step(words, table):
    """The largest step within eight words of the four quadrant edges and the eight junctions."""
    jl, jh = mf.junctions(table)
    centres = [256 * q for q in range(4)] + [256 * q + j for q in range(4) for j in (jl, jh)]
    return mf.worst_step(words, centres, span=8), (jl, jh)


# ---------------------------------------------------------------- the block simulations
def blocks(folder, header, seeded):
    """Runs the block simulations and writes the model's parameters (without settling). Returns
    (params path, weights, lo, h, quad terms or None, the carrier deck's windows and reads)."""
    simulate(folder, "dc", dc_deck(header))
    weights, ifs = bit_weights_of(folder)
    print(f"ifs_ma = {ifs * 1e3:.5f}")
    for k, wk in enumerate(weights):
        print(f"bit_weight_{k} = {wk:.6f}")
    if seeded:
        windows = CARRIER_SEEDED
        simulate(folder, "carrier", carrier_deck(header, windows, lean=True))
        per = carrier_windows(folder, "carrier", windows, with_output=False)
    else:
        windows, per = [], []
        for code in CARRIER_CODES:
            wins = carrier_full(code)
            simulate(folder, f"carrier_{code}", carrier_deck(header, wins, f"carrier_{code}"))
            per += carrier_windows(folder, f"carrier_{code}", wins, with_output=True)
            windows += wins
    lo = lo_states(per, seeded)
    for (c, r, q, a), (rise, fall, edge) in sorted(lo.items()):
        if seeded and q > 1:
            continue
        tag = f"{c.lower()}_{'rot' if r else 'dir'}_q{q}_c{round(a * 255)}"
        print(f"lo_{tag}_rise_deg = {rise:.4f}")
        print(f"lo_{tag}_duty_deg = {wrap(fall - rise - 180.0):.4f}")
        print(f"lo_{tag}_edge_ps = {edge * 1e12:.2f}")
    lo_hi = float(np.mean([d["levels"][0] for d in per]))
    lo_lo = float(np.mean([d["levels"][1] for d in per]))
    edge = float(np.mean([e for _, _, e in lo.values()]))
    print(f"lo_high_v = {lo_hi:.4f}")
    print(f"lo_low_v = {lo_lo:.4f}")
    simulate(folder, "quad", quad_deck(header, lo_hi, lo_lo, edge, sweep=not seeded))
    h = quad_h(folder)
    for k, v in enumerate(h):
        print(f"h{k + 1}_ohm = {abs(v):.4f}")
        print(f"h{k + 1}_deg = {math.degrees(np.angle(v)):.3f}")
    quad = None
    if not seeded:
        runs, bench_lo, gains = quad_sweep(folder)
        limiter = mf.limiter_fit([r["x"] for r in runs.values()] + [d["x"] for d in per],
                                 [r["out"] for r in runs.values()] + [d["out"] for d in per])
        print(f"limiter_pole_ps = {limiter[0] * 1e12:.1f}")
        print(f"limiter_ampm_deg_per_v = {limiter[2]:.3f}")
        print(f"limiter_fit_rms_deg = {limiter[4]:.4f}")
        quad = (bench_lo, gains, per, limiter)
    params = folder / "params.txt"
    write_params(params, weights, lo, h, quad, None)
    return params, weights, lo, h, quad, (windows, per)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", help="by hand only; under signoff the corner is signoff's")
    ap.add_argument("--runs", choices=("yes", "no"), default="yes",
                    help="no: the configuration's default in CI, whose budget cannot carry this bench")
    args = ap.parse_args(argv)
    if args.runs == "no":
        print("model bench not run: about 11 CPU-min a corner unseeded and 0.55 a mismatch sample "
              "(62 CPU-min for the rows' 4 corners and 32 samples) do not fit CI's 180 CPU-min; "
              "make model-runs runs it (-D model_runs=yes); signoff/pending lists its rows", file=sys.stderr)
        return 1
    folder, header, supply = kit.command_bench("model", args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    seed = os.environ.get("SIGNOFF_SEED", "")
    seeded = seed not in ("", "0")
    print(f"model_seeded = {1 if seeded else 0}")
    params, weights, lo, h, quad, (windows, per) = blocks(folder, header, seeded)

    tau = None
    if not seeded:
        simulate(folder, "whole", whole_deck(header))
        ph, settle = whole_phases(folder, supply)
        taus = []
        for k, (s, step) in enumerate(settle, 1):
            print(f"settle_word{k}_ns = {s * 1e9:.4f}")
            if abs(step) > 1.0:
                taus.append(mf.settle_tau(s, step))
        tau = max(taus)
        print(f"settle_tau_ps = {tau * 1e12:.2f}")
        write_params(params, weights, lo, h, quad, tau)

    curves, table = model_table(folder, params)
    if not seeded:
        # how well the model reproduces the carrier deck it was fitted to (not a row)
        worst, _, _ = mf.agreement([curves[(r, QUADRANT[(si, sq)], c)][1] for r, si, sq, c, _ in windows],
                                   [d["out"] for d in per])
        print(f"block_fit_deg = {worst:.4f}")
        model_ph = [curves[s][1] for s in AGREE_STATES]
        worst, off, res = mf.agreement(model_ph, ph)
        for (r, q, c), m, wph, d in zip(AGREE_STATES, model_ph, ph, res):
            tag = f"{'rot' if r else 'dir'}_q{q}_c{c}"
            print(f"whole_{tag}_deg = {wph:.4f}")
            print(f"model_{tag}_deg = {m:.4f}")
            print(f"diff_{tag}_deg = {d:.4f}")
        print(f"agree_offset_deg = {off:.4f}")
        print(f"agree_deg = {worst:.4f}")
    if table is not None:
        words, figs = model_words(folder, params, evm=not seeded)
        (step, centre, word), (jl, jh) = edge_step(words, table)
        print(f"junction_low_word = {jl}")
        print(f"junction_high_word = {jh}")
        print(f"edge_step_at_word = {word}")
        if not seeded:
            print(f"evm_pct = {figs['evm_pct']:.4f}")
        print(f"edge_step_deg = {step:.4f}")
    print(f"cpu_ngspice_s = {sum(v for k, v in CPU.items() if not k.startswith('vvp_')):.1f}")
    print(f"cpu_vvp_s = {sum(v for k, v in CPU.items() if k.startswith('vvp_')):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        sys.exit(1)
