#!/usr/bin/env python3
"""The loop model at one corner: block fit, lock and relock of the logic against the fitted model,
and the linear loop at both ratios.

Run by signoff as a command bench, or by hand with --corner and --out on the schematic netlists.
The same file is the cocotb test module of the lock and relock runs.
"""

import argparse
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
for entry in (str(HERE), str(ROOT)):
    if entry not in sys.path:
        sys.path.insert(0, entry)

CTRL, STATUS = 0x0, 0x4
LOCKED = 5
RATIO_AFTER = 24
PHASE = 0.37
# reference cycles allowed for each lock, from the reset and from the write of N
LOCK_CYCLES = 4000
SETTLE_CYCLES = 128
HOLD_CYCLES = 64
# supply steps in lock at each ratio: down, back, up, back, each followed for STEP_HOLD cycles
SUPPLY_STEPS = (-0.06, 0.06, 0.06, -0.06)
STEP_HOLD = 256
# peak supply ripple at the reference rate printed for this spur
SPUR_DBC = -35
# printed for a lock that was never reached, far outside every limit
NEVER_US = 1e4
# the pump row's bound on the net mismatch, added in each sense
SENSES = {"up": 0.2, "dn": -0.2}
STATUS_FIELDS = ("lock", "acquire", "cal_fail", "freq_err", "phase_err", "lol")


class MeasureError(ValueError):
    pass


class BenchError(RuntimeError):
    pass


# measurements

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is not a number: {value!r}")
    return float(value)


def _number(record, key, optional=False):
    if key not in record:
        raise MeasureError(f"the record has no {key}")
    if record[key] is None and optional:
        return None
    return _finite(record[key], key)


def _edges(record):
    if not isinstance(record.get("lock_edges"), list):
        raise MeasureError("the record has no list of lock flag edges")
    edges = []
    for entry in record["lock_edges"]:
        if not (isinstance(entry, list) and len(entry) == 2 and entry[1] in (0, 1)):
            raise MeasureError(f"a lock flag edge must be [time_ns, 0 or 1], not {entry!r}")
        edges.append((_finite(entry[0], "the time of a lock flag edge"), entry[1]))
    if any(b[0] < a[0] for a, b in zip(edges, edges[1:])):
        raise MeasureError("the lock flag edges are not in time order")
    return edges


def _status(record, key):
    if key not in record:
        raise MeasureError(f"the record has no {key}")
    status = record[key]
    if status is None:
        return None
    if not isinstance(status, dict) or any(status.get(name) not in (0, 1) for name in STATUS_FIELDS) \
            or not isinstance(status.get("state"), int):
        raise MeasureError(f"{key} is not a STATUS read: {status!r}")
    return status


