"""Edge-by-edge loop: tristate PFD with its window sampler, both pumps, the two-capacitor filter,
the two-input ring and the dividers.

Between two events every pump current is constant, so both filter nodes follow in closed form
and the ring's phase is the exact integral of its piecewise-linear tuning curve along the
combined control u = vcp + beta·vcz. Pump currents are taken at vcp as each interval starts,
and the charge that a PFD cycle carries beyond them (measured through the PFD at constant
offsets) is added to both nodes when the PFD resets.
"""

import heapq
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

GAIN_STEP_V = 0.025


class ModelError(RuntimeError):
    pass


class Curve:
    """Frequency against the combined control, linear between knots and held beyond the end
    knots, which are the band's last measured points. One knot gives a flat curve."""

    def __init__(self, knots, hertz):
        u, f = np.asarray(knots, dtype=float), np.asarray(hertz, dtype=float)
        if u.ndim != 1 or len(u) < 1 or len(u) != len(f) or np.any(np.diff(u) <= 0) or np.any(f <= 0):
            raise ModelError("a tuning curve needs rising knots of positive frequency")
        self.u = u
        # line k holds for u between knots k - 1 and k, f = intercept + slope u
        self.slope = np.concatenate(([0.0], np.diff(f) / np.diff(u), [0.0]))
        anchor = np.concatenate(([f[0]], f[:-1], [f[-1]]))
        at = np.concatenate(([u[0]], u[:-1], [u[-1]]))
        self.intercept = anchor - self.slope * at

    def line(self, u):
        k = int(np.searchsorted(self.u, u, side="right"))
        return self.intercept[k], self.slope[k]

    def __call__(self, u):
        intercept, slope = self.line(u)
        return intercept + slope * u


class Interval:
    """Filter nodes and ring phase from one event on, with constant currents ip into vcp and
    iz into vcz, over at most horizon seconds. scale multiplies the ring's frequency."""

    def __init__(self, vcp, vcz, ip, iz, cp, cz, rz, beta, curve, scale, horizon):
        total = cp + cz
        self.cp, self.cz, self.total = cp, cz, total
        self.s0, self.rate = (cp * vcp + cz * vcz) / total, (ip + iz) / total
        self.tau = rz * cp * cz / total
        self.d0, self.dinf = vcp - vcz, self.tau * (ip / cp - iz / cz)
        weight = (cz - beta * cp) / total
        self.a0 = (1 + beta) * self.s0 + weight * self.dinf
        self.a1 = (1 + beta) * self.rate
        self.a2 = weight * (self.d0 - self.dinf)
        self.curve, self.scale, self.horizon = curve, scale, horizon
        self._pieces()

    def nodes(self, t):
        s = self.s0 + self.rate * t
        d = self.dinf + (self.d0 - self.dinf) * math.exp(-t / self.tau)
        return s + self.cz * d / self.total, s - self.cp * d / self.total

    def control(self, t):
        return self.a0 + self.a1 * t + self.a2 * math.exp(-t / self.tau)

    def _integral(self, line, t0, t1):
        intercept, slope = line
        decay = self.a2 * self.tau * (math.exp(-t0 / self.tau) - math.exp(-t1 / self.tau))
        return self.scale * (intercept * (t1 - t0) + slope * (self.a0 * (t1 - t0) + self.a1 * (t1 * t1 - t0 * t0) / 2 + decay))

    def _pieces(self):
        # u(t) has one extremum at most, so it is monotone on each side of it
        splits = [0.0, self.horizon]
        if self.a1 != 0 and self.a2 != 0 and 0 < self.a1 * self.tau / self.a2 < 1:
            extremum = -self.tau * math.log(self.a1 * self.tau / self.a2)
            if 0 < extremum < self.horizon:
                splits.insert(1, extremum)
        breaks = []
        for t0, t1 in zip(splits, splits[1:]):
            u0, u1 = self.control(t0), self.control(t1)
            low, high = min(u0, u1), max(u0, u1)
            for knot in self.curve.u[(self.curve.u > low) & (self.curve.u < high)]:
                breaks.append(brentq(lambda t: self.control(t) - knot, t0, t1, xtol=1e-18))
            breaks.append(t1)
        breaks = sorted(set(breaks) - {0.0}) or [0.0]
        self.starts, self.lines, self.before = [], [], []
        start, phase = 0.0, 0.0
        for end in breaks:
            line = self.curve.line(self.control((start + end) / 2))
            self.starts.append(start)
            self.lines.append(line)
            self.before.append(phase)
            phase += self._integral(line, start, end)
            start = end
        self.ends = breaks
        self.total_phase = phase

    def phase(self, t):
        """Ring cycles from the start to t."""
        k = min(int(np.searchsorted(self.ends, t, side="left")), len(self.ends) - 1)
        return self.before[k] + self._integral(self.lines[k], self.starts[k], t)

    def time_to(self, cycles):
        """Time at which the ring has run the given cycles, or None beyond the horizon."""
        if cycles <= 0:
            return 0.0
        if self.total_phase < cycles:
            return None
        k = int(np.searchsorted(self.before, cycles, side="right")) - 1
        start, end = self.starts[k], self.ends[k]
        return brentq(lambda t: self.before[k] + self._integral(self.lines[k], start, t) - cycles, start, end,
                      xtol=1e-18)


