"""Oscillator tuning figures: frequency from edge times, band ranges, overlap, gains and drift."""

import csv
import math
from pathlib import Path

import numpy as np

from measure.waveform import crossings


WINDOW = (0.35, 0.85)


class TuningError(ValueError):
    pass


def frequency(time, value, level, settle, cycles):
    """Mean frequency over `cycles` periods of rising edges, after `settle` periods.

    Raises if the run holds fewer than settle + cycles + 1 rising edges.
    """
    if settle < 0 or cycles < 1:
        raise TuningError("settle must be 0 or more and cycles 1 or more")
    edges = crossings(time, value, level, "rise")
    if len(edges) < settle + cycles + 1:
        raise TuningError(f"{len(edges)} rising edges, {settle + cycles + 1} needed")
    span = edges[settle + cycles] - edges[settle]
    if not span > 0:
        raise TuningError("edge times do not increase")
    return cycles / span


def curve(points):
    """Sorted control voltages and frequencies of one band from (vc, f) pairs."""
    pairs = sorted((float(v), float(f)) for v, f in points)
    if len(pairs) < 2:
        raise TuningError("a band needs two or more points")
    vc = np.array([v for v, _ in pairs])
    f = np.array([f for _, f in pairs])
    if np.any(np.diff(vc) <= 0):
        raise TuningError("a control voltage appears twice")
    if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(f)) and np.all(f > 0)):
        raise TuningError("a point is not a finite positive frequency")
    return vc, f


def band_range(points, window=WINDOW):
    """Lowest and highest frequency of a band over the control window; both ends must be sampled."""
    vc, f = curve(points)
    low, high = window
    if not (np.any(np.isclose(vc, low)) and np.any(np.isclose(vc, high))):
        raise TuningError(f"the band is not sampled at both ends of the window {low} to {high} V")
    inside = (vc >= low - 1e-9) & (vc <= high + 1e-9)
    return float(f[inside].min()), float(f[inside].max())


def coverage(bands, window=WINDOW):
    """f_low, f_high and the least overlap (%) of a dict band -> [(vc, f)], bands 0 to n-1."""
    keys = sorted(bands)
    if keys != list(range(len(keys))) or len(keys) < 2:
        raise TuningError(f"bands must run from 0 without a gap, got {keys}")
    ranges = [band_range(bands[b], window) for b in keys]
    f_low = min(r[0] for r in ranges)
    f_high = max(r[1] for r in ranges)
    overlap = min(100 * (ranges[b][1] - ranges[b + 1][0]) / ranges[b + 1][0] for b in keys[:-1])
    return f_low, f_high, overlap


def at(points, vc):
    """Frequency of a band at control voltage vc, linear between samples, never extrapolated."""
    v, f = curve(points)
    if not v[0] - 1e-9 <= vc <= v[-1] + 1e-9:
        raise TuningError(f"{vc} V is outside the sampled range {v[0]} to {v[-1]} V")
    return float(np.interp(vc, v, f))


def control_for(points, target, extrapolate=False):
    """Control voltage at which a band runs at target, linear between samples.

    The band must rise monotonically with the control. Outside the sampled range the end
    segment is extended when extrapolate is set, and otherwise it is an error.
    """
    v, f = curve(points)
    if np.any(np.diff(f) <= 0):
        raise TuningError("the band does not rise with its control")
    if target < f[0] or target > f[-1]:
        if not extrapolate:
            raise TuningError(f"{target:g} is outside the band's {f[0]:g} to {f[-1]:g}")
        k = 0 if target < f[0] else len(f) - 2
    else:
        k = min(int(np.searchsorted(f, target, side="right")) - 1, len(f) - 2)
    return float(v[k] + (target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k]))


def nearest_band(at_vmid, target):
    """The band whose frequency at vmid is nearest target, from a dict band -> frequency.

    A tie goes to the lower band.
    """
    if not at_vmid:
        raise TuningError("no band to choose from")
    for band, f in at_vmid.items():
        if not (math.isfinite(f) and f > 0):
            raise TuningError(f"band {band} has no frequency")
    return min(sorted(at_vmid), key=lambda band: abs(at_vmid[band] - target))


def holding_band(bands, target, vmid, window=WINDOW):
    """The band that holds target in its window range with its vmid frequency nearest target."""
    holding = {}
    for band, points in bands.items():
        low, high = band_range(points, window)
        if low <= target <= high:
            holding[band] = at(points, vmid)
    if not holding:
        raise TuningError(f"no band holds {target:g}")
    return nearest_band(holding, target)


def gain(f_up, f_down, step):
    """Slope from two frequencies a control step of 2*step apart."""
    if not step > 0:
        raise TuningError("the step must be positive")
    return (f_up - f_down) / (2 * step)


def margin(vc, window=WINDOW):
    """Distance of vc from the nearer window edge, negative outside the window."""
    low, high = window
    return min(vc - low, high - vc)


def write_tuning_csv(path, bands):
    """Write band, vc, f_mhz rows, one for each sampled point."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vc", "f_mhz"])
        for band in sorted(bands):
            vc, f = curve(bands[band])
            for v, x in zip(vc, f):
                writer.writerow([band, f"{v:.4f}", f"{x / 1e6:.3f}"])


def read_tuning_csv(path):
    """Read a file written by write_tuning_csv back into a dict band -> [(vc, f)]."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path}: no such file")
    bands = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["band", "vc", "f_mhz"]:
        raise TuningError(f"{path}: not a tuning table")
    for number, row in enumerate(rows[1:], 2):
        try:
            band, vc, f = int(row[0]), float(row[1]), float(row[2]) * 1e6
        except (ValueError, IndexError):
            raise TuningError(f"{path}:{number}: unreadable row {row!r}") from None
        bands.setdefault(band, []).append((vc, f))
    if not bands:
        raise TuningError(f"{path}: no rows")
    return bands
