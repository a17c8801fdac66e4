#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
STAGE_FOLDER = Path("ihp-sg13g2") / "pll_logic" / "base"
CORNERS = ("slow", "fast")

ROUTE_METRICS = "5_2_route.json"
FINISH_METRICS = "6_report.json"
FINISH_REPORT = "6_finish.rpt"
CORNER_REPORT = "6_corner_slack.rpt"

# the corner report has four decimals, the metrics six
AGREEMENT_NS = 0.0006


class BenchError(Exception):
    pass


def locate(folder, name):
    for candidate in (folder / name, folder / "logs" / STAGE_FOLDER / name,
                      folder / "reports" / STAGE_FOLDER / name):
        if candidate.is_file():
            return candidate
    raise BenchError(f"no {name} in {folder}")


def read_metrics(path):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name} is not readable JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"{path.name} holds no metrics object")
    return metrics


def metric(metrics, key, source, integer=False):
    if key not in metrics:
        raise BenchError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{source}: {key} is {value!r}, not a finite number")
    if integer:
        if value != int(value) or value < 0:
            raise BenchError(f"{source}: {key} is {value!r}, not a count")
        return int(value)
    return float(value)


def route_violations(metrics):
    drc = metric(metrics, "detailedroute__route__drc_errors", ROUTE_METRICS, integer=True)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", ROUTE_METRICS, integer=True)
    return drc + antenna


def corner_slack(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_ns", "hold_ns"]:
        raise BenchError(f"{CORNER_REPORT} does not start with its header line")
    slack = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[0] not in CORNERS or fields[0] in slack:
            raise BenchError(f"{CORNER_REPORT}: unexpected line {' '.join(fields)!r}")
        try:
            setup, hold = float(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"{CORNER_REPORT}: unparsed line {' '.join(fields)!r}") from None
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise BenchError(f"{CORNER_REPORT}: no finite slack at {fields[0]}")
        slack[fields[0]] = {"setup": setup, "hold": hold}
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise BenchError(f"{CORNER_REPORT} has no line for {', '.join(missing)}")
    return slack


TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")


def corner_power(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "finish report_power"]
    if len(starts) != 1:
        raise BenchError(f"{FINISH_REPORT} has {len(starts)} report_power sections, not one")
    power = {}
    corner = None
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        named = re.match(r"^Corner: (\S+)\s*$", line)
        if named:
            corner = named.group(1)
            if corner not in CORNERS or corner in power:
                raise BenchError(f"{FINISH_REPORT}: unexpected power corner {corner}")
            continue
        total = TOTAL.match(line)
        if total:
            if corner is None:
                raise BenchError(f"{FINISH_REPORT}: a power total with no corner")
            try:
                watts = float(total.group(4))
            except ValueError:
                raise BenchError(f"{FINISH_REPORT}: unparsed total {line.strip()!r}") from None
            if not math.isfinite(watts) or watts <= 0:
                raise BenchError(f"{FINISH_REPORT}: total power {watts} at {corner}")
            power[corner] = watts * 1e3
            corner = None
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise BenchError(f"{FINISH_REPORT} has no total power for {', '.join(missing)}")
    return power


def figures(folder):
    route = read_metrics(locate(folder, ROUTE_METRICS))
    finish = read_metrics(locate(folder, FINISH_METRICS))
    slack = corner_slack(locate(folder, CORNER_REPORT).read_text())
    power = corner_power(locate(folder, FINISH_REPORT).read_text())

    # the flow's own worst over both corners must be the worse of the two corner lines
    for check, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        worst = min(slack[corner][check] for corner in CORNERS)
        flow_worst = metric(finish, key, FINISH_METRICS)
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise BenchError(f"{check} slack: {CORNER_REPORT} gives {worst:.4f} ns at worst, "
                             f"{FINISH_METRICS} {flow_worst:.4f} ns")

    found = {
        "route_violations": route_violations(route),
        "setup_slack_ns": min(slack[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner]["hold"] for corner in CORNERS),
    }
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = slack[corner]["setup"]
        found[f"hold_slack_{corner}_ns"] = slack[corner]["hold"]
    found["electrical_violations"] = sum(
        metric(finish, f"finish__timing__drv__max_{limit}", FINISH_METRICS, integer=True)
        for limit in ("slew", "cap", "fanout"))
    found["cells"] = metric(finish, "finish__design__instance__count__stdcell", FINISH_METRICS,
                            integer=True)
    found["area_um2"] = metric(finish, "finish__design__instance__area__stdcell", FINISH_METRICS)
    if found["cells"] == 0 or found["area_um2"] <= 0:
        raise BenchError(f"{FINISH_METRICS} gives no cells")
    for corner in CORNERS:
        found[f"power_{corner}_mw"] = power[corner]
    return found


def lines(found):
    formats = {"route_violations": "{}", "electrical_violations": "{}", "cells": "{}",
               "area_um2": "{:.1f}"}
    out = []
    for name, value in found.items():
        if name.startswith("power_"):
            text = f"{value:.3f}"
        else:
            text = formats.get(name, "{:.4f}").format(value)
        out.append(f"{name} = {text}")
    return out


def run_flow(work, log):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    with open(log, "w") as stream:
        result = subprocess.run(["bash", str(RUN_SCRIPT)], cwd=ROOT, stdout=stream,
                                stderr=subprocess.STDOUT, env={**os.environ, "FLOW_WORK": str(work)})
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise BenchError(f"the flow stopped with exit code {result.returncode}; log in {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Runs the kit's OpenROAD flow on pll_logic and prints its figures.")
    parser.add_argument("--reports", type=Path,
                        help="read the finished reports in this folder, or in a run folder of the "
                             "flow, and run nothing")
    parser.add_argument("--out", type=Path,
                        help="run folder, in which the flow works in flow/ (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if args.reports:
            folder = args.reports
        else:
            out = args.out or os.environ.get("SIGNOFF_DIR")
            if not out:
                raise BenchError("no run folder: give --out, or run under signoff with SIGNOFF_DIR set")
            folder = Path(out).resolve() / "flow"
            run_flow(folder, folder / "flow.log")
        found = figures(folder)
    except (BenchError, OSError) as error:
        sys.exit(f"flow bench: {error}")

    print("\n".join(lines(found)))
    if not args.reports:
        # the flow's tools run as children of this process
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_min = {(time.process_time() + cpu.ru_utime + cpu.ru_stime) / 60:.3g}")


if __name__ == "__main__":
    main()