@dataclass
class Controls:
    """The logic's outputs to the analog core. The loop takes them a quarter reference period
    after each reference edge, when the logic has settled and no pump pulse runs in lock, and
    takes fb_tc at each falling tap edge."""
    bias_en: int = 1
    pre: int = 0
    trk_en: int = 0
    acq_en: int = 0
    nsel: int = 1
    band: int = 0
    out_en: int = 0
    fb_tc: int = 0


class Divider:
    """fb_divider: terminal count for one tap period in every N/8, updated on the rising tap edge."""

    def __init__(self, n, count=0, tc=0):
        self.n, self.count, self.tc = n, count, tc

    def rise(self, n):
        last = n // 8 - 1
        self.tc = int(self.count >= last)
        self.count = 0 if self.count >= last else self.count + 1


@dataclass
class Event:
    time: float
    kind: str
    pin: str = None
    level: int = None


OUTPUTS = {"ref_rise": ("ref_clk", 1), "ref_fall": ("ref_clk", 0), "tap_rise": ("tap", 1), "tap_fall": ("tap", 0)}


class Loop:
    """The analog core from its control pins to ref_clk, tap, fb and phase_err.

    vcp, vcz: initial filter nodes (vmid if not given). phase: ring cycles since the last rising
    tap edge, 0 to 8. reference_start: time of the first rising reference edge. divider: a
    Divider that stands in for the logic's fb_divider, or None when the caller writes
    controls.fb_tc. Hooks: gain scales every pump current, mismatch adds a net mismatch
    (up less down over their mean) to every pump, scale[band] multiplies a band's frequency,
    hold cuts the pumps and leakage off the filter.
    """

    def __init__(self, parameters, controls=None, vcp=None, vcz=None, phase=0.0, reference_start=1e-9, divider=None):
        self.p = parameters
        self.controls = controls or Controls()
        self.vcp = parameters.vmid_v if vcp is None else vcp
        self.vcz = parameters.vmid_v if vcz is None else vcz
        if not 0 <= phase < 8:
            raise ModelError(f"the ring's phase must lie in 0 to 8 cycles of the tap, not {phase}")
        self.phase = float(phase)
        self.divider = divider
        self.t = 0.0
        self.tap_periods = 0
        self.gain, self.mismatch, self.hold = 1.0, 0.0, False
        self.scale = [1.0] * 8
        self.drifts = []
        self.supply_from = None
        self.supply_share = 0.0
        self.stopped = False
        self.curves = {}

        self.up = self.dn = False
        self.up_start = self.dn_start = None
        self.widest = {"up": 0.0, "dn": 0.0}
        self.retimed = 0
        self.ref_edges, self.fb_edges, self.errors = [], [], []
        self.clk_out_edges = 0
        self.counted_to = self.phase
        self.latched = None
        self._latch()

        self.queue, self.order = [], 0
        self._push(reference_start, "ref_rise")
        self._interval = None
        self._next = None

    # controls and hooks

    def _latch(self):
        c = self.controls
        band = int(c.band)
        if not 0 <= band < 8:
            raise ModelError(f"band {band} does not exist")
        self.latched = Controls(int(c.bias_en), int(c.pre), int(c.trk_en), int(c.acq_en), int(c.nsel), band,
                                int(c.out_en), 0)

    @property
    def n(self):
        return 32 if self.latched.nsel else 24

    def stop_reference(self):
        self.stopped = True

    def drift(self, factor, duration, band=None):
        """Ramp one band's frequency, or every band's, to factor times its present scale over
        duration seconds, in steps at each rising reference edge."""
        bands = range(8) if band is None else [band]
        for b in bands:
            self.drifts.append((self.t, duration, b, self.scale[b], self.scale[b] * factor))

    def lead_reference(self, by):
        """Moves the next rising reference edge, and every later one, earlier by `by` seconds."""
        for index, (time, order, kind, level) in enumerate(self.queue):
            if kind == "ref_rise":
                if time - by <= self.t:
                    raise ModelError(f"a lead of {by:g} s would put the next reference edge before the present")
                self.queue[index] = (time - by, order, kind, level)
                heapq.heapify(self.queue)
                self._next = None
                return
        raise ModelError("no rising reference edge is pending")

    def supply_step(self, delta_v, at=None):
        """The supply steps by delta_v in 5 ns from at (now by default), and the ring follows the share of
        its frequency that the fit measured at the lock point of N = 32, at either ratio. A step back to the nominal supply
        follows the mirror image of the first about the level that it left. The pumps, the PFD
        and the dividers are taken as unmoved by the supply."""
        steps = self.p.supply
        if not steps:
            raise ModelError("the parameter set holds no supply step")
        if any(kind == "supply" for _, _, kind, _ in self.queue):
            raise ModelError("a supply step before the last one has run its course")
        if self.supply_from is None:
            measured = [delta for delta in steps if abs(delta - delta_v) < 1e-6]
            if not measured:
                raise ModelError(f"no step of {delta_v:+g} V was measured, only {sorted(steps)}")
            step, base, sign = steps[measured[0]], 0.0, 1.0
            self.supply_from = measured[0]
        elif abs(delta_v + self.supply_from) < 1e-6:
            step = steps[self.supply_from]
            base, sign = step.settled, -1.0
            self.supply_from = None
        else:
            raise ModelError(f"the supply stands {self.supply_from:+g} V off nominal and can only step back")
        start = self.t if at is None else at
        if start < self.t:
            raise ModelError(f"a supply step at {start:g} s lies before the present {self.t:g} s")
        for after, share in step.plan():
            self._push(start + after, "supply", base + sign * share)

    def frequency_error(self, share):
        """Every band runs share faster (negative: slower) and the control is held, so the
        loop cannot take the error out."""
        self.scale = [s * (1 + share) for s in self.scale]
        self.hold = True

    # oscillator

    def curve(self, band):
        """The band's points along u = (1 + beta) v, with the lock point of each ratio in that band
        put in with its measured K1 a gain step either side."""
        if band not in self.curves:
            osc = self.p.oscillator
            beta = osc.beta(band)
            points = dict(osc.bands[band])
            for lock in osc.lock.values():
                if lock.band != band:
                    continue
                slope = lock.k1_hz_per_v * (1 + lock.beta)
                points = {v: f for v, f in points.items() if abs(v - lock.control_v) > 1.5 * GAIN_STEP_V}
                for step in (-GAIN_STEP_V, 0, GAIN_STEP_V):
                    points[lock.control_v + step] = lock.frequency_hz + slope * step
            volts = sorted(points)
            self.curves[band] = Curve([(1 + beta) * v for v in volts], [points[v] for v in volts])
        return self.curves[band]

    def frequency(self):
        band = self.latched.band
        beta = self.p.oscillator.beta(band)
        return self.scale[band] * (1 + self.supply_share) * self.curve(band)(self.vcp + beta * self.vcz)

    # pumps

    def _pumps(self):
        c = self.latched
        if not c.bias_en:
            return []
        return [self.p.pumps[name][self.n] for name, on in (("track", c.trk_en), ("acquire", c.acq_en)) if on]

    def currents(self):
        """Currents into vcp and into vcz while the present PFD state lasts."""
        if self.latched.pre or self.hold:
            return 0.0, 0.0
        pumps = self._pumps()
        # each pump's leakage is measured with the other one off, so it is counted once
        ip, iz = (pumps[0].leak_a if pumps else 0.0), 0.0
        for pump in pumps:
            dc = pump.current(self.vcp)
            up_p = dc.up_vcp_a + (dc.up_vcp_a - dc.up_vcz_a) * self.mismatch / 2
            dn_p = dc.dn_vcp_a - (dc.dn_vcp_a - dc.dn_vcz_a) * self.mismatch / 2
            ip += self.gain * (up_p * self.up - dn_p * self.dn)
            iz += self.gain * (dc.dn_vcz_a * self.dn - dc.up_vcz_a * self.up)
        # a pump cannot drive a node past its supply
        vdd = self.p.vdd_v
        if (self.vcp >= vdd and ip > 0) or (self.vcp <= 0 and ip < 0):
            ip = 0.0
        if (self.vcz >= vdd and iz > 0) or (self.vcz <= 0 and iz < 0):
            iz = 0.0
        return ip, iz

    def _excess(self, offset):
        """Charge of the PFD cycle that ends now beyond what the pumps' DC currents gave over its
        pulses, into vcp and into vcz."""
        if self.latched.pre or self.hold:
            return 0.0, 0.0
        into_vcp = into_vcz = 0.0
        for pump in self._pumps():
            ep, ez = pump.excess(self.vcp, offset, self.p.pfd.reset_overlap_s, self.p.tref)
            into_vcp += self.gain * ep
            into_vcz += self.gain * ez
        return into_vcp, into_vcz

    # events

    def _push(self, time, kind, level=None):
        heapq.heappush(self.queue, (time, self.order, kind, level))
        self.order += 1
        self._next = None

    def _make_interval(self, horizon):
        ip, iz = self.currents()
        band = self.latched.band
        f = self.p.filter
        return Interval(self.vcp, self.vcz, ip, iz, f.c_f, f.c_f, f.rz_ohm, self.p.oscillator.beta(band),
                        self.curve(band), self.scale[band] * (1 + self.supply_share), horizon)

    def upcoming(self):
        """The next event's time and kind, without acting on it."""
        if self._next is None:
            fixed = self.queue[0] if self.queue else None
            horizon = fixed[0] - self.t if fixed else 1e-6
            self._interval = self._make_interval(max(horizon, 0.0))
            boundary = 4.0 if self.phase < 4 else 8.0
            dt = self._interval.time_to(boundary - self.phase)
            if dt is not None and (fixed is None or self.t + dt < fixed[0]):
                self._next = (self.t + dt, -1, "cross", boundary)
            elif fixed is not None:
                self._next = fixed
            else:
                raise ModelError(f"nothing happens in the microsecond after {self.t:g} s")
        return self._next[0], self._next[2]

    def _move(self, time):
        dt = time - self.t
        if dt < 0:
            raise ModelError(f"an event at {time:g} s lies before the present {self.t:g} s")
        if self.latched.pre:
            self.vcp = self.vcz = self.p.vmid_v
        else:
            self.vcp, self.vcz = self._interval.nodes(dt)
        self.phase += self._interval.phase(dt)
        self.t = time

    def _count_clk_out(self):
        total = 8 * self.tap_periods + self.phase
        if self.latched.out_en:
            self.clk_out_edges += math.floor(total) - math.floor(self.counted_to)
        self.counted_to = total

    def advance(self):
        """Act on the next event and return it; an event that drives a pin names it."""
        time, kind = self.upcoming()
        _, _, _, level = self._next
        self._move(time)
        if kind == "cross":
            self.phase = level
        else:
            heapq.heappop(self.queue)
        self._next = None
        self._interval = None
        event = Event(time, kind, *OUTPUTS.get(kind, (None, None)))
        getattr(self, "_" + kind)(event, level)
        if self.latched.pre:
            self.vcp = self.vcz = self.p.vmid_v
        return event

    def run(self, until):
        """Act on every event up to the time until; returns them."""
        events = []
        while self.upcoming()[0] <= until:
            events.append(self.advance())
        return events

    def _cross(self, event, boundary):
        if boundary == 8.0:
            self.phase = 0.0
            self.tap_periods += 1
            self._push(self.t + self.p.dividers.tap_delay_s, "tap_rise")
        else:
            self._push(self.t + self.p.dividers.tap_delay_s, "tap_fall")

    def _sample(self, event, level):
        self._count_clk_out()
        self._latch()

    def _ref_rise(self, event, level):
        if self.stopped:
            event.pin = event.level = None
            return
        for start, duration, band, first, last in self.drifts:
            self.scale[band] = first + (last - first) * min(1.0, (self.t - start) / duration)
        self.ref_edges.append(self.t)
        tref = self.p.tref
        self._push(self.t + tref / 4, "sample")
        self._push(self.t + tref / 2, "ref_fall")
        self._push(self.t + tref, "ref_rise")
        if not self.up:
            self.up, self.up_start = True, self.t
            if self.dn:
                self._push(self.t + self.p.pfd.reset_overlap_s, "reset")

    def _ref_fall(self, event, level):
        self._push(self.t + self.p.tref / 4, "sample")
        pfd = self.p.pfd
        lead = max(self.widest["up"], self.t - self.up_start - pfd.reset_overlap_s if self.up else 0.0)
        lag = max(self.widest["dn"], self.t - self.dn_start - pfd.reset_overlap_s if self.dn else 0.0)
        self.widest = {"up": 0.0, "dn": 0.0}
        self._push(self.t + pfd.flag_delay_s, "flag", int(lead > pfd.window_lead_s or lag > pfd.window_lag_s))

    def _supply(self, event, level):
        self.supply_share = level

    def _flag(self, event, level):
        event.pin, event.level = "phase_err", level

    def _tap_rise(self, event, level):
        if self.divider is not None:
            self.divider.rise(self.n)

    def _tap_fall(self, event, level):
        sampled = int(self.divider.tc if self.divider is not None else self.controls.fb_tc)
        if sampled != self.retimed:
            self.retimed = sampled
            self._push(self.t + self.p.dividers.retime_delay_s, "fb_rise" if sampled else "fb_fall")

    def _fb_rise(self, event, level):
        self.fb_edges.append(self.t)
        if not self.dn:
            self.dn, self.dn_start = True, self.t
            if self.up:
                self._push(self.t + self.p.pfd.reset_overlap_s, "reset")

    def _fb_fall(self, event, level):
        pass

    def _reset(self, event, level):
        overlap = self.p.pfd.reset_overlap_s
        self.widest["up"] = max(self.widest["up"], self.t - self.up_start - overlap)
        self.widest["dn"] = max(self.widest["dn"], self.t - self.dn_start - overlap)
        offset = self.dn_start - self.up_start
        self.errors.append((self.up_start, offset))
        self.up = self.dn = False
        into_vcp, into_vcz = self._excess(offset)
        self.vcp += into_vcp / self.p.filter.c_f
        self.vcz += into_vcz / self.p.filter.c_f

    def phase_errors(self):
        """Feedback edge less reference edge for each reference edge, positive when the feedback
        lags; NaN for a reference edge whose PFD cycle did not close."""
        closed = dict(self.errors)
        return np.array([closed.get(edge, math.nan) for edge in self.ref_edges])


