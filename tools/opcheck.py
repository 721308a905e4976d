"""op: headroom of every analog MOSFET at the operating point, V_DS - V_DSAT by cell."""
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
    prints = [f"print @{name}[vds] @{name}[vdsat] @{name}[vgs] @{name}[vth]" for name, _, _ in found]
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


def margins(found, log):
    values = {}
    for name, value in re.findall(r"^(@\S+\[\w+\])\s*=\s*(\S+)", log, re.M):
        values[name.lower()] = float(value)
    worst = {}
    for name, cell, instance in found:
        try:
            vds, vdsat, vgs, vth = (values[f"@{name}[{k}]".lower()] for k in ("vds", "vdsat", "vgs", "vth"))
        except KeyError as err:
            raise MeasureError(f"ngspice printed no {err} for {name}") from err
        if NOT_SATURATED.match(instance) or abs(vgs) < abs(vth):
            continue
        margin = abs(vds) - abs(vdsat)
        if cell not in worst or margin < worst[cell][0]:
            worst[cell] = (margin, name)
    return worst


def analysis():
    workdir = rx.run_dir()
    found = devices()
    worst = margins(found, run(found, workdir))
    figures = {}
    for cell in ANALOG:
        if cell not in worst:
            raise MeasureError(f"no conducting analog device in {cell}")
        margin, name = worst[cell]
        print(f"{cell}: smallest V_DS - V_DSAT {margin * 1e3:.0f} mV at {name}", file=sys.stderr)
        figures[f"{cell}_margin_mv"] = margin * 1e3
    figures["cpu_s"] = rx.cpu_seconds(workdir / "op.log")
    return figures


if __name__ == "__main__":
    sys.exit(rx.main(analysis))
