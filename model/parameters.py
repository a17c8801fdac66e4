"""Block figures that the loop model runs on, measured at one corner, read from and written to JSON.

Sign conventions: every pump current is given in its own sense (UP pushes up_vcp into vcp and
pulls up_vcz out of vcz, DN pulls dn_vcp out of vcp and pushes dn_vcz into vcz). The currents
are DC, with both outputs held at one control voltage, over the whole supply. A pulse table
holds the charge that one reference cycle puts into vcp and into vcz through the PFD, at a few
constant feedback offsets (feedback less reference at the PFD's pins, positive when the
feedback lags), so it holds the switching charge, the overlap's share of any up and down
mismatch and one period of leakage. leak_a is the net current onto the two filter nodes with
the pump enabled and idle and the other pump off, positive when it raises the nodes.
"""

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

PUMPS = ("track", "acquire")
RATIOS = (24, 32)
BANDS = 8


class ParameterError(ValueError):
    pass


def _fields(data, where, required, optional=()):
    if not isinstance(data, dict):
        raise ParameterError(f"{where}: expected an object, got {type(data).__name__}")
    missing = [key for key in required if key not in data]
    if missing:
        raise ParameterError(f"{where}.{missing[0]}: missing")
    unknown = sorted(set(data) - set(required) - set(optional))
    if unknown:
        raise ParameterError(f"{where}.{unknown[0]}: not a parameter")


def _number(data, key, where, low=-math.inf, high=math.inf, strict=False):
    value = data[key]
    name = f"{where}.{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name}: not finite")
    if value < low or value > high or (strict and value == low):
        raise ParameterError(f"{name}: {value:g} is outside {low:g} to {high:g}")
    return value


def _whole(data, key, where, choices):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value not in choices:
        raise ParameterError(f"{where}.{key}: expected one of {list(choices)}, got {value!r}")
    return value


def _list(data, key, where, least):
    value = data[key]
    if not isinstance(value, list) or len(value) < least:
        raise ParameterError(f"{where}.{key}: expected a list of {least} or more entries")
    return value


def _numbers(data, key, where, count, low, high):
    values = data[key]
    if not isinstance(values, list) or len(values) != count:
        raise ParameterError(f"{where}.{key}: expected a list of {count} numbers")
    return tuple(_number({str(k): value for k, value in enumerate(values)}, str(k), f"{where}.{key}", low, high)
                 for k in range(count))


def _rising(keys, where, what="control voltages"):
    if any(b <= a for a, b in zip(keys, keys[1:])):
        raise ParameterError(f"{where}: {what} must rise without a repeat")


@dataclass(frozen=True)
class Pfd:
    reset_overlap_s: float
    window_lead_s: float
    window_lag_s: float
    flag_delay_s: float

    @classmethod
    def from_dict(cls, data, where="pfd"):
        _fields(data, where, ("reset_overlap_s", "window_lead_s", "window_lag_s", "flag_delay_s"))
        return cls(_number(data, "reset_overlap_s", where, 0, 2e-9),
                   _number(data, "window_lead_s", where, 0, 32e-9, strict=True),
                   _number(data, "window_lag_s", where, 0, 32e-9, strict=True),
                   _number(data, "flag_delay_s", where, 0, 16e-9))


@dataclass(frozen=True)
class Currents:
    """DC currents of one pump with both outputs at one control voltage."""
    control_v: float
    up_vcp_a: float
    up_vcz_a: float
    dn_vcp_a: float
    dn_vcz_a: float

    KEYS = ("control_v", "up_vcp_a", "up_vcz_a", "dn_vcp_a", "dn_vcz_a")

    @classmethod
    def from_dict(cls, data, where):
        _fields(data, where, cls.KEYS)
        return cls(_number(data, "control_v", where, 0, 2),
                   *(_number(data, key, where, -1e-3, 1e-3) for key in cls.KEYS[1:]))

    def charge(self, offset, overlap):
        """Charge into vcp and into vcz of these currents over the pulses of one PFD cycle."""
        up, down = overlap + max(offset, 0.0), overlap + max(-offset, 0.0)
        return self.up_vcp_a * up - self.dn_vcp_a * down, self.dn_vcz_a * down - self.up_vcz_a * up


