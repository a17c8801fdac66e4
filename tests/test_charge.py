import numpy as np
import pytest

from measure.charge import ChargeError, bracket, cycle_charge, estimate, worst, zero_offset

NET = 2.4e-6
Q0 = 0.24e-15


def line(offsets, q0=Q0, net=NET):
    return [q0 + net * offset for offset in offsets]


def test_cycle_charge_of_a_pulse():
    # 12 uA for 150 ps in the window, a pulse outside it
    time = np.array([0, 1, 1.001, 1.151, 1.152, 5, 6, 6.001, 6.1]) * 1e-9
    current = np.array([0, 0, 12, 12, 0, 0, 0, 40, 0]) * 1e-6
    assert cycle_charge(time, current, 0, 5e-9) == pytest.approx(12e-6 * 151e-12, rel=1e-3)
    assert cycle_charge(time, -current, 0, 5e-9) == pytest.approx(-12e-6 * 151e-12, rel=1e-3)


def test_cycle_charge_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ChargeError):
        cycle_charge(time, np.zeros(11), 0, 2e-9)


@pytest.mark.parametrize("current", [np.zeros(10), np.array([0, 1, np.nan, 0, 0, 0, 0, 0, 0, 0, 0.0])])
def test_cycle_charge_garbled(current):
    with pytest.raises(ChargeError):
        cycle_charge(np.linspace(0, 1e-9, 11), current, 0, 1e-9)


def test_positive_charge_is_cancelled_by_a_leading_feedback():
    # 0.24 fC a cycle at 2.4 uA of net current is cancelled 100 ps before the reference
    offsets = [-150e-12, 0, 150e-12]
    assert zero_offset(offsets, line(offsets)) == pytest.approx(-100e-12, abs=1e-15)
    assert zero_offset(offsets, line(offsets, -Q0)) == pytest.approx(100e-12, abs=1e-15)
    assert zero_offset(offsets, line(offsets, net=2 * NET)) == pytest.approx(-50e-12, abs=1e-15)


def test_zero_offset_in_any_order():
    offsets = [150e-12, -150e-12, 0]
    assert zero_offset(offsets, line(offsets)) == pytest.approx(-100e-12, abs=1e-15)
    assert bracket(offsets, line(offsets)) == (-150e-12, 0)


def test_zero_offset_uses_the_bracketing_pair():
    # unequal slopes on either side of zero offset: the zero lies on the left-hand one
    offsets = [-150e-12, 0, 150e-12]
    charges = [-0.3e-15, 0.1e-15, 0.2e-15]
    assert zero_offset(offsets, charges) == pytest.approx(-37.5e-12, abs=1e-16)
    assert zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(-37.5e-12, abs=1e-16)


def test_estimate_extrapolates_the_line():
    offsets = [0, 20e-12, 40e-12]
    assert estimate(offsets, line(offsets)) == pytest.approx(-100e-12, abs=1e-15)


@pytest.mark.parametrize("offsets, charges", [
    ([0, 100e-12], [0.1e-15, 0.3e-15]),            # no zero between them
    ([0, 100e-12], [-0.3e-15, -0.1e-15]),
    ([0, 100e-12], [0.3e-15, -0.1e-15]),           # falls with the offset: a swapped sign
    ([0, 0], [-0.1e-15, 0.1e-15]),
    ([0], [0.0]),
    ([0, 100e-12], [-0.1e-15]),
    ([0, 100e-12], [-0.1e-15, float("nan")]),
])
def test_zero_offset_fails(offsets, charges):
    with pytest.raises(ChargeError):
        zero_offset(offsets, charges)


def test_worst_keeps_the_sign():
    assert worst({"a": -120.0, "b": 80.0}) == ("a", -120.0)
    assert worst({"b": 80.0, "a": -120.0}) == ("a", -120.0)
    assert worst({"a": 120.0, "b": -80.0}) == ("a", 120.0)
    assert worst({"b": -80.0, "a": 120.0}) == ("a", 120.0)


@pytest.mark.parametrize("figures", [{}, {"a": float("nan")}, {"a": 1.0, "b": "12"}, {"a": None}])
def test_worst_fails_on_a_missing_or_garbled_figure(figures):
    with pytest.raises(ChargeError):
        worst(figures)
