import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402

SKEW = -4.3e-12
SLOPE = 2.4e-6
Q0 = 0.05e-15


class Bench:
    """Cycles of a pump whose net charge is Q0 + SLOPE x (offset at the PFD's pins), split 3 to -2
    between vcp and vcz."""

    def __init__(self, skew=SKEW, slope=SLOPE, order=None):
        self.skew, self.slope, self.order = skew, slope, order
        self.asked = None

    def cycles(self, name, cell, vc, n, offsets):
        self.asked = offsets
        found = []
        for offset in offsets:
            pins = offset + self.skew
            net = Q0 + self.slope * pins
            found.append((pins, 3 * net, -2 * net))
        return [found[k] for k in self.order] if self.order else found


def test_zero_charge_interpolates_to_zero_offset_at_the_pins():
    bench = Bench()
    assert fit.zero_charge(bench, "cp_track", 0.6, 32) == pytest.approx(Q0, rel=1e-9)
    assert bench.asked == list(fit.CHARGE_OFFSETS)


def test_zero_charge_keeps_its_sign_and_takes_the_points_in_any_order():
    assert fit.zero_charge(Bench(skew=6e-12, order=[2, 0, 1]), "cp_acq", 0.35, 24) == pytest.approx(Q0, rel=1e-9)


def test_zero_charge_fails_when_the_offsets_miss_zero():
    with pytest.raises(fit.BenchError, match="straddle"):
        fit.zero_charge(Bench(skew=200e-12), "cp_track", 0.6, 32)


def test_zero_charge_fails_when_the_charge_falls_with_the_offset():
    with pytest.raises(fit.BenchError, match="rise"):
        fit.zero_charge(Bench(slope=-SLOPE), "cp_track", 0.6, 32)
