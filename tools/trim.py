"""Production trim of the image rejection, on what a tester sees.

Run A holds the image tone at mid codes and reads the test pins in Q-only and then in I-only
mode. The two phasors, the vector modulator's code law and the C/R ratio that they imply give
the codes (solve_codes). Run B sets those codes and reads the IF output in normal mode, first
the image and then the wanted, so the trimmed figure is measured on transistors. Both runs
start settled from the same operating point and the same mismatch draw, which the TIA offsets
before the LO starts show.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tools import receiver as rx
from tools.measure import MeasureError, db

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/trim.sp"
TOP = ROOT / "top/cuemix.spice"
NAMES = ["out", "idiff", "qdiff", "iref", "lo0", "pins"]

LO = 910e6
VA = 3.1623e-3
MID_GCODE = 64
MID_PCODE = 0
# the same mismatch draw shows as equal TIA offsets before the LO starts
OFFSET_MATCH = 0.2e-3


def gain_of(gcode):
    return 0.75 + gcode / 254


def phase_of(pcode):
    return pcode * math.tan(math.radians(5)) / 64


def codes_for(gain, phase):
    gcode = int(round((gain - 0.75) * 254))
    pcode = int(round(phase * 64 / math.tan(math.radians(5))))
    return min(max(gcode, 0), 127), min(max(pcode, -64), 63)


def solve_codes(i_only, q_only, gcode=MID_GCODE, pcode=MID_PCODE, c_over_r=None):
    """Gain and phase settings that null the image, from its I-only and Q-only output phasors.

    In normal mode the image is i_only + (g/g0) q_only + p X, where X is the I signal through
    the C branch. The C branch turns its current by -90 degrees against the R branch and scales
    it by C/R, so X = -j (C/R) i_only. C/R is taken from |q_only| / (g0 |i_only|) unless given;
    that estimate is off by the I and Q paths' gain mismatch, which moves only the small p term.
    """
    if pcode != 0:
        raise MeasureError("the split run must hold the phase code at zero")
    if not (abs(i_only) > 0 and abs(q_only) > 0 and math.isfinite(abs(i_only) + abs(q_only))):
        raise MeasureError("an I-only or Q-only phasor is zero or not finite")
    g0 = gain_of(gcode)
    ratio = abs(q_only) / (g0 * abs(i_only)) if c_over_r is None else c_over_r
    cross = -1j * ratio * i_only
    matrix = np.array([[(q_only / g0).real, cross.real], [(q_only / g0).imag, cross.imag]])
    if abs(np.linalg.det(matrix)) < 1e-3 * abs(q_only / g0) * abs(cross):
        raise MeasureError("the Q-only part is not across the I signal's C-branch term: no codes solve it")
    gain, phase = np.linalg.solve(matrix, [-i_only.real, -i_only.imag])
    return float(gain), float(phase)


def deck(params):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    lines = TEMPLATE.read_text().splitlines()
    # includes are named from the deck's folder
    body = [f".include {(TEMPLATE.parent / line.split()[1]).resolve()}" if line.startswith(".include ") else line
            for line in lines[1:]]
    settings = " ".join(f"{k}={v}" for k, v in params.items())
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {TOP}",
                      f".param {settings}"] + body) + "\n"


def simulate(name, params, workdir):
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(deck(params))
    with open(folder / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if code != 0:
        raise MeasureError(f"ngspice failed in {folder}, exit {code}")
    rx.check_log(folder / "run.log")
    t, cols = rx.load(folder / "trim.dat", NAMES)
    return t, cols, rx.cpu_seconds(folder / "run.log")


# Run A reads Q-only first: the C branch's bias settles with its mode from the operating point,
# and the change to I-only leaves the R branch, which has no slow node, to be read. Run B reads
# the image and then the wanted.
SPLIT = rx.windows("tone", "tone")
CONFIRM = rx.windows("image", "tone")


def run_params(placed, gcode, pcode, **changes):
    first, _ = placed
    params = dict(lo=LO, va=VA, gcode=gcode, pcode=pcode, f_first=LO - rx.IF, f_second=LO - rx.IF,
                  tswitch=1.0, mode0_a=0, mode1_a=0, mode0_b=0, mode1_b=0,
                  t_change=first[0] + first[1], t_stop=rx.stop_time(placed))
    params.update(changes)
    return params


def untrimmed(i_only, q_only, wanted, gcode):
    """The mid-code figure, derived: the image is the sum of its parts; the wanted at mid codes
    follows from the trimmed one by the gain code, with its R and C parts equal by design."""
    wanted_mid = abs(wanted) * (1 + gain_of(MID_GCODE) / gain_of(gcode)) / 2
    return db(wanted_mid / (i_only + q_only))


def analysis():
    workdir = rx.run_dir()
    supply = rx.vdd()

    # run A: the image's I and Q parts at the test pins
    split = run_params(SPLIT, MID_GCODE, MID_PCODE, mode1_a=1, mode0_b=1)
    t, cols, cpu_a = simulate("run_a", split, workdir)
    rx.check_run(t, cols, LO, supply, SPLIT)
    offsets_a = rx.tia_offsets(t, cols)
    parts = [rx.read(t, cols, window, ["pins", "idiff", "qdiff"]) for window in SPLIT]
    rx.check_tia_levels(rx.tia_phasors(parts[0]), rx.tia_phasors(parts[1]), "I-only window")
    q_only = rx.require(parts[0]["pins"], 1e-4, "Q-only tone")
    i_only = rx.require(parts[1]["pins"], 1e-4, "I-only tone")

    gain, phase = solve_codes(i_only, q_only)
    gcode, pcode = codes_for(gain, phase)

    # run B: image then wanted at the IF output, at the chosen codes
    (image_window, wanted_window) = CONFIRM
    confirm = run_params(CONFIRM, gcode, pcode, tswitch=image_window[0] + image_window[1], f_second=LO + rx.IF)
    t, cols, cpu_b = simulate("run_b", confirm, workdir)
    rx.check_run(t, cols, LO, supply, CONFIRM)
    offsets_b = rx.tia_offsets(t, cols)
    moved = max(abs(a - b) for a, b in zip(offsets_a, offsets_b))
    if moved > OFFSET_MATCH:
        raise rx.RunCheckError(f"the TIA offsets differ by {moved * 1e3:.3f} mV between the runs: not one mismatch draw")
    found = [rx.read(t, cols, window, ["out", "idiff", "qdiff"]) for window in CONFIRM]
    rx.check_tia_levels(rx.tia_phasors(found[1]), rx.tia_phasors(found[0]), "trimmed image window")
    image = rx.require(found[0]["out"], 1e-9, "trimmed image tone")
    wanted = rx.require(found[1]["out"], 1e-4, "wanted tone")

    return {
        "ir_db": db(wanted / image),
        "ir_untrimmed_db": untrimmed(i_only, q_only, wanted, gcode),
        "gain_db": db(wanted / VA),
        "gcode": gcode,
        "pcode": pcode,
        "pcode_room": 64 - abs(pcode) if pcode < 0 else 63 - pcode,
        "c_over_r": abs(q_only) / (gain_of(MID_GCODE) * abs(i_only)),
        "offset_match_mv": moved * 1e3,
        "cpu_s": cpu_a + cpu_b,
    }


if __name__ == "__main__":
    sys.exit(rx.main(analysis))
