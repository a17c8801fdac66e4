import numpy as np
import pytest

from measure.spur import SpurError, control_spur_dbc, spur_dbc

CARRIER = 1e9
REFERENCE = 31.25e6


def modulated(peak, cycles=512):
    count = np.arange(cycles)
    edges = count / CARRIER
    for _ in range(5):
        edges = (count - peak * np.sin(2 * np.pi * REFERENCE * edges) / (2 * np.pi)) / CARRIER
    return edges


def test_known_sideband():
    # 0.01 rad of peak deviation puts each sideband at 0.005, -46.0 dBc
    edges = modulated(0.01)
    assert spur_dbc(edges, REFERENCE, 0, 16 / REFERENCE) == pytest.approx(-46.02, abs=0.2)


def test_twice_the_deviation():
    edges = modulated(0.02)
    assert spur_dbc(edges, REFERENCE, 0, 16 / REFERENCE) == pytest.approx(-40.0, abs=0.2)


def test_clean_carrier():
    assert spur_dbc(np.arange(512) / CARRIER + 3e-9, REFERENCE, 0, 16 / REFERENCE) < -200


def test_part_periods():
    with pytest.raises(SpurError):
        spur_dbc(modulated(0.01), REFERENCE, 0, 15.5 / REFERENCE)


def test_garbled_edges():
    edges = modulated(0.01)
    edges[10] = edges[9]
    with pytest.raises(SpurError):
        spur_dbc(edges, REFERENCE, 0, 16 / REFERENCE)


def deviation(peak_hz, phase=0.3, samples=4000, seed=1):
    # uneven time points, as a simulator's own
    time = np.sort(np.random.default_rng(seed).uniform(0, 16 / REFERENCE, samples))
    time = np.concatenate(([0.0], time, [16 / REFERENCE]))
    return time, peak_hz * np.cos(2 * np.pi * REFERENCE * time + phase) + 5e6


def test_control_spur_known_deviation():
    # 1 MHz of peak deviation at 31.25 MHz is 0.032 rad, so each sideband at -35.9 dBc
    time, values = deviation(1e6)
    assert control_spur_dbc(time, values, REFERENCE, 0, 16 / REFERENCE) == pytest.approx(-35.92, abs=0.05)


def test_control_spur_twice_the_deviation():
    time, values = deviation(2e6)
    assert control_spur_dbc(time, values, REFERENCE, 0, 16 / REFERENCE) == pytest.approx(-29.90, abs=0.05)


def test_control_spur_ignores_other_tones():
    time, values = deviation(0.0)
    values = values + 1e6 * np.cos(2 * np.pi * 2 * REFERENCE * time)
    assert control_spur_dbc(time, values, REFERENCE, 0, 16 / REFERENCE) < -80


@pytest.mark.parametrize("stop", [15.5 / REFERENCE, 17 / REFERENCE])
def test_control_spur_window(stop):
    time, values = deviation(1e6)
    with pytest.raises(SpurError):
        control_spur_dbc(time, values, REFERENCE, 0, stop)


def test_control_spur_garbled():
    time, values = deviation(1e6)
    values[7] = np.nan
    with pytest.raises(SpurError):
        control_spur_dbc(time, values, REFERENCE, 0, 16 / REFERENCE)
    with pytest.raises(SpurError):
        control_spur_dbc(time[::-1], values, REFERENCE, 0, 16 / REFERENCE)


def test_control_spur_takes_a_repeated_time_point():
    time, values = deviation(1e6)
    time = np.insert(time, 100, time[100])
    values = np.insert(values, 100, values[100])
    assert control_spur_dbc(time, values, REFERENCE, 0, 16 / REFERENCE) == pytest.approx(-35.92, abs=0.05)
