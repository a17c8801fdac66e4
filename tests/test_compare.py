import functools
import math
from pathlib import Path

import numpy as np
import pytest

from model import edge, linear
from model.compare import CompareError, fall, fall_difference_pct, model_error_pct
from model.parameters import Parameters

CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.5e-9
PS = 1e-12
QUIET = 5
AFTER = 5
LIMIT = 20
ZERO_CONSTANTS = 5
WINDOW = 16
MODELS = [(corner, n) for corner in ("typical", "slow") for n in (32, 24)]


def test_known_answer():
    transistor = [500e-12, 400e-12, 250e-12, 100e-12]
    model = [500e-12, 380e-12, 290e-12, 95e-12]
    # the largest difference is 40 ps in the third cycle, 8% of a 0.5 ns step
    assert model_error_pct(transistor, model, STEP) == pytest.approx(8.0)


@pytest.mark.parametrize("where", [0, -1])
def test_both_orders(where):
    transistor = np.full(80, 100e-12)
    model = transistor.copy()
    model[where] += 60e-12
    model[40] -= 30e-12
    assert model_error_pct(transistor, model, STEP) == pytest.approx(12.0)
    assert model_error_pct(model, transistor, STEP) == pytest.approx(12.0)


def test_sign_of_the_step_does_not_matter():
    assert model_error_pct([0, 1e-12], [0, 2e-12], -1e-10) == pytest.approx(1.0)


def test_same_sequence_agrees():
    errors = np.linspace(STEP, 0, 20)
    assert model_error_pct(errors, errors, STEP) == 0


def test_unequal_lengths_fail():
    with pytest.raises(CompareError, match="80 cycles and the model 79"):
        model_error_pct(np.zeros(80), np.zeros(79), STEP)


@pytest.mark.parametrize("transistor, model", [
    (None, [0, 0]),
    ([0, 0], None),
    ([], []),
    ([1e-12], [1e-12]),
    ([0, math.nan], [0, 0]),
    ([0, 0], [0, math.inf]),
    (["a", "b"], [0, 0]),
    ([[0, 0], [0, 0]], [[0, 0], [0, 0]]),
    (["1e-12", "2e-12"], [0, 0]),
    ([0, 0], [True, False]),
    ([[0, 0], [0]], [0, 0]),
])
def test_missing_or_garbled_sequence_fails(transistor, model):
    with pytest.raises(CompareError):
        model_error_pct(transistor, model, STEP)


@pytest.mark.parametrize("step", [0, math.nan, None, "0.5n", True])
def test_bad_step_fails(step):
    with pytest.raises(CompareError):
        model_error_pct([0, 1e-12], [0, 1e-12], step)


@pytest.mark.parametrize("transistor, model", [([0, 1e-12], [[0, 0]]), (np.zeros((2, 2)), np.zeros((2, 2)))])
def test_sequence_of_more_than_one_dimension_fails(transistor, model):
    with pytest.raises(CompareError, match="not one list of cycles"):
        model_error_pct(transistor, model, STEP)


# fall after the phase step

def picoseconds(values):
    return np.array(values) * PS


def test_fall_known_answer():
    # the transistor's quiet line rises 2 ps a cycle and takes 16 ps off the step's cycle and 20 ps off the last
    transistor = picoseconds([10, 12, 14, 520, 470, 430])
    model = picoseconds([0, 0, 0, 500, 450, 400])
    assert fall(transistor, 3) == pytest.approx(94 * PS, rel=1e-9)
    assert fall(model, 3) == pytest.approx(100 * PS, rel=1e-9)
    assert fall_difference_pct(transistor, model, 3) == pytest.approx(6.0, rel=1e-9)
    # the model's fall is the one that scales the percentage
    assert fall_difference_pct(model, transistor, 3) == pytest.approx(600 / 94, rel=1e-9)


def test_fall_takes_out_the_least_squares_line():
    # the line through the four quiet cycles rises 0.7 ps a cycle, the line through their ends 1 ps
    errors = picoseconds([0, 3, 1, 3, 500, 450, 400])
    assert fall(errors, 4) == pytest.approx(101.4 * PS, rel=1e-9)


def test_fall_with_the_fewest_cycles():
    errors = picoseconds([5, 6, 507, 400])
    assert fall(errors, np.int64(2)) == pytest.approx(108 * PS, rel=1e-9)


def test_transistor_that_does_not_fall():
    assert fall_difference_pct(np.zeros(6), picoseconds([0, 0, 0, 500, 450, 400]), 3) == pytest.approx(100.0)
    assert fall_difference_pct(picoseconds([0, 0, 0, 500, 550, 600]), picoseconds([0, 0, 0, 500, 450, 400]),
                               3) == pytest.approx(200.0)


@pytest.mark.parametrize("model", [np.zeros(6), picoseconds([0, 0, 0, 500, 550, 600]),
                                   picoseconds([80, 40, 0, 480, 450, 420])])
def test_model_that_does_not_fall_fails(model):
    with pytest.raises(CompareError, match="model's fall after the step"):
        fall_difference_pct(picoseconds([0, 0, 0, 500, 450, 400]), model, 3)


def test_fall_of_unequal_lengths_fails():
    with pytest.raises(CompareError, match="10 cycles and the model 9"):
        fall_difference_pct(np.arange(10.0) * PS, np.arange(9.0) * PS, QUIET)


