"""dill-phasor noise bench (a signoff command bench): the noise floor at 20 MHz offset at the limiter
input, least-amplitude code (a = 0.5), as an estimate from .noise with the switches frozen (R10).

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
estimate: the clocked circuit is frozen in the state it has at a zero crossing of the output
(the I current into XP, the Q current into XN), its small-signal noise at 20 MHz is taken from
.noise, and it is referred to the carrier measured in a transient of the same circuit running.

1. Transient (carrier A): the blocks as in the top, with ammeters in IC and IS; the code 128
   (a = 0.502: I(IC) - I(IS) is one unit) and the selects (direct carrier, SGI = SGQ = 0: carrier
   quadrant 0) from DC sources through the kit's buffers, captured by one SCLK pulse; the 5 GHz
   clock runs, RSTB rises. A is the fundamental of V(XP) - V(XN), from a Fourier sum over eight
   whole carrier periods once settled.
2. Freeze: the same circuit run for 5 ns with RSTB low: the clock runs 2 ns, so the reset chain and
   the divider settle into reset, and stops with CKP high and CKN low, so that the divider's master
   is transparent and its slave holds Q = 0 (with the slave transparent instead, the reset branch
   and the master's I = 1 fight in it: 0.066 V apart at ss_hot, unresolved); SCLK captures the
   code. Every node's voltage at the end is written out.
3. Noise: the same circuit with every source at that final, DC value; .nodeset puts every node at
   the freeze run's final voltage, so that the operating point's first Newton iteration starts at
   the solution with every latch where the run left it (a run that needs gmin or source stepping,
   which drops nodesets, gives no figure); .op, then .noise of V(XP, XN) at 20 MHz (.options sparse:
   KLU breaks .noise). With SGI = SGQ = 0 the divider's reset state (LOIN and LOQN high, build/runs/
   noise_r1_tt) puts the I current on XP and the Q current on XN, the zero-crossing state. The state reached is checked, not assumed:
   valid only if every node of sample_ff's flip-flops is within 10 % of a rail, every CML latch of
   the divider and reset is resolved (|QP - QN| > 0.15 V), I(IC) - I(IS) is one unit within 25 %,
   |V(XP) - V(XN)| < 10 mV and V(XP) < V(XN) (the larger current on XP). Otherwise no figure.
Prints noise_dbc = 10 log10(S / (A^2/2)), S the one-sided density of V(XP) - V(XN) (V^2/Hz), and
carrier_mv, s_nv_rthz and the checked quantities. range_hi sets the range.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from phasor import kit  # noqa: E402
from phasor.measure import MeasureError, read_wrdata  # noqa: E402

CODE = 128
F_CARRIER = 2.5e9
F_NOISE = 20e6
FF = ["xf7", "xf6", "xf5", "xf4", "xf3", "xf2", "xf1", "xf0", "xfr", "xfi", "xfq"]
CML_LATCHES = [("xm", "dip", "din"), ("xs", "dqp", "dqn"), ("xrb", "rbp", "rbn"), ("xrd", "rdp", "rdn")]


def circuit(range_hi, mode):
    """The bench circuit. mode "carrier": the clock runs and RSTB rises; "freeze": the clock runs
    for 2 ns with RSTB low (the divider and its reset chain settle into reset) and stops, CKP high;
    "frozen": every source at the freeze run's final, DC value."""
    bits = [(CODE >> k) & 1 for k in range(8)]
    lines = [f".include {ROOT}/tb/pa_load.sp", f".param range_hi={range_hi}",
             "vdd vdd 0 {vdd}", "vddd vddd 0 {vdd}", "vddpa vddpa 0 {vdd}"]
    if mode == "carrier":
        lines += ["vckp ckp_s 0 pulse(0.6 0.9 0.2n 25p 25p 75p 200p)",
                  "vckn ckn_s 0 pulse(0.9 0.6 0.2n 25p 25p 75p 200p)",
                  "vrstb rstb_s 0 pwl(0 0 0.5n 0 0.55n {vdd})",
                  "vsclk sclk_s 0 pwl(0 0 0.3n 0 0.4n {vdd} 0.9n {vdd} 1n 0)"]
    elif mode == "freeze":
        # ten low-going CKP pulses, 100 ps each, then CKP stays high
        lines += ["vckp ckp_s 0 pulse(0.9 0.6 0.2n 25p 25p 75p 200p 10)",
                  "vckn ckn_s 0 pulse(0.6 0.9 0.2n 25p 25p 75p 200p 10)",
                  "vrstb rstb_s 0 0",
                  "vsclk sclk_s 0 pwl(0 0 0.3n 0 0.4n {vdd} 0.9n {vdd} 1n 0)"]
    else:
        lines += ["vckp ckp_s 0 0.9", "vckn ckn_s 0 0.6", "vrstb rstb_s 0 0", "vsclk sclk_s 0 0"]
    lines += ["rckp ckp_s ckp 50", "rckn ckn_s ckn 50", "vhi hi_s 0 {vdd}", "vlo lo_s 0 0",
              "vrange range_s 0 {range_hi * vdd}",
              "xbrstb rstb rstb_s vddd 0 sg13g2_buf_1", "xbrange range range_s vddd 0 sg13g2_buf_1",
              "xbsclk sclk sclk_s vddd 0 sg13g2_buf_4",
              "xbrot rot lo_s vddd 0 sg13g2_buf_1", "xbsgi sgi lo_s vddd 0 sg13g2_buf_1",
              "xbsgq sgq lo_s vddd 0 sg13g2_buf_1"]
    lines += [f"xbd{k} d{k} {'hi_s' if b else 'lo_s'} vddd 0 sg13g2_buf_1" for k, b in enumerate(bits)]
    if mode != "frozen":
        # a first guess for the unit-current reference (as in tb/harness.sp); the frozen run sets
        # every node from the freeze run instead
        lines.append(".nodeset v(vb)=0.27 v(xbias.vbx)=0.27")
    lines += ["xbias range vb vsw vbn vdd 0 bias",
              "xsff sclk d7 d6 d5 d4 d3 d2 d1 d0 rot sgi sgq ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0",
              "+ dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 rotl rotlb sgil sgilb sgql sgqlb vsw vdd 0 sample_ff",
              "xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen",
              "xdac vb ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 icd isd 0 dac_array",
              "vic icq icd 0", "vis isq isd 0",
              "xquad icq isq loip loin loqp loqn xp xn vdd 0 quad",
              "xlim xp xn vbn op on vdd 0 limiter",
              "xpa op on vddpa 0 pa_load", "xwop op 0 cparasitic c=20f", "xwon on 0 cparasitic c=20f"]
    return "\n".join(lines) + "\n"


