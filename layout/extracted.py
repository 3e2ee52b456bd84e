"""dac_array's extracted netlist with each device's fingers merged back, as the schematic has it.

Method: doc/benches.md, section layout/extracted.py.
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SRC = ROOT / "build" / "extracted" / "dac_array.spice"
DST = ROOT / "build" / "layout" / "dac_array.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """A SPICE number with an optional scale letter: '1.9p' -> 1.9e-12."""
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def fmt(v, unit):
    """Area in p (um^2) or length in u, as Magic writes them."""
    return f"{v / 1e-12:.6g}p" if unit == "p" else f"{v / 1e-6:.6g}u"


def parse(lines):
    """-> (header, ports, devices, capacitors, tail); a device is a dict."""
    head, ports, devs, caps, tail = [], None, [], [], []
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("*"):
            (head if ports is None else tail).append(line)
        elif s.lower().startswith(".subckt"):
            ports = s.split()[2:]
            head.append(line)
        elif s.lower().startswith(".ends"):
            tail.append(line)
        elif s[0] in "Cc":
            caps.append(line)
        elif s[0] in "Xx":
            f = s.split()
            pos = [t for t in f[1:] if "=" not in t]
            if len(pos) != 5:
                raise SystemExit(f"line {n}: a device with {len(pos) - 1} terminals: {s}")
            par = OrderedDict(t.split("=", 1) for t in f[1:] if "=" in t)
            devs.append({"name": f[0], "d": pos[0], "g": pos[1], "s": pos[2], "b": pos[3],
                         "model": pos[4], "par": par})
        else:
            raise SystemExit(f"line {n}: not read: {s}")
    if ports is None:
        raise SystemExit("no .subckt line")
    return head, ports, devs, caps, tail


def merge(devs, ports):
    """Drop one-net devices, merge parallel fingers; -> (merged lines, dropped, group sizes)."""
    groups, dropped = OrderedDict(), 0
    for d in devs:
        if d["d"] == d["g"] == d["s"] == d["b"]:
            dropped += 1
            continue
        p = d["par"]
        for k in ("w", "l"):
            if k not in p:
                raise SystemExit(f"{d['name']}: no {k}")
        if p.get("ng", "1") not in ("1", "1.0") or p.get("m", "1") not in ("1", "1.0"):
            raise SystemExit(f"{d['name']}: already ng or m: {p}")
        key = (d["model"], d["g"], d["b"], frozenset((d["d"], d["s"])), p["w"], p["l"],
               p.get("pre_layout", "1"))
        groups.setdefault(key, []).append(d)
    out, sizes = [], {}
    for (model, g, b, pair, w, l, pre), fingers in groups.items():
        nets = sorted(pair)
        if len(nets) == 1:                      # drain on source: a shorted device, still a device
            src, drn = nets[0], nets[0]
        elif b in nets:
            src = b
            drn = nets[1 - nets.index(b)]
        else:
            inner = [n for n in nets if n not in ports]
            src = inner[0] if len(inner) == 1 else fingers[0]["s"]
            drn = nets[1 - nets.index(src)]
        area = {n: 0.0 for n in nets}
        perim = {n: 0.0 for n in nets}
        for f in fingers:
            area[f["d"]] += value(f["par"].get("ad", "0"))
            perim[f["d"]] += value(f["par"].get("pd", "0"))
            area[f["s"]] += value(f["par"].get("as", "0"))
            perim[f["s"]] += value(f["par"].get("ps", "0"))
        ng = len(fingers)
        wt = value(w) * ng
        if src == drn:
            a_s, a_d = area[src] / 2, area[src] / 2
            p_s, p_d = perim[src] / 2, perim[src] / 2
        else:
            a_s, a_d, p_s, p_d = area[src], area[drn], perim[src], perim[drn]
        out.append(f"{fingers[0]['name']} {drn} {g} {src} {b} {model} "
                   f"ad={fmt(a_d, 'p')} pd={fmt(p_d, 'u')} as={fmt(a_s, 'p')} ps={fmt(p_s, 'u')} "
                   f"w={fmt(wt, 'u')} l={l} ng={ng} pre_layout={pre}")
        sizes[(model, fmt(wt, "u"), l, ng)] = sizes.get((model, fmt(wt, "u"), l, ng), 0) + 1
    return out, dropped, sizes


def main(argv):
    src = Path(argv[1]) if len(argv) > 1 else SRC
    dst = Path(argv[2]) if len(argv) > 2 else DST
    if not src.is_file():
        raise SystemExit(f"{src}: not found (run: signoff extract signoff/dac_array.toml dac_array)")
    head, ports, devs, caps, tail = parse(src.read_text().splitlines())
    merged, dropped, sizes = merge(devs, ports)
    head = [h if not h.startswith("* dac_array, extracted by Magic") else
            "* dac_array, extracted by Magic; fingers merged and one-net dummies dropped by "
            "layout/extracted.py (generated: do not edit)" for h in head]
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(head + merged + caps + tail) + "\n")
    ctot = sum(value(c.split()[3]) for c in caps)
    print(f"wrote {dst}: {len(devs)} devices in, {dropped} one-net dummies dropped, "
          f"{len(merged)} devices out; {len(caps)} capacitors kept ({ctot * 1e12:.3f} pF)")
    for (model, w, l, ng), n in sorted(sizes.items()):
        print(f"  {n:4d} x {model} w={w} l={l} ng={ng}")


if __name__ == "__main__":
    main(sys.argv)
