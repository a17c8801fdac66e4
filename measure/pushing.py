"""Supply pushing of the oscillator: the slope of its frequency against the supply in steady
oscillation, and its frequency cycle by cycle after a step of the supply."""

import math
from dataclasses import dataclass

import numpy as np

from measure.waveform import crossings


class PushingError(ValueError):
    pass


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PushingError(f"{what} must be a finite positive number, not {value!r}")
    return float(value)


def static(points):
    """Largest magnitude of the frequency's slope against the supply, in Hz/V, between neighbouring
    supplies of points [(vdd, frequency)], and the slopes themselves in rising supply."""
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise PushingError("pushing needs the frequency at two or more supplies")
    pairs = sorted((_positive(v, "a supply"), _positive(f, "a frequency")) for v, f in points)
    if any(b[0] - a[0] < 1e-6 for a, b in zip(pairs, pairs[1:])):
        raise PushingError("two points share a supply")
    slopes = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(pairs, pairs[1:])]
    return max(abs(s) for s in slopes), slopes


@dataclass(frozen=True)
class Response:
    """Frequency after a supply step of delta_v volts that starts at 0 s: the rising edges from
    the last one before the step on, and the frequency of each cycle between them as a fraction
    off the steady frequency before the step."""
    delta_v: float
    frequency_hz: float
    edges_s: tuple
    fraction: tuple

    def extreme(self):
        """The largest move in the step's own sense (negative for a falling supply when the ring
        slows), whichever sense that is: the fraction of largest magnitude."""
        values = np.asarray(self.fraction)
        return float(values[np.argmax(np.abs(values))])

    def settled(self, cycles):
        """Mean fraction over the last cycles of the run."""
        if not 1 <= cycles <= len(self.fraction):
            raise PushingError(f"{cycles} cycles asked of a response of {len(self.fraction)}")
        return float(np.mean(self.fraction[-cycles:]))


def step_response(time, clock, supply, start, delta_v, before):
    """Response of the clock, a rail-to-rail output crossing half its own supply, to a supply
    step starting at start. before: whole cycles ending before the step that set the steady
    frequency. Each cycle is timed between rising edges, and a cycle that holds the start
    counts after the step."""
    time = np.asarray(time, dtype=float)
    clock, supply = np.asarray(clock, dtype=float), np.asarray(supply, dtype=float)
    if not (time.shape == clock.shape == supply.shape and time.ndim == 1):
        raise PushingError("time, clock and supply must be arrays of one length")
    if isinstance(delta_v, bool) or not isinstance(delta_v, (int, float)) or not math.isfinite(delta_v) \
            or abs(delta_v) < 1e-3:
        raise PushingError(f"a supply step must be a finite 1 mV or more, not {delta_v!r}")
    if not isinstance(before, int) or before < 1:
        raise PushingError("the steady frequency needs one whole cycle or more before the step")
    if not time[0] < start < time[-1]:
        raise PushingError(f"the step at {start:g} s lies outside the run")
    edges = crossings(time, clock - supply / 2, 0.0, "rise")
    early = edges[edges <= start]
    late = edges[edges > start]
    if len(early) < before + 1:
        raise PushingError(f"{len(early) - 1} whole cycles before the step, {before} needed")
    if len(late) < 2:
        raise PushingError("fewer than two whole cycles after the step")
    steady = before / (early[-1] - early[-1 - before])
    after = np.concatenate((early[-1:], late))
    periods = np.diff(after)
    if np.any(periods <= 0):
        raise PushingError("edge times do not increase")
    return Response(float(delta_v), float(steady), tuple(float(t - start) for t in after),
                    tuple(float(1 / (p * steady) - 1) for p in periods))


def ripple_gain(response, frequency, rise):
    """Frequency change in Hz per volt of a sinusoidal supply ripple at frequency, from a step
    response whose supply ramp took rise seconds. The step response's jumps give its derivative,
    whose transform at frequency, with the ramp's own transform divided out, is the ripple's
    share; after the last cycle it holds the settled mean of the last 40 cycles."""
    frequency, rise = _positive(frequency, "the ripple frequency"), float(rise)
    if not math.isfinite(rise) or rise < 0:
        raise PushingError(f"the step's rise must be zero or more, not {rise!r}")
    edges, shares = np.asarray(response.edges_s), np.asarray(response.fraction)
    if len(shares) < 40 or len(edges) != len(shares) + 1:
        raise PushingError("the step response needs 40 or more cycles and one edge more than cycles")
    times = np.concatenate(([0.0], edges[1:]))
    levels = np.concatenate(([0.0], shares, [response.settled(40)]))
    omega = 2 * math.pi * frequency
    transform = np.sum(np.diff(levels) * np.exp(-1j * omega * times))
    half = omega * rise / 2
    ramp = 1.0 if rise == 0 else math.sin(half) / half
    return abs(transform / ramp) * response.frequency_hz / abs(response.delta_v)


def ripple_for_spur(gain, frequency, dbc):
    """Peak supply ripple at frequency that gives a spur of dbc at that offset, for a ring moved
    by gain Hz/V, by narrow-band frequency modulation (sideband beta/2)."""
    gain, frequency = _positive(gain, "the ripple gain"), _positive(frequency, "the ripple frequency")
    if not math.isfinite(dbc) or dbc >= 0:
        raise PushingError(f"a spur must be below the carrier, not {dbc!r} dBc")
    return 2 * 10 ** (dbc / 20) * frequency / gain