@pytest.mark.parametrize("transistor, model", [
    (None, np.zeros(10)),
    (np.zeros(10), None),
    ([], []),
    ([0.0], [0.0]),
    (np.full(10, math.nan), np.zeros(10)),
    (np.zeros(10), np.full(10, -math.inf)),
    (["a"] * 10, np.zeros(10)),
    (np.zeros((2, 10)), np.zeros((2, 10))),
])
def test_fall_of_missing_or_garbled_sequence_fails(transistor, model):
    with pytest.raises(CompareError):
        fall_difference_pct(transistor, model, QUIET)


@pytest.mark.parametrize("quiet, length, message", [
    (True, 10, "whole number"),
    (5.0, 10, "whole number"),
    ("5", 10, "whole number"),
    (None, 10, "whole number"),
    (1, 10, "two or more quiet cycles"),
    (0, 10, "two or more quiet cycles"),
    (-3, 10, "two or more quiet cycles"),
    (5, 6, "fewer than two from the step at cycle 5 on"),
    (6, 6, "fewer than two"),
    (12, 10, "fewer than two"),
])
def test_bad_quiet_fails(quiet, length, message):
    errors = np.concatenate((np.zeros(length // 2), np.linspace(500, 400, length - length // 2))) * PS
    with pytest.raises(CompareError, match=message):
        fall_difference_pct(errors, errors, quiet)
    with pytest.raises(CompareError, match=message):
        fall(errors, quiet)


def test_fall_names_its_sequence():
    with pytest.raises(CompareError, match="no transistor sequence"):
        fall(None, QUIET, "transistor")


# the model against itself with CP_l's gain scaled

@pytest.fixture(scope="module")
def parameters():
    return {corner: Parameters.load(CASES / f"model_{corner}.json") for corner in ("typical", "slow")}


@pytest.fixture(scope="module")
def ten_cycles(parameters):
    """The model's ten cycles about the phase step with CP_l's gain multiplied by a factor."""
    @functools.cache
    def run(corner, n, gain):
        # the run starts at zero offset and not at the pump's static one. Both nodes start at
        # the lock point's control voltage, where a cycle at zero offset puts almost no charge
        # into the ring's control. At the static offset the pulses carry charge from vcp to vcz
        # until the nodes' settled difference builds up, which bends the slow corner's quiet
        # cycles off their line by up to 0.5 ps, against 0.01 ps at zero offset.
        return edge.step(parameters[corner].scaled_pump("track", gain), n, lead=0.0, cycles=QUIET + AFTER,
                         first_pumped=1, leads={QUIET: STEP})
    return run


@pytest.fixture(scope="module")
def settling(parameters):
    """The model's phase errors after the 0.5 ns step over the settling run's cycles, with CP_l's
    gain multiplied by a factor."""
    @functools.cache
    def run(corner, n, gain):
        p = parameters[corner]
        tau = 1 / linear.from_parameters(p, n).zero()
        cycles = math.ceil(ZERO_CONSTANTS * tau / p.tref) + WINDOW + 1
        return edge.step(p.scaled_pump("track", gain), n, lead=STEP, cycles=cycles, first_pumped=1)
    return run


@pytest.mark.parametrize("corner, n", MODELS)
def test_fall_catches_the_gain_of_cp_track(ten_cycles, corner, n):
    nominal = ten_cycles(corner, n, 1.0)
    assert nominal[QUIET] - nominal[QUIET - 1] == pytest.approx(STEP, abs=20 * PS)
    assert fall_difference_pct(nominal, nominal, QUIET) == 0
    for gain in (0.7, 1.4):
        scaled = ten_cycles(corner, n, gain)
        # five cycles after the step the fall still grows nearly in proportion to CP_l's gain
        assert fall(scaled, QUIET) / fall(nominal, QUIET) == pytest.approx(gain, rel=0.05)
        assert fall_difference_pct(scaled, nominal, QUIET) > LIMIT


@pytest.mark.parametrize("corner, n", MODELS)
@pytest.mark.parametrize("slope", [2 * PS, -2 * PS])
@pytest.mark.parametrize("drifting", ["transistor", "model"])
def test_fall_takes_out_a_drift(ten_cycles, corner, n, slope, drifting):
    nominal = ten_cycles(corner, n, 1.0)
    drifted = nominal + slope * np.arange(len(nominal))
    pair = (drifted, nominal) if drifting == "transistor" else (nominal, drifted)
    assert fall_difference_pct(*pair, QUIET) == pytest.approx(0, abs=1e-6)
    # without the line four cycles of the drift would count as fall, 8 to 15% of the model's fall
    moved = (drifted[QUIET] - drifted[-1]) - (nominal[QUIET] - nominal[-1])
    assert moved == pytest.approx(-slope * (AFTER - 1), rel=1e-6)
    assert 100 * abs(moved) / fall(nominal, QUIET) > 5


@pytest.mark.parametrize("corner, n", MODELS)
def test_settling_catches_the_gain_of_cp_track(settling, corner, n):
    nominal = settling(corner, n, 1.0)
    assert model_error_pct(nominal, nominal, STEP) == 0
    for gain in (0.5, 2.0):
        scaled = settling(corner, n, gain)
        assert len(scaled) == len(nominal)
        assert model_error_pct(scaled, nominal, STEP) > LIMIT
        assert model_error_pct(nominal, scaled, STEP) == model_error_pct(scaled, nominal, STEP)