def step(parameters, n, lead=0.5e-9, cycles=80, band=None, control_v=None, pump="track", first_pumped=1,
         mismatch=0.0, vcz=None, leads=None):
    """Phase error per reference cycle after a phase step, from a preset band and control voltage.

    The reference leads the first feedback edge by lead (the first error is +lead) and the
    ring starts at the frequency of the preset. first_pumped is the first reference cycle whose
    pulse reaches the filter: the loop bench enables its pump just after the first pair, which
    is first_pumped = 1. band and control_v default to the lock point of ratio n, and vcz to
    control_v. mismatch adds a net pump mismatch to the measured one, 0.2 for the pump bound in
    the up sense. leads maps a reference cycle to a further lead of the reference from that
    cycle on, as a phase step during the run.
    """
    if n not in (24, 32):
        raise ModelError(f"N must be 24 or 32, not {n!r}")
    if pump not in ("track", "acquire"):
        raise ModelError(f"no pump {pump!r}")
    leads = dict(leads or {})
    if any(not isinstance(cycle, int) or not 0 < cycle < cycles for cycle in leads):
        raise ModelError(f"a lead must fall on a reference cycle from 1 to {cycles - 1}: {sorted(leads)}")
    lock = parameters.oscillator.lock[n]
    band = lock.band if band is None else band
    control_v = lock.control_v if control_v is None else control_v
    vcz = control_v if vcz is None else vcz
    controls = Controls(bias_en=1, pre=0, trk_en=0, acq_en=0, nsel=int(n == 32), band=band, out_en=1)
    enable = "trk_en" if pump == "track" else "acq_en"
    if first_pumped == 0:
        setattr(controls, enable, 1)

    # ring phase and divider state that put the first feedback edge lead after the reference edge
    probe = Loop(parameters, controls, control_v, vcz)
    f0 = probe.frequency()
    delays = parameters.dividers.tap_delay_s + parameters.dividers.retime_delay_s
    extra = 0
    while (2 + 8 * extra) / f0 + delays - lead < 0.5e-9:
        extra += 1
    if extra >= n // 8:
        raise ModelError(f"a lead of {lead:g} s is too large for the preset")
    reference_start = (2 + 8 * extra) / f0 + delays - lead
    count = (n // 8 - extra) % (n // 8)
    loop = Loop(parameters, controls, control_v, vcz, phase=2.0, reference_start=reference_start,
                divider=Divider(n, count, int(count == 0)))
    loop.mismatch = mismatch

    # the pump's enable and each lead act half a period after the reference edge before them
    tref = parameters.tref
    actions = sorted([(first_pumped - 1, "enable", None)] * (first_pumped > 0)
                     + [(cycle - 1, "lead", by) for cycle, by in leads.items()], key=lambda action: action[0])
    shifted = 0.0
    for cycle, kind, by in actions:
        loop.run(reference_start + cycle * tref + tref / 2 - shifted)
        if kind == "enable":
            setattr(controls, enable, 1)
        else:
            loop.lead_reference(by)
            shifted += by
    loop.run(reference_start + cycles * tref - tref / 4 - shifted)
    errors = loop.phase_errors()[:cycles]
    if len(errors) < cycles or np.any(np.isnan(errors)):
        raise ModelError("the loop slipped a cycle or lost an edge during the step")
    return errors
