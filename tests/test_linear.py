import cmath
import math

import pytest

from model.linear import Loop, response

NOMINAL = Loop(icp=12e-6, alpha=0.8, k1=650e6, beta=-0.3, rz=22e3, c=9.7e-12, n=32)


def test_zero_and_pole():
    tau = 22e3 * 9.7e-12
    assert NOMINAL.zero() == pytest.approx(0.2 * 0.7 / (tau * 1.24))
    assert NOMINAL.pole() == pytest.approx(2 / tau)


def test_open_loop_by_hand():
    # at 1 MHz: Z = (0.14 + j w tau 1.24) / (j w C (2 + j w tau)), G = Icp k1 Z e^(-j w T/2) / (N j w)
    w = 2 * math.pi * 1e6
    tau = 22e3 * 9.7e-12
    z = (0.14 + 1j * w * tau * 1.24) / (1j * w * 9.7e-12 * (2 + 1j * w * tau))
    expected = 12e-6 * 650e6 * z * cmath.exp(-1j * w * 16e-9) / (32 * 1j * w)
    assert NOMINAL.open_loop(1j * w) == pytest.approx(expected)


def test_crossover_is_unity_gain():
    result = response(NOMINAL)
    assert abs(NOMINAL.open_loop(2j * math.pi * result.crossover_hz)) == pytest.approx(1, rel=1e-3)
    assert 0.4e6 < result.crossover_hz < 0.7e6
    assert 50 < result.phase_margin_deg < 65


def test_more_current_moves_the_crossover_up():
    double = Loop(**{**NOMINAL.__dict__, "icp": 24e-6})
    assert response(double).crossover_hz > 1.5 * response(NOMINAL).crossover_hz


def test_positive_beta_moves_the_zero():
    # beta of the other sign raises (1 + beta) and lowers (1 - alpha beta)
    other = Loop(**{**NOMINAL.__dict__, "beta": 0.3})
    assert other.zero() == pytest.approx(0.2 * 1.3 / (22e3 * 9.7e-12 * 0.76))
    assert other.zero() > NOMINAL.zero()


def test_no_crossover_in_range():
    with pytest.raises(ValueError):
        response(NOMINAL, low=1e7, high=1e9)
