"""Agreement of the model with the transistor loop on the same phase step."""

import math

import numpy as np


class CompareError(ValueError):
    pass


def _sequence(name, values):
    if values is None:
        raise CompareError(f"no {name} sequence")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CompareError(f"the {name} sequence is not a list of numbers") from None
    if array.ndim != 1 or len(array) < 2:
        raise CompareError(f"the {name} sequence needs two or more cycles, it has {array.size}")
    if not np.all(np.isfinite(array)):
        raise CompareError(f"the {name} sequence holds a value that is not finite")
    return array


def model_error_pct(transistor, model, step):
    """Largest difference between the two phase-error sequences, as a percentage of the step.

    Each sequence holds the phase error (feedback edge less reference edge, s) of every
    reference cycle from the step's first cycle on, so that index 0 of both is that cycle.
    step is the size of the phase step in seconds. Sequences of different lengths fail.
    """
    transistor = _sequence("transistor", transistor)
    model = _sequence("model", model)
    if len(transistor) != len(model):
        raise CompareError(f"the transistor run has {len(transistor)} cycles and the model {len(model)}")
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not math.isfinite(step) or step == 0:
        raise CompareError(f"the step must be a finite nonzero time, not {step!r}")
    return float(100 * np.max(np.abs(transistor - model)) / abs(step))
