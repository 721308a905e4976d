"""Production trim of the image rejection, on what a tester sees.

One ngspice session holds the image tone. At mid codes it reads the test pins in Q-only and
then in I-only mode (run A); the two phasors, the vector modulator's code law and the C/R
ratio that they imply give the codes (solve_codes). The session stops there, the code pins are
set, and it resumes in normal mode to read the IF output, the image and then the wanted (run
B), so the trimmed figure is measured on transistors with the same mismatch draw.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from tools import receiver as rx
from tools.measure import MeasureError, db
from tools.ngsession import Session

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/trim.sp"
TOP = ROOT / "top/cuemix.spice"

LO = 910e6
VA = 3.1623e-3
MID_GCODE = 64
MID_PCODE = 0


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
    settings = " ".join(f"{k}={v:.12g}" for k, v in params.items())
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {TOP}",
                      f".param {settings}"] + body) + "\n"


def word(code):
    """The pin word of a code: gcode as it is, pcode in two's complement."""
    return code + 128 if code < 0 else code


# The session's windows, each one IF cycle. Q-only comes first because the C branch's bias node
# settles with its mode from the operating point, and the change to I-only leaves the R branch,
# which has no slow node, to be read. Every window is read four times, rx.STEP apart
# (rx.read_settling): what still decays after a change is an offset at the IF output, so run A's
# tones are extrapolated to 0.1 % of their settled value where they have not settled, and the
# trimmed image likewise. The starts by corner (Q-only from time zero, I-only and the image after
# their changes) come from long design-time sessions at each corner; the slow corners' starts
# keep the step ratio near 0.67, clear of the 0.7 that the extrapolation accepts, and serve any
# other corner.
STARTS = {"tt": (140e-9, 50e-9, 70e-9), "ff_cold": (130e-9, 40e-9, 70e-9)}
SLOW_STARTS = (170e-9, 60e-9, 70e-9)
# the stop before the codes change, and the codes' edge after it
CODE_GAP = 1e-9


def schedule(corner=None):
    q_start, i_settle, image_settle = STARTS.get(corner, SLOW_STARTS)
    q_only = (q_start, rx.WINDOW)
    t_ionly = sum(rx.settling_span(q_only))
    i_only = (t_ionly + i_settle, rx.WINDOW)
    t_codes = sum(rx.settling_span(i_only)) + CODE_GAP
    image = (t_codes + image_settle, rx.WINDOW)
    t_wanted = sum(rx.settling_span(image))
    wanted = (t_wanted + rx.SETTLE, rx.WINDOW)
    times = dict(t_ionly=t_ionly, t_codes=t_codes, t_wanted=t_wanted, t_stop=rx.stop_time([wanted]))
    return {"q_only": q_only, "i_only": i_only, "image": image, "wanted": wanted}, times


def untrimmed(i_only, q_only, wanted, gcode):
    """The mid-code figure, derived: the image is the sum of its parts; the wanted at mid codes
    follows from the trimmed one by the gain code, with its R and C parts equal by design."""
    wanted_mid = abs(wanted) * (1 + gain_of(MID_GCODE) / gain_of(gcode)) / 2
    return db(wanted_mid / (i_only + q_only))


def prepare(workdir, params):
    folder = workdir / "session"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    (folder / "run.sp").write_text(deck(params))
    return folder


def columns(session):
    """The bench's signals as the run has them so far."""
    node = session.vector
    t = node("time")
    cols = {"out": node("ifp") - node("ifn"), "pins": node("tpp") - node("tpn"),
            "idiff": node("xtop.ip") - node("xtop.in"), "qdiff": node("xtop.qp") - node("xtop.qn"),
            "iref": node("@m.xtop.xbias.xn1.msky130_fd_pr__nfet_01v8[id]"), "lo0": node("xtop.xmix.x0_gate")}
    if any(len(v) != len(t) for v in cols.values()):
        raise MeasureError("the session's vectors differ in length")
    return t, cols


