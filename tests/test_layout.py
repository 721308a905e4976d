import math
import re
from pathlib import Path

import gdstk
import pytest

from tools import join_fingers as jf
from tools import plot_layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/join_fingers"


def load_layout_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("mixcore_layout", ROOT / "layout/mixcore.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "mixcore.gds"
    load_layout_module().build(str(path))
    return path


def test_four_slices_are_one_cell_in_four_mirror_images(gds):
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == "mixcore")
    refs = top.references
    assert len(refs) == 4 and {r.cell.name for r in refs} == {"mixslice"}
    # what each placement does to a point (x, y) of the slice
    images = set()
    for r in refs:
        x, y = 3.0, 2.0
        if r.x_reflection:
            y = -y
        c, s = math.cos(r.rotation), math.sin(r.rotation)
        images.add((round(c * x - s * y, 6), round(s * x + c * y, 6)))
    assert images == {(3.0, 2.0), (-3.0, 2.0), (3.0, -2.0), (-3.0, -2.0)}


def test_pins_are_the_schematic_ports_and_mirror_each_other(gds):
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == "mixcore")
    pins = {label.text: label.origin for label in top.labels}
    header = re.search(r"^\.subckt mixcore (.*)$", (ROOT / "cells/mixcore.spice").read_text(), re.M)
    assert set(pins) == set(header.group(1).split())
    assert pins["bb180"] == pytest.approx((-pins["bb0"][0], pins["bb0"][1]))
    assert pins["bb90"] == pytest.approx((pins["bb0"][0], -pins["bb0"][1]))
    assert pins["lo270_pre"] == pytest.approx((-pins["lo0_pre"][0], -pins["lo0_pre"][1]))


def test_layout_picture_is_drawn_from_the_gds(gds, tmp_path):
    png = tmp_path / "layout.png"
    width, height = plot_layout.draw(str(gds), str(png))
    assert png.stat().st_size > 10000
    assert 40 < width < 50 and 30 < height < 36


def test_layout_picture_refuses_a_missing_or_garbled_gds(tmp_path):
    with pytest.raises(OSError):
        plot_layout.draw(str(tmp_path / "none.gds"), str(tmp_path / "a.png"))
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds file")
    with pytest.raises(OSError):
        plot_layout.draw(str(bad), str(tmp_path / "b.png"))
    other = tmp_path / "other.gds"
    lib = gdstk.Library()
    lib.new_cell("elsewhere").add(gdstk.rectangle((0, 0), (1, 1)))
    lib.write_gds(str(other))
    with pytest.raises(ValueError):
        plot_layout.draw(str(other), str(tmp_path / "c.png"))


def joined():
    lines, counts = jf.join((CASES / "fingers.spice").read_text().splitlines())
    return lines, counts


def test_fingers_drawn_either_way_round_join_with_their_areas_summed():
    lines, (fingers, devices) = joined()
    assert (fingers, devices) == (5, 2)
    switch = [l for l in lines if " g " in l and l.startswith("XJ")]
    assert len(switch) == 1
    p = dict(kv.split("=") for kv in switch[0].split()[6:])
    # written bb g rf: bb's sides are as of X0 and X2 and ad of X1
    assert switch[0].split()[1:5] == ["bb", "g", "rf", "vss"]
    assert float(p["w"]) == 30 and int(p["nf"]) == 3
    assert float(p["ad"]) == pytest.approx(3 + 5 + 0.125)
    assert float(p["as"]) == pytest.approx(1 + 7 + 0.5)
    assert float(p["pd"]) == pytest.approx(4 + 6 + 0.0625)
    assert float(p["ps"]) == pytest.approx(2 + 8 + 0.25)


def test_an_off_dummy_stays_and_one_wholly_on_a_supply_goes():
    lines, _ = joined()
    assert any(l.startswith("XJ") and l.split()[1:5] == ["bb", "vss", "vss", "vss"] for l in lines)
    assert not any(" vdd vdd vdd vdd " in l for l in lines)


def test_resistors_capacitors_and_subcircuit_lines_pass_unchanged():
    lines, _ = joined()
    text = (CASES / "fingers.spice").read_text().splitlines()
    kept = [l for l in text if l.startswith(("C", ".subckt", ".ends")) or "res_high_po" in l]
    assert [l for l in lines if l in kept] == kept
    assert lines[-1] == ".ends toy"


def test_a_garbled_or_empty_netlist_fails(tmp_path):
    text = (CASES / "fingers.spice").read_text()
    with pytest.raises(ValueError):
        jf.join((text + "R1 a b 10\n").splitlines())
    with pytest.raises(ValueError):
        jf.join(text.replace("ps=4 w=10", "ps=4 nrd=1 w=10").splitlines())
    with pytest.raises(ValueError):
        jf.join([".subckt toy a b", "Cw0 a b 1e-15", ".ends toy"])
    with pytest.raises(SystemExit):
        jf.main(["join_fingers", str(tmp_path / "none.spice")])
    with pytest.raises(FileNotFoundError):
        jf.main(["join_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