def timings(record):
    """Reset to the lock flag, and the write of N to the lock flag again, in microseconds.

    record holds the release of reset (reset_ns), the time at which the bus wrote N (write_ns,
    None if it never did), every edge of the lock flag ([time_ns, level]), STATUS read in lock
    before the write (lock_status) and after the relock (relock_status), the ratio the loop runs
    at after the relock (ratio_after) and the outputs that the plant read as X or Z. A lock that
    was not reached, or was reached with lol set, gives NEVER_US and the reason.
    """
    if not isinstance(record, dict):
        raise MeasureError("the record is not a table")
    reset = _number(record, "reset_ns")
    write = _number(record, "write_ns", optional=True)
    edges = _edges(record)
    before, after = _status(record, "lock_status"), _status(record, "relock_status")
    unknown = _number(record, "unknown_reads")
    ratio = _number(record, "ratio_after", optional=True)
    found = {}

    rises = [t for t, level in edges if level == 1 and t >= reset]
    if unknown:
        found["lock_us"] = (NEVER_US, f"the plant read {unknown:.0f} outputs of the logic as X or Z")
    elif not rises:
        found["lock_us"] = (NEVER_US, f"no lock flag within {LOCK_CYCLES} reference cycles of the reset")
    elif write is not None and rises[0] > write:
        raise MeasureError("N was written before the first lock flag")
    elif before is None or before["lol"] or not before["lock"] or before["state"] != LOCKED:
        found["lock_us"] = (NEVER_US, f"STATUS in lock before the write of N was {before}")
    else:
        found["lock_us"] = ((rises[0] - reset) / 1e3, None)

    if found["lock_us"][1] is not None:
        found["relock_us"] = (NEVER_US, "no relock, because there was no clean first lock")
        return found
    if write is None:
        raise MeasureError("the loop locked and N was never written")
    falls = [t for t, level in edges if level == 0 and t >= write]
    rises = [t for t, level in edges if level == 1 and falls and t > falls[0]]
    if not falls:
        found["relock_us"] = (NEVER_US, "the lock flag did not fall after the write of N")
    elif not rises:
        found["relock_us"] = (NEVER_US, f"no lock flag within {LOCK_CYCLES} reference cycles of the write of N")
    elif after is None or after["lol"] or not after["lock"] or after["state"] != LOCKED:
        found["relock_us"] = (NEVER_US, f"STATUS after the relock was {after}")
    elif ratio != RATIO_AFTER:
        found["relock_us"] = (NEVER_US, f"the loop runs at N = {ratio} after the write of N = {RATIO_AFTER}")
    else:
        found["relock_us"] = ((rises[0] - write) / 1e3, None)
    return found


def supply_figures(record):
    """Falls of the lock flag during the supply steps, and the largest phase error of the PFD
    cycles that closed there in ps, or None where a step closed fewer than half its cycles.

    record holds the steps as {"n", "delta_v", "start_ns", "end_ns", "closed", "peak_ps"} and
    every lock flag edge; a run whose steps did not all take place fails.
    """
    if not isinstance(record, dict):
        raise MeasureError("the record is not a table")
    steps = record.get("supply_steps")
    if not isinstance(steps, list) or len(steps) != len(SUPPLY_STEPS) * 2:
        raise MeasureError(f"expected {len(SUPPLY_STEPS) * 2} supply steps in the record, got {steps!r}")
    edges = _edges(record)
    drops, peaks = 0, []
    for k, step in enumerate(steps):
        if not isinstance(step, dict):
            raise MeasureError(f"supply step {k} is not a table")
        start, end = _number(step, "start_ns"), _number(step, "end_ns")
        if not end > start:
            raise MeasureError(f"supply step {k} ends before it starts")
        closed, peak = _number(step, "closed"), _number(step, "peak_ps", optional=True)
        if (peak is None) != (closed == 0):
            raise MeasureError(f"supply step {k} has {closed:g} closed cycles and a peak of {peak}")
        peaks.append(abs(peak) if peak is not None and closed >= STEP_HOLD / 2 else None)
        drops += sum(1 for t, level in edges if level == 0 and start <= t < end)
    return drops, None if None in peaks else max(peaks)


def worse(figures):
    """Sense and value of the larger figure of the two senses of the pump bound."""
    if not isinstance(figures, dict) or set(figures) != set(SENSES):
        raise MeasureError(f"expected one figure for each of {', '.join(SENSES)}, got {figures!r}")
    for sense, value in figures.items():
        _finite(value, f"the {sense} figure")
    sense = max(SENSES, key=lambda name: figures[name])
    return sense, float(figures[sense])


# the lock and relock run, inside the simulator

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer, ValueChange
    from cocotb.utils import get_sim_time
except ImportError:
    cocotb = None


async def _bus(dut, address, data=None):
    """One APB transfer; returns the time of the access edge in ns and the read data."""
    await RisingEdge(dut.pclk)
    dut.psel.value = 1
    dut.pwrite.value = int(data is not None)
    dut.paddr.value = address
    dut.pwdata.value = data or 0
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await FallingEdge(dut.pclk)
    read = int(dut.prdata.value)
    await RisingEdge(dut.pclk)
    access = get_sim_time("ns")
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    return access, read