def final_state(path):
    """Node voltages at the last point of an ngspice ASCII raw file: {node: volts}."""
    text = Path(path).read_text(errors="replace")
    head, sep, body = text.partition("Values:")
    if not sep:
        raise MeasureError(f"{path}: no Values section")
    names = []
    in_vars = False
    for line in head.splitlines():
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if in_vars:
            words = line.split()
            if len(words) >= 3:
                names.append((words[1], words[2]))
    numbers = body.split()
    width = len(names) + 1  # each point: its index, then one value a variable
    if not names or len(numbers) < width or len(numbers) % width:
        raise MeasureError(f"{path}: {len(numbers)} numbers do not make points of {width}")
    last = numbers[-width + 1:]
    state = {}
    for (name, kind), value in zip(names, last):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if kind == "voltage" and "#" not in name:
            state[name] = float(value)
    if len(state) < 100:
        raise MeasureError(f"{path}: only {len(state)} node voltages")
    return state


def printed(log):
    """The "name = value" lines of an ngspice log, by lower-case name."""
    values = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                values[m[1].lower()] = float(m[2])
            except ValueError:
                pass
    return values


def carrier(folder, header, range_hi):
    t_end = 9.2e-9
    text = (f"* dill-phasor noise bench: carrier at XP-XN, code {CODE}\n{header}{circuit(range_hi, 'carrier')}"
            f".control\nsave v(xp) v(xn)\ntran 1p {t_end:.4g} 0 4p\n"
            "let vx = v(xp) - v(xn)\nwrdata carrier.dat vx\n.endc\n.end\n")
    kit.simulate(folder, "carrier", text)
    t, w = read_wrdata(folder / "carrier.dat", ["vx"])
    t0 = t_end - 8 / F_CARRIER
    grid = np.linspace(t0, t_end, 8 * 64, endpoint=False)
    v = np.interp(grid, t, w["vx"])
    amp = 2 * abs(np.mean(v * np.exp(-2j * math.pi * F_CARRIER * grid)))
    if not amp > 1e-3:
        raise MeasureError(f"no carrier at XP-XN ({amp:.3g} V)")
    return amp


def freeze(folder, header, range_hi):
    """The frozen state, reached by running: every node's voltage at the end of a 5 ns transient in
    which the clock runs 2 ns with RSTB low, SCLK captures the code, and the clock stops."""
    text = (f"* dill-phasor noise bench: run into the frozen state\n{header}{circuit(range_hi, 'freeze')}"
            ".control\nsave all\ntran 1p 5n 4.98n 4p\nset filetype=ascii\nwrite freeze.raw\n.endc\n.end\n")
    kit.simulate(folder, "freeze", text)
    return final_state(folder / "freeze.raw")


