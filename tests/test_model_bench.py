import copy
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_model  # noqa: E402
from loop_model import NEVER_US, MeasureError, supply_figures, timings, worse  # noqa: E402

LOCKED = {"lock": 1, "acquire": 0, "cal_fail": 0, "freq_err": 0, "phase_err": 0, "lol": 0, "state": 5, "band": 3}
RECORD = {"reset_ns": 100.0, "write_ns": 13000.0,
          "lock_edges": [[9100.0, 1], [13100.0, 0], [22000.0, 1]],
          "lock_status": LOCKED, "relock_status": dict(LOCKED, band=1), "ratio_after": 24, "unknown_reads": 0}


def record(**changes):
    found = copy.deepcopy(RECORD)
    found.update(changes)
    return found


def test_lock_from_reset_and_relock_from_the_write():
    found = timings(record())
    assert found["lock_us"] == (pytest.approx(9.0), None)
    # from the write, not from the fall of the flag (8.9 us)
    assert found["relock_us"] == (pytest.approx(9.0), None)


def test_times_follow_the_reset_and_the_write():
    found = timings(record(reset_ns=1100.0, write_ns=14000.0, lock_edges=[[4100.0, 1], [14200.0, 0], [15000.0, 1]]))
    assert found["lock_us"][0] == pytest.approx(3.0)
    assert found["relock_us"][0] == pytest.approx(1.0)


def test_no_lock_flag_is_far_outside_both_limits():
    found = timings(record(write_ns=None, lock_edges=[], lock_status=None, relock_status=None, ratio_after=None))
    assert found["lock_us"][0] == NEVER_US and "no lock flag" in found["lock_us"][1]
    assert found["relock_us"][0] == NEVER_US


def test_lol_at_the_first_lock_voids_both():
    found = timings(record(lock_status=dict(LOCKED, lol=1)))
    assert found["lock_us"][0] == NEVER_US and found["relock_us"][0] == NEVER_US


def test_lol_after_the_relock_voids_the_relock_only():
    found = timings(record(relock_status=dict(LOCKED, lol=1)))
    assert found["lock_us"][0] == pytest.approx(9.0)
    assert found["relock_us"][0] == NEVER_US


def test_a_flag_that_never_fell_is_no_relock():
    found = timings(record(lock_edges=[[9100.0, 1]], relock_status=None, ratio_after=None))
    assert found["relock_us"] == (NEVER_US, "the lock flag did not fall after the write of N")


def test_no_second_flag_and_the_wrong_ratio_are_no_relock():
    assert timings(record(lock_edges=[[9100.0, 1], [13100.0, 0]]))["relock_us"][0] == NEVER_US
    assert timings(record(ratio_after=32))["relock_us"][0] == NEVER_US


def test_unknown_outputs_void_the_run():
    found = timings(record(unknown_reads=3))
    assert found["lock_us"][0] == NEVER_US and found["relock_us"][0] == NEVER_US


@pytest.mark.parametrize("changes", [
    {"reset_ns": None}, {"reset_ns": "100"}, {"lock_edges": None}, {"lock_edges": [[9100.0, 2]]},
    {"lock_edges": [[9100.0, 1], [13100.0, 0], [12000.0, 1]]}, {"lock_status": {"lock": 1}},
    {"unknown_reads": math.nan}, {"write_ns": 5000.0}])
def test_a_garbled_record_fails(changes):
    with pytest.raises(MeasureError):
        timings(record(**changes))


def test_a_missing_field_fails():
    garbled = record()
    del garbled["relock_status"]
    with pytest.raises(MeasureError):
        timings(garbled)


def test_worse_takes_the_larger_in_either_order():
    assert worse({"up": 9.2, "dn": 12.5}) == ("dn", 12.5)
    assert worse({"up": 12.5, "dn": 9.2}) == ("up", 12.5)
    assert worse({"dn": NEVER_US, "up": 9.2}) == ("dn", NEVER_US)


@pytest.mark.parametrize("figures", [{"up": 9.2}, {"up": 9.2, "dn": math.nan}, {"up": 9.2, "dn": "12"},
                                     {"up": 9.2, "dn": None}, {"up": 1, "dn": 2, "other": 3}, None])
def test_worse_fails_on_a_missing_or_garbled_figure(figures):
    with pytest.raises(MeasureError):
        worse(figures)


# supply steps

def steps(peaks=(900, 1500, 700, 650, 880, 1400, 690, 640)):
    return [{"n": 32 if k < 4 else 24, "delta_v": (-0.06, 0.06, 0.06, -0.06)[k % 4], "start_ns": 20000.0 + 9000 * k,
             "end_ns": 28192.0 + 9000 * k, "closed": 256, "peak_ps": peak} for k, peak in enumerate(peaks)]


def test_supply_steps_hold_lock():
    found = record(supply_steps=steps(), lock_edges=[[9100.0, 1], [13050.0, 0], [19000.0, 1]])
    assert supply_figures(found) == (0, 1500)


def test_supply_step_drops_are_counted_inside_the_steps_alone():
    edges = [[9100.0, 1], [21000.0, 0], [25000.0, 1], [65000.0, 0], [70000.0, 1], [95000.0, 0]]
    assert supply_figures(record(supply_steps=steps(), lock_edges=edges)) == (2, 1500)


def test_supply_step_peak_in_either_order():
    assert supply_figures(record(supply_steps=steps((300, 1800, 20, 0, 0, 0, 0, 0))))[1] == 1800
    assert supply_figures(record(supply_steps=steps((1800, 300, 20, 0, 0, 0, 0, 0))))[1] == 1800
    assert supply_figures(record(supply_steps=steps((0, 0, 0, 0, 20, 300, 1800, -2000))))[1] == 2000


def test_supply_step_peak_needs_closed_cycles():
    found = steps()
    found[2].update(closed=0, peak_ps=None)
    assert supply_figures(record(supply_steps=found)) == (0, None)
    found[2].update(closed=100, peak_ps=300.0)
    assert supply_figures(record(supply_steps=found)) == (0, None)


@pytest.mark.parametrize("changed", [None, [], steps()[:6], steps()[:7] + [None],
                                     steps()[:7] + [dict(steps()[7], peak_ps=math.inf)],
                                     steps()[:7] + [dict(steps()[7], peak_ps=None)],
                                     steps()[:7] + [dict(steps()[7], closed=0)],
                                     steps()[:7] + [dict(steps()[7], end_ns=1000.0)],
                                     steps()[:7] + [{"n": 24, "delta_v": -0.06, "start_ns": 1.0}]])
def test_supply_steps_missing_or_garbled(changed):
    found = record(supply_steps=changed)
    if changed is None:
        del found["supply_steps"]
    with pytest.raises(MeasureError):
        supply_figures(found)


def test_lock_and_relock_against_the_typical_model(tmp_path):
    records = loop_model.simulate(tmp_path, ROOT / "tests" / "cases" / "model_typical.json")
    for sense, found in records.items():
        measured = timings(found)
        assert measured["lock_us"][1] is None and 5 < measured["lock_us"][0] < 40, sense
        assert measured["relock_us"][1] is None and 5 < measured["relock_us"][0] < 20, sense
        assert found["bands"] == {"32": 4, "24": 1}
