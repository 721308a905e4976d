"""Join the fingers of Magic's extracted netlist into multi-finger devices.

Magic writes one MOSFET per drawn finger (148 devices for mixcore, against 12 in its
schematic). ngspice evaluates each one at every iteration, so the fingers of one device,
which share their four nets, are written back as one instance with w the sum and nf the
count, its drain and source areas and perimeters summed. A device whose four terminals
are one net (a dummy on a supply) carries no current and no charge and is left out.
Capacitors, resistors and the subcircuit lines pass through unchanged.

Usage: python3 -m tools.join_fingers IN.spice OUT.spice
Any line that is not a comment, a subcircuit line, a capacitor or a device of the
forms below stops the script with an error.
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
RES = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_\S+\s+l=\S+$")
CAP = re.compile(r"^C\S+\s+\S+\s+\S+\s+[0-9.eE+-]+$")
KEYS = ("ad", "pd", "as", "ps", "w", "l")


def params(text, line):
    got = dict(kv.split("=", 1) for kv in text.split())
    if set(got) != set(KEYS):
        raise ValueError(f"unexpected device parameters: {line}")
    return {k: float(v) for k, v in got.items()}


def join(lines):
    """Return the joined netlist's lines and (fingers read, devices written)."""
    groups, head, tail = OrderedDict(), [], []
    fingers = 0
    for raw in lines:
        line = raw.rstrip("\n")
        if not line.strip() or line.startswith("*"):
            (tail if groups else head).append(line)
            continue
        m = MOS.match(line)
        if m:
            _, d, g, s, b, model, rest = m.groups()
            p = params(rest, line)
            fingers += 1
            if d == g == s == b:
                continue
            # a finger's drain and source may be drawn either way round
            if (s, d) < (d, s):
                d, s = s, d
                p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
            key = (d, g, s, b, model, p["l"], p["w"])
            acc = groups.setdefault(key, {"nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            acc["nf"] += 1
            for k in ("ad", "as", "pd", "ps"):
                acc[k] += p[k]
            continue
        if line.startswith(".subckt"):
            head.append(line)
        elif line.startswith(".ends") or CAP.match(line) or RES.match(line):
            tail.append(line)
        else:
            raise ValueError(f"line not understood: {line}")
    if not fingers:
        raise ValueError("no MOSFET in the netlist")
    devices = []
    for i, ((d, g, s, b, model, l, w), a) in enumerate(groups.items()):
        devices.append(f"XJ{i} {d} {g} {s} {b} {model} w={w * a['nf']:.6g} l={l:.6g} nf={a['nf']} "
                       f"ad={a['ad']:.6g} as={a['as']:.6g} pd={a['pd']:.6g} ps={a['ps']:.6g}")
    note = [f"* fingers joined by tools/join_fingers.py: {fingers} fingers, {len(devices)} devices"]
    return head[:1] + note + head[1:] + devices + tail, (fingers, len(devices))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m tools.join_fingers IN.spice OUT.spice")
    with open(argv[1]) as f:
        lines, (fingers, devices) = join(f.readlines())
    with open(argv[2], "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"{argv[2]}: {fingers} fingers joined into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
