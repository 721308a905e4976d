import cmath

import numpy as np
import pytest

from tools import receiver as rx
from tools.measure import MeasureError, aitken

LIMIT = 80e-6 * cmath.exp(0.7j)


def settling(ratio, amplitude=400e-6, phase=-2.0, count=4):
    return [LIMIT + amplitude * cmath.exp(1j * phase) * ratio ** k for k in range(count)]


@pytest.mark.parametrize("ratio", [0.35, 0.5, 0.65])
def test_aitken_finds_the_limit_of_one_decaying_mode(ratio):
    assert abs(aitken(settling(ratio)) - LIMIT) < 1e-12


def test_aitken_is_not_the_last_reading():
    # the tail here is five times the limit: the last reading is far off, the estimate is not
    values = settling(0.5)
    assert abs(values[-1] - LIMIT) > 0.5 * abs(LIMIT)
    assert abs(aitken(values) - LIMIT) < 1e-3 * abs(LIMIT)


@pytest.mark.parametrize("ratio", [0.9, 0.2, -0.5, 0.5j, 0.5 * cmath.exp(0.06j)])
def test_aitken_refuses_a_ratio_that_is_not_one_real_decay(ratio):
    with pytest.raises(MeasureError):
        aitken(settling(ratio))


def test_aitken_refuses_a_sequence_that_does_not_converge():
    growing = [LIMIT + 1e-4 * k * k for k in range(4)]
    with pytest.raises(MeasureError):
        aitken(growing)


def test_aitken_refuses_two_modes_whose_estimates_part():
    # a slower mode under a fast one: the ratio fits, the two triples' estimates differ
    values = [LIMIT + 300e-6 * 0.3 ** k + 200e-6 * 0.8 ** k for k in range(4)]
    with pytest.raises(MeasureError):
        aitken(values)


@pytest.mark.parametrize("values", [[1, 2, 3], [1, 2, 3, 4, 5], [1, 2, float("nan"), 0.5], [1, 1, 1, 1], "abcd"])
def test_aitken_refuses_garbled_input(values):
    with pytest.raises((MeasureError, ValueError, TypeError)):
        aitken(values)


def image_signal(t, offset, tau=17.5e-9, start=100e-9):
    """A settled 5 MHz image under an offset that decays from start on."""
    envelope = np.where(t >= start, np.exp(-(t - start) / tau), 1.0)
    return np.real(LIMIT * np.exp(2j * np.pi * rx.IF * t)) + offset * envelope


def test_read_settling_extrapolates_a_decaying_offset():
    t = np.arange(0, 700e-9, 17e-12)
    cols = {"out": image_signal(t, 0.1)}
    value, how = rx.read_settling(t, cols, (150e-9, rx.WINDOW), "out")
    assert how == "extrapolated"
    assert abs(value - LIMIT) < 1e-3 * abs(LIMIT)
    # the last reading alone is far off
    last = rx.phasor(t, cols["out"], (150e-9 + 3 * rx.STEP, rx.WINDOW))
    assert abs(last - LIMIT) > 0.1 * abs(LIMIT)


@pytest.mark.parametrize("turn", [1.0, cmath.exp(-1j * 0.6)])
def test_aitken_takes_back_the_mode_turn(turn):
    values = [LIMIT + 400e-6 * (0.5 * turn) ** k for k in range(4)]
    assert abs(aitken(values, turn) - LIMIT) < 1e-12
    if turn != 1.0:
        with pytest.raises(MeasureError):
            aitken(values)


def test_read_settling_reads_a_settled_window_as_it_is():
    t = np.arange(0, 700e-9, 17e-12)
    cols = {"out": image_signal(t, 0.0)}
    value, how = rx.read_settling(t, cols, (150e-9, rx.WINDOW), "out")
    assert how == "read"
    assert abs(value - LIMIT) < 1e-3 * abs(LIMIT)


def test_read_settling_fails_on_a_window_that_wanders():
    t = np.arange(0, 700e-9, 17e-12)
    wander = 200e-6 * np.sin(2 * np.pi * 3.1e6 * t) ** 2
    cols = {"out": image_signal(t, 0.0) + wander * np.cos(2 * np.pi * rx.IF * t)}
    with pytest.raises(MeasureError):
        rx.read_settling(t, cols, (150e-9, rx.WINDOW), "out")


def test_settling_span_covers_the_four_readings():
    assert rx.settling_span((100e-9, rx.WINDOW)) == pytest.approx((100e-9, rx.WINDOW + 3 * rx.STEP))
