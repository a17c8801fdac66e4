import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import floorplan  # noqa: E402


def test_capacitance_per_micron_from_the_kit_rules():
    # metal4, 0.3 um wide, neighbours 0.7 um away on both sides: 8.948 * 0.3 + 2 * 29.083 + 2 * 49.526 / 0.704 aF
    assert floorplan.per_um("metal4", 2, 0.7) == pytest.approx(0.2015, abs=2e-4)
    assert floorplan.per_um("metal3", 0, 1.0) == pytest.approx(0.0663, abs=2e-4)


def test_spacing_under_the_offset_fails():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.per_um("metal3", 2, 0.04)


def test_load_is_the_two_legs(monkeypatch):
    monkeypatch.setattr(floorplan, "BLOCKS", {"a": (0.0, 0.0, 10.0, 10.0, "estimate"), "b": (50.0, 0.0, 10.0, 40.0, "estimate")})
    monkeypatch.setattr(floorplan, "WIRES", {"n": ("metal4", "metal3", 0, 1.0, [("a", 10.0, 5.0), ("b", 0.0, 35.0)])})
    assert floorplan.legs("n") == (40.0, 30.0)
    expected = 40 * floorplan.per_um("metal4", 0, 1.0) + 30 * floorplan.per_um("metal3", 0, 1.0)
    assert floorplan.loads()["n"] == pytest.approx(expected, abs=0.06)
    # the legs swapped between the layers give another load
    monkeypatch.setattr(floorplan, "WIRES", {"n": ("metal3", "metal4", 0, 1.0, [("a", 10.0, 5.0), ("b", 0.0, 35.0)])})
    assert floorplan.loads()["n"] != pytest.approx(expected, abs=0.06)


def test_three_pins_span_their_box(monkeypatch):
    monkeypatch.setattr(floorplan, "BLOCKS", {"a": (0.0, 0.0, 10.0, 10.0, "estimate"), "b": (20.0, 0.0, 10.0, 10.0, "estimate"),
                                              "c": (0.0, 30.0, 10.0, 10.0, "estimate")})
    monkeypatch.setattr(floorplan, "WIRES", {"n": ("metal4", "metal3", 0, 1.0, [("a", 5.0, 5.0), ("b", 5.0, 5.0), ("c", 5.0, 5.0)])})
    assert floorplan.legs("n") == (20.0, 30.0)


def test_overlapping_blocks_fail(monkeypatch):
    monkeypatch.setattr(floorplan, "BLOCKS", {"a": (0.0, 0.0, 10.0, 10.0, "estimate"), "b": (9.0, 9.0, 10.0, 10.0, "estimate")})
    monkeypatch.setattr(floorplan, "WIRES", {})
    with pytest.raises(floorplan.FloorplanError, match="a and b"):
        floorplan.loads()


def test_unknown_block_and_stray_pin_fail(monkeypatch):
    monkeypatch.setattr(floorplan, "BLOCKS", {"a": (0.0, 0.0, 10.0, 10.0, "estimate")})
    monkeypatch.setattr(floorplan, "WIRES", {"n": ("metal4", "metal3", 0, 1.0, [("a", 5.0, 5.0), ("z", 0.0, 0.0)])})
    with pytest.raises(floorplan.FloorplanError, match="no block z"):
        floorplan.loads()
    monkeypatch.setattr(floorplan, "WIRES", {"n": ("metal4", "metal3", 0, 1.0, [("a", 5.0, 5.0), ("a", 500.0, 0.0)])})
    with pytest.raises(floorplan.FloorplanError, match="outside"):
        floorplan.loads()


def test_the_core_carries_the_floorplan_loads():
    text = (ROOT / "spice/pll.spice").read_text()
    block = "\n".join(floorplan.spice_lines())
    assert block + "\n.ends" in text


def test_pairs_into_the_tracking_pump_are_equal():
    values = floorplan.loads()
    assert values["up"] == values["upb"] == values["dn"] == values["dnb"]


def test_bad_command_fails():
    result = subprocess.run([sys.executable, str(ROOT / "layout/floorplan.py"), "draw"], capture_output=True, text=True)
    assert result.returncode != 0


def test_extent_spans_every_block(monkeypatch):
    monkeypatch.setattr(floorplan, "BLOCKS", {"a": (-10.0, 0.0, 10.0, 10.0, "estimate"), "b": (20.0, 5.0, 10.0, 40.0, "estimate")})
    assert floorplan.extent() == (40.0, 45.0)
