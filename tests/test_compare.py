import math

import numpy as np
import pytest

from model.compare import CompareError, fall, fall_difference_pct, model_error_pct

STEP = 0.5e-9
PS = 1e-12
QUIET = 5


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
