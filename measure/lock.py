"""Lock, settling and static phase error from the edges at the PFD and at the oscillator."""

import math
from dataclasses import dataclass

import numpy as np


class LockError(ValueError):
    pass


def _edges(name, values, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise LockError(f"{name}: {least} or more edges are needed, {values.size} were given")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise LockError(f"{name}: edge times must be finite and rising")
    return values


def offsets(ref, fb):
    """Feedback edge less reference edge, for every reference edge that has a feedback edge
    within half a reference period of it. Positive means the feedback lags (the PFD pumps up).

    Returns the reference edges that were paired and their offsets. A reference edge with no
    feedback edge near it, or with two, ends the pairing there, because the loop slipped.
    """
    ref = _edges("reference", ref)
    fb = _edges("feedback", fb, 1)
    half = np.median(np.diff(ref)) / 2
    paired, found = [], []
    for edge in ref:
        near = fb[np.abs(fb - edge) < half]
        if len(near) != 1:
            if paired:
                break
            continue
        paired.append(edge)
        found.append(near[0] - edge)
    return np.array(paired), np.array(found)


@dataclass
class Lock:
    locked: bool
    static_phase: float
    settling: float
    spread: float
    counts: list
    reason: str


def judge(ref, fb, vco, ratio, step_time, cycles=16, tolerance=50e-12):
    """Whether the loop holds lock over its last cycles reference periods.

    It holds lock when each of those periods contains exactly ratio oscillator rising edges
    and every feedback edge in them lies within tolerance of their mean offset. The settling
    time runs from step_time to the first reference edge after which every offset stays
    within tolerance of that mean. With vco None (an oscillator that emits only the feedback
    edge) the count is not judged and counts is empty.
    """
    ref = _edges("reference", ref, cycles + 1)
    if vco is not None:
        vco = _edges("oscillator", vco, ratio * cycles)
    edges, error = offsets(ref, fb)
    if len(edges) < cycles + 1:
        return Lock(False, float("nan"), float("nan"), float("nan"), [], "fewer paired feedback edges than the window needs")
    last = ref[-(cycles + 1):]
    counts = [] if vco is None else [int(np.count_nonzero((vco >= start) & (vco < stop)))
                                     for start, stop in zip(last[:-1], last[1:])]
    window = (edges >= last[0]) & (edges <= last[-1])
    if np.count_nonzero(window) != cycles + 1:
        return Lock(False, float("nan"), float("nan"), float("nan"), counts, "a feedback edge is missing in the last reference cycles")
    mean = float(np.mean(error[window]))
    spread = float(np.max(np.abs(error[window] - mean)))
    outside = np.nonzero(np.abs(error - mean) > tolerance)[0]
    if not len(outside):
        settling = float(edges[0] - step_time)
    elif outside[-1] + 1 < len(edges):
        settling = float(edges[outside[-1] + 1] - step_time)
    else:
        settling = float("nan")
    reasons = []
    if any(count != ratio for count in counts):
        reasons.append(f"oscillator cycles per reference period {sorted(set(counts))}, not all {ratio}")
    if spread > tolerance:
        reasons.append(f"feedback edges spread {spread * 1e12:.1f} ps about their mean")
    return Lock(not reasons, mean, settling, spread, counts, "; ".join(reasons) or "locked")


def residual(errors, period, tau, window=16):
    """Mean of a decaying step's tail left in the last window cycles of a phase-error sequence.

    The tail is taken as one exponential of time constant tau (s), which it is once the faster
    poles of the loop have died. The last window and the window one tau earlier then differ by
    the residual times (exp(m period / tau) - 1), where m is tau in whole reference periods.
    Positive when the error is still falling.
    """
    errors = np.asarray(errors, dtype=float)
    for name, value in (("period", period), ("tau", tau)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LockError(f"the {name} must be a positive time, not {value!r}")
    shift = max(1, round(tau / period))
    if errors.ndim != 1 or len(errors) < window + shift:
        raise LockError(f"{window + shift} or more cycles are needed for a tail of {tau:g} s, {errors.size} were given")
    if not np.all(np.isfinite(errors)):
        raise LockError("a phase error is not finite")
    late = float(np.mean(errors[-window:]))
    early = float(np.mean(errors[-window - shift:-shift]))
    return (early - late) / math.expm1(shift * period / tau)
