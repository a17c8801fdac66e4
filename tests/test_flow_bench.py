import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

REPORTS = ["5_2_route.json", "6_report.json", "6_finish.rpt", "6_corner_slack.rpt"]


def run(folder):
    return subprocess.run([sys.executable, str(BENCH), "--reports", str(folder)],
                          capture_output=True, text=True)


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in found
        found[name] = value
    return found


def test_slow_corner_worse_for_setup_and_fast_for_hold():
    result = run(CASES / "flow_slow_worse")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {
        "route_violations": "5",
        "setup_slack_ns": "0.4321",
        "hold_slack_ns": "0.0913",
        "setup_slack_slow_ns": "0.4321",
        "hold_slack_slow_ns": "0.2468",
        "setup_slack_fast_ns": "1.9876",
        "hold_slack_fast_ns": "0.0913",
        "electrical_violations": "1",
        "cells": "1650",
        "area_um2": "27512.6",
        "power_slow_mw": "1.450",
        "power_fast_mw": "2.300",
    }


def test_fast_corner_worse_for_setup_and_slow_for_hold():
    result = run(CASES / "flow_fast_worse")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert found["route_violations"] == "0"
    assert found["setup_slack_ns"] == "0.7512"
    assert found["hold_slack_ns"] == "-0.0552"
    assert found["setup_slack_slow_ns"] == "2.5034"
    assert found["hold_slack_fast_ns"] == "0.3087"
    assert found["electrical_violations"] == "0"
    assert found["cells"] == "1731"
    assert found["power_slow_mw"] == "1.610"
    assert found["power_fast_mw"] == "2.470"


def test_run_folder_of_the_flow(tmp_path):
    stage = Path("ihp-sg13g2") / "pll_logic" / "base"
    for name in REPORTS:
        kind = "logs" if name.endswith(".json") else "reports"
        (tmp_path / kind / stage).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "flow_slow_worse" / name, tmp_path / kind / stage / name)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["setup_slack_ns"] == "0.4321"


@pytest.mark.parametrize("missing", REPORTS)
def test_missing_report_fails(tmp_path, missing):
    shutil.copytree(CASES / "flow_slow_worse", tmp_path, dirs_exist_ok=True)
    (tmp_path / missing).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr


@pytest.mark.parametrize("bad, target", [
    ("6_corner_slack_one_corner.rpt", "6_corner_slack.rpt"),
    ("6_corner_slack_no_header.rpt", "6_corner_slack.rpt"),
    ("6_corner_slack_garbled.rpt", "6_corner_slack.rpt"),
    ("6_corner_slack_disagrees.rpt", "6_corner_slack.rpt"),
    ("6_corner_slack_other_corner.rpt", "6_corner_slack.rpt"),
    ("6_report_no_hold.json", "6_report.json"),
    ("6_report_text_slack.json", "6_report.json"),
    ("5_2_route_no_antenna.json", "5_2_route.json"),
    ("5_2_route_truncated.json", "5_2_route.json"),
    ("6_finish_no_power.rpt", "6_finish.rpt"),
    ("6_finish_one_corner.rpt", "6_finish.rpt"),
])
def test_garbled_report_fails(tmp_path, bad, target):
    shutil.copytree(CASES / "flow_slow_worse", tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / "flow_bad" / bad, tmp_path / target)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("flow bench: ")


def test_stopped_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "RUN_SCRIPT", CASES / "flow_stops.sh")
    work = tmp_path / "flow"
    with pytest.raises(bench.BenchError, match="exit code 2"):
        bench.run_flow(work, work / "flow.log")
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("given", [None, ""])
def test_no_run_folder_fails(given):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if given is not None:
        env["SIGNOFF_DIR"] = given
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == ("flow bench: no run folder: give --out, or run under signoff "
                                     "with SIGNOFF_DIR set")


@pytest.mark.parametrize("way", ["out", "signoff"])
def test_flow_works_in_the_run_folder(tmp_path, monkeypatch, capsys, way):
    monkeypatch.setattr(bench, "RUN_SCRIPT", CASES / "flow_finishes.sh")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if way == "out":
        bench.main(["--out", str(tmp_path)])
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        bench.main([])
    found = printed(capsys.readouterr().out)
    assert found["setup_slack_ns"] == "0.4321"
    assert float(found["cpu_min"]) >= 0
    assert sorted(path.name for path in (tmp_path / "flow").iterdir()) == sorted(REPORTS + ["flow.log"])


def test_run_folder_that_is_a_file_fails(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("")
    result = subprocess.run([sys.executable, str(BENCH), "--out", str(taken)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("flow bench: ")
