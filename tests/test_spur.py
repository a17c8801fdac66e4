import numpy as np
import pytest

from measure.spur import SpurError, spur_dbc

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
