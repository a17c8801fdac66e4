"""Linear model of the two-input loop: filter transimpedance, open-loop gain and closed-loop response."""

from dataclasses import dataclass

import numpy as np
from scipy import linalg, signal


@dataclass
class Loop:
    icp: float          # pump current, A
    alpha: float        # share of Icp moved between vcz and vcp
    k1: float           # main oscillator gain, Hz/V
    beta: float         # second input's gain as a share of k1
    rz: float           # ohm
    c: float            # Cz = Cp, F
    n: int              # feedback ratio
    tref: float = 32e-9  # reference period, s

    def transimpedance(self, s):
        """Pump current to the oscillator's combined input, Z(s)."""
        a, b, tau = self.alpha, self.beta, self.rz * self.c
        return ((1 - a) * (1 + b) + s * tau * (1 - a * b)) / (s * self.c * (2 + s * tau))

    def open_loop(self, s):
        """G(s), with half a reference period of delay for the PFD's sampling.

        The PFD gives Icp / 2 pi per radian and the oscillator 2 pi k1 radians a volt-second,
        so the two factors of 2 pi cancel and k1 enters in Hz/V.
        """
        return self.icp * self.k1 * self.transimpedance(s) * np.exp(-s * self.tref / 2) / (self.n * s)

    def zero(self):
        a, b = self.alpha, self.beta
        return (1 - a) * (1 + b) / (self.rz * self.c * (1 - a * b))

    def pole(self):
        return 2 / (self.rz * self.c)

    def rational(self):
        """Numerator and denominator of G(s) in powers of s, highest first, with the sampling
        delay as a second-order Pade approximant."""
        a, b, tau, delay = self.alpha, self.beta, self.rz * self.c, self.tref / 2
        gain = np.poly1d([self.icp * self.k1 * tau * (1 - a * b), self.icp * self.k1 * (1 - a) * (1 + b)])
        filter_ = np.poly1d([self.n * self.c * tau, 2 * self.n * self.c, 0, 0])
        pade = np.poly1d([delay ** 2 / 12, -delay / 2, 1]), np.poly1d([delay ** 2 / 12, delay / 2, 1])
        return gain * pade[0], filter_ * pade[1]

    def step_error(self, times):
        """Phase error after a unit step of the reference phase at t = 0, 1 at t = 0+."""
        numerator, denominator = self.rational()
        a, b, c, d = signal.tf2ss(denominator.coeffs, (denominator + numerator).coeffs)
        settle = np.linalg.solve(a, b)
        return np.array([float((d + c @ (linalg.expm(a * t) @ settle - settle))[0, 0]) for t in np.asarray(times)])


def from_parameters(parameters, n, pump="track", small_signal=True):
    """The linear loop of one pump at one ratio, at the lock point's control voltage.

    With small_signal the pump's Icp and alpha are the slopes of its measured charge a cycle
    about its static phase error, which is what a small phase error meets in lock. Otherwise
    they come from its DC currents.
    """
    lock = parameters.oscillator.lock[n]
    if small_signal:
        icp, alpha = parameters.small_signal(pump, n, lock.control_v)
    else:
        icp, alpha = parameters.pumps[pump][n].icp_alpha(lock.control_v)
    return Loop(icp=icp, alpha=alpha, k1=lock.k1_hz_per_v, beta=lock.beta, rz=parameters.filter.rz_ohm,
                c=parameters.filter.c_f, n=n, tref=parameters.tref)


@dataclass
class Response:
    crossover_hz: float
    phase_margin_deg: float
    bandwidth_hz: float
    peaking_db: float


def response(loop, low=1e3, high=1e9, points=4000):
    """Crossover, phase margin, closed-loop -3 dB bandwidth and peaking of the phase transfer."""
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    gain = loop.open_loop(2j * np.pi * frequency)
    magnitude = np.abs(gain)
    if not magnitude[0] > 1 > magnitude[-1]:
        raise ValueError("the open-loop gain does not cross unity inside the frequency range")
    index = np.nonzero(magnitude < 1)[0][0]
    fraction = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossover = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction
    phase = np.angle(loop.open_loop(2j * np.pi * crossover), deg=True)
    margin = 180 + phase if phase < 0 else phase - 180
    closed = np.abs(gain / (1 + gain))
    peaking = 20 * np.log10(closed.max())
    below = np.nonzero(closed < 10 ** (-3 / 20))[0]
    below = below[below > np.argmax(closed)]
    if not len(below):
        raise ValueError("the closed-loop response does not fall 3 dB inside the frequency range")
    edge = below[0]
    bandwidth = float(np.interp(-3, 20 * np.log10(closed[[edge, edge - 1]]), frequency[[edge, edge - 1]]))
    return Response(float(crossover), float(margin), bandwidth, float(peaking))


def figures(parameters, n):
    """Crossover and phase margin of both pumps, bandwidth and peaking of the tracking loop, for
    small phase errors in lock and, for comparison, on the DC currents."""
    track = response(from_parameters(parameters, n, "track"))
    acquire = response(from_parameters(parameters, n, "acquire"))
    dc = response(from_parameters(parameters, n, "track", small_signal=False))
    return {"crossover_track_hz": track.crossover_hz, "phase_margin_track_deg": track.phase_margin_deg,
            "bandwidth_hz": track.bandwidth_hz, "peaking_db": track.peaking_db,
            "crossover_acquire_hz": acquire.crossover_hz, "phase_margin_acquire_deg": acquire.phase_margin_deg,
            "bandwidth_dc_hz": dc.bandwidth_hz, "peaking_dc_db": dc.peaking_db}
