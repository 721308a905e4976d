import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

DECK = """session test: an RC low-pass whose input steps smoothly at 300 ns to a level set while stopped
.func rise(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
vbefore before 0 0.2
vafter after 0 0.2
bin in 0 v = v(before) + (v(after) - v(before))*rise((time - 300n)/2n)
r1 in out 1k
c1 out 0 10p
.tran 0.5n 600n
.end
"""

SCRIPT = """
import sys
from tools.ngsession import Session
session = Session(sys.argv[1], sys.argv[1] + "/run.log")
session.source("rc.sp")
if sys.argv[2] == "stop":
    session.run_until(250e-9)
    t = session.vector("time")
    print(t[-1], session.vector("out")[-1])
    session.command("alter vafter dc=1.2")
else:
    session.command("alter vafter dc=1.2")
session.finish()
t, out = session.vector("time"), session.vector("out")
import numpy as np
print(t[-1], out[-1], np.interp(290e-9, t, out), np.interp(320e-9, t, out))
"""


def run(folder, how):
    folder.mkdir()
    (folder / "rc.sp").write_text(DECK)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([sys.executable, "-c", SCRIPT, str(folder), how], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return [[float(word) for word in line.split()] for line in done.stdout.strip().splitlines()]


def test_a_stopped_run_resumes_with_the_changed_source(tmp_path):
    stopped = run(tmp_path / "stop", "stop")
    fresh = run(tmp_path / "fresh", "fresh")
    # stopped at the first point past 250 ns, settled at the old level
    assert 250e-9 < stopped[0][0] <= 251e-9
    assert stopped[0][1] == pytest.approx(0.2, abs=1e-6)
    end, final, before, after = stopped[1]
    assert end == pytest.approx(600e-9)
    # the change acts only from 300 ns on, and the RC (10 ns) follows it to the new level
    assert before == pytest.approx(0.2, abs=1e-6)
    assert 0.2 + 0.5 < after < 1.2
    assert final == pytest.approx(1.2, abs=1e-6)
    # the same as a run that had the new level from the start
    assert stopped[1][1:] == pytest.approx(fresh[0][1:], abs=1e-4)


def test_an_unknown_vector_fails(tmp_path):
    (tmp_path / "rc.sp").write_text(DECK)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    script = textwrap.dedent("""
        import sys
        from tools.ngsession import Session
        session = Session(sys.argv[1], sys.argv[1] + "/run.log")
        session.source("rc.sp")
        session.finish()
        session.vector("nothing")
    """)
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "no real vector nothing" in done.stderr
