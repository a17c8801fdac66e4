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


# the plan's spread: loop gain +-30%, RC 0.8 to 1.24 with Icp Rz held, alpha +-0.01
SPREAD = [(gain, rc, shift) for gain in (0.7, 1, 1.3) for rc in (0.8, 1, 1.24) for shift in (-0.01, 0, 0.01)]


def spread(icp, alpha):
    return [response(Loop(icp=icp * gain, alpha=alpha + shift, k1=650e6, beta=-0.3, rz=22e3, c=9.7e-12 * rc, n=32))
            for gain, rc, shift in SPREAD]


def test_tracking_over_the_spread():
    results = spread(12e-6, 0.8)
    assert max(r.peaking_db for r in results) < 1.85
    assert 0.575e6 < min(r.bandwidth_hz for r in results) < 0.6e6
    assert 1.1e6 < max(r.bandwidth_hz for r in results) < 1.125e6
    nominal = response(NOMINAL)
    assert nominal.peaking_db == pytest.approx(1.2, abs=0.05)
    assert nominal.bandwidth_hz == pytest.approx(0.85e6, rel=0.02)


def test_acquisition_margin():
    nominal = response(Loop(icp=30e-6, alpha=0.7, k1=650e6, beta=-0.3, rz=22e3, c=9.7e-12, n=32))
    assert nominal.phase_margin_deg == pytest.approx(41, abs=1)
    assert nominal.crossover_hz == pytest.approx(1.06e6, rel=0.02)
    assert min(r.phase_margin_deg for r in spread(30e-6, 0.7)) == pytest.approx(33, abs=1)


def test_worst_corners_are_the_expected_ones():
    # lowest gain with the smallest RC peaks most; highest gain with the largest RC has least margin
    results = spread(12e-6, 0.8)
    peaking = [r.peaking_db for r in results]
    margin = [r.phase_margin_deg for r in results]
    assert SPREAD[peaking.index(max(peaking))] == (0.7, 0.8, -0.01)
    assert SPREAD[margin.index(min(margin))] == (1.3, 1.24, -0.01)


def test_rational_form_matches_below_the_reference():
    numerator, denominator = NOMINAL.rational()
    for frequency in (1e4, 1e5, 1e6, 3e6):
        s = 2j * math.pi * frequency
        assert numerator(s) / denominator(s) == pytest.approx(NOMINAL.open_loop(s), rel=1e-3)


def test_step_error_starts_at_one_and_settles():
    error = NOMINAL.step_error([0, 1e-6, 40e-6])
    assert error[0] == pytest.approx(1)
    assert abs(error[-1]) < 1e-3
    assert error[1] < 0.5


def design():
    """The measured typical set with the plan's figures typed over it: pumps, filter and the
    oscillator's gains at both lock points."""
    import json
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_edge import TYPICAL, design as pumps

    data = pumps(json.loads(TYPICAL.read_text()))
    for lock in data["oscillator"]["lock"].values():
        lock.update(k1_hz_per_v=660e6, beta=-0.301)
    return data


def test_figures_from_a_parameter_set():
    from model.linear import figures, from_parameters
    from model.parameters import Parameters

    p = Parameters.from_dict(design())
    loop = from_parameters(p, 32, "acquire")
    assert (loop.icp, loop.alpha, loop.k1, loop.n) == (pytest.approx(30e-6), pytest.approx(0.7), 660e6, 32)
    assert (loop.rz, loop.c, loop.tref) == (21.9e3, 9.75e-12, pytest.approx(32e-9))
    at32, at24 = figures(p, 32), figures(p, 24)
    assert at32["bandwidth_hz"] == pytest.approx(0.857e6, rel=0.01)
    assert at32["phase_margin_acquire_deg"] == pytest.approx(41.3, abs=0.5)
    # Icp / N and K1 are the same at both ratios, so the N = 24 loop is the same loop
    assert at24["crossover_track_hz"] == pytest.approx(at32["crossover_track_hz"], rel=1e-6)
    assert set(at24) == {"crossover_track_hz", "phase_margin_track_deg", "bandwidth_hz", "peaking_db",
                         "crossover_acquire_hz", "phase_margin_acquire_deg", "bandwidth_dc_hz", "peaking_dc_db"}
    # pulses that carry no charge beyond the DC currents meet the DC gain
    assert at32["bandwidth_dc_hz"] == pytest.approx(at32["bandwidth_hz"], rel=1e-6)


def test_small_errors_meet_the_gain_of_the_pulses():
    from model.linear import figures, from_parameters
    from model.parameters import Currents, Parameters

    data = design()
    # pulses of CP_l that carry the DC currents and 30% more into vcp for each unit of offset
    dc = Currents(0.6, 12e-6, 9.6e-6, 12e-6, 9.6e-6)
    for table in data["pumps"]["track"]["32"]["pulses"]:
        table["vcp_c"] = [dc.charge(t, 114e-12)[0] + 0.3 * 12e-6 * t for t in table["offset_s"]]
        table["vcz_c"] = [dc.charge(t, 114e-12)[1] for t in table["offset_s"]]
    p = Parameters.from_dict(data)
    small, direct = from_parameters(p, 32), from_parameters(p, 32, small_signal=False)
    assert (small.icp, small.alpha) == (pytest.approx(15.6e-6), pytest.approx(0.8 / 1.3))
    assert (direct.icp, direct.alpha) == (pytest.approx(12e-6), pytest.approx(0.8))
    found = figures(p, 32)
    assert found["bandwidth_hz"] > 1.2 * found["bandwidth_dc_hz"]