@dataclass(frozen=True)
class Pulses:
    """Charge a reference cycle into vcp and into vcz at constant feedback offsets, at one control voltage."""
    control_v: float
    offset_s: tuple
    vcp_c: tuple
    vcz_c: tuple

    @classmethod
    def from_dict(cls, data, where):
        _fields(data, where, ("control_v", "offset_s", "vcp_c", "vcz_c"))
        offsets = _list(data, "offset_s", where, 2)
        pulses = cls(_number(data, "control_v", where, 0, 2), _numbers(data, "offset_s", where, len(offsets), -5e-9, 5e-9),
                     _numbers(data, "vcp_c", where, len(offsets), -1e-12, 1e-12),
                     _numbers(data, "vcz_c", where, len(offsets), -1e-12, 1e-12))
        _rising(pulses.offset_s, f"{where}.offset_s", "offsets")
        if not pulses.offset_s[0] <= 0 <= pulses.offset_s[-1]:
            raise ParameterError(f"{where}.offset_s: the offsets must take in zero")
        net = np.add(pulses.vcp_c, pulses.vcz_c)
        if not net[-1] > net[0]:
            raise ParameterError(f"{where}: the net charge must rise from the earliest feedback offset to the latest")
        return pulses


@dataclass(frozen=True)
class Pump:
    """One pump at one ratio: DC currents against control, pulse tables and leakage.

    Between the measured offsets the charge of a cycle differs from what the DC currents give
    over the pulses by an excess that is taken linear in the offset, and held beyond the end
    offsets, where the pulses are long enough for the DC currents. Between tables the excess is
    linear in control, and held beyond the end tables. So the model gives the measured charge
    at every measured point and never extrapolates one.
    """
    currents: tuple
    pulses: tuple
    leak_a: float

    @classmethod
    def from_dict(cls, data, where):
        _fields(data, where, ("currents", "pulses", "leak_a"))
        currents = tuple(Currents.from_dict(entry, f"{where}.currents[{k}]")
                         for k, entry in enumerate(_list(data, "currents", where, 1)))
        _rising([c.control_v for c in currents], f"{where}.currents")
        pulses = tuple(Pulses.from_dict(entry, f"{where}.pulses[{k}]")
                       for k, entry in enumerate(_list(data, "pulses", where, 1)))
        _rising([p.control_v for p in pulses], f"{where}.pulses")
        return cls(currents, pulses, _number(data, "leak_a", where, -1e-6, 1e-6))

    def to_dict(self):
        return {"currents": [{key: getattr(c, key) for key in Currents.KEYS} for c in self.currents],
                "pulses": [{"control_v": p.control_v, "offset_s": list(p.offset_s), "vcp_c": list(p.vcp_c),
                            "vcz_c": list(p.vcz_c)} for p in self.pulses],
                "leak_a": self.leak_a}

    def scaled(self, factor):
        """The pump with every DC current, every pulse charge and the leakage multiplied by factor."""
        currents = tuple(replace(c, **{key: factor * getattr(c, key) for key in Currents.KEYS[1:]})
                         for c in self.currents)
        pulses = tuple(replace(p, vcp_c=tuple(factor * q for q in p.vcp_c), vcz_c=tuple(factor * q for q in p.vcz_c))
                       for p in self.pulses)
        return Pump(currents, pulses, factor * self.leak_a)

    def current(self, control_v):
        """DC currents at a control voltage, linear between points and held beyond the ends."""
        volts = [c.control_v for c in self.currents]
        return Currents(control_v, *(float(np.interp(control_v, volts, [getattr(c, key) for c in self.currents]))
                                     for key in Currents.KEYS[1:]))

    def icp_alpha(self, control_v):
        """Icp and alpha from the DC currents: the mean vcp current and the mean transfer share."""
        c = self.current(control_v)
        return (c.up_vcp_a + c.dn_vcp_a) / 2, (c.up_vcz_a + c.dn_vcz_a) / (c.up_vcp_a + c.dn_vcp_a)

    def _excess_of_table(self, table, offset, overlap, tref):
        dc = self.current(table.control_v)
        into_vcp, into_vcz = [], []
        for delta, qp, qz in zip(table.offset_s, table.vcp_c, table.vcz_c):
            dp, dz = dc.charge(delta, overlap)
            into_vcp.append(qp - dp - self.leak_a * tref)
            into_vcz.append(qz - dz)
        return float(np.interp(offset, table.offset_s, into_vcp)), float(np.interp(offset, table.offset_s, into_vcz))

    def excess(self, control_v, offset, overlap, tref):
        """Charge into vcp and into vcz of one PFD cycle beyond the DC currents over its pulses
        and one period of leakage, which the model adds when the PFD resets."""
        volts = [p.control_v for p in self.pulses]
        if control_v <= volts[0] or len(volts) == 1:
            return self._excess_of_table(self.pulses[0], offset, overlap, tref)
        if control_v >= volts[-1]:
            return self._excess_of_table(self.pulses[-1], offset, overlap, tref)
        k = int(np.searchsorted(volts, control_v))
        share = (control_v - volts[k - 1]) / (volts[k] - volts[k - 1])
        low = self._excess_of_table(self.pulses[k - 1], offset, overlap, tref)
        high = self._excess_of_table(self.pulses[k], offset, overlap, tref)
        return tuple((1 - share) * a + share * b for a, b in zip(low, high))

    def charge(self, control_v, offset, overlap, tref):
        """Charge into vcp and into vcz of one reference cycle at a constant offset."""
        dp, dz = self.current(control_v).charge(offset, overlap)
        ep, ez = self.excess(control_v, offset, overlap, tref)
        return dp + ep + self.leak_a * tref, dz + ez

    @property
    def corners(self):
        """Offsets at which the model's charge has a corner: the measured ones and zero."""
        found = {0.0}
        for table in self.pulses:
            found.update(table.offset_s)
        return sorted(found)

    def static_offset(self, control_v, overlap, tref):
        """Feedback offset at which the net charge of a cycle is zero, the pump's static phase error."""
        corners = self.corners
        net = [sum(self.charge(control_v, delta, overlap, tref)) for delta in corners]
        for (a, qa), (b, qb) in zip(zip(corners, net), zip(corners[1:], net[1:])):
            if qa <= 0 <= qb or qb <= 0 <= qa:
                return a if qa == qb else a + (b - a) * qa / (qa - qb)
        # beyond the corners the net charge runs with the DC net current of the longer pulse
        dc = self.current(control_v)
        if net[-1] < 0:
            slope = dc.up_vcp_a - dc.up_vcz_a
            if slope <= 0:
                raise ParameterError(f"the pump's net up current at {control_v:g} V is {slope:g} A, so it has no static offset")
            return corners[-1] - net[-1] / slope
        slope = dc.dn_vcp_a - dc.dn_vcz_a
        if slope <= 0:
            raise ParameterError(f"the pump's net down current at {control_v:g} V is {slope:g} A, so it has no static offset")
        return corners[0] - net[0] / slope

    def small_signal(self, control_v, overlap, tref):
        """Icp and alpha for small phase errors about the static offset: the charge's slopes into
        vcp and out of vcz between the corners either side of it (the DC currents of the longer
        pulse beyond the measured offsets)."""
        static = self.static_offset(control_v, overlap, tref)
        corners = self.corners
        if static >= corners[-1]:
            dc = self.current(control_v)
            return dc.up_vcp_a, dc.up_vcz_a / dc.up_vcp_a
        if static <= corners[0]:
            dc = self.current(control_v)
            return dc.dn_vcp_a, dc.dn_vcz_a / dc.dn_vcp_a
        k = int(np.searchsorted(corners, static, side="right"))
        a, b = corners[k - 1], corners[k]
        (pa, za), (pb, zb) = self.charge(control_v, a, overlap, tref), self.charge(control_v, b, overlap, tref)
        into_vcp, out_of_vcz = (pb - pa) / (b - a), -(zb - za) / (b - a)
        if into_vcp <= 0:
            raise ParameterError(f"the pump's charge into vcp falls with the offset at {control_v:g} V")
        return into_vcp, out_of_vcz / into_vcp


