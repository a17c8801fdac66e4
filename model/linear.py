"""Linear model of the two-input loop: filter transimpedance, open-loop gain and closed-loop response."""

from dataclasses import dataclass

import numpy as np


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