def split(t, cols, windows):
    """Run A: the image's Q and I parts at the test pins, at mid codes, and how many of the two
    were extrapolated."""
    parts, extrapolated = [], 0
    for name in ("q_only", "i_only"):
        start, length = windows[name]
        part = rx.read(t, cols, (start + 3 * rx.STEP, length), ["pins", "idiff", "qdiff"])
        part["pins"], how = rx.read_settling(t, cols, windows[name], "pins", rx.TONE_SETTLED_SHARE, rx.TONE_SPREAD)
        extrapolated += how == "extrapolated"
        parts.append(part)
    rx.check_tia_levels(rx.tia_phasors(parts[0]), rx.tia_phasors(parts[1]), "I-only window")
    q_only = rx.require(parts[0]["pins"], 1e-4, "Q-only tone")
    i_only = rx.require(parts[1]["pins"], 1e-4, "I-only tone")
    return i_only, q_only, extrapolated


def analysis():
    workdir = rx.run_dir().resolve()
    supply = rx.vdd()
    windows, times = schedule(os.environ.get("SIGNOFF_CORNER"))
    params = dict(lo=LO, va=VA, gmid=MID_GCODE, pmid=word(MID_PCODE), **times)
    folder = prepare(workdir, params)
    session = Session(folder, folder / "run.log")
    session.source("run.sp")

    # run A, up to the end of the I-only window
    session.run_until(times["t_codes"] - CODE_GAP)
    i_only, q_only, split_extrapolated = split(*columns(session), windows)
    gcode, pcode = codes_for(*solve_codes(i_only, q_only))

    # run B: the chosen codes in normal mode, the image and then the wanted
    session.command(f"alter vgword dc={word(gcode)}")
    session.command(f"alter vpword dc={word(pcode)}")
    session.finish()
    session.command("rusage all")
    session.close()
    rx.check_log(folder / "run.log")
    t, cols = columns(session)
    spans = [rx.settling_span(windows[name]) for name in ("q_only", "i_only", "image")]
    rx.check_run(t, cols, LO, supply, spans + [windows["wanted"]])
    figures = confirm(t, cols, windows, i_only, q_only, gcode)
    figures.update(gcode=gcode, pcode=pcode, pcode_room=64 - abs(pcode) if pcode < 0 else 63 - pcode,
                   c_over_r=abs(q_only) / (gain_of(MID_GCODE) * abs(i_only)), split_extrapolated=split_extrapolated,
                   cpu_s=rx.cpu_seconds(folder / "run.log"))
    return figures


def confirm(t, cols, windows, i_only, q_only, gcode):
    """Run B's figures. The wanted window must pass its checks; a failed image window drops
    only the image figures, so the gain still stands."""
    found = rx.read(t, cols, windows["wanted"], ["out", "idiff", "qdiff"])
    wanted = rx.require(found["out"], 1e-4, "wanted tone")
    figures = {"gain_db": db(wanted / VA)}
    try:
        tias = rx.read(t, cols, (windows["image"][0] + 3 * rx.STEP, rx.WINDOW), ["idiff", "qdiff"])
        rx.check_tia_levels(rx.tia_phasors(found), rx.tia_phasors(tias), "trimmed image window")
        image, how = rx.read_settling(t, cols, windows["image"], "out")
        image = rx.require(image, 1e-9, "trimmed image tone")
    except (rx.RunCheckError, MeasureError) as err:
        print(f"run check failed: image window: {err}", file=sys.stderr)
        print(f"run check failed: image window: {err}")
        return figures
    figures["ir_db"] = db(wanted / image)
    figures["ir_untrimmed_db"] = untrimmed(i_only, q_only, wanted, gcode)
    figures["image_extrapolated"] = int(how == "extrapolated")
    return figures


if __name__ == "__main__":
    sys.exit(rx.main(analysis))
