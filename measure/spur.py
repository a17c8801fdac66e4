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
