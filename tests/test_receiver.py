import math

import numpy as np
import pytest

from tools import receiver as rx

T = np.linspace(0, 500e-9, 100001)


def tones(big, small, decay=0.0):
    """Two signals at 5 MHz; the first carries a dying transient of the given size."""
    moving = decay * np.exp(-T / 20e-9) * np.cos(2 * math.pi * 5e6 * T + 0.4)
    return {"a": big * np.cos(2 * math.pi * 5e6 * T) + moving, "b": small * np.cos(2 * math.pi * 5e6 * T - 1.0)}


def test_read_known_phasors():
    cols = tones(0.05, 0.0005)
    found = rx.read(T, cols, (240e-9, 200e-9), ["a", "b"])
    assert abs(found["a"] - 0.05) < 1e-4 * 0.05
    assert abs(found["b"] - 0.0005 * np.exp(-1j)) < 1e-3 * 0.0005


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_read_holds_every_tone_to_a_tenth_of_the_smallest(order):
    # the transient on the large tone is 0.2 mV at 100 ns: far below the large tone,
    # but not below a tenth of the small one
    cols = tones(0.05, 0.0005, decay=0.2e-3 * math.exp(100e-9 / 20e-9))
    with pytest.raises(rx.RunCheckError, match="moved"):
        rx.read(T, cols, (100e-9, 200e-9), order)
    # the same transient is gone by 280 ns
    rx.read(T, cols, (280e-9, 200e-9), order)


def test_read_of_a_missing_tone_fails():
    cols = tones(0.05, 0.0)
    with pytest.raises(rx.RunCheckError):
        rx.read(T, cols, (240e-9, 200e-9), ["a", "b"])


def test_require_refuses_a_small_or_missing_value():
    assert rx.require(0.02j, 1e-3, "tone") == 0.02j
    with pytest.raises(Exception, match="no tone"):
        rx.require(1e-5, 1e-3, "tone")
    with pytest.raises(Exception):
        rx.require(float("nan"), 1e-3, "tone")


def test_check_log_fails_on_a_transient_operating_point(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: Transient op started\n")
    with pytest.raises(rx.RunCheckError, match="transient"):
        rx.check_log(log)
    log.write_text("Note: Dynamic gmin stepping completed\n")
    rx.check_log(log)
    with pytest.raises(rx.RunCheckError):
        rx.check_log(tmp_path / "absent.log")



def lo_run(t, period=1 / 910e6):
    """Switch-gate pulses of 25 % with 40 ps edges."""
    phase = (t % period) / period
    return 1.8 * np.clip(np.minimum(phase, 0.25 - phase + 0.0) * period / 40e-12 + 0.5, 0, 1) * (phase < 0.3)


def window_cols(lo):
    return {"lo0": lo, "iref": np.full(lo.shape, 20e-6)}


@pytest.mark.parametrize("offset", [0.0, 1e-15, 0.5e-12, 3e-12, 0.3e-9, 1.0989e-9 - 1e-15])
def test_the_lo_check_passes_a_running_lo_wherever_the_window_falls(offset):
    t = np.arange(0, 400e-9, 17.17e-12)
    start = 13 / 910e6 + offset
    rx.check_window(t, window_cols(lo_run(t)), start, 910e6, 1.8, 20e-6, "test")


@pytest.mark.parametrize("case", ["missing", "stopped", "half rate", "late start"])
def test_the_lo_check_fails_a_missing_pulse_a_stopped_or_slow_lo(case):
    t = np.arange(0, 400e-9, 17.17e-12)
    lo = {"missing": lo_run(t) * ~((t > 100e-9) & (t < 100e-9 + 1 / 910e6)),
          "stopped": np.zeros_like(t),
          "half rate": lo_run(t, 2 / 910e6),
          "late start": lo_run(t) * (t > 60e-9)}[case]
    with pytest.raises(rx.RunCheckError):
        rx.check_window(t, window_cols(lo), 20e-9, 910e6, 1.8, 20e-6, "test")


def test_pulses_count_none_before_the_lo_starts():
    t = np.arange(0, 400e-9, 17.17e-12)
    assert rx.pulses(t, lo_run(t) * (t > 60e-9), 0, 50e-9, 0.9) == 0
    assert rx.pulses(t, lo_run(t), 0, 50e-9, 0.9) > 40
