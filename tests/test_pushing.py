import math

import numpy as np
import pytest

from measure.pushing import PushingError, Response, ripple_for_spur, ripple_gain, static, step_response


# steady slope

def test_static_known_answer():
    worst, slopes = static([(1.14, 990e6), (1.2, 1000e6), (1.26, 1003e6)])
    assert slopes == pytest.approx([166.667e6, 50e6], rel=1e-4)
    assert worst == pytest.approx(166.667e6, rel=1e-4)


def test_static_worst_in_either_order():
    low_side = static([(1.26, 1003e6), (1.2, 1000e6), (1.14, 990e6)])[0]
    high_side, slopes = static([(1.14, 997e6), (1.2, 1000e6), (1.26, 1010e6)])
    assert slopes == pytest.approx([50e6, 166.667e6], rel=1e-4)
    assert low_side == pytest.approx(high_side, rel=1e-4)


def test_static_falling_slope_is_a_magnitude():
    worst, slopes = static([(1.14, 1010e6), (1.26, 1000e6)])
    assert slopes[0] == pytest.approx(-83.333e6, rel=1e-4) and worst == pytest.approx(83.333e6, rel=1e-4)


@pytest.mark.parametrize("points", [[(1.2, 1e9)], [], None, [(1.2, 1e9), (1.2, 1.01e9)], [(1.2, 1e9), (1.26, None)],
                                    [(1.2, 1e9), (1.26, -1e9)], [(1.2, 1e9), (float("nan"), 1e9)]])
def test_static_bad_points(points):
    with pytest.raises(PushingError):
        static(points)


# response to a step

def ring(pieces, start, stop, steps=50, before=1.2, after=1.14):
    """A clock whose frequency is pieces[k][1] from time pieces[k][0] on, over a supply that
    steps from before to after in 5 ns at start."""
    f_top = max(f for _, f in pieces)
    time = np.arange(0, stop, 1 / (f_top * steps))
    frequency = np.zeros_like(time)
    for t0, f in pieces:
        frequency[time >= t0] = f
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    supply = np.interp(time, [0, start, start + 5e-9, stop], [before, before, after, after])
    clock = supply * (0.5 - 0.5 * np.cos(2 * np.pi * phase))
    return time, clock, supply


def test_step_response_known_answer():
    start = 40e-9
    time, clock, supply = ring([(0, 1.0e9), (start, 0.98e9), (start + 50e-9, 0.995e9)], start, 200e-9)
    response = step_response(time, clock, supply, start, -0.06, 20)
    assert response.frequency_hz == pytest.approx(1.0e9, rel=1e-4)
    assert response.delta_v == -0.06
    assert len(response.edges_s) == len(response.fraction) + 1
    assert response.edges_s[0] <= 0 < response.edges_s[1]
    middle = (np.array(response.edges_s[1:]) + np.array(response.edges_s[:-1])) / 2
    dip = np.array(response.fraction)[(middle > 5e-9) & (middle < 45e-9)]
    assert dip == pytest.approx(-0.02, abs=2e-4)
    assert response.settled(40) == pytest.approx(-0.005, abs=2e-4)
    assert response.extreme() == pytest.approx(-0.02, abs=2e-4)


def test_step_response_rising_supply():
    start = 40e-9
    time, clock, supply = ring([(0, 1.0e9), (start, 1.01e9)], start, 120e-9, before=1.2, after=1.26)
    response = step_response(time, clock, supply, start, 0.06, 20)
    assert response.settled(40) == pytest.approx(0.01, abs=2e-4)
    assert response.extreme() == pytest.approx(0.01, abs=2e-4)


def test_extreme_in_either_order():
    dip_first = Response(-0.06, 1e9, (0, 1, 2, 3), (-0.02, 0.01, 0.0))
    overshoot_first = Response(-0.06, 1e9, (0, 1, 2, 3), (0.02, -0.01, 0.0))
    assert dip_first.extreme() == -0.02
    assert overshoot_first.extreme() == 0.02
    assert Response(-0.06, 1e9, (0, 1, 2, 3), (-0.01, 0.02, 0.0)).extreme() == 0.02


