import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from measure.tuning import TuningError  # noqa: E402

SCALES = {(-40.0, 1.14): 1.0, (-40.0, 1.26): 1.02, (125.0, 1.14): 0.98, (125.0, 1.26): 1.01, (27.0, 1.2): 1.0}


class Ring:
    """Bands f = scale * (400 MHz + 100 MHz * band + 400 MHz/V * vcp - 120 MHz/V * (vcz - vcp)),
    counting the runs of each point."""

    def __init__(self, temp, vdd, broken_band=None):
        self.scale = SCALES[(temp, vdd)]
        self.broken_band = broken_band
        self.runs = 0
        self.asked = {}

    def point(self, name, band, vcp, vcz, guess):
        self.runs += 1
        key = (band, round(vcp, 6), round(vcz, 6))
        self.asked[key] = self.asked.get(key, 0) + 1
        if band == self.broken_band:
            return math.nan, 0.0
        return self.scale * (400e6 + 100e6 * band + 400e6 * vcp - 120e6 * (vcz - vcp)), 1e-3


def case(margin, change):
    return (750e6, (-40.0, 1.14), 1, 0.6, (125.0, 1.26), 0.6 - margin, margin, change)


def test_header_temperature():
    assert vco.header_temperature("* slow\n.lib x mos_ss\n.temp 125\n.param vdd=1.14\n") == 125.0
    assert vco.header_temperature(".temp -40\n") == -40.0


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 125\n.temp -40\n", ".temp hot\n"])
def test_header_temperature_missing_or_garbled_fails(text):
    with pytest.raises(vco.BenchError):
        vco.header_temperature(text)


def test_points_run_a_repeated_point_once():
    ring = Ring(27.0, 1.2)
    points = vco.Points(ring)
    first = points.point("a", 3, 0.6, 0.6, 1e9)
    assert points.point("b", 3, 0.6000000001, 0.6, 5e8) == first
    assert points.point("c", 3, 0.6, 0.625, 1e9) != first
    assert ring.runs == 2 and points.repeated == {(3, 0.6, 0.6)}


def test_the_corner_extreme_takes_the_tuning_points():
    ring = Ring(125.0, 1.14)
    corner = vco.Points(ring)
    vco.sweep(corner)
    made = []

    def simulator(temp, vdd):
        made.append((temp, vdd))
        return Ring(temp, vdd)

    extremes = vco.extremes_at(corner, 125.0, 1.14, simulator)
    vco.drift(extremes)
    assert extremes[(125.0, 1.14)].points is corner
    assert sorted(made) == [(-40.0, 1.14), (-40.0, 1.26), (125.0, 1.26)]
    assert max(ring.asked.values()) == 1
    # band 1 for 750 MHz, bands 3 and 4 for 1000 MHz, at the five control voltages of the sweep
    assert {key for key in corner.repeated if key[1] != 0.57} == {(b, v, v) for b in (1, 3, 4) for v in vco.CONTROL}


def test_no_extreme_shares_at_typical():
    corner = vco.Points(Ring(27.0, 1.2))
    made = []
    vco.extremes_at(corner, 27.0, 1.2, lambda temp, vdd: made.append((temp, vdd)) or Ring(temp, vdd))
    assert made == vco.EXTREMES


def test_drift_known_answer():
    extremes = vco.extremes_at(vco.Points(Ring(27.0, 1.2)), 27.0, 1.2, Ring)
    cases = vco.drift(extremes)
    assert len(cases) == 24
    # 1000 MHz in band 3, chosen at 1.26 V and kept at 125 C and 1.14 V, where the scale is 0.98
    worst = vco.least_margin(cases)
    assert worst[0] == 1000e6 and worst[2] == 3 and worst[4] == (125.0, 1.14)
    assert worst[6] == pytest.approx(0.85 - (1000e6 / 0.98 - 700e6) / 400e6, abs=1e-9)
    widest = vco.widest_drift(cases)
    assert widest[1] == (125.0, 1.14) and widest[4] == (-40.0, 1.26)
    assert widest[7] == pytest.approx(100 * (1.02 / 0.98 - 1), rel=1e-9)


def test_least_margin_and_widest_drift_in_either_order():
    low, wide = case(-0.05, 1.2), case(0.1, -1.5)
    assert vco.least_margin([low, wide]) is low and vco.least_margin([wide, low]) is low
    assert vco.widest_drift([low, wide]) is wide and vco.widest_drift([wide, low]) is wide


def test_no_cases_fails():
    with pytest.raises(vco.BenchError):
        vco.least_margin([])
    with pytest.raises(vco.BenchError):
        vco.widest_drift([])


def test_a_band_without_frequency_fails():
    extremes = vco.extremes_at(vco.Points(Ring(27.0, 1.2)), 27.0, 1.2,
                               lambda temp, vdd: Ring(temp, vdd, broken_band=2))
    with pytest.raises(TuningError):
        vco.drift(extremes)
