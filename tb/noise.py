"""dill-phasor noise bench (a signoff command bench): the noise floor at 20 MHz, switches frozen.

Method: doc/benches.md, section tb/noise.py.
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
from phasor.measure import MeasureError, read_raw  # noqa: E402

CODE = 128
F_CARRIER = 2.5e9
F_NOISE = 20e6
FF = ["xf7", "xf6", "xf5", "xf4", "xf3", "xf2", "xf1", "xf0", "xfr", "xfi", "xfq"]
CML_LATCHES = [("xm", "dip", "din"), ("xs", "dqp", "dqn"), ("xrb", "rbp", "rbn"), ("xrd", "rdp", "rdn")]
# The transient (s): carrier read over six periods from T_CARRIER; RSTB falls at its end; the clock
# stops (CKP high) T_STOP after that and the run ends T_STILL later.
T_CARRIER, N_PERIODS = 4.0e-9, 6
T_RST_LOW = T_CARRIER + N_PERIODS / F_CARRIER
T_CLOCK, T_STOP, T_STILL = 0.2e-9, 1.0e-9, 1.0e-9
T_END = T_RST_LOW + T_STOP + T_STILL
CARRIER_STILL = 0.005
# ngspice's per-device output noise (the .noise summary, V/rtHz at 20 MHz), written by the noise run
DEVICES_FILE = "noise_devices.txt"
# what each block's devices are, for the contributor table
BLOCKS = {"xquad": "quad", "xdac": "dac_array", "xsff": "sample_ff", "xlo": "lo_gen", "xbias": "bias",
          "xlim": "limiter", "xpa": "PA-driver load (bench)"}


def circuit(range_hi, mode):
    """The bench circuit. mode "run": the clock runs from T_CLOCK with CKP low-going pulses and
    stops with CKP high at T_RST_LOW + T_STOP; RSTB rises at 0.5 ns and falls at T_RST_LOW; SCLK
    captures the code at 1 ns. "frozen": every source at the run's final, DC value."""
    bits = [(CODE >> k) & 1 for k in range(8)]
    lines = [f".include {ROOT}/tb/pa_load.sp", f".param range_hi={range_hi}",
             "vdd vdd 0 {vdd}", "vddd vddd 0 {vdd}", "vddpa vddpa 0 {vdd}"]
    if mode == "run":
        pulses = round((T_RST_LOW + T_STOP - T_CLOCK) * 5e9)
        lines += [f"vckp ckp_s 0 pulse(0.9 0.6 {T_CLOCK:.4g} 25p 25p 75p 200p {pulses})",
                  f"vckn ckn_s 0 pulse(0.6 0.9 {T_CLOCK:.4g} 25p 25p 75p 200p {pulses})",
                  f"vrstb rstb_s 0 pwl(0 0 0.5n 0 0.55n {{vdd}} {T_RST_LOW:.4g} {{vdd}} {T_RST_LOW + 50e-12:.4g} 0)",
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
        # every node from the transient instead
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


def final_state(names, kinds, data):
    """Node voltages at the last point of a run read by read_raw: {node: volts}."""
    state = {}
    for name, kind, value in zip(names, kinds, data[-1]):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if kind == "voltage" and "#" not in name:
            state[name] = float(value)
    if len(state) < 100:
        raise MeasureError(f"only {len(state)} node voltages in the run's last point")
    return state


def carrier_amplitude(t, vx):
    """The fundamental's amplitude of vx over the N_PERIODS whole carrier periods from T_CARRIER,
    by a Fourier sum; fails unless the sums over the first and the second half of the periods agree
    within CARRIER_STILL (the carrier has stopped growing)."""
    t0, t1 = T_CARRIER, T_CARRIER + N_PERIODS / F_CARRIER
    if t[0] > t0 or t[-1] < t1:
        raise MeasureError(f"the run ({t[0]:.4g} to {t[-1]:.4g} s) does not span the carrier window")

    def amplitude(a, b, periods):
        grid = np.linspace(a, b, periods * 64, endpoint=False)
        v = np.interp(grid, t, vx)
        return 2 * abs(np.mean(v * np.exp(-2j * math.pi * F_CARRIER * grid)))

    half = N_PERIODS // 2
    tm = t0 + half / F_CARRIER
    amp, first, second = amplitude(t0, t1, N_PERIODS), amplitude(t0, tm, half), amplitude(tm, t1, half)
    if not amp > 1e-3:
        raise MeasureError(f"no carrier at XP-XN ({amp:.3g} V)")
    if abs(second - first) > CARRIER_STILL * amp:
        raise MeasureError(f"the carrier is still moving: {first * 1e3:.3f} mV then {second * 1e3:.3f} mV")
    return amp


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


def run(folder, header, range_hi):
    """The transient: carrier amplitude, then the frozen state (every node at the end). Largest step
    8 ps (4 ps before): at ss_hot, high range, noise_dbc moved from -147.06 to -147.0 dBc/Hz."""
    text = (f"* dill-phasor noise bench: carrier at XP-XN, code {CODE}, then the freeze\n{header}"
            f"{circuit(range_hi, 'run')}"
            f".control\nsave all\ntran 1p {T_END:.4g} {T_CARRIER:.4g} 8p\nset filetype=binary\nwrite run.raw\n"
            ".endc\n.end\n")
    kit.simulate(folder, "run", text)
    names, kinds, data = read_raw(folder / "run.raw")
    try:
        t, xp, xn = (data[:, names.index(n)] for n in ("time", "v(xp)", "v(xn)"))
    except ValueError:
        raise MeasureError("the run stored no time, v(xp) or v(xn)") from None
    if abs(t[-1] - T_END) > 1e-12:
        raise MeasureError(f"the run ends at {t[-1]:.4g} s, not {T_END:.4g} s")
    return carrier_amplitude(t, xp - xn), final_state(names, kinds, data)


def frozen_noise(folder, header, range_hi, supply, state):
    ff_nodes = [f"v(xsff.{ff}.{n})" for ff in FF for n in ("m1", "m2", "s1", "s2")]
    cml = [f"v(xlo.{p}) v(xlo.{n})" for _, p, n in CML_LATCHES]
    # Every node starts the operating point at the run's final voltage, so that Newton's
    # first iteration starts at the solution with every latch where the run left it.
    sets = [f"v({n})={v:.9g}" for n, v in sorted(state.items())]
    nodeset = "".join(".nodeset " + " ".join(sets[i:i + 8]) + "\n" for i in range(0, len(sets), 8))
    text = (f"* dill-phasor noise bench: frozen state, .noise at 20 MHz\n{header}{circuit(range_hi, 'frozen')}"
            f"{nodeset}vnin nin 0 dc 0 ac 1\nxrnin nin 0 0 rppd w=1u l=1u\n"
            ".options sparse\n.control\nop\n"
            f"print v(xp)-v(xn) i(vic) i(vis) {' '.join(ff_nodes)} {' '.join(cml)}\n"
            f"noise v(xp,xn) vnin dec 1 {F_NOISE:.4g} {F_NOISE:.4g} 1\nsetplot noise1\nprint onoise_spectrum\n"
            f"print all > {DEVICES_FILE}\n"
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


def device_noise(path):
    """Each noise source's density at the output from ngspice's noise summary (a file of "name = value"
    lines, V/rtHz): {device: V/rtHz} for every device's total (onoise_n.<instance>.<model> for the
    kit's devices, onoise_<element> for plain elements), and the total onoise_spectrum. The
    device totals must add (as powers) to the total within 0.1 %, else the file is not what it seems."""
    totals, total = {}, None
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\s*(onoise_\S+) = (\S+)\s*$", line)
        if not m:
            continue
        name, value = m[1], float(m[2])
        if name == "onoise_spectrum":
            total = value
        elif name.startswith("onoise_n."):
            parts = name.split(".")
            if len(parts) >= 3 and re.fullmatch(r"n[a-z0-9]+(_lv_[np]mos)?|nsg13_lv_[np]mos", parts[-1]) \
                    and not parts[-1].endswith(("flicker", "_ibd", "_ibs")):
                totals[".".join(parts[1:-1])] = value
        elif "_" not in name[len("onoise_"):]:
            totals[name[len("onoise_"):]] = value
    if total is None or not totals:
        raise MeasureError(f"{path} holds no per-device noise")
    added = math.sqrt(sum(v * v for v in totals.values()))
    if abs(added / total - 1) > 1e-3:
        raise MeasureError(f"the devices' noise adds to {added:.4g} V/rtHz, not the total {total:.4g}")
    return totals, total


def contributors(totals, total, count=10):
    """The count largest contributors, each with its block, its density and its share of the output
    noise power, and the share of each block: ([(contributor, devices, block, V/rtHz, share %)],
    {block: share %}). A contributor is one device, except dac_array's 255 alike units, whose
    devices are taken together by their place in the unit (xu_*.xs the sinks, xu_*.xc and xu_*.xd
    the steering switches)."""
    def block(device):
        return BLOCKS.get(device.split(".")[0], "bench")
    groups = {}
    for d, v in totals.items():
        key = re.sub(r"^xdac\.xu_r\d+c\d+\.", "xdac.xu_*.", d)
        n, p = groups.get(key, (0, 0.0))
        groups[key] = (n + 1, p + v * v)
    rows = sorted(groups.items(), key=lambda kv: -kv[1][1])[:count]
    top = [(g, n, block(g), math.sqrt(p), 100 * p / total ** 2) for g, (n, p) in rows]
    shares = {}
    for d, v in totals.items():
        shares[block(d)] = shares.get(block(d), 0.0) + 100 * (v / total) ** 2
    return top, shares


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", help="by hand only")
    ap.add_argument("--range-hi", type=int, default=None, help="by hand only; under signoff: SIGNOFF_RANGE_HI")
    ap.add_argument("--contributors", type=int, default=0, metavar="N",
                    help="by hand only: print the N largest noise contributors (not under signoff)")
    args = ap.parse_args(argv)
    range_hi = int(float(os.environ.get("SIGNOFF_RANGE_HI", args.range_hi if args.range_hi is not None else 1)))
    folder, header, supply = kit.command_bench(f"noise_r{range_hi}", args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    amp, state = run(folder, header, range_hi)
    rthz, vxx, units = frozen_noise(folder, header, range_hi, supply, state)
    dbc = 10 * math.log10(rthz ** 2 / (amp ** 2 / 2))
    print(f"carrier_mv = {amp * 1e3:.3f}")
    print(f"s_nv_rthz = {rthz * 1e9:.4f}")
    print(f"frozen_vxx_mv = {vxx * 1e3:.4f}")
    print(f"frozen_unit_ratio = {units:.4f}")
    print(f"noise_dbc = {dbc:.3f}")
    # the contributor table goes to a file in the run's folder (every run), and to the terminal only
    # by hand: its lines are not figures
    top, shares = contributors(*device_noise(folder / DEVICES_FILE), count=max(args.contributors, 10))
    table = [f"# noise contributors at XP-XN, 20 MHz, {args.corner if 'SIGNOFF_DIR' not in os.environ else os.environ.get('SIGNOFF_CORNER', '')}"
             f" range_hi={range_hi}: total {rthz * 1e9:.4f} nV/rtHz, carrier {amp * 1e3:.3f} mV",
             "# contributor | devices | block | nV/rtHz | share of the output noise power, %"]
    table += [f"{d} | {n} | {b} | {v * 1e9:.4f} | {sh:.2f}" for d, n, b, v, sh in top]
    table += ["# block | share, %"] + [f"{b} | {sh:.2f}" for b, sh in sorted(shares.items(), key=lambda kv: -kv[1])]
    (folder / "contributors.txt").write_text("\n".join(table) + "\n")
    if args.contributors and "SIGNOFF_DIR" not in os.environ:
        print("\n".join(table[: 2 + args.contributors] + table[2 + len(top):]), file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError) as error:
        print(f"noise: no figure: {error}", file=sys.stderr)
        sys.exit(1)