@dataclass(frozen=True)
class Filter:
    rz_ohm: float
    c_f: float

    @classmethod
    def from_dict(cls, data, where="filter"):
        _fields(data, where, ("rz_ohm", "c_f"))
        return cls(_number(data, "rz_ohm", where, 0, 1e7, strict=True), _number(data, "c_f", where, 0, 1e-9, strict=True))


@dataclass(frozen=True)
class LockPoint:
    """Where the loop locks at one ratio, and the oscillator's gains there."""
    band: int
    control_v: float
    frequency_hz: float
    k1_hz_per_v: float
    beta: float

    @classmethod
    def from_dict(cls, data, where):
        _fields(data, where, ("band", "control_v", "frequency_hz", "k1_hz_per_v", "beta"))
        return cls(_whole(data, "band", where, range(BANDS)), _number(data, "control_v", where, 0, 2),
                   _number(data, "frequency_hz", where, 0, 1e11, strict=True),
                   _number(data, "k1_hz_per_v", where, 0, 1e11, strict=True), _number(data, "beta", where, -0.9, 0.9))


@dataclass(frozen=True)
class Oscillator:
    """Each band's frequency against control with vcp = vcz, and the lock point of each ratio. A
    band of one point runs at that frequency whatever its control."""
    bands: tuple
    lock: dict

    @classmethod
    def from_dict(cls, data, where="oscillator"):
        _fields(data, where, ("bands", "lock"))
        entries = data["bands"]
        if not isinstance(entries, list) or len(entries) != BANDS:
            raise ParameterError(f"{where}.bands: expected a list of {BANDS} bands")
        bands = []
        for band, points in enumerate(entries):
            name = f"{where}.bands[{band}]"
            if not isinstance(points, list) or not points:
                raise ParameterError(f"{name}: expected a list of [control_v, frequency_hz] points")
            pairs = []
            for k, point in enumerate(points):
                if not isinstance(point, list) or len(point) != 2:
                    raise ParameterError(f"{name}[{k}]: expected [control_v, frequency_hz]")
                pair = dict(zip(("control_v", "frequency_hz"), point))
                pairs.append((_number(pair, "control_v", f"{name}[{k}]", 0, 2),
                              _number(pair, "frequency_hz", f"{name}[{k}]", 0, 1e11, strict=True)))
            _rising([v for v, _ in pairs], name)
            bands.append(tuple(pairs))
        _fields(data["lock"], f"{where}.lock", [str(n) for n in RATIOS])
        lock = {n: LockPoint.from_dict(data["lock"][str(n)], f"{where}.lock.{n}") for n in RATIOS}
        # a band that the search does not pick may hold vmid alone, but the loop tunes along a locked one
        for n, point in lock.items():
            if len(bands[point.band]) < 2:
                raise ParameterError(f"{where}.bands[{point.band}]: the lock point of N = {n} lies in this band, "
                                     f"which needs two or more points")
        return cls(tuple(bands), lock)

    def beta(self, band):
        """beta of a band: that of the lock point nearest in band, N = 32 on a tie."""
        nearest = min(sorted(RATIOS, reverse=True), key=lambda n: abs(self.lock[n].band - band))
        return self.lock[nearest].beta

    def at(self, band, control_v):
        """Frequency of a band with both nodes at control_v, linear between its points and held beyond them."""
        volts, hertz = zip(*self.bands[band])
        return float(np.interp(control_v, volts, hertz))


