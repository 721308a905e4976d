"""loops: phase margin of every feedback loop by Tian's method, from benches/loops.sp."""
import os
import subprocess
import sys
from pathlib import Path

from tools import receiver as rx
from tools.measure import MeasureError, phase_margin, read_complex, tian

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/loops.sp"
# 10 points a decade give the same margins as 20 within 0.1 degrees (tt), at half the CPU time
SWEEP = "ac dec 10 1k 10g"

# each loop: its figure, its probes (instance, source, current source, driving node, driven node,
# phase); a node with a leading / is a net of the bench, where the probe ends on a port
LOOPS = {
    "tia_i_dm": ("tia_pm_deg", [("xtiai", "vlp_p", "ilp_p", "drvp", "/ip", 0),
                                ("xtiai", "vlp_n", "ilp_n", "drvn", "/in", 180)]),
    "tia_q_dm": ("tia_pm_deg", [("xtiaq", "vlp_p", "ilp_p", "drvp", "/qp", 0),
                                ("xtiaq", "vlp_n", "ilp_n", "drvn", "/qn", 180)]),
    "tia_i_cm": ("tia_cm_pm_deg", [("xtiai", "vlp_cm", "ilp_cm", "cms", "cmg", 0)]),
    "tia_q_cm": ("tia_cm_pm_deg", [("xtiaq", "vlp_cm", "ilp_cm", "cms", "cmg", 0)]),
    "sum_dm": ("sum_pm_deg", [("xsum", "vlp_p", "ilp_p", "out_p", "/ifp", 0),
                              ("xsum", "vlp_n", "ilp_n", "out_n", "/ifn", 180)]),
    "sum_cm": ("sum_cm_pm_deg", [("xsum", "vlp_p", "ilp_p", "out_p", "/ifp", 0),
                                 ("xsum", "vlp_n", "ilp_n", "out_n", "/ifn", 0)]),
    "vm_cm": ("vm_cm_pm_deg", [("xvm", "vlp_cm", "ilp_cm", "ptamp", "pt", 0)]),
    "tbuf_p": ("tbuf_pm_deg", [("xtbuf", "vlp_p", "ilp_p", "/tpp", "fbp", 0)]),
    "tbuf_n": ("tbuf_pm_deg", [("xtbuf", "vlp_n", "ilp_n", "/tpn", "fbn", 0)]),
}
# mixer states: lo0 switch on, and every switch off
STATES = {"on": 0.0, "off": 1.0}


def node(path, name):
    return f"v({name[1:]})" if name.startswith("/") else f"v({path}.{name})"


def control(loops):
    lines = [".control"]
    for state, share in STATES.items():
        lo0 = share * rx.vdd()
        lines += [f"alter vlo0 dc = {lo0}"]
        for name, (_, probes) in loops.items():
            tag = f"{name}_{state}"
            for path, vname, _, _, _, phase in probes:
                lines += [f"alter @v.{path}.{vname}[acmag] = 1", f"alter @v.{path}.{vname}[acphase] = {phase}"]
            lines += [SWEEP]
            vx = " + ".join(f"{'-' if ph else ''}{node(p, x)}" for p, _, _, x, _, ph in probes)
            vy = " + ".join(f"{'-' if ph else ''}{node(p, y)}" for p, _, _, _, y, ph in probes)
            lines += [f"let vx = {vx}", f"let vy = {vy}", "set vplot = $curplot"]
            for path, vname, iname, _, _, phase in probes:
                lines += [f"alter @v.{path}.{vname}[acmag] = 0",
                          f"alter @i.{path}.{iname}[acmag] = 1", f"alter @i.{path}.{iname}[acphase] = {phase}"]
            lines += [SWEEP]
            ix = " + ".join(f"{'-' if ph else ''}i(v.{p}.{v})" for p, v, _, _, _, ph in probes)
            lines += [f"let ix = {ix}", f"let iy = ix + {len(probes)}",
                      f"wrdata {tag}.dat {{$vplot}}.vx {{$vplot}}.vy ix iy"]
            for path, _, iname, _, _, _ in probes:
                lines += [f"alter @i.{path}.{iname}[acmag] = 0"]
    lines += ["rusage all", ".endc", ".end"]
    return lines


def deck(loops):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    body = [line for line in TEMPLATE.read_text().splitlines() if line.strip() != ".end"]
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:] + control(loops)) + "\n"


def analysis():
    workdir = rx.run_dir()
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (workdir / "loops.sp").write_text(deck(LOOPS))
    with open(workdir / "loops.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed, exit {result.returncode}")
    figures = {}
    for name, (figure, _) in LOOPS.items():
        for state in STATES:
            freq, v = read_complex(workdir / f"{name}_{state}.dat", ["vx", "vy", "ix", "iy"])
            margin, unity = phase_margin(freq, tian(v["vx"], v["vy"], v["ix"], v["iy"]))
            print(f"{name} ({state}): {margin:.1f} deg at {unity / 1e6:.1f} MHz", file=sys.stderr)
            figures[figure] = min(figures.get(figure, 360.0), margin)
    figures["cpu_s"] = rx.cpu_seconds(workdir / "loops.log")
    return figures


if __name__ == "__main__":
    sys.exit(rx.main(analysis))