def test_settled_needs_the_cycles():
    with pytest.raises(PushingError):
        Response(-0.06, 1e9, (0, 1, 2), (-0.01, -0.01)).settled(3)


def test_step_response_bad_input():
    start = 40e-9
    time, clock, supply = ring([(0, 1.0e9), (start, 0.99e9)], start, 100e-9)
    with pytest.raises(PushingError):
        step_response(time, clock, supply, start, -0.06, 60)
    with pytest.raises(PushingError):
        step_response(time, clock, supply, 150e-9, -0.06, 20)
    with pytest.raises(PushingError):
        step_response(time, clock, supply, start, 0.0, 20)
    with pytest.raises(PushingError):
        step_response(time, clock[:-1], supply, start, -0.06, 20)
    with pytest.raises(PushingError):
        step_response(time, np.zeros_like(clock), supply, start, -0.06, 20)


# ripple at the reference rate

def exponential(first, last, tau, cycles=600, f0=1e9, rise=0.0):
    """Response that jumps to first and decays to last with tau, sampled once a 1 ns cycle, after
    a ramp of rise seconds over which it climbs linearly to first."""
    edges = [0.0] + [k * 1e-9 for k in range(1, cycles + 1)]
    middle = (np.array(edges[1:]) + np.array(edges[:-1])) / 2
    share = last + (first - last) * np.exp(-np.maximum(middle - rise, 0) / tau)
    if rise:
        share = np.where(middle < rise, first * middle / rise, share)
    return Response(-0.06, f0, tuple(edges), tuple(share))


def test_ripple_gain_known_answer():
    first, last, tau, f = -0.02, -0.005, 50e-9, 31.25e6
    expected = abs(first - (first - last) / (1 + 2j * math.pi * f * tau)) * 1e9 / 0.06
    assert ripple_gain(exponential(first, last, tau), f, 0.0) == pytest.approx(expected, rel=0.03)
    # slow ripple sees the settled pushing, fast ripple the first jump
    assert ripple_gain(exponential(first, last, tau), 1e5, 0.0) == pytest.approx(0.005 * 1e9 / 0.06, rel=0.03)
    assert ripple_gain(exponential(first, last, tau), 200e6, 0.0) == pytest.approx(0.02 * 1e9 / 0.06, rel=0.05)


def test_ripple_gain_takes_out_the_ramp():
    flat = ripple_gain(exponential(-0.01, -0.01, 1e-6, rise=5e-9), 31.25e6, 5e-9)
    assert flat == pytest.approx(0.01 * 1e9 / 0.06, rel=0.03)
    assert ripple_gain(exponential(-0.01, -0.01, 1e-6, rise=5e-9), 31.25e6, 0.0) < 0.97 * flat


def test_ripple_for_spur():
    # 1 mV at 31.25 MHz on 166.7 MHz/V: beta = 0.00533, sideband -51.5 dBc
    assert ripple_for_spur(166.7e6, 31.25e6, -51.5) == pytest.approx(1e-3, rel=0.01)
    assert ripple_for_spur(333.4e6, 31.25e6, -51.5) == pytest.approx(0.5e-3, rel=0.01)
    for bad in ((0.0, 31.25e6, -35), (1e8, -1.0, -35), (1e8, 31.25e6, 3.0), (None, 31.25e6, -35)):
        with pytest.raises(PushingError):
            ripple_for_spur(*bad)


def test_ripple_gain_bad_input():
    with pytest.raises(PushingError):
        ripple_gain(Response(-0.06, 1e9, (0.0, 1e-9, 2e-9), (-0.01, -0.01)), 31.25e6, 5e-9)
    with pytest.raises(PushingError):
        ripple_gain(exponential(-0.02, -0.005, 50e-9), 0.0, 5e-9)
    with pytest.raises(PushingError):
        ripple_gain(exponential(-0.02, -0.005, 50e-9), 31.25e6, -1e-9)