@dataclass(frozen=True)
class SupplyStep:
    """The ring's frequency at a lock point after the supply steps by delta_v in 5 ns at 0 s: its
    rising edges from the last one before the step, and each cycle's frequency between them as a
    fraction off the steady frequency_hz before the step."""
    delta_v: float
    frequency_hz: float
    edges_s: tuple
    fraction: tuple

    KEYS = ("delta_v", "frequency_hz", "edges_s", "fraction")
    # the frequency that the step leaves, the mean of this many last cycles
    SETTLED_CYCLES = 40

    @classmethod
    def from_dict(cls, data, where):
        _fields(data, where, cls.KEYS)
        count = len(_list(data, "fraction", where, cls.SETTLED_CYCLES))
        edges = _numbers(data, "edges_s", where, count + 1, -1e-7, 1e-4)
        _rising(edges, f"{where}.edges_s", "edge times")
        if not edges[0] <= 0 < edges[1]:
            raise ParameterError(f"{where}.edges_s: the first cycle must hold the step at 0 s")
        return cls(_number(data, "delta_v", where, -0.5, 0.5), _number(data, "frequency_hz", where, 0, 1e11, strict=True),
                   edges, _numbers(data, "fraction", where, count, -0.5, 0.5))

    def to_dict(self):
        return {"delta_v": self.delta_v, "frequency_hz": self.frequency_hz, "edges_s": list(self.edges_s),
                "fraction": list(self.fraction)}

    @property
    def settled(self):
        return float(np.mean(self.fraction[-self.SETTLED_CYCLES:]))

    def plan(self):
        """Times from the step and the fraction that holds from each on, the last held for good.
        The first cycle's share after the step is set so that the cycle still ends on its edge."""
        f0 = self.frequency_hz
        first = (1 + self.edges_s[0] * f0) / (self.edges_s[1] * f0) - 1
        steps = [(0.0, first)] + [(t, value) for t, value in zip(self.edges_s[1:-1], self.fraction[1:])]
        return steps + [(self.edges_s[-1], self.settled)]