async def _status_read(dut):
    _, word = await _bus(dut, STATUS)
    fields = {name: word >> bit & 1 for bit, name in enumerate(STATUS_FIELDS)}
    fields.update(state=word >> 8 & 7, band=word >> 12 & 7)
    return fields


async def _until(dut, condition, cycles):
    """Waits for condition() at a rising reference edge, at most cycles of them; True if it held."""
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        if condition():
            return True
    return False


async def _watch(dut, record):
    while True:
        await ValueChange(dut.lock)
        try:
            level = int(dut.lock.value)
        except ValueError:
            level = -1
        record["lock_edges"].append([get_sim_time("ns"), level])


async def _watch_handover(dut, record):
    while True:
        await RisingEdge(dut.trk_en)
        if record["handover_ns"] is None:
            record["handover_ns"] = get_sim_time("ns")


async def _supply_steps(dut, link, record):
    """Each of SUPPLY_STEPS in lock, with the largest phase error while it is followed. A parameter
    set without the ring's measured response takes no step, and the record shows none."""
    if link.parameters.supply is None:
        return
    for delta in SUPPLY_STEPS:
        await FallingEdge(dut.ref_clk)
        start = get_sim_time("ns")
        link.supply_step(delta)
        await ClockCycles(dut.ref_clk, STEP_HOLD)
        end = get_sim_time("ns")
        edges, errors = link.loop.ref_edges, link.phase_errors()
        closed = [abs(e) * 1e12 for t, e in zip(edges, errors) if start * 1e-9 <= t < end * 1e-9 and not math.isnan(e)]
        record["supply_steps"].append({"n": link.loop.n, "delta_v": delta, "start_ns": start, "end_ns": end,
                                       "closed": len(closed), "peak_ps": max(closed) if closed else None})


async def lock_and_relock(dut, parameters, mismatch):
    from model.link import Link

    link = Link(dut, parameters, phase=PHASE)
    link.mismatch = mismatch
    record = {"mismatch": mismatch, "reset_ns": None, "write_ns": None, "lock_edges": [], "lock_status": None,
              "relock_status": None, "ratio_after": None, "unknown_reads": 0, "handover_ns": None,
              "handover_error_ps": None, "errors_after_handover_ps": [], "bands": {}, "supply_steps": []}
    dut.rst_n.value = 0
    dut.presetn.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    cocotb.start_soon(Clock(dut.pclk, 10, unit="ns").start(start_high=False))
    link.start()
    await Timer(103, unit="ns")
    dut.rst_n.value = 1
    dut.presetn.value = 1
    record["reset_ns"] = get_sim_time("ns")
    cocotb.start_soon(_watch(dut, record))
    cocotb.start_soon(_watch_handover(dut, record))

    if await _until(dut, lambda: int(dut.lock.value) == 1, LOCK_CYCLES):
        await ClockCycles(dut.ref_clk, SETTLE_CYCLES)
        record["lock_status"] = await _status_read(dut)
        record["bands"][str(link.loop.n)] = int(dut.band.value)
        if record["handover_ns"] is not None:
            quiet_end = get_sim_time("ns")
            edges, errors = link.loop.ref_edges, link.phase_errors()
            after = [e * 1e12 for t, e in zip(edges, errors)
                     if record["handover_ns"] * 1e-9 <= t < quiet_end * 1e-9 and not math.isnan(e)]
            record["errors_after_handover_ps"] = after
            record["handover_error_ps"] = max(map(abs, after)) if after else None
        await _supply_steps(dut, link, record)
        # a loss during the steps is their own row's, so the relock starts from lock with lol clear
        await _until(dut, lambda: int(dut.lock.value) == 1, LOCK_CYCLES)
        await _bus(dut, STATUS, 0x20)
        record["write_ns"], _ = await _bus(dut, CTRL, 0x1 | int(RATIO_AFTER == 32) << 1)
        if await _until(dut, lambda: int(dut.lock.value) == 0, 16):
            if await _until(dut, lambda: int(dut.lock.value) == 1, LOCK_CYCLES):
                await ClockCycles(dut.ref_clk, HOLD_CYCLES)
                record["relock_status"] = await _status_read(dut)
                record["ratio_after"] = link.loop.n
                record["bands"][str(link.loop.n)] = int(dut.band.value)
                await _supply_steps(dut, link, record)
    record["unknown_reads"] = link.unknown_reads
    return record


