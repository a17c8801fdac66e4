"""Agreement of the model with the transistor loop on the same phase step."""

import math

import numpy as np


class CompareError(ValueError):
    pass


def _sequence(name, values):
    if values is None:
        raise CompareError(f"no {name} sequence")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise CompareError(f"the {name} sequence is not a list of numbers") from None
    if array.dtype.kind not in "iuf":
        raise CompareError(f"the {name} sequence is not a list of numbers")
    if array.ndim != 1:
        raise CompareError(f"the {name} sequence is not one list of cycles")
    if len(array) < 2:
        raise CompareError(f"the {name} sequence needs two or more cycles, it has {len(array)}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise CompareError(f"the {name} sequence holds a value that is not finite")
    return array


def _pair(transistor, model):
    transistor = _sequence("transistor", transistor)
    model = _sequence("model", model)
    if len(transistor) != len(model):
        raise CompareError(f"the transistor run has {len(transistor)} cycles and the model {len(model)}")
    return transistor, model


def model_error_pct(transistor, model, step):
    """Largest difference between the two phase-error sequences, as a percentage of the step.

    Each sequence holds the phase error (feedback edge less reference edge, s) of every
    reference cycle from the step's first cycle on, so that index 0 of both is that cycle.
    step is the size of the phase step in seconds. Sequences of different lengths fail.
    """
    transistor, model = _pair(transistor, model)
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not math.isfinite(step) or step == 0:
        raise CompareError(f"the step must be a finite nonzero time, not {step!r}")
    return float(100 * np.max(np.abs(transistor - model)) / abs(step))


def _fall(name, errors, quiet):
    if isinstance(quiet, bool) or not isinstance(quiet, (int, np.integer)):
        raise CompareError(f"quiet must be a whole number of cycles, not {quiet!r}")
    if quiet < 2:
        raise CompareError(f"a line needs two or more quiet cycles, not {quiet}")
    if quiet > len(errors) - 2:
        raise CompareError(f"the {name} sequence has {len(errors)} cycles, "
                           f"fewer than two from the step at cycle {quiet} on")

    # trend of the quiet cycles, extrapolated over the whole run
    cycles = np.arange(len(errors))
    slope, intercept = np.polyfit(cycles[:quiet], errors[:quiet], 1)
    detrended = errors - (intercept + slope * cycles)
    return float(detrended[quiet] - detrended[-1])


def fall(errors, quiet, name="phase-error"):
    """Fall of the phase error from the step's cycle to the last, in seconds.

    errors holds the phase error (feedback edge less reference edge, s) of every reference
    cycle. The first quiet cycles run without a step, and the reference comes early from cycle
    quiet on. The straight line fitted to the quiet cycles is taken out of the whole sequence
    first, so a run's own slow drift does not count as fall. name is the sequence's name in a
    failure message.
    """
    return _fall(name, _sequence(name, errors), quiet)


def fall_difference_pct(transistor, model, quiet):
    """Difference between the transistor run's fall and the model's, as a percentage of the model's.

    Both sequences are read as fall() reads them and must have the same length. A model whose
    error does not fall after the step fails, since the percentage would mean nothing.
    """
    transistor, model = _pair(transistor, model)
    theirs = _fall("transistor", transistor, quiet)
    ours = _fall("model", model, quiet)
    if not ours > 0:
        raise CompareError(f"the model's fall after the step is {ours * 1e12:+.2f} ps and must be positive")
    return float(100 * abs(theirs - ours) / ours)