def frozen_noise(folder, header, range_hi, supply, state):
    ff_nodes = [f"v(xsff.{ff}.{n})" for ff in FF for n in ("m1", "m2", "s1", "s2")]
    cml = [f"v(xlo.{p}) v(xlo.{n})" for _, p, n in CML_LATCHES]
    # Every node starts the operating point at the freeze run's final voltage, so that Newton's
    # first iteration starts at the solution with every latch where the run left it.
    sets = [f"v({n})={v:.9g}" for n, v in sorted(state.items())]
    nodeset = "".join(".nodeset " + " ".join(sets[i:i + 8]) + "\n" for i in range(0, len(sets), 8))
    text = (f"* dill-phasor noise bench: frozen state, .noise at 20 MHz\n{header}{circuit(range_hi, 'frozen')}"
            f"{nodeset}vnin nin 0 dc 0 ac 1\nxrnin nin 0 0 rppd w=1u l=1u\n"
            ".options sparse\n.control\nop\n"
            f"print v(xp)-v(xn) i(vic) i(vis) {' '.join(ff_nodes)} {' '.join(cml)}\n"
            f"noise v(xp,xn) vnin dec 1 {F_NOISE:.4g} {F_NOISE:.4g}\nsetplot noise1\nprint onoise_spectrum\n"
            ".endc\n.end\n")
    log = kit.simulate(folder, "noise", text)
    if "gmin stepping" in log or "source stepping" in log:
        raise MeasureError("the frozen operating point needed stepping, which drops the nodesets: its state is not the run's")
    values = printed(log)
    need = ["v(xp)-v(xn)", "i(vic)", "i(vis)"] + [n.lower() for n in ff_nodes]
    missing = [n for n in need if n not in values]
    if missing or "onoise_spectrum" not in values:
        raise MeasureError(f"the noise run printed no {', '.join(missing[:3]) or 'onoise_spectrum'}")
    bad = [n for n in ff_nodes if min(abs(values[n.lower()]), abs(supply - values[n.lower()])) > 0.1 * supply]
    if bad:
        raise MeasureError(f"flip-flop nodes not at a rail: {', '.join(bad[:4])}")
    for inst, p, n in CML_LATCHES:
        d = abs(values[f"v(xlo.{p})"] - values[f"v(xlo.{n})"])
        if d < 0.15:
            raise MeasureError(f"lo_gen latch {inst} is not resolved ({d:.3f} V)")
    unit = (values["i(vic)"] + values["i(vis)"]) / 255.0
    diff = values["i(vic)"] - values["i(vis)"]
    if not 0.75 * unit <= diff <= 1.25 * unit:
        raise MeasureError(f"I(IC) - I(IS) = {diff:.4g} A, not one unit ({unit:.4g} A)")
    if abs(values["v(xp)-v(xn)"]) >= 10e-3:
        raise MeasureError(f"|V(XP) - V(XN)| = {abs(values['v(xp)-v(xn)']):.4g} V, not below 10 mV")
    if values["v(xp)-v(xn)"] >= 0:
        raise MeasureError("V(XP) is not below V(XN): the larger current, I(IC), is not on XP (I -> XP)")
    density = values["onoise_spectrum"]
    return density, values["v(xp)-v(xn)"], diff / unit


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", help="by hand only")
    ap.add_argument("--range-hi", type=int, default=None, help="by hand only; under signoff: SIGNOFF_RANGE_HI")
    args = ap.parse_args(argv)
    range_hi = int(float(os.environ.get("SIGNOFF_RANGE_HI", args.range_hi if args.range_hi is not None else 1)))
    folder, header, supply = kit.command_bench(f"noise_r{range_hi}", args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    amp = carrier(folder, header, range_hi)
    state = freeze(folder, header, range_hi)
    rthz, vxx, units = frozen_noise(folder, header, range_hi, supply, state)
    dbc = 10 * math.log10(rthz ** 2 / (amp ** 2 / 2))
    print(f"carrier_mv = {amp * 1e3:.3f}")
    print(f"s_nv_rthz = {rthz * 1e9:.4f}")
    print(f"frozen_vxx_mv = {vxx * 1e3:.4f}")
    print(f"frozen_unit_ratio = {units:.4f}")
    print(f"noise_dbc = {dbc:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError) as error:
        print(f"noise: no figure: {error}", file=sys.stderr)
        sys.exit(1)
