"""The sequencer's states, band search and lock flag against time, from the logic bench's trace."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STATES = ("off", "bias", "search", "acquire", "track", "locked", "fail")
SEARCH = 2
COLUMNS = ("time_us", "state", "band", "bias_en", "pre", "acq_en", "trk_en", "lock", "vcp_v", "vcz_v", "f_mhz")
FLAGS = ("bias_en", "pre", "acq_en", "trk_en", "lock")
TEXTS = ("case", "fit", "corner", "source")


class TraceError(ValueError):
    pass


@dataclass
class Trace:
    case: str
    fit: str
    corner: str
    source: str
    ratio: int
    target_mhz: float
    columns: dict


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def parse(data):
    """A Trace from the table that the logic bench writes with --trace, checked."""
    if not isinstance(data, dict):
        raise TraceError("the trace is not a table")
    missing = [key for key in TEXTS + ("ratio", "target_mhz", "columns", "rows") if key not in data]
    if missing:
        raise TraceError(f"the trace has no {', '.join(missing)}")
    for key in TEXTS:
        if not isinstance(data[key], str):
            raise TraceError(f"the trace's {key} is not text: {data[key]!r}")
    if data["ratio"] not in (24, 32):
        raise TraceError(f"the trace's ratio must be 24 or 32, not {data['ratio']!r}")
    if not _number(data["target_mhz"]) or data["target_mhz"] <= 0:
        raise TraceError(f"the trace's target frequency is not a positive number: {data['target_mhz']!r}")

    names = data["columns"]
    if not isinstance(names, list) or len(set(names)) != len(names):
        raise TraceError(f"the trace's columns are not a list of names: {names!r}")
    absent = [name for name in COLUMNS if name not in names]
    if absent:
        raise TraceError(f"the trace has no column {', '.join(absent)}")
    rows = data["rows"]
    if not isinstance(rows, list) or not rows:
        raise TraceError("the trace has no rows")
    for number, row in enumerate(rows):
        if not (isinstance(row, list) and len(row) == len(names) and all(map(_number, row))):
            raise TraceError(f"row {number} is not {len(names)} numbers: {row!r}")
    table = np.array(rows, dtype=float)
    columns = {name: table[:, k] for k, name in enumerate(names)}

    time = columns["time_us"]
    if time[0] < 0 or np.any(np.diff(time) <= 0):
        raise TraceError("the times must start at the reset or after it and rise")
    for name, values in (("state", range(len(STATES))), ("band", range(8))):
        if not np.all(np.isin(columns[name], values)):
            raise TraceError(f"a {name} outside {values.start} to {values.stop - 1}")
    for name in FLAGS:
        if not np.all(np.isin(columns[name], (0, 1))):
            raise TraceError(f"{name} is not 0 or 1 in every row")
    if np.any(columns["f_mhz"] <= 0):
        raise TraceError("a frequency that is not positive")
    return Trace(data["case"], data["fit"], data["corner"], data["source"], data["ratio"],
                 float(data["target_mhz"]), columns)


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TraceError(f"{path}: not JSON ({error})") from None
    try:
        return parse(data)
    except TraceError as error:
        raise TraceError(f"{path}: {error}") from None


def lock_us(trace):
    """Time from the reset to the first row with the lock flag set."""
    time = trace.columns["time_us"]
    found = np.flatnonzero(trace.columns["lock"] == 1)
    if not len(found):
        raise TraceError(f"no lock flag in the {time[-1]:.2f} us after the reset")
    return float(time[found[0]])


def _runs(values, inside):
    """Runs of one value among the rows where inside holds, as (value, first row, last row)."""
    runs = []
    for k in np.flatnonzero(inside):
        if runs and runs[-1][2] == k - 1 and runs[-1][0] == values[k]:
            runs[-1][2] = k
        else:
            runs.append([int(values[k]), k, k])
    return runs


def _span(trace, first, last):
    time = trace.columns["time_us"]
    return float(time[first]), float(time[min(last + 1, len(time) - 1)])


def segments(trace):
    """Runs of one sequencer state as (name, start, end) in microseconds from the reset, each
    ending at the row after it."""
    states = trace.columns["state"]
    return [(STATES[state], *_span(trace, first, last)) for state, first, last in _runs(states, states >= 0)]


def trials(trace):
    """The band search's trials as (band, start, end). The search sets its result in its last
    cycle, so a band held for one row alone is not a trial."""
    columns = trace.columns
    return [(band, *_span(trace, first, last)) for band, first, last in _runs(columns["band"], columns["state"] == SEARCH)
            if last > first]
