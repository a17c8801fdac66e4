import copy
import importlib.util
import json
from pathlib import Path

import pytest

from measure import sequence
from measure.sequence import TraceError, lock_us, parse, segments, trials

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "tests" / "cases" / "lock_trace.json"


def known(change=None):
    data = json.loads(KNOWN.read_text())
    if change:
        change(data)
    return data


def test_lock_flag_from_the_reset():
    trace = sequence.load(KNOWN)
    assert lock_us(trace) == pytest.approx(0.55)
    assert trace.ratio == 32 and trace.target_mhz == 1000.0
    assert trace.fit == "tests/cases/model_typical.json" and trace.corner == "typical"


def test_states_in_the_order_of_the_sequence():
    found = segments(sequence.load(KNOWN))
    assert [name for name, _, _ in found] == ["off", "bias", "search", "acquire", "track", "locked"]
    assert found[2][1:] == pytest.approx((0.102, 0.39))
    assert found[3][1:] == pytest.approx((0.39, 0.486))
    assert found[-1][1:] == pytest.approx((0.55, 0.582))


def test_trials_leave_out_the_result():
    found = trials(sequence.load(KNOWN))
    assert [band for band, _, _ in found] == [4, 2]
    assert found[0][1:] == pytest.approx((0.102, 0.23))
    assert found[1][1:] == pytest.approx((0.23, 0.358))


def test_no_lock_flag_fails():
    def clear(data):
        for row in data["rows"]:
            row[7] = 0
    with pytest.raises(TraceError, match="no lock flag in the 0.58 us"):
        lock_us(parse(known(clear)))


def test_columns_are_found_by_name():
    def swap(data):
        data["columns"][0], data["columns"][-1] = data["columns"][-1], data["columns"][0]
        for row in data["rows"]:
            row[0], row[-1] = row[-1], row[0]
    assert lock_us(parse(known(swap))) == pytest.approx(0.55)


def broken(where, value):
    def change(data):
        if isinstance(where, tuple):
            data["rows"][where[0]][where[1]] = value
        elif value is None:
            del data[where]
        else:
            data[where] = value
    return change


@pytest.mark.parametrize("change, message", [
    (broken("rows", None), "no rows"),
    (broken("rows", []), "no rows"),
    (broken("target_mhz", None), "no target_mhz"),
    (broken("target_mhz", -1000.0), "target frequency"),
    (broken("ratio", 16), "ratio must be 24 or 32"),
    (broken("fit", 3), "fit is not text"),
    (broken("columns", ["time_us", "state"]), "no column band"),
    (broken((4, 0), 0.1), "times must start at the reset or after it and rise"),
    (broken((0, 0), -0.006), "times must start"),
    (broken((5, 1), 7), "state outside 0 to 6"),
    (broken((5, 2), 8), "band outside 0 to 7"),
    (broken((5, 7), 2), "lock is not 0 or 1"),
    (broken((5, 10), "1100"), "row 5 is not 11 numbers"),
    (broken((5, 10), float("nan")), "row 5 is not 11 numbers"),
    (broken((5, 10), -1100.0), "frequency that is not positive"),
])
def test_a_garbled_trace_fails(change, message):
    with pytest.raises(TraceError, match=message):
        parse(known(change))


def test_a_short_row_fails():
    data = known()
    data["rows"][3] = data["rows"][3][:-1]
    with pytest.raises(TraceError, match="row 3 is not 11 numbers"):
        parse(data)


def test_a_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(TraceError, match="missing.json"):
        sequence.load(tmp_path / "missing.json")
    cut = tmp_path / "cut.json"
    cut.write_text(KNOWN.read_text()[:200])
    with pytest.raises(TraceError, match="cut.json: not JSON"):
        sequence.load(cut)
    with pytest.raises(TraceError, match="not a table"):
        parse(copy.deepcopy(known()["rows"]))


def test_plot_draws_the_known_trace_and_stops_on_a_bad_one(tmp_path):
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    plots = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plots)
    plots.lock_reset(KNOWN, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 10000
    with pytest.raises(SystemExit, match="lock_reset: .*missing.json"):
        plots.lock_reset(tmp_path / "missing.json", tmp_path / "none.png")


def test_cold_start_trace_from_the_logic_bench(tmp_path):
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    case = [case for case in bench.cases() if case.name == "cold_start_n32"]
    [record] = bench.simulate(case, tmp_path, trace=True)
    assert record.misses == []
    trace = sequence.load(tmp_path / "cold_start_n32" / "trace.json")
    assert trace.fit == "tests/cases/model_typical.json" and trace.target_mhz == pytest.approx(1000.0)
    # 16 reference cycles of bias wait, then a search of 81 cycles in four trials of 20
    found = {name: (start, end) for name, start, end in segments(trace)}
    assert found["search"][0] - found["bias"][0] == pytest.approx(16 * 0.032)
    assert found["search"][1] - found["search"][0] == pytest.approx(81 * 0.032)
    # the result is band 4, the last trial's, which holds on through the cycle that sets it
    assert [(band, round((end - start) / 0.032)) for band, start, end in trials(trace)] == \
        [(4, 20), (2, 20), (3, 20), (4, 21)]
    note = [text for text in record.notes if text.startswith("lock flag")]
    assert note == [f"lock flag {lock_us(trace):.2f} us after reset"]
    assert 5 < lock_us(trace) < 20
    time = trace.columns["time_us"]
    assert trace.columns["f_mhz"][time > lock_us(trace)] == pytest.approx(1000.0, abs=1.0)
