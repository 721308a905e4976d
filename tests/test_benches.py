"""The receiver decks' tone change and stop times agree with the windows that their scripts read."""
import re
from pathlib import Path

import pytest

from tools import post_rx, post_tpin
from tools import receiver as rx

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def deck_params(name):
    text = (BENCHES / name).read_text()
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for key, value in re.findall(r"(\w+)=(\S+)", line):
            found[key] = value
    return found


def seconds(value):
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}
    match = re.fullmatch(r"([0-9.]+)([npu]?)", value)
    if not match:
        raise ValueError(f"not a time: {value}")
    return float(match[1]) * scale.get(match[2], 1.0)


def test_rx_changes_tone_after_the_image_window_and_runs_past_the_wanted():
    params = deck_params("rx.sp")
    start, length = rx.settling_span(post_rx.IMAGE)
    assert seconds(params["tswitch"]) == pytest.approx(start + length)
    assert seconds(params["tstop"]) == pytest.approx(rx.stop_time((post_rx.IMAGE, post_rx.WANTED)))
    assert post_rx.WANTED[0] - seconds(params["tswitch"]) == pytest.approx(rx.SETTLE)
    # the image tone comes first in the deck, fading out from tswitch
    assert "(1 - rise((time-tswitch)/tramp))*sin(2*pi*(lo-5e6)*time)" in (BENCHES / "rx.sp").read_text()


def test_tpin_runs_past_its_window():
    assert seconds(deck_params("tpin.sp")["tstop"]) == pytest.approx(rx.stop_time((post_tpin.WINDOW,)))


def test_windows_start_after_the_lo_and_after_each_change():
    placed = rx.windows("tone", "image", "tone")
    assert placed[0] == (rx.FIRST, rx.WINDOW)
    assert placed[1][0] == pytest.approx(rx.FIRST + rx.WINDOW + rx.SETTLE_IMAGE)
    assert placed[2][0] == pytest.approx(placed[1][0] + rx.WINDOW + rx.SETTLE)
    assert rx.windows("image")[0] == (rx.FIRST_IMAGE, rx.WINDOW)
    with pytest.raises(KeyError):
        rx.windows("wanted")
    # the drift check's earlier window must not reach back over the change before it
    assert rx.SETTLE - rx.EARLIER > 50e-9 and rx.SETTLE_IMAGE - rx.EARLIER > 50e-9
    assert rx.FIRST - rx.EARLIER > 100e-9
