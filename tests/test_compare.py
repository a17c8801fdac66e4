import math

import numpy as np
import pytest

from model.compare import CompareError, model_error_pct

STEP = 0.5e-9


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
])
def test_missing_or_garbled_sequence_fails(transistor, model):
    with pytest.raises(CompareError):
        model_error_pct(transistor, model, STEP)


@pytest.mark.parametrize("step", [0, math.nan, None, "0.5n", True])
def test_bad_step_fails(step):
    with pytest.raises(CompareError):
        model_error_pct([0, 1e-12], [0, 1e-12], step)
