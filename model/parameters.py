"""Block figures that the loop model runs on, measured at one corner, read from and written to JSON.

Sign conventions: every pump current is a positive magnitude in its own sense (UP pushes
up_vcp into vcp and pulls up_vcz out of vcz, DN pulls dn_vcp out of vcp and pushes dn_vcz
into vcz). charge_c and leak_a are the net charge a reference cycle and the net current onto
the two filter nodes together, positive when they raise the nodes. charge_c is measured through
the PFD at zero phase error, so it holds the overlap's share of any up and down mismatch, and
leak_a with the pump enabled and idle and the other pump off.
"""

import json
import math
from dataclasses import dataclass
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


def _table(entries, where):
    """Entries of a list sorted by their first value, which must rise without a repeat."""
    keys = [entry[0] for entry in entries]
    if any(b <= a for a, b in zip(keys, keys[1:])):
        raise ParameterError(f"{where}: control voltages must rise without a repeat")
    return tuple(entries)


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
class PumpPoint:
    control_v: float
    up_vcp_a: float
    up_vcz_a: float
    dn_vcp_a: float
    dn_vcz_a: float
    charge_c: float

    KEYS = ("control_v", "up_vcp_a", "up_vcz_a", "dn_vcp_a", "dn_vcz_a", "charge_c")

    @classmethod
    def from_dict(cls, data, where):
        _fields(data, where, cls.KEYS)
        point = cls(_number(data, "control_v", where, 0, 2),
                    *(_number(data, key, where, 0, 1e-3, strict=True) for key in cls.KEYS[1:5]),
                    _number(data, "charge_c", where, -1e-12, 1e-12))
        if not (point.up_vcz_a < point.up_vcp_a and point.dn_vcz_a < point.dn_vcp_a):
            raise ParameterError(f"{where}: the transfer current must be less than the vcp current on both UP and DN")
        return point


@dataclass(frozen=True)
class Pump:
    """One pump at one ratio: currents and charge at a few control voltages, and leakage."""
    points: tuple
    leak_a: float

    @classmethod
    def from_dict(cls, data, where):
        _fields(data, where, ("points", "leak_a"))
        entries = _list(data, "points", where, 1)
        points = [PumpPoint.from_dict(entry, f"{where}.points[{k}]") for k, entry in enumerate(entries)]
        _table([(p.control_v, p) for p in points], f"{where}.points")
        return cls(tuple(points), _number(data, "leak_a", where, -1e-6, 1e-6))

    def at(self, control_v):
        """Currents and charge at a control voltage, linear between points and held beyond the ends."""
        volts = [p.control_v for p in self.points]
        values = {key: float(np.interp(control_v, volts, [getattr(p, key) for p in self.points]))
                  for key in PumpPoint.KEYS[1:]}
        return PumpPoint(control_v, **values)

    def icp_alpha(self, control_v):
        """Icp and alpha of the linear loop: the mean vcp current and the mean transfer share."""
        p = self.at(control_v)
        return (p.up_vcp_a + p.dn_vcp_a) / 2, (p.up_vcz_a + p.dn_vcz_a) / (p.up_vcp_a + p.dn_vcp_a)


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
    """Each band's frequency against control with vcp = vcz, and the lock point of each ratio."""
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
            if not isinstance(points, list) or len(points) < 2:
                raise ParameterError(f"{name}: expected a list of two or more [control_v, frequency_hz] points")
            pairs = []
            for k, point in enumerate(points):
                if not isinstance(point, list) or len(point) != 2:
                    raise ParameterError(f"{name}[{k}]: expected [control_v, frequency_hz]")
                pair = dict(zip(("control_v", "frequency_hz"), point))
                pairs.append((_number(pair, "control_v", f"{name}[{k}]", 0, 2),
                              _number(pair, "frequency_hz", f"{name}[{k}]", 0, 1e11, strict=True)))
            bands.append(_table(pairs, name))
        _fields(data["lock"], f"{where}.lock", [str(n) for n in RATIOS])
        lock = {n: LockPoint.from_dict(data["lock"][str(n)], f"{where}.lock.{n}") for n in RATIOS}
        return cls(tuple(bands), lock)

    def beta(self, band):
        """beta of a band: that of the lock point nearest in band, N = 32 on a tie."""
        nearest = min(sorted(RATIOS, reverse=True), key=lambda n: abs(self.lock[n].band - band))
        return self.lock[nearest].beta

    def at(self, band, control_v):
        """Frequency of a band with both nodes at control_v, linear between its points."""
        volts, hertz = zip(*self.bands[band])
        return float(np.interp(control_v, volts, hertz))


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

    KEYS = ("corner", "vdd_v", "vmid_v", "reference_hz", "pfd", "pumps", "filter", "oscillator", "dividers")

    @classmethod
    def from_dict(cls, data):
        _fields(data, "parameters", cls.KEYS, ("source",))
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
                   Oscillator.from_dict(data["oscillator"]), Dividers.from_dict(data["dividers"]), source)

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
        def pump(p):
            return {"points": [{key: getattr(point, key) for key in PumpPoint.KEYS} for point in p.points],
                    "leak_a": p.leak_a}

        return {
            "source": self.source,
            "corner": self.corner,
            "vdd_v": self.vdd_v,
            "vmid_v": self.vmid_v,
            "reference_hz": self.reference_hz,
            "pfd": vars(self.pfd).copy(),
            "pumps": {name: {str(n): pump(self.pumps[name][n]) for n in RATIOS} for name in PUMPS},
            "filter": vars(self.filter).copy(),
            "oscillator": {"bands": [[list(point) for point in band] for band in self.oscillator.bands],
                           "lock": {str(n): vars(self.oscillator.lock[n]).copy() for n in RATIOS}},
            "dividers": vars(self.dividers).copy(),
        }

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @property
    def tref(self):
        return 1 / self.reference_hz
