import math

import numpy as np
import pytest

from model.linear import Loop
from model.noise import (NoiseError, fourier_eval, fourier_fit, high_pass, integrated_phase, jitter, kick_shifts,
                         oscillator_phase_noise, resample, ring_phase_noise, sensitivity, ssb, worst)

GRID = np.logspace(3, 8, 501)
LOOP = Loop(icp=12e-6, alpha=0.8, k1=650e6, beta=-0.3, rz=22e3, c=9.7e-12, n=32)


# integration

def test_flat_phase_noise_to_jitter():
    # L = -100 dBc/Hz flat from 10 kHz to 15.6 MHz: S = 2e-10, rms phase sqrt(S * span)
    s_phi = np.full_like(GRID, 2e-10)
    span = 15.6e6 - 10e3
    assert integrated_phase(GRID, s_phi, 10e3, 15.6e6) == pytest.approx(math.sqrt(2e-10 * span), rel=1e-6)
    expected = math.sqrt(2e-10 * span) / (2 * math.pi * 1e9)
    assert jitter(GRID, s_phi, 1e9, 10e3, 15.6e6) == pytest.approx(expected, rel=1e-6)
    assert jitter(GRID, s_phi, 1e9, 10e3, 15.6e6) * 1e12 == pytest.approx(8.88, abs=0.01)


def test_inverse_square_source():
    # S = A / f^2 integrates to A (1/f1 - 1/f2)
    a = 400.0
    phase = integrated_phase(GRID, a / GRID ** 2, 1e5, 1e7)
    assert phase ** 2 == pytest.approx(a * (1 / 1e5 - 1 / 1e7), rel=2e-3)


def test_jitter_halves_with_the_carrier_doubled():
    s_phi = 1e-8 / GRID
    assert jitter(GRID, s_phi, 2e9, 1e4, 1e7) == pytest.approx(jitter(GRID, s_phi, 1e9, 1e4, 1e7) / 2)


def test_ssb_of_a_known_density():
    assert ssb(2e-10) == pytest.approx(-100.0)
    assert ssb([2e-8, 2e-12]).tolist() == pytest.approx([-80.0, -120.0])


# transfers

def test_voltage_to_phase():
    # 20 nV/rtHz at 1 MHz through 650 MHz/V: S_phi = (650e6 * 20e-9 / 1e6)^2
    s_phi = oscillator_phase_noise(GRID, 650e6, np.full_like(GRID, (20e-9) ** 2))
    at = float(np.interp(1e6, GRID, s_phi))
    assert at == pytest.approx((650e6 * 20e-9 / 1e6) ** 2, rel=1e-3)
    assert s_phi[0] / s_phi[-1] == pytest.approx((GRID[-1] / GRID[0]) ** 2)


def test_loop_passes_the_oscillator_above_its_bandwidth_and_rejects_it_below():
    shaping = high_pass(LOOP, GRID)
    assert shaping[-1] == pytest.approx(1.0, abs=1e-3)
    assert shaping[0] < 1e-4
    assert 0.5 < float(np.interp(3e6, GRID, shaping)) < 1.5


def test_resample_is_exact_on_a_power_law():
    density = 1e-14 / GRID
    onto = np.logspace(4, 7, 37)
    assert resample(GRID, density, onto) == pytest.approx(1e-14 / onto, rel=1e-9)


# ring, cyclostationary

def test_white_source_with_constant_weight():
    # dphi/dt = w i with w = 1e12 rad/C and i white at 1e-24 A^2/Hz: S_phi = w^2 S_i / (2 pi f)^2
    f = np.array([1e5, 1e6])
    flicker = np.zeros((1, 4, 2))
    white = np.full((1, 4), (1e12) ** 2 * 1e-24)
    s_phi = ring_phase_noise(f, flicker, white)
    assert s_phi[0] == pytest.approx(1.0 / (2 * math.pi * f) ** 2)


def test_flicker_reaches_the_phase_only_through_its_mean_weight():
    f = np.array([1e5, 1e6])
    same = np.ones((1, 4, 2))
    alternating = np.array([1, -1, 1, -1], dtype=float)[None, :, None] * np.ones((1, 4, 2))
    zero = np.zeros((1, 4))
    assert ring_phase_noise(f, same, zero)[0] == pytest.approx(1 / (2 * math.pi * f) ** 2)
    assert ring_phase_noise(f, alternating, zero)[0] == pytest.approx([0, 0], abs=1e-30)


def test_devices_stay_apart():
    f = np.array([1e5, 1e6])
    flicker = np.zeros((2, 3, 2))
    white = np.array([[1.0, 1.0, 1.0], [4.0, 4.0, 4.0]])
    s_phi = ring_phase_noise(f, flicker, white)
    assert s_phi[1] == pytest.approx(4 * s_phi[0])


