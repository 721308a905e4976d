"""tpin: test-pin output over core output in test mode, from benches/tpin.sp."""
import sys

from tools import receiver as rx
from tools.measure import db

LO = 910e6
NAMES = ["out", "idiff", "qdiff", "iref", "pins", "lo0"]
(WINDOW,) = rx.windows(rx.LENGTH)


def analysis():
    folder = rx.run_dir()
    rx.check_log(folder / "run.log")
    t, cols = rx.load(folder / "tpin.dat", NAMES)
    placed = (WINDOW,)
    rx.check_run(t, cols, LO, rx.vdd(), placed)
    rx.tia_phasors(t, cols, WINDOW)
    rx.check_tia_drift(t, cols, placed)
    core = rx.phasor(t, cols["out"], WINDOW, min_amplitude=1e-4)
    pins = rx.phasor(t, cols["pins"], WINDOW, min_amplitude=1e-6)
    rx.check_drift(t, cols["out"], placed, 0.1 * abs(core), "IF output")
    rx.check_drift(t, cols["pins"], placed, 0.1 * abs(pins), "test pins")
    return {"error_db": db(pins / core), "cpu_s": rx.cpu_seconds(folder / "run.log")}


if __name__ == "__main__":
    sys.exit(rx.main(analysis))
