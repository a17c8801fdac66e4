"""Charge that a pump leaves on the filter in a reference cycle, and the phase offset that cancels it."""

import math

import numpy as np


class ChargeError(ValueError):
    pass


class BracketError(ChargeError):
    """The measured charges lie on one side of zero."""


def cycle_charge(time, current, start, stop):
    """Charge carried by current between start and stop, by the trapezoid rule on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or len(time) < 2:
        raise ChargeError("time and current must be equal one-dimensional arrays of two or more samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)) or np.any(np.diff(time) < 0):
        raise ChargeError("time and current must be finite, and time must not run backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise ChargeError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def _points(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or len(offsets) < 2:
        raise ChargeError("two or more offsets are needed, each with its charge")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
        raise ChargeError("offsets and charges must be finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise ChargeError("two charges were given for one offset")
    # a later feedback edge means a longer up pulse, so the charge must rise with the offset
    if np.any(np.diff(charges) <= 0):
        raise ChargeError("the charge does not rise with the feedback offset")
    return offsets, charges


def _bracket(offsets, charges):
    offsets, charges = _points(offsets, charges)
    if charges[0] > 0 or charges[-1] < 0:
        raise BracketError(f"the charges {charges[0]:.4g} to {charges[-1]:.4g} C do not bracket zero")
    k = max(int(np.searchsorted(charges, 0.0)), 1)
    return offsets[k - 1:k + 1], charges[k - 1:k + 1]


def bracket(offsets, charges):
    """The two neighbouring offsets whose charges bracket zero. Offsets that do not bracket zero fail."""
    (low, high), _ = _bracket(offsets, charges)
    return float(low), float(high)


def zero_offset(offsets, charges):
    """Feedback offset at which the charge of a cycle is zero, by linear interpolation between
    the two neighbouring offsets that bracket it."""
    (low, high), (q_low, q_high) = _bracket(offsets, charges)
    return float(low - q_low * (high - low) / (q_high - q_low))


def estimate(offsets, charges):
    """Offset at which the straight line fitted to the measured charges crosses zero."""
    offsets, charges = _points(offsets, charges)
    slope, intercept = np.polyfit(offsets, charges, 1)
    return float(-intercept / slope)


def worst(figures):
    """Name and value of the figure of largest magnitude, sign kept."""
    if not figures:
        raise ChargeError("no figures to pick from")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ChargeError(f"{name} is not a finite number: {value!r}")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, figures[name]