# kicks

def ring_edges(period, kicks, delays, cycles=200, skew=3e-12):
    """Alternating rising and falling edges of a ring whose later edges each kick delays."""
    times, kinds = [], []
    for m in range(2 * cycles):
        t = 1e-9 + m * period / 2 + (skew if m % 2 else 0.0)
        t += sum(d for k, d in zip(kicks, delays) if t > k)
        times.append(t)
        kinds.append(m % 2)
    return np.array(times), np.array(kinds)


def test_kick_shifts_recover_known_delays_and_period():
    period = 1.003e-9
    kicks = [20.3e-9, 26.6e-9, 33.1e-9, 40.0e-9]
    delays = [0.8e-12, -0.3e-12, 0.05e-12, 0.5e-12]
    edges, kinds = ring_edges(period, kicks, delays)
    shifts, measured, residual = kick_shifts(edges, kinds, kicks, 1e-9)
    assert shifts == pytest.approx(delays, abs=1e-16)
    assert measured == pytest.approx(period, rel=1e-9)
    assert residual < 1e-16


def test_a_slow_drift_after_a_kick_stays_out_of_its_step():
    period = 1e-9
    kicks = [20.3e-9, 26.6e-9, 33.1e-9]
    edges, kinds = ring_edges(period, kicks, [0.4e-12, 0.2e-12, -0.1e-12])
    # the second kick also slows the ring by 1e-4 for the rest of the run
    edges = edges + np.where(edges > kicks[1], 1e-4 * (edges - kicks[1]), 0.0)
    shifts, _, _ = kick_shifts(edges, kinds, kicks, period)
    assert shifts == pytest.approx([0.4e-12, 0.2e-12, -0.1e-12], abs=2e-15)


def test_a_delay_is_a_phase_lag():
    gamma = sensitivity([1e-12, -1e-12], [2e-15, 2e-15], 1e-9)
    assert gamma[0] == pytest.approx(-2 * math.pi * 1e-3 / 2e-15)
    assert gamma[1] == pytest.approx(-gamma[0])


def test_kick_shifts_fail_on_a_missing_edge_or_a_kick_at_the_end():
    edges, kinds = ring_edges(1e-9, [20e-9], [1e-12])
    with pytest.raises(NoiseError):
        kick_shifts(np.delete(edges, 50), np.delete(kinds, 50), [20e-9], 1e-9)
    with pytest.raises(NoiseError):
        kick_shifts(edges, kinds, [edges[-1] - 0.2e-9], 1e-9)
    with pytest.raises(NoiseError):
        kick_shifts(edges, kinds, [20e-9, 20.5e-9], 1e-9)


def test_fourier_fit_of_a_known_shape():
    phase = np.linspace(0, 1, 36, endpoint=False)
    value = 3 + 2 * np.cos(2 * math.pi * phase) - np.sin(4 * math.pi * phase)
    coefficients = fourier_fit(phase, value, 3)
    assert coefficients == pytest.approx([3, 2, 0, 0, -1, 0, 0], abs=1e-12)
    assert fourier_eval(coefficients, [0.25]) == pytest.approx([3 + 0 - 0])


# worst and bad input

@pytest.mark.parametrize("values, expected", [({32: 11.0, 24: 13.0}, (24, 13.0)), ({24: 11.0, 32: 13.0}, (32, 13.0))])
def test_worst_in_either_order(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("call", [
    lambda: worst({}),
    lambda: worst({32: float("nan")}),
    lambda: integrated_phase(GRID, np.full_like(GRID, np.nan), 1e4, 1e7),
    lambda: integrated_phase(GRID, np.ones(3), 1e4, 1e7),
    lambda: integrated_phase(GRID, np.ones_like(GRID), 1e2, 1e7),
    lambda: integrated_phase(GRID[::-1], np.ones_like(GRID), 1e4, 1e7),
    lambda: jitter(GRID, np.ones_like(GRID), 0, 1e4, 1e7),
    lambda: resample(GRID, np.ones_like(GRID), [1e2, 1e3]),
    lambda: resample(GRID, -np.ones_like(GRID), [1e4, 1e5]),
    lambda: oscillator_phase_noise(GRID, 650e6, -np.ones_like(GRID)),
    lambda: ring_phase_noise(GRID[:2], np.ones((1, 4, 3)), np.ones((1, 4))),
    lambda: ring_phase_noise(GRID[:2], np.ones((1, 4, 2)), -np.ones((1, 4))),
    lambda: ssb([]),
    lambda: fourier_fit([0.1, 0.2], [1.0, 2.0], 3),
    lambda: sensitivity([1e-12], [0.0], 1e-9),
])
def test_bad_input_fails(call):
    with pytest.raises(NoiseError):
        call()
