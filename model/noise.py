"""Phase noise of the loop from device noise and the ring's impulse sensitivity.

Every density here is one-sided. S_phi is in rad^2/Hz, L(f) = S_phi / 2 in dBc/Hz, a voltage
density at the oscillator's input in V^2/Hz, and the impulse sensitivity gamma in rad/C, so a
charge q on a node shifts the phase of every later edge by gamma * q. ngspice's devices are
silent in transient, so these are estimates from simulated sensitivities and `.noise`, never a
measurement of random jitter.
"""

import math

import numpy as np


class NoiseError(ValueError):
    pass


def _array(values, name, positive=False):
    data = np.asarray(values, dtype=float)
    if data.size == 0:
        raise NoiseError(f"{name} is empty")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{name} holds a value that is not finite")
    if positive and np.any(data <= 0):
        raise NoiseError(f"{name} must be positive")
    return data


def _grid(frequency):
    f = _array(frequency, "the frequency grid", positive=True)
    if f.ndim != 1 or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("the frequency grid must rise strictly, with two or more points")
    return f


# kicks

def kick_shifts(edges, kinds, kicks, period_guess, guard=1.5):
    """Edge delay caused by each kick, the period, and the rms residual, from one transient.

    edges are crossing times of the ring's output, kinds 0 or 1 for rising and falling, and
    kicks the times of the charge kicks. The edges before the first kick give the period and
    the skew between rising and falling edges. Every run of clean edges between two kicks is
    fitted with a line of its own, and a kick's delay is the step between the lines on either
    side of it, taken at the kick. Lines of their own keep a slow drift of the bias after a
    kick out of the step. Edges within guard periods after a kick are left out while
    the ring's amplitude recovers.
    """
    edges = _array(edges, "the edge times")
    kinds = np.asarray(kinds, dtype=int)
    kicks = _array(kicks, "the kick times")
    if edges.shape != kinds.shape or edges.ndim != 1:
        raise NoiseError("edges and kinds must be equal one-dimensional arrays")
    if not set(np.unique(kinds)) <= {0, 1}:
        raise NoiseError("an edge kind must be 0 (rising) or 1 (falling)")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edge and kick times must rise")
    if not period_guess > 0:
        raise NoiseError("the period guess must be positive")
    half = period_guess / 2
    steps = np.rint(np.diff(edges) / half)
    if np.any(steps != 1) or np.any(np.diff(kinds) == 0):
        raise NoiseError("an edge is missing or doubled, or the period guess is off by a quarter")
    count = np.concatenate(([0.0], np.cumsum(steps)))
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise NoiseError("every kick needs clean edges before and after it")

    # period and skew from the run before the first kick
    first = edges < kicks[0]
    if first.sum() < 8:
        raise NoiseError("too few edges before the first kick")
    design = np.column_stack([np.ones(first.sum()), kinds[first], count[first] / 2])
    (_, skew, period), _, _, _ = np.linalg.lstsq(design, edges[first], rcond=None)
    aligned = edges - skew * kinds

    # a line through each run of clean edges
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    lines, residuals = [], []
    for k in range(len(kicks) + 1):
        start = bounds[k] + guard * period if k else bounds[k]
        run = (edges > start) & (edges < bounds[k + 1])
        if run.sum() < 3:
            raise NoiseError("too few clean edges between kicks")
        design = np.column_stack([np.ones(run.sum()), count[run] / 2])
        solution, _, _, _ = np.linalg.lstsq(design, aligned[run], rcond=None)
        lines.append(solution)
        residuals.append(aligned[run] - design @ solution)

    # each step taken at its kick
    shifts = []
    for k, kick in enumerate(kicks):
        before = np.nonzero(edges < kick)[0][-1]
        at = (count[before] + 2 * (kick - edges[before]) / period) / 2
        shifts.append((lines[k + 1][0] + lines[k + 1][1] * at) - (lines[k][0] + lines[k][1] * at))
    residual = np.concatenate(residuals)
    return np.array(shifts), float(period), float(np.sqrt(np.mean(residual ** 2)))


def sensitivity(shifts, charges, period):
    """Impulse sensitivity in rad/C from edge delays: a delay is a phase lag."""
    shifts = _array(shifts, "the shifts")
    charges = _array(charges, "the kick charges")
    if np.any(charges == 0) or not period > 0:
        raise NoiseError("kick charges must be non-zero and the period positive")
    return -2 * math.pi * shifts / (period * charges)


# periodic fit of the sensitivity

def fourier_fit(phase, value, harmonics):
    """Coefficients [c0, a1, b1, a2, b2, ...] of value over phase (cycles), by least squares."""
    phase = _array(phase, "the phases")
    value = _array(value, "the values")
    if phase.shape != value.shape:
        raise NoiseError("phases and values differ in length")
    if len(phase) < 2 * harmonics + 2:
        raise NoiseError(f"{len(phase)} samples are too few for {harmonics} harmonics")
    design = _fourier_design(phase, harmonics)
    solution, _, rank, _ = np.linalg.lstsq(design, value, rcond=None)
    if rank < design.shape[1]:
        raise NoiseError("the samples do not spread over the cycle")
    return solution


