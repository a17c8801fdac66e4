"""Reference spur from the oscillator's edge times."""

import numpy as np


class SpurError(ValueError):
    pass


def spur_dbc(edges, reference_hz, start, stop):
    """Sideband at the reference offset, in dBc, from the rising edges between start and stop.

    The edges are fitted to a straight line of constant period, and what is left is the
    phase deviation phi(t) = 2 pi (t - fit) / period. Its Fourier component at the reference
    frequency has a peak phase deviation phi_p, and narrow-band phase modulation puts each
    sideband at phi_p / 2 of the carrier. The window must hold whole reference periods.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SpurError("edge times must be finite and rising")
    periods = (stop - start) * reference_hz
    if stop <= start or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise SpurError(f"the window must hold whole reference periods, not {periods:.4f}")
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) < 8 * round(periods):
        raise SpurError(f"{len(inside)} edges are too few for {round(periods)} reference periods")
    count = np.arange(len(inside))
    slope, intercept = np.polyfit(count, inside, 1)
    phase = 2 * np.pi * (inside - (slope * count + intercept)) / slope
    component = 2 * np.mean(phase * np.exp(-2j * np.pi * reference_hz * inside))
    peak = abs(component)
    if peak == 0:
        return -300.0
    return float(20 * np.log10(peak / 2))


def control_spur_dbc(time, deviation, reference_hz, start, stop):
    """Sideband at the reference offset, in dBc, from the oscillator's frequency deviation.

    deviation is the frequency less its mean (Hz), sampled at the simulator's own time points,
    as the fitted gains give it from the control nodes. Its Fourier component D at the
    reference frequency, taken by the trapezoid rule over whole reference periods between
    start and stop, is a peak phase deviation of |D| / reference_hz, and each sideband of
    narrow-band phase modulation holds half of it.
    """
    time = np.asarray(time, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    if time.shape != deviation.shape or time.ndim != 1 or len(time) < 2:
        raise SpurError("time and deviation must be equal one-dimensional arrays of two or more samples")
    # the simulator can repeat a time point at a breakpoint
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(deviation)) or np.any(np.diff(time) < 0) \
            or time[-1] <= time[0]:
        raise SpurError("times must be finite and rising, and deviations finite")
    periods = (stop - start) * reference_hz
    if stop <= start or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise SpurError(f"the window must hold whole reference periods, not {periods:.4f}")
    if not time[0] <= start < stop <= time[-1]:
        raise SpurError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    d = np.concatenate(([np.interp(start, time, deviation)], deviation[inside], [np.interp(stop, time, deviation)]))
    d = d - np.sum((d[1:] + d[:-1]) * np.diff(t)) / 2 / (stop - start)
    kernel = d * np.exp(-2j * np.pi * reference_hz * t)
    component = 2 * np.sum((kernel[1:] + kernel[:-1]) * np.diff(t)) / 2 / (stop - start)
    peak = abs(component) / reference_hz
    if peak == 0:
        return -300.0
    return float(20 * np.log10(peak / 2))
