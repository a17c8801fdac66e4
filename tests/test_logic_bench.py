import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def windows(*flags, locked=True):
    return [bench.Window(64 * k, 256, freq, phase, locked) for k, (freq, phase) in enumerate(flags)]


def test_first_flagged_window():
    assert bench.first_flagged(windows((0, 0), (0, 1), (1, 0), (1, 0))) == 3
    assert bench.first_flagged(windows((1, 0), (0, 0))) == 1
    assert bench.first_flagged(windows((0, 1), (0, 0))) is None
    assert bench.first_flagged([]) is None


def test_false_flags_count_locked_windows_only():
    assert bench.false_flags(windows((1, 0), (0, 1), (1, 1), (0, 0))) == 3
    assert bench.false_flags(windows((1, 0), (0, 1), locked=False)) == 0
    assert bench.false_flags(windows((0, 0)) + windows((1, 0), locked=False) + windows((0, 1))) == 1


def test_unknown_count():
    assert bench.unknown_count("checks = 91\nreset_unknown_outputs = 0\n") == 0
    log = "unknown: out_en[0] in reset\nunknown: band[2] at the release\nreset_unknown_outputs = 2\n"
    assert bench.unknown_count(log) == 2


@pytest.mark.parametrize("log", [
    "",
    "checks = 91\n",
    "reset_unknown_outputs = x\n",
    "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
    "unknown: out_en[0] in reset\nreset_unknown_outputs = 0\n",
    "reset_unknown_outputs = 1\n",
])
def test_bad_reset_log_fails(log):
    with pytest.raises(bench.BenchError):
        bench.unknown_count(log)


def records(detect, flags, misses=((),) * 4):
    selected = [bench.Case("f1", "frequency"), bench.Case("f2", "frequency"),
                bench.Case("q1", "cold", quiet=True), bench.Case("q2", "long", quiet=True)]
    found = [bench.Record("f1", list(misses[0]), detect_windows=detect[0]),
             bench.Record("f2", list(misses[1]), detect_windows=detect[1]),
             bench.Record("q1", list(misses[2]), false_flags=flags[0]),
             bench.Record("q2", list(misses[3]), false_flags=flags[1])]
    return found, selected


def test_summary_takes_the_worst_window_in_either_order():
    assert bench.summary(*records((1, 2), (0, 0)))["monitor_detect_windows"] == 2
    assert bench.summary(*records((2, 1), (0, 0)))["monitor_detect_windows"] == 2


def test_summary_adds_misses_and_false_flags():
    figures = bench.summary(*records((1, 1), (2, 1), (("a",), (), ("b", "c"), ())))
    assert figures == {"failures": 3, "monitor_detect_windows": 1, "monitor_false_flags": 3}


def test_summary_without_a_window_count():
    assert bench.summary(*records((1, None), (0, 0)))["monitor_detect_windows"] is None


def test_summary_of_other_cases_fails():
    found, selected = records((1, 1), (0, 0))
    with pytest.raises(bench.BenchError):
        bench.summary(found[:3], selected)
    with pytest.raises(bench.BenchError):
        bench.summary(found[::-1], selected)


def test_cases_cover_the_plan():
    found = bench.cases()
    names = [case.name for case in found]
    assert len(names) == len(set(names))
    kinds = {case.kind for case in found}
    assert kinds == set(bench.KINDS)
    for kind in ("frequency", "monitor"):
        assert {(case.n, case.share) for case in found if case.kind == kind} == \
            {(32, 0.02), (32, -0.02), (24, 0.02), (24, -0.02)}
    assert {case.state for case in found if case.kind == "reset"} == set(range(7))
    sweep = [case for case in found if case.name.startswith("sweep")]
    assert {(case.n, case.gain) for case in sweep} == {(n, g) for n in (24, 32) for g in (0.7, 1.0, 1.3)}
    assert all(case.quiet for case in sweep)
