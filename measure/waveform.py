"""Waveforms written by ngspice's wrdata, and the times of their edges."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file as arrays: time, then one array for each name.

    wrdata writes a time column before every vector, so a file of n vectors has 2n
    columns. Every line must parse and the time columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(values)} columns where {2 * len(names)} were expected")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows")
    table = np.array(rows)
    time = table[:, 0]
    if not np.all(table[:, 0::2] == time[:, None]):
        raise WaveformError(f"{path}: the time columns disagree")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times at which value crosses level upwards (edge 'rise') or downwards ('fall').

    Each time is interpolated linearly between the two samples around the crossing.
    """
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and value must be equal one-dimensional arrays of two or more samples")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average(time, value, start, stop):
    """Mean of value over [start, stop], by the trapezoid rule on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    area = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2
    result = area / (stop - start)
    if not math.isfinite(result):
        raise WaveformError("the average is not finite")
    return result
