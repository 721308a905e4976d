from pathlib import Path

import pytest

from tools import opcheck
from tools.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "opcheck"
P = "msky130_fd_pr__pfet_01v8"
L = "msky130_fd_pr__pfet_01v8_lvt"
N = "msky130_fd_pr__nfet_01v8"


def device(path, model, cell):
    return (f"m.xtop.{path}.{model}", cell, path.split(".")[-1])


FOUND = [
    device("xtiai.xtail", P, "tia"),
    device("xtiai.xbst", L, "tia"),
    device("xtiai.xkickp", N, "tia"),
    device("xvm.xci_a", L, "vm"),
    device("xvm.xmg0_a", L, "vm"),
    device("xtbuf.xinp", L, "tbuf"),
    device("xtbuf.xcsp", N + "_lvt", "tbuf"),
]


def read(name, temp=27, found=FOUND):
    return opcheck.margins(found, (CASES / name).read_text(), temp)


# 4 kT/q

def test_weak_limit_known_values():
    assert opcheck.weak_limit(27) == pytest.approx(0.10346, abs=1e-5)
    assert opcheck.weak_limit(-40) == pytest.approx(0.08037, abs=1e-5)
    assert opcheck.weak_limit(85) == pytest.approx(0.12345, abs=1e-5)


# margins by cell

def test_pass_case_margins():
    worst, weakest = read("pass.log")
    assert worst["tia"][0] * 1e3 == pytest.approx(141.5, abs=0.01)
    assert worst["tia"][1].endswith("xtail.msky130_fd_pr__pfet_01v8")
    assert worst["vm"][0] * 1e3 == pytest.approx(120.0, abs=0.01)
    assert worst["vm"][1].endswith("xci_a.msky130_fd_pr__pfet_01v8_lvt")
    assert worst["tbuf"][0] * 1e3 == pytest.approx(300 - 103.46, abs=0.05)
    assert worst["tbuf"][1].endswith("xtbuf.xinp.msky130_fd_pr__pfet_01v8_lvt")
    assert weakest[0] == pytest.approx(0.25)
    assert weakest[1].endswith("xmg0_a.msky130_fd_pr__pfet_01v8_lvt")


def test_weak_margin_follows_temperature():
    cold, _ = read("pass.log", temp=-40)
    hot, _ = read("pass.log", temp=85)
    assert cold["tbuf"][0] * 1e3 == pytest.approx(300 - 80.37, abs=0.05)
    assert hot["tbuf"][0] * 1e3 == pytest.approx(300 - 123.45, abs=0.05)
    assert cold["tia"][0] == hot["tia"][0]


def test_fail_case_margins():
    worst, weakest = read("fail.log")
    assert worst["tbuf"][0] * 1e3 == pytest.approx(80 - 103.46, abs=0.05)
    assert worst["tbuf"][0] < 0.05
    assert worst["vm"][0] * 1e3 == pytest.approx(150 - 103.46, abs=0.05)
    assert worst["vm"][1].endswith("xmg0_a.msky130_fd_pr__pfet_01v8_lvt")
    assert weakest[0] == pytest.approx(0.08)
    assert weakest[1].endswith("xtbuf.xinp.msky130_fd_pr__pfet_01v8_lvt")


@pytest.mark.parametrize("name", ["pass.log", "fail.log"])
def test_worst_is_the_same_in_either_order(name):
    assert read(name) == read(name, found=FOUND[::-1])


def test_off_and_listed_devices_do_not_count():
    # xbst is cut off (20 mV, 49 fA) and xkickp is a listed follower (10 mV, 22 nA)
    worst, weakest = read("pass.log", found=FOUND[1:3])
    assert worst == {}
    assert weakest is None


def test_below_threshold_at_either_polarity():
    # a V_GS of the wrong sign, larger than |V_TH|, is still below threshold
    found = [device("xtiai.xbst", L, "tia")]
    log = (CASES / "pass.log").read_text().replace("4.934000e-14", "1.000000e-06")
    worst, weakest = opcheck.margins(found, log, 27)
    assert worst["tia"][0] * 1e3 == pytest.approx(20 - 103.46, abs=0.05)
    assert weakest[0] == pytest.approx(0.02)


# missing or garbled input

@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "nan.log"])
def test_broken_log_fails(name):
    with pytest.raises(MeasureError):
        read(name)


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="printed no"):
        opcheck.margins(FOUND, "", 27)


@pytest.mark.parametrize("value", [None, "", "hot", "nan", "-300"])
def test_bad_temperature_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", value)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        opcheck.temperature()


def test_analysis_without_temperature_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        opcheck.analysis()