if cocotb is not None:
    @cocotb.test()
    async def model_lock(dut):
        from model.parameters import Parameters

        parameters = Parameters.load(os.environ["MODEL_PARAMETERS"])
        record = await lock_and_relock(dut, parameters, float(os.environ["MODEL_MISMATCH"]))
        Path(os.environ["MODEL_RECORD"]).write_text(json.dumps(record, indent=1) + "\n")


# the command

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, parameters_path):
    """The lock and relock run in Icarus once for each sense of the pump bound; their records."""
    from cocotb_tools.runner import get_results, get_runner

    build = folder / "build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="pll_logic", build_args=["-g2012"],
                     build_dir=build, always=True, timescale=("1ns", "1ps"), log_file=build / "build.log")
    except SystemExit:
        raise BenchError(f"the logic does not build; see {build / 'build.log'}") from None
    records = {}
    for sense, mismatch in SENSES.items():
        where = folder / sense
        where.mkdir(parents=True, exist_ok=True)
        record, results = where / "record.json", where / "results.xml"
        for stale in (record, results):
            stale.unlink(missing_ok=True)
        env = {"MODEL_PARAMETERS": str(parameters_path), "MODEL_MISMATCH": repr(mismatch), "MODEL_RECORD": str(record)}
        try:
            runner.test(test_module="loop_model", hdl_toplevel="pll_logic", build_dir=build, test_dir=where,
                        extra_env=env, seed=1, results_xml=str(results), log_file=where / "test.log")
        except SystemExit:
            pass
        try:
            total, failed = get_results(results)
            records[sense] = json.loads(record.read_text())
        except (OSError, RuntimeError, ValueError) as error:
            raise BenchError(f"the {sense} run did not finish ({error}); see {where / 'test.log'}") from None
        if total != 1 or failed:
            raise BenchError(f"the {sense} run failed; see {where / 'test.log'}")
    return records


def linear_figures(parameters):
    from model import linear

    figures = {}
    for n in (24, 32):
        found = linear.figures(parameters, n)
        figures.update({f"bw_n{n}_mhz": found["bandwidth_hz"] / 1e6, f"peaking_n{n}_db": found["peaking_db"],
                        f"pm_track_n{n}_deg": found["phase_margin_track_deg"],
                        f"pm_acq_n{n}_deg": found["phase_margin_acquire_deg"],
                        f"fc_track_n{n}_mhz": found["crossover_track_hz"] / 1e6,
                        f"fc_acq_n{n}_mhz": found["crossover_acquire_hz"] / 1e6,
                        f"bw_dc_n{n}_mhz": found["bandwidth_dc_hz"] / 1e6, f"peaking_dc_n{n}_db": found["peaking_dc_db"]})
    return figures


