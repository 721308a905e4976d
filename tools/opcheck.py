"""op: headroom of every analog MOSFET at the operating point, by cell."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from tools import receiver as rx
from tools.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/op.sp"
TOP = ROOT / "top/cuemix.spice"
ANALOG = ["bias", "tia", "vm", "sumtia", "tbuf"]
# devices that work as switches, MOS capacitors or logic, which have no saturation margin to keep;
# any other device that conducts is held to the margin, so a new switch shows up as a miss
NOT_SATURATED = re.compile(
    r"^x(en[pn]|s[npkr]|off[pn]|rsw|iboff|bpoff|foff[pn]|toff|kick[pn]|ibsw"
    r"|nvref|nvb|[pn]_[iq]en_b|[pn]nor\d|[pn]any|[pn]inv_\w+|[pn]buf_\w+|son_\w+|soff_\w+|sg[0-3]_\d|sp\d_\d|poff"
    r"|nen|pen|pref_on|nref_on|cmos_[np]|bcs|bsten)$", re.I)
# Below threshold a device counts from this drain current up. The smallest bias branch carries
# 0.45 uA or more, and the unlisted devices that are off (start-up, power-down) leak under 10 nA
# even fast at 85 C.
LEAK = 50e-9
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif key == ".ends":
            current = None
        elif current and key.startswith("x"):
            names = [w for w in words[1:] if "=" not in w]
            cells[current].append((words[0].lower(), names[-1].lower()))
    return cells


def mosfets(cells, cell, path, owner):
    """(device path, owning cell, instance) of every kit MOSFET below cell."""
    found = []
    for instance, child in cells.get(cell, []):
        if re.match(r"sky130_fd_pr__[np]fet", child):
            found.append((f"m.{path}.{instance}.m{child}", owner, instance))
        elif child in cells and not child.startswith("sky130_fd_sc"):
            found += mosfets(cells, child, f"{path}.{instance}", owner)
    return found


def devices():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST must name the cells")
    cells = subcircuits(Path(netlist).read_text() + "\n" + TOP.read_text())
    found = []
    for instance, child in cells["cuemix"]:
        if child in ANALOG:
            found += mosfets(cells, child, f"xtop.{instance}", child)
    if not found:
        raise MeasureError("no analog MOSFET found under the top level")
    return found


def run(found, workdir):
    header = os.environ.get("SIGNOFF_HEADER")
    body = TEMPLATE.read_text().splitlines()
    prints = [f"print @{name}[vds] @{name}[vdsat] @{name}[vgs] @{name}[vth] @{name}[id]" for name, _, _ in found]
    deck = [body[0], f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}", f".include {TOP}"]
    deck += [line for line in body[1:] if line.strip() not in (".endc", ".end")]
    deck += prints + ["rusage all", ".endc", ".end"]
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (workdir / "op.sp").write_text("\n".join(deck) + "\n")
    with open(workdir / "op.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed, exit {result.returncode}")
    return (workdir / "op.log").read_text()


def temperature():
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as err:
        raise MeasureError(f"SIGNOFF_TEMP must give the temperature in C: {err}") from err
    if not -273.15 < temp < 500:
        raise MeasureError(f"SIGNOFF_TEMP {temp} is not a temperature in C")
    return temp


def weak_limit(temp):
    """4 kT/q in volts at temp in C."""
    return 4 * BOLTZMANN * (temp + 273.15) / CHARGE


def printed(log):
    values = {}
    for name, value in re.findall(r"^(@\S+\[\w+\])\s*=\s*(\S+)", log, re.M):
        try:
            values[name.lower()] = float(value)
        except ValueError as err:
            raise MeasureError(f"ngspice printed {name} = {value}") from err
        if not math.isfinite(values[name.lower()]):
            raise MeasureError(f"ngspice printed {name} = {value}")
    return values


def margins(found, log, temp):
    """Smallest headroom of each cell as (margin, device), and the smallest V_DS of a conducting
    device below threshold as (V_DS, device), or None where there is none."""
    values = printed(log)
    limit = weak_limit(temp)
    worst = {}
    weakest = None
    for name, cell, instance in found:
        try:
            vds, vdsat, vgs, vth, current = (values[f"@{name}[{k}]".lower()] for k in ("vds", "vdsat", "vgs", "vth", "id"))
        except KeyError as err:
            raise MeasureError(f"ngspice printed no {err} for {name}") from err
        if NOT_SATURATED.match(instance):
            continue

        # ngspice prints a pfet's vgs and vth with the signs flipped, as for an nfet, so vgs < vth
        # below threshold at either polarity, however far the gate is cut off
        if vgs >= vth:
            margin = abs(vds) - abs(vdsat)
        elif abs(current) >= LEAK:
            # Below threshold the current is flat once V_DS passes about 4 kT/q (within 2 %),
            # so that stands in for V_DSAT and the device keeps the same margin as the rest.
            margin = abs(vds) - limit
            if weakest is None or abs(vds) < weakest[0]:
                weakest = (abs(vds), name)
        else:
            continue

        if cell not in worst or margin < worst[cell][0]:
            worst[cell] = (margin, name)
    return worst, weakest


def analysis():
    workdir = rx.run_dir()
    temp = temperature()
    found = devices()
    worst, weakest = margins(found, run(found, workdir), temp)
    figures = {}
    for cell in ANALOG:
        if cell not in worst:
            raise MeasureError(f"no conducting analog device in {cell}")
        margin, name = worst[cell]
        print(f"{cell}: smallest headroom {margin * 1e3:.0f} mV at {name}", file=sys.stderr)
        figures[f"{cell}_margin_mv"] = margin * 1e3
    if weakest:
        vds, name = weakest
        print(f"below threshold: smallest V_DS {vds * 1e3:.0f} mV at {name}, 4 kT/q {weak_limit(temp) * 1e3:.1f} mV",
              file=sys.stderr)
        figures["weak_vds_mv"] = vds * 1e3
    figures["cpu_s"] = rx.cpu_seconds(workdir / "op.log")
    return figures


if __name__ == "__main__":
    sys.exit(rx.main(analysis))