def fourier_eval(coefficients, phase):
    coefficients = _array(coefficients, "the coefficients")
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_design(np.asarray(phase, dtype=float), harmonics) @ coefficients


def _fourier_design(phase, harmonics):
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * k * phase), np.sin(2 * math.pi * k * phase)]
    return np.column_stack(columns)


# ring stage devices, cyclostationary

def ring_phase_noise(frequency, flicker, white):
    """S_phi of each device from its noise at the cycle's bias points.

    flicker[k, j, f] is the signed amplitude of device k's low-frequency noise at bias point j,
    weighted by the sensitivity of the nodes it drives (rad/s per root Hz): only its mean over
    the cycle reaches the phase. white[k, j] is its white density so weighted ((rad/s)^2/Hz),
    which reaches the phase through every harmonic of the sensitivity, so its mean over the
    cycle counts. Returns S_phi[k, f].
    """
    f = _grid(frequency)
    flicker = _array(flicker, "the flicker amplitudes")
    white = _array(white, "the white densities")
    if flicker.ndim != 3 or flicker.shape[2] != len(f) or white.shape != flicker.shape[:2]:
        raise NoiseError("flicker must be [device, point, frequency] and white [device, point]")
    if np.any(white < 0):
        raise NoiseError("a white density is negative")
    rate = flicker.mean(axis=1) ** 2 + white.mean(axis=1)[:, None]
    return rate / (2 * math.pi * f[None, :]) ** 2


def oscillator_phase_noise(frequency, k1, density):
    """Open-loop S_phi from a voltage density at the oscillator's input, k1 in Hz/V."""
    f = _grid(frequency)
    density = _array(density, "the voltage density")
    if density.shape[-1] != len(f) or np.any(density < 0):
        raise NoiseError("the density must be non-negative on the frequency grid")
    return (k1 / f) ** 2 * density


# loop

def high_pass(loop, frequency):
    """|1 / (1 + G)|^2: the loop's transfer of the oscillator's own phase noise."""
    f = _grid(frequency)
    gain = loop.open_loop(2j * math.pi * f)
    return np.abs(1 / (1 + gain)) ** 2


def resample(frequency, density, onto):
    """A density on another grid, linear in log-log; the new grid must lie inside the old."""
    f = _grid(frequency)
    onto = _grid(onto)
    density = _array(density, "the density")
    if density.shape[-1] != len(f):
        raise NoiseError("the density and its grid differ in length")
    if onto[0] < f[0] * (1 - 1e-9) or onto[-1] > f[-1] * (1 + 1e-9):
        raise NoiseError(f"{onto[0]:g} to {onto[-1]:g} Hz lies outside the data's {f[0]:g} to {f[-1]:g} Hz")
    if np.any(density <= 0):
        raise NoiseError("a density to be resampled must be positive")
    flat = density.reshape(-1, len(f))
    out = np.array([np.exp(np.interp(np.log(onto), np.log(f), np.log(row))) for row in flat])
    return out.reshape(density.shape[:-1] + (len(onto),))


def integrated_phase(frequency, s_phi, low, high):
    """Rms phase in rad from low to high, each segment taken as a power law between its ends."""
    f = _grid(frequency)
    s_phi = _array(s_phi, "S_phi")
    if s_phi.shape != f.shape or np.any(s_phi < 0):
        raise NoiseError("S_phi must be non-negative on the frequency grid")
    if not (f[0] <= low < high <= f[-1] * (1 + 1e-9)):
        raise NoiseError(f"{low:g} to {high:g} Hz lies outside the grid")
    inside = (f > low) & (f < high)
    grid = np.concatenate(([low], f[inside], [high]))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s_phi, 1e-300))))
    ratio = grid[1:] / grid[:-1]
    slope = np.log(values[1:] / values[:-1]) / np.log(ratio) + 1
    flat = np.abs(slope) < 1e-9
    area = np.where(flat, values[:-1] * grid[:-1] * np.log(ratio),
                    values[:-1] * grid[:-1] * (ratio ** slope - 1) / np.where(flat, 1, slope))
    return float(np.sqrt(np.sum(area)))


def jitter(frequency, s_phi, carrier, low, high):
    """Rms jitter in s from low to high."""
    if not carrier > 0:
        raise NoiseError("the carrier must be positive")
    return integrated_phase(frequency, s_phi, low, high) / (2 * math.pi * carrier)


def ssb(s_phi):
    """L(f) in dBc/Hz."""
    s_phi = _array(s_phi, "S_phi", positive=True)
    return 10 * np.log10(s_phi / 2)


def worst(values):
    """Key and value of the largest entry of a dict."""
    if not values:
        raise NoiseError("nothing to compare")
    for key, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise NoiseError(f"{key}: {value!r} is not a number")
    key = max(values, key=lambda name: values[name])
    return key, values[key]