def main():
    import fit
    from model.parameters import ParameterError, Parameters

    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked limits, on the schematic netlists")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--parameters", help="take the parameter set from this file in place of the block fit")
    args = parser.parse_args()
    started = time.time()

    if args.out or args.corner:
        if not args.out or not (args.corner or args.parameters):
            parser.error("a run outside signoff needs --out, and --corner or --parameters")
        folder = Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise BenchError("not set: " + ", ".join(missing) + " (or give --out with --corner or --parameters)")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    # block fit
    before = children_cpu()
    path = folder / "parameters.json"
    if args.parameters:
        try:
            parameters = Parameters.load(args.parameters)
        except ParameterError as error:
            raise BenchError(str(error)) from None
        print(f"# parameter set from {args.parameters}, no block fit")
    else:
        try:
            if args.corner:
                header, netlist, vdd = fit.outside(args.corner, folder)
                corner = args.corner
            else:
                header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
                vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
            parameters, figures = fit.fit(folder / "fit", header, netlist, vdd, corner, supply=True)
        except fit.FAILURES as error:
            raise BenchError(f"block fit: {error}") from None
        fit.report(parameters, figures)
    parameters.save(path)
    cpu_fit = children_cpu() - before

    # linear loop, for small errors about the static offset of CP_l (and on its DC currents, bw_dc)
    try:
        figures = linear_figures(parameters)
    except ValueError as error:
        raise BenchError(f"linear loop: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # supply ripple at the reference rate that gives the spur limit, from the fit's step responses
    if parameters.supply:
        from measure.pushing import PushingError, Response, ripple_for_spur, ripple_gain
        try:
            gain = max(ripple_gain(Response(step.delta_v, step.frequency_hz, step.edges_s, step.fraction),
                                   parameters.reference_hz, fit.oscillator.STEP_RISE) for step in parameters.supply.values())
            ripple = ripple_for_spur(gain, parameters.reference_hz, SPUR_DBC)
        except PushingError as error:
            raise BenchError(f"supply ripple: {error}") from None
        print(f"supply_ripple_gain_mhz_per_v = {gain / 1e6:.1f}")
        print(f"supply_ripple_mv = {ripple * 1e3:.2f}")

    # lock and relock with the logic
    before = children_cpu()
    records = simulate(folder / "cocotb", path)
    cpu_cocotb = children_cpu() - before
    results = {}
    for sense, record in records.items():
        try:
            results[sense] = timings(record)
        except MeasureError as error:
            raise BenchError(f"the {sense} run: {error}") from None
        for name, (value, reason) in results[sense].items():
            if reason:
                print(f"# {sense} sense: {name} stands at {value:g} because {reason}")
        bands = ", ".join(f"band {band} at N = {n}" for n, band in record["bands"].items())
        print(f"# {sense} sense (net pump mismatch {SENSES[sense]:+.2f}): {bands or 'no band held in lock'}")
    for name in ("lock_us", "relock_us"):
        both = {sense: results[sense][name][0] for sense in SENSES}
        for sense, value in both.items():
            print(f"{name[:-3]}_{sense}_us = {value:.3f}")
        sense, value = worse(both)
        print(f"# {name} set by the {sense} sense")
        print(f"{name} = {value:.3f}")
    # supply steps in lock
    try:
        steps = {sense: supply_figures(record) for sense, record in records.items()}
    except MeasureError as error:
        steps = None
        print(f"# no supply step figures: {error}")
    if steps:
        for sense, (drops, peak) in steps.items():
            print(f"supply_step_drops_{sense} = {drops}")
            for step in records[sense]["supply_steps"]:
                print(f"# {sense} sense, N = {step['n']}, {1e3 * step['delta_v']:+.0f} mV: largest phase error "
                      f"{step['peak_ps'] or math.nan:.0f} ps over {step['closed']} closed cycles")
        print(f"supply_step_drops = {sum(drops for drops, _ in steps.values())}")
        peaks = {sense: peak for sense, (_, peak) in steps.items()}
        if None in peaks.values():
            print("# no largest phase error of the supply steps: a step closed fewer than half its PFD cycles")
        else:
            print(f"supply_step_peak_ps = {worse(peaks)[1]:.1f}")

    handover = {sense: records[sense]["handover_error_ps"] for sense in SENSES}
    if all(isinstance(value, (int, float)) for value in handover.values()):
        for sense, value in handover.items():
            print(f"handover_error_{sense}_ps = {value:.1f}")
        print(f"handover_error_ps = {worse(handover)[1]:.1f}")
    else:
        print("# no largest phase error after the handover, because a run never handed over to CP_l")

    print(f"# {(time.time() - started) / 60:.2f} minutes")
    print(f"cpu_fit_min = {cpu_fit / 60:.2f}")
    print(f"cpu_cocotb_min = {cpu_cocotb / 60:.2f}")
    print(f"cpu_min = {(cpu_fit + cpu_cocotb) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
