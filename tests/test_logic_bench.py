import importlib.util
import inspect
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
    assert figures == {"failures": 3, "listed_misses": 0, "monitor_detect_windows": 1, "monitor_false_flags": 3}


def test_listed_miss_does_not_count():
    found = records((1, 1), (0, 0), (("a",), (), ("no loss of lock",), ()))
    figures = bench.summary(*found, listed={"q1": ("no loss", "known")})
    assert (figures["failures"], figures["listed_misses"]) == (1, 1)
    figures = bench.summary(*found, listed={"f1": ("a", "known"), "q1": ("no loss", "known")})
    assert (figures["failures"], figures["listed_misses"]) == (0, 2)


def test_unlisted_miss_counts_beside_a_listed_one():
    found = records((1, 1), (0, 0), ((), ("a",), ("b", "no loss of lock"), ()))
    assert bench.summary(*found, listed={"q1": ("no loss", "known")})["failures"] == 2
    found = records((1, 1), (0, 0), ((), ("a",), ("no loss of lock", "b"), ()))
    assert bench.summary(*found, listed={"q1": ("no loss", "known")})["failures"] == 2
    assert bench.summary(*found, listed={"f2": ("a", "known")})["failures"] == 2
    assert bench.summary(*found, listed={})["failures"] == 3


def test_listed_case_with_another_miss_counts():
    found = records((1, 1), (0, 0), ((), (), ("no acquisition after reset",), ()))
    figures = bench.summary(*found, listed={"q1": ("no loss", "known")})
    assert (figures["failures"], figures["listed_misses"]) == (1, 0)


def test_listed_case_that_passes_fails():
    with pytest.raises(bench.BenchError, match="listed miss q2 now passes"):
        bench.summary(*records((1, 1), (0, 0), (("a",), (), (), ())), listed={"q2": ("a", "known")})
    with pytest.raises(bench.BenchError, match="listed miss f1 now passes"):
        bench.summary(*records((1, 1), (0, 0), ((), (), ("a",), ())),
                      listed={"f1": ("a", "known"), "q1": ("a", "known")})


def test_listed_misses_name_cases_with_reasons():
    names = {case.name for case in bench.cases()}
    assert set(bench.LISTED_MISSES) <= names
    assert all(miss.strip() and reason.strip() for miss, reason in bench.LISTED_MISSES.values())
    assert "band_drift_past_reach_followed" not in bench.LISTED_MISSES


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


def test_every_case_has_its_fit():
    found = bench.cases()
    assert all((bench.CASES / case.fit).is_file() for case in found)
    slow = [case for case in found if case.fit == "model_slow.json"]
    assert [(case.kind, case.gain, case.quiet) for case in slow] == [("cold", 1.3, True), ("supply", 1.0, False)]


def test_supply_cases_at_both_ratios():
    found = [(case.n, case.fit) for case in bench.cases() if case.kind == "supply"]
    assert sorted(found) == [(24, "model_typical.json"), (32, "model_slow.json"), (32, "model_typical.json")]
    assert bench.SUPPLY_STEPS == (-0.06, 0.06, 0.06, -0.06)


def run_main(monkeypatch, tmp_path, capsys, misses, listed):
    found, selected = records((1, 1), (0, 0), misses)
    monkeypatch.setattr(bench, "cases", lambda: selected)
    monkeypatch.setattr(bench, "LISTED_MISSES", listed)
    monkeypatch.setattr(bench, "GATES", tmp_path)
    monkeypatch.setattr(bench, "reset_test", lambda *args: 0)
    monkeypatch.setattr(bench, "simulate", lambda chosen, folder, trace=False: found)
    bench.main(["--out", str(tmp_path)])
    return capsys.readouterr().out


def test_bench_prints_listed_misses(monkeypatch, tmp_path, capsys):
    listed = {"q1": ("b", "known"), "q2": ("b", "known")}
    out = run_main(monkeypatch, tmp_path, capsys, ((), ("a",), ("b",), ("b", "c")), listed)
    assert "case q1: LISTED MISS b\ncase q1: listed miss, known\n" in out
    assert "case q2: LISTED MISS b\ncase q2: MISS c\ncase q2: miss\n" in out
    assert "case f2: MISS a\ncase f2: miss\n" in out
    assert "case f1: pass\n" in out
    assert "failures = 2\n" in out and "listed_misses = 2\n" in out


def test_bench_stops_on_a_stale_entry(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit, match="listed miss q2 now passes"):
        run_main(monkeypatch, tmp_path, capsys, ((), (), ("b",), ()), {"q2": ("b", "known")})
    with pytest.raises(SystemExit, match="listed miss nocase is not a case"):
        run_main(monkeypatch, tmp_path, capsys, ((), (), ("b",), ()), {"nocase": ("b", "known")})


def test_every_kind_takes_the_run_and_its_case():
    # a later function of the same name once replaced a case kind and crashed its cases
    for kind, function in bench.KINDS.items():
        assert list(inspect.signature(function).parameters) == ["run", "case"], kind
