"""wakeup: supply current with en low and the receiver's wake-up time, from benches/wakeup.sp."""
import sys

import numpy as np

from tools import receiver as rx
from tools.measure import MeasureError

LO = 910e6
CLOCK_START = 5 / LO
EN_RISE = 20e-9
STEP = 5e-9
# the IF amplitude must stay within this share of its settled value
BAND = 0.01
# the slow nodes that the bench follows: how far each still moves between the last two IF cycles
NODES = ["rf_cm", "sum_ref", "c_bias", "tia_ref", "tia_cm"]
NAMES = ["out", "isup", "lo0", "iref", *NODES]


def amplitude_track(t, v, first, last):
    starts = np.arange(first, last + 1e-15, STEP)
    return starts, np.array([abs(rx.phasor(t, v, (start, rx.WINDOW))) for start in starts])


def wake_time(starts, amplitude, band=BAND):
    """Time from en rising to the start of the first window after which every window stays
    within band of the last one, and whether the run's end counts as settled: its last 50 ns
    of windows must agree to a fifth of the band."""
    final = amplitude[-1]
    if not final > 0:
        raise MeasureError("no IF tone at the end of the run")
    tail = amplitude[starts >= starts[-1] - 50e-9]
    settled_end = bool(np.max(np.abs(tail - final)) <= 0.2 * band * final)
    outside = np.nonzero(np.abs(amplitude - final) > band * final)[0]
    settled = starts[0] if outside.size == 0 else starts[outside[-1] + 1]
    return max(0.0, settled - EN_RISE), settled_end


def late_move(t, v):
    """How far a node's mean moves from the run's last IF cycle but one to its last."""
    end, cycle = t[-1], rx.WINDOW
    return rx.window_mean(t, v, end - cycle, end) - rx.window_mean(t, v, end - 2 * cycle, end - cycle)


def analysis():
    folder = rx.run_dir()
    rx.check_log(folder / "run.log")
    t, cols = rx.load(folder / "wakeup.dat", NAMES)
    static = rx.window_mean(t, cols["isup"], 1e-9, CLOCK_START - 0.5e-9)
    clocked = rx.window_mean(t, cols["isup"], CLOCK_START + 2e-9, CLOCK_START + 2e-9 + 8 / LO)
    if rx.pulses(t, cols["lo0"], 0, EN_RISE, rx.vdd() / 2):
        raise rx.RunCheckError("lo0 pulses while en is low")
    starts, amplitude = amplitude_track(t, cols["out"], EN_RISE, t[-1] - rx.WINDOW - 1e-9)
    wake, settled_end = wake_time(starts, amplitude)
    # a run that ends unsettled gives only a lower bound, printed under its own name
    tail = amplitude[starts >= starts[-1] - 50e-9]
    figures = {"off_current_ua": static * 1e6, "off_clocked_ua": clocked * 1e6,
               ("wake_us" if settled_end else "wake_at_least_us"): wake * 1e6,
               "end_drift_pct": 100 * (amplitude[-1] / tail[0] - 1),
               "lo_start_ns": (rx.first_pulse(t, cols["lo0"]) - EN_RISE) * 1e9}
    for name in NODES:
        figures[f"{name}_last_cycle_mv"] = late_move(t, cols[name]) * 1e3
    figures["cpu_s"] = rx.cpu_seconds(folder / "run.log")
    return figures


if __name__ == "__main__":
    sys.exit(rx.main(analysis))