@dataclass(frozen=True)
class Dividers:
    tap_ratio: int
    tap_delay_s: float
    retime_delay_s: float

    @classmethod
    def from_dict(cls, data, where="dividers"):
        _fields(data, where, ("tap_ratio", "tap_delay_s", "retime_delay_s"))
        return cls(_whole(data, "tap_ratio", where, (8,)), _number(data, "tap_delay_s", where, 0, 4e-9),
                   _number(data, "retime_delay_s", where, 0, 4e-9))


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd_v: float
    vmid_v: float
    reference_hz: float
    pfd: Pfd
    pumps: dict
    filter: Filter
    oscillator: Oscillator
    dividers: Dividers
    source: str = ""
    # {delta_v: SupplyStep} measured at the lock point of N = 32, and taken at both ratios
    supply: dict = None

    KEYS = ("corner", "vdd_v", "vmid_v", "reference_hz", "pfd", "pumps", "filter", "oscillator", "dividers")

    @classmethod
    def from_dict(cls, data):
        _fields(data, "parameters", cls.KEYS, ("source", "supply"))
        corner = data["corner"]
        if not isinstance(corner, str) or not corner:
            raise ParameterError(f"parameters.corner: expected a name, got {corner!r}")
        source = data.get("source", "")
        if not isinstance(source, str):
            raise ParameterError("parameters.source: expected text")
        vdd = _number(data, "vdd_v", "parameters", 0.5, 2)
        _fields(data["pumps"], "pumps", PUMPS)
        pumps = {}
        for name in PUMPS:
            _fields(data["pumps"][name], f"pumps.{name}", [str(n) for n in RATIOS])
            pumps[name] = {n: Pump.from_dict(data["pumps"][name][str(n)], f"pumps.{name}.{n}") for n in RATIOS}
        return cls(corner, vdd, _number(data, "vmid_v", "parameters", 0, vdd, strict=True),
                   _number(data, "reference_hz", "parameters", 0, 1e10, strict=True),
                   Pfd.from_dict(data["pfd"]), pumps, Filter.from_dict(data["filter"]),
                   Oscillator.from_dict(data["oscillator"]), Dividers.from_dict(data["dividers"]), source,
                   cls._supply(data["supply"]) if "supply" in data else None)

    @staticmethod
    def _supply(data):
        steps = [SupplyStep.from_dict(entry, f"supply[{k}]") for k, entry in enumerate(_list({"supply": data}, "supply",
                                                                                              "parameters", 1))]
        deltas = [step.delta_v for step in steps]
        if len(set(deltas)) != len(deltas):
            raise ParameterError("supply: two steps of one size")
        return {step.delta_v: step for step in steps}

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise ParameterError(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
        try:
            return cls.from_dict(data)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    def to_dict(self):
        return {
            "source": self.source,
            "corner": self.corner,
            "vdd_v": self.vdd_v,
            "vmid_v": self.vmid_v,
            "reference_hz": self.reference_hz,
            "pfd": vars(self.pfd).copy(),
            "pumps": {name: {str(n): self.pumps[name][n].to_dict() for n in RATIOS} for name in PUMPS},
            "filter": vars(self.filter).copy(),
            "oscillator": {"bands": [[list(point) for point in band] for band in self.oscillator.bands],
                           "lock": {str(n): vars(self.oscillator.lock[n]).copy() for n in RATIOS}},
            "dividers": vars(self.dividers).copy(),
        } | ({"supply": [step.to_dict() for step in self.supply.values()]} if self.supply is not None else {})

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @property
    def tref(self):
        return 1 / self.reference_hz

    def scaled_pump(self, name, factor):
        """The same set with one pump's gain, at both ratios, multiplied by factor."""
        if name not in PUMPS:
            raise ParameterError(f"no pump {name!r}")
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
            raise ParameterError(f"a pump's gain factor must be a finite positive number, not {factor!r}")
        scaled = {n: pump.scaled(factor) for n, pump in self.pumps[name].items()}
        return replace(self, pumps={**self.pumps, name: scaled})

    def pump_charge(self, name, n, control_v, offset):
        """Charge into vcp and into vcz of one reference cycle of a pump at a constant feedback offset."""
        return self.pumps[name][n].charge(control_v, offset, self.pfd.reset_overlap_s, self.tref)

    def static_offset(self, name, n, control_v):
        return self.pumps[name][n].static_offset(control_v, self.pfd.reset_overlap_s, self.tref)

    def small_signal(self, name, n, control_v):
        return self.pumps[name][n].small_signal(control_v, self.pfd.reset_overlap_s, self.tref)
