import math

import numpy as np
import pytest

from measure.tuning import (TuningError, at, band_range, control_for, coverage, frequency, gain, holding_band, margin,
                        nearest_band, read_tuning_csv, write_tuning_csv)

VC = [0.35, 0.475, 0.6, 0.725, 0.85]


def linear_bands(start, spacing, slope, count=8):
    """Bands f = start + spacing * b + slope * (vc - 0.35), in Hz."""
    return {b: [(v, start + spacing * b + slope * (v - 0.35)) for v in VC] for b in range(count)}


# frequency from edges

def square(freq, duty, cycles, steps):
    time = np.linspace(0, cycles / freq, cycles * steps + 1)
    value = np.where((time * freq) % 1 < duty, 1.2, 0.0)
    return time, value


def test_frequency_known():
    time, value = square(1.0e9, 0.4, 40, 50)
    assert frequency(time, value, 0.6, 10, 20) == pytest.approx(1.0e9, rel=1e-6)


def test_frequency_sine_not_doubled():
    time = np.linspace(0, 40e-9, 8001)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * 750e6 * time)
    assert frequency(time, value, 0.6, 5, 20) == pytest.approx(750e6, rel=1e-4)


def test_frequency_too_few_edges():
    time, value = square(1.0e9, 0.5, 25, 50)
    with pytest.raises(TuningError):
        frequency(time, value, 0.6, 10, 20)


def test_frequency_flat_line():
    time = np.linspace(0, 30e-9, 1000)
    with pytest.raises(TuningError):
        frequency(time, np.full_like(time, 1.2), 0.6, 10, 20)


# band ranges, coverage and overlap

def test_coverage_known():
    bands = linear_bands(500e6, 115e6, 454e6)
    f_low, f_high, overlap = coverage(bands)
    assert f_low == pytest.approx(500e6)
    assert f_high == pytest.approx(500e6 + 7 * 115e6 + 227e6)
    top_min = 500e6 + 7 * 115e6
    assert overlap == pytest.approx(100 * (top_min - 115e6 + 227e6 - top_min) / top_min)


@pytest.mark.parametrize("narrow", [1, 5])
def test_overlap_picks_the_worst_pair(narrow):
    bands = linear_bands(500e6, 115e6, 454e6)
    bands[narrow] = [(v, f + 60e6) for v, f in bands[narrow]]
    # the pair below the raised band keeps 227 - 115 - 60 = 52 MHz, less than the top pair's 112 MHz
    lowest_of_raised = 500e6 + 115e6 * narrow + 60e6
    assert coverage(bands)[2] == pytest.approx(100 * 52e6 / lowest_of_raised)


def test_overlap_negative_for_a_gap():
    bands = linear_bands(500e6, 300e6, 454e6)
    assert coverage(bands)[2] < 0


def test_band_range_needs_window_ends():
    with pytest.raises(TuningError):
        band_range([(0.4, 600e6), (0.6, 700e6), (0.85, 800e6)])


@pytest.mark.parametrize("points", [[(0.35, 6e8), (0.85, float("nan"))], [(0.35, 6e8), (0.35, 7e8), (0.85, 8e8)],
                                    [(0.35, 6e8)], [(0.35, 0.0), (0.85, 8e8)]])
def test_garbled_band(points):
    with pytest.raises(TuningError):
        band_range(points)


def test_coverage_missing_band():
    bands = linear_bands(500e6, 115e6, 454e6)
    del bands[3]
    with pytest.raises(TuningError):
        coverage(bands)


# interpolation of the control voltage and band choice

def test_control_for_known():
    points = [(0.35, 900e6), (0.6, 1000e6), (0.85, 1150e6)]
    assert control_for(points, 1000e6) == pytest.approx(0.6)
    assert control_for(points, 950e6) == pytest.approx(0.475)
    assert control_for(points, 1075e6) == pytest.approx(0.725)


def test_control_for_outside():
    points = [(0.35, 900e6), (0.6, 1000e6), (0.85, 1100e6)]
    with pytest.raises(TuningError):
        control_for(points, 1200e6)
    assert control_for(points, 1200e6, extrapolate=True) == pytest.approx(1.1)
    assert control_for(points, 850e6, extrapolate=True) == pytest.approx(0.225)


def test_control_for_falling_band():
    with pytest.raises(TuningError):
        control_for([(0.35, 1000e6), (0.85, 900e6)], 950e6)


def test_at_does_not_extrapolate():
    with pytest.raises(TuningError):
        at([(0.35, 900e6), (0.85, 1100e6)], 0.9)


@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_nearest_band_both_orders(order):
    values = {3: 960e6, 4: 1070e6}
    assert nearest_band({b: values[b] for b in order}, 1000e6) == 3
    assert nearest_band({b: values[b] for b in order}, 1030e6) == 4


def test_nearest_band_garbled():
    with pytest.raises(TuningError):
        nearest_band({2: float("nan")}, 1e9)
    with pytest.raises(TuningError):
        nearest_band({}, 1e9)


def test_holding_band():
    bands = linear_bands(500e6, 115e6, 454e6)
    # at vmid 0.6 the bands run at 613.5 + 115 b MHz: band 3 is 958.5, band 4 is 1073.5
    assert holding_band(bands, 1000e6, 0.6) == 3
    assert holding_band(bands, 750e6, 0.6) == 1
    with pytest.raises(TuningError):
        holding_band(bands, 3000e6, 0.6)


# gains and margins

def test_gain_sign_and_size():
    k1 = gain(1006.5e6, 993.5e6, 0.01)
    assert k1 == pytest.approx(650e6)
    beta_k1 = gain(998.05e6, 1001.95e6, 0.01)
    assert beta_k1 / k1 == pytest.approx(-0.3)
    with pytest.raises(TuningError):
        gain(1e9, 1e9, 0)


def test_margin():
    assert margin(0.6) == pytest.approx(0.25)
    assert margin(0.40) == pytest.approx(0.05)
    assert margin(0.80) == pytest.approx(0.05)
    assert margin(0.30) == pytest.approx(-0.05)
    assert margin(0.90) == pytest.approx(-0.05)


# the table for the plot

def test_csv_round_trip(tmp_path):
    bands = linear_bands(500e6, 115e6, 454e6, count=3)
    write_tuning_csv(tmp_path / "tuning.csv", bands)
    back = read_tuning_csv(tmp_path / "tuning.csv")
    assert sorted(back) == [0, 1, 2]
    for b in bands:
        for (v0, f0), (v1, f1) in zip(bands[b], back[b]):
            assert v1 == pytest.approx(v0)
            assert f1 == pytest.approx(f0, abs=1e3)


@pytest.mark.parametrize("text", ["", "band,vc,f\n0,0.35,500\n", "band,vc,f_mhz\n0,0.35,x\n", "band,vc,f_mhz\n"])
def test_csv_garbled(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(TuningError):
        read_tuning_csv(path)


def test_csv_missing(tmp_path):
    with pytest.raises(TuningError):
        read_tuning_csv(tmp_path / "none.csv")
