#!/usr/bin/env python3
"""Self-checking bench of pll_logic in Icarus, with the loop model as its plant, and the reset test.

Run by signoff as a command bench with no corners, or by hand with --out FOLDER (and --case NAME
to run some cases alone). Each case runs in a simulator of its own, because the model keeps its
own time from zero.
"""

import argparse
import concurrent.futures
import json
import math
import os
import resource
import re
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
CASES = ROOT / "tests" / "cases"
RESET_BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
GATES = ROOT / "build" / "logic" / "pll_logic.v"
KIT_VERILOG = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

TREF_NS = 32
OFF, BIAS, SEARCH, ACQUIRE, TRACK, LOCKED, FAIL = range(7)
CTRL, STATUS, MONITOR, TOLERANCE = 0x0, 0x4, 0x8, 0xC
LOCK_LIMIT_US = 40
RELOCK_LIMIT_US = 20
SLOW_RING = 0.6
# the drift case locks at the top of the control window
HIGH_LOCK_V = 0.85
# both drift cases: factor and time; band_drift_past_reach_followed drifts at DRIFT's rate over a longer time
DRIFT = 0.92
# supply steps in lock, down and back, then up and back, each followed for SUPPLY_HOLD cycles
SUPPLY_STEPS = (-0.06, 0.06, 0.06, -0.06)
SUPPLY_HOLD = 256
DRIFT_S = 200e-6
# written at every rising reference edge with --trace
TRACE_COLUMNS = ("time_us", "state", "band", "bias_en", "pre", "acq_en", "trk_en", "lock", "vcp_v", "vcz_v", "f_mhz")

# Known misses: case, the text of its miss, and the reason. The case still runs and prints its
# misses, and any other miss of it counts as a failure. A listed case that passes stops the
# bench, so that its entry is taken off.
N32_TIE = ("band 3, the rule picks 4",
           "at vmid the typical fit's bands 3 and 4 give 60.13 and 67.19 tap edges in a trial against the "
           "target of 64; a trial that counts one edge more at band 3, as the tap's phase allows, ties "
           "them and the rule gives the lower band, which reaches 1.0 GHz at about 0.69 V and locks")
LISTED_MISSES = {
    "band_drift_past_reach": ("no lock flag 20 us after the loss of lock",
                              "the whole reach in 200 us, 0.145% a microsecond, is faster than the loop follows "
                              "inside the lock window: lock is lost at vcp 1.014 V before band 4's reach, and "
                              "the new band's error stays outside the window while the drift goes on; "
                              "band_drift_past_reach_followed drifts at the 8% case's rate and relocks"),
    "sweep_n32_gain0.7_phase0.0": N32_TIE,
    "sweep_n32_gain1.0_phase0.0": N32_TIE,
    "sweep_n32_gain1.3_phase0.0": N32_TIE,
}


def is_listed(case, miss, listed):
    return case in listed and listed[case][0] in miss


@dataclass
class Case:
    name: str
    kind: str
    n: int = 32
    phase: float = 0.37
    gain: float = 1.0
    share: float = 0.0
    # quiet: nothing disturbs the loop, so a monitor flag raised in lock is a false flag
    quiet: bool = False
    cycles: int = 0
    state: int = 0
    fit: str = "model_typical.json"
    # past_reach: drift at the rate of band_drift_8pct_slower in place of the whole reach in DRIFT_S
    follow: bool = False


def cases():
    found = [
        Case("cold_start_n32", "cold", 32, quiet=True),
        Case("cold_start_n24", "cold", 24, quiet=True),
        Case("relock_32_to_24", "relock", 32, quiet=True),
        Case("relock_24_to_32", "relock", 24, quiet=True),
        Case("target_outside_every_band", "out_of_reach"),
        Case("acquisition_never_ends", "held"),
        Case("band_drift_8pct_slower", "drift"),
        Case("band_drift_past_reach", "past_reach"),
        Case("band_drift_past_reach_followed", "past_reach", follow=True),
        Case("band_step_and_registers", "step"),
        Case("reference_stops", "stop"),
        Case("gain_high_slow", "cold", 32, gain=1.3, quiet=True, fit="model_slow.json"),
        Case("gain_low", "cold", 32, gain=0.7, quiet=True),
        Case("supply_step_n32", "supply", 32),
        Case("supply_step_n24", "supply", 24),
        Case("supply_step_slow_n32", "supply", 32, fit="model_slow.json"),
        Case("long_lock_n32", "long", 32, quiet=True, cycles=6400),
        Case("long_lock_n24", "long", 24, quiet=True, cycles=6400),
    ]
    for state in (OFF, BIAS, SEARCH, ACQUIRE, TRACK, LOCKED, FAIL):
        found.append(Case(f"reset_in_state_{state}", "reset", 32, state=state))
    for n in (32, 24):
        for share in (0.02, -0.02):
            sign = "fast" if share > 0 else "slow"
            found.append(Case(f"frequency_error_n{n}_{sign}", "frequency", n, share=share))
            found.append(Case(f"monitor_alone_n{n}_{sign}", "monitor", n, share=share))
    for n in (32, 24):
        for gain in (0.7, 1.0, 1.3):
            for phase in (0.0, 0.33, 0.67):
                found.append(Case(f"sweep_n{n}_gain{gain}_phase{phase}", "cold", n, phase=phase, gain=gain,
                                  quiet=True))
    return found


@dataclass
class Record:
    case: str
    misses: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    detect_windows: int = None
    false_flags: int = 0


# cases, run inside the simulator

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
    from cocotb.utils import get_sim_time
except ImportError:
    cocotb = None


@dataclass
class Window:
    end: int
    count: int
    freq_err: int
    phase_flag: int
    locked: bool


def first_flagged(windows):
    """Which window after an error raised the frequency flag first, counting from 1, or None."""
    for number, window in enumerate(windows, 1):
        if window.freq_err:
            return number
    return None


def false_flags(windows):
    """Flags of windows that ran wholly in lock."""
    return sum(1 for window in windows if window.locked and (window.freq_err or window.phase_flag))


class Run:
    """The logic, its plant and what was seen at every rising reference edge."""

    def __init__(self, dut, case):
        sys.path.insert(0, str(ROOT))
        from model.link import Link
        from model.parameters import Parameters

        self.dut = dut
        self.case = case
        self.parameters = Parameters.load(CASES / case.fit)
        self.link = Link(dut, self.parameters, phase=case.phase)
        self.link.gain = case.gain
        self.record = Record(case.name)
        self.cycle = 0
        self.states = []
        self.windows = []
        self.lol_events = 0
        self.indicator_rises = 0
        self.lock_rises = []
        self.reset_at = 0.0
        self.trace = []

    def check(self, condition, text):
        if not condition:
            self.record.misses.append(text)
        return condition

    def note(self, text):
        self.record.notes.append(text)

    def now_us(self):
        return get_sim_time("ns") / 1000

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.presetn.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        cocotb.start_soon(Clock(dut.pclk, 10, unit="ns").start(start_high=False))
        self.link.start()
        await Timer(100, unit="ns")
        await self.release()
        cocotb.start_soon(self.watch())

    async def release(self):
        await Timer(3, unit="ns")
        self.dut.rst_n.value = 1
        self.dut.presetn.value = 1
        self.reset_at = self.now_us()

    async def watch(self):
        dut = self.dut
        state = locked_since = None
        trk = lock = 0
        toggle = 0
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            previous, state = state, int(dut.control.state.value)
            self.states.append(state)
            if state != LOCKED:
                locked_since = None
            elif locked_since is None:
                locked_since = self.cycle
            if int(dut.monitor.done.value):
                whole = locked_since is not None and self.cycle - locked_since >= 64
                self.windows.append(Window(self.cycle, int(dut.monitor.count.value), int(dut.monitor.freq_err.value),
                                           int(dut.detector.phase_flag.value), whole))
            now = int(dut.control.lol_toggle.value)
            self.lol_events += now != toggle
            toggle = now
            now = int(dut.trk_en.value)
            self.indicator_rises += now and not trk
            trk = now
            now = int(dut.lock.value)
            if now and not lock:
                self.lock_rises.append(self.now_us())
            lock = now
            loop = self.link.loop
            self.trace.append([round(self.now_us() - self.reset_at, 6), state, int(dut.band.value),
                               *(int(getattr(dut, name).value) for name in ("bias_en", "pre", "acq_en", "trk_en")),
                               lock, round(loop.vcp, 6), round(loop.vcz, 6), round(loop.frequency() / 1e6, 4)])

    def write_trace(self, path):
        trace = {"case": self.case.name, "fit": str((CASES / self.case.fit).relative_to(ROOT)), "corner": self.parameters.corner,
                 "source": self.parameters.source, "ratio": self.case.n,
                 "target_mhz": self.case.n * self.parameters.reference_hz / 1e6, "columns": list(TRACE_COLUMNS),
                 "rows": self.trace}
        path.write_text(json.dumps(trace, separators=(",", ":")) + "\n")

    # bus

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        value = int(dut.prdata.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def status(self):
        word = await self.read(STATUS)
        names = ("lock", "acquire", "cal_fail", "freq_err", "phase_err", "lol")
        fields = {name: word >> bit & 1 for bit, name in enumerate(names)}
        fields.update(state=word >> 8 & 7, band=word >> 12 & 7)
        return fields

    # waiting

    async def until(self, condition, cycles):
        """Reference cycles until condition() holds at a rising edge, or None after cycles."""
        for k in range(cycles):
            await RisingEdge(self.dut.ref_clk)
            await Timer(1, unit="ns")
            if condition():
                return k + 1
        return None

    def state(self):
        return int(self.dut.control.state.value)

    async def plant_sampled(self):
        """From 1 ns after a rising edge to just after the plant's next sample of out_en, which
        credits clk_out with the quarter period before it."""
        await Timer(TREF_NS / 4, unit="ns")

    async def lock(self, limit_us, what):
        """Waits for the lock flag; returns the microseconds it took, or None after the limit."""
        start = self.now_us()
        cycles = await self.until(lambda: int(self.dut.lock.value) == 1, math.ceil(limit_us * 1000 / TREF_NS) + 1)
        if not self.check(cycles is not None, f"no lock flag {limit_us} us after {what}"):
            return None
        return self.now_us() - start

    async def first_lock(self, n):
        """Starts the run at ratio n and waits for the lock flag, as lock() does."""
        await self.start()
        if n == 24:
            await self.write_n(24)
        return await self.lock(LOCK_LIMIT_US, "reset")

    async def write_n(self, n):
        await self.write(CTRL, 0x1 | (n == 32) << 1)

    def expected_band(self, n):
        """The band that the search rule picks on the model's frequencies at vmid."""
        from model.search import ideal_count, pick
        oscillator = self.parameters.oscillator
        vmid = self.parameters.vmid_v
        return pick(lambda band: ideal_count(oscillator.at(band, vmid) * self.link.loop.scale[band], n), n)



async def cold(run, case):
    took = await run.first_lock(case.n)
    if took is None:
        return
    run.note(f"lock flag {took:.2f} us after reset")
    band, ok = run.expected_band(case.n)
    run.check(int(run.dut.band.value) == band, f"band {int(run.dut.band.value)}, the rule picks {band}")
    run.check(int(run.dut.nsel.value) == (case.n == 32), "nsel does not match N")

    # the lock holds with the indicator asserted once and lol clear
    await ClockCycles(run.dut.ref_clk, 256)
    run.check(run.indicator_rises == 1, f"lock indicator asserted {run.indicator_rises} times")
    run.check(run.lol_events == 0, f"{run.lol_events} losses of lock")
    run.check(run.state() == LOCKED, f"state {run.state()} after 256 cycles of lock")
    fields = await run.status()
    run.check(fields["lol"] == 0 and fields["lock"] == 1 and fields["state"] == LOCKED,
              f"STATUS {fields} in lock")
    run.check(run.link.clk_out_edges > 0, "no clk_out edge in lock")


async def relock(run, case):
    if await run.first_lock(case.n) is None:
        return
    await ClockCycles(run.dut.ref_clk, 128)

    other = 56 - case.n
    before = run.cycle
    edges = run.link.clk_out_edges
    await run.write_n(other)
    left = await run.until(lambda: run.state() != LOCKED, 8)
    if not run.check(left is not None, "no restart 8 cycles after the write of N"):
        return
    run.check(int(run.dut.out_en.value) == 0, "out_en still high after the restart")
    await run.plant_sampled()
    run.note(f"{run.link.clk_out_edges - edges} clk_out edges at the old N before the restart")
    edges = run.link.clk_out_edges
    start = run.now_us()
    took = await run.lock(RELOCK_LIMIT_US, f"the write of N = {other}")
    if took is None:
        return
    # the plant counts clk_out a quarter period after each edge
    await Timer(TREF_NS / 4 - 1, unit="ns")
    run.check(run.link.clk_out_edges - edges == 0,
              f"{run.link.clk_out_edges - edges} clk_out edges between the restart and the lock flag")
    run.note(f"relock {run.now_us() - start:.2f} us after N = {other}")
    run.check(run.indicator_rises == 2, f"lock indicator asserted {run.indicator_rises} times over two locks")
    band, ok = run.expected_band(other)
    run.check(int(run.dut.band.value) == band, f"band {int(run.dut.band.value)} at N = {other}, the rule picks {band}")
    await ClockCycles(run.dut.ref_clk, 256)
    fields = await run.status()
    run.check(fields["lol"] == 0 and fields["lock"] == 1, f"STATUS {fields} after the relock")
    monitor = await run.read(MONITOR)
    run.check(monitor >> 16 == 8 * other and abs((monitor & 0x3FF) - 8 * other) <= 1,
              f"MONITOR count {monitor & 0x3FF}, expected {monitor >> 16} at N = {other}")


async def out_of_reach(run, case):
    # every band at 0.6 of its speed: band 7 reaches 878 MHz at the top of the window
    run.link.scale_band(SLOW_RING)
    await run.start()
    # the retry follows the failed search at once, so the searches are told apart by the search's busy
    searches = 0
    busy = 0
    pumped = False
    for _ in range(400):
        await RisingEdge(run.dut.ref_clk)
        await Timer(1, unit="ns")
        now = int(run.dut.search.busy.value)
        searches += now and not busy
        busy = now
        pumped = pumped or int(run.dut.acq_en.value) or int(run.dut.trk_en.value)
        if run.state() == FAIL:
            break
    run.check(run.state() == FAIL, f"state {run.state()} after 400 cycles, not fail")
    run.check(searches == 2, f"{searches} searches before cal_fail")
    run.check(not pumped, "a pump enabled")
    await ClockCycles(run.dut.ref_clk, 64)
    fields = await run.status()
    run.check(fields["cal_fail"] == 1 and fields["lock"] == 0, f"STATUS {fields} after the failed search")
    run.check(int(run.dut.bias_en.value) == 1 and not int(run.dut.out_en.value), "bias off or output open in fail")
    run.check(run.link.clk_out_edges == 0, f"{run.link.clk_out_edges} clk_out edges without a lock")


async def held(run, case):
    # 3% fast at vmid, inside the search's reach, with the control held where the search left it
    run.link.frequency_error(0.03)
    await run.start()
    acquisitions = []
    begin = None
    for _ in range(1200):
        await RisingEdge(run.dut.ref_clk)
        await Timer(1, unit="ns")
        state = run.state()
        if state == ACQUIRE and begin is None:
            begin = run.cycle
        elif state != ACQUIRE and begin is not None:
            acquisitions.append(run.cycle - begin)
            begin = None
        if state == FAIL:
            break
    run.check(run.state() == FAIL, f"state {run.state()} after 1200 cycles, not fail")
    run.check(acquisitions == [256, 256], f"acquisitions of {acquisitions} cycles before cal_fail")
    await ClockCycles(run.dut.ref_clk, 8)
    run.check(not int(run.dut.acq_en.value) and not int(run.dut.trk_en.value), "a pump enabled in fail")
    fields = await run.status()
    run.check(fields["cal_fail"] == 1, f"STATUS {fields} after two time-outs")
    run.check(run.link.clk_out_edges == 0, f"{run.link.clk_out_edges} clk_out edges without a lock")


async def drift(run, case):
    # From the lock point of the fit the band follows an 8% drift inside the pumps' reach, so the
    # ring is slowed once the search has picked its band, and the loop locks at the top of the
    # control window, where a search followed by a change of supply or temperature can leave it.
    await run.start()
    if not run.check(await run.until(lambda: run.state() == ACQUIRE, 400) is not None, "no acquisition after reset"):
        return
    band = int(run.dut.band.value)
    slower = case.n * run.parameters.reference_hz / run.parameters.oscillator.at(band, HIGH_LOCK_V)
    run.link.scale_band(slower)
    if await run.lock(LOCK_LIMIT_US, "reset") is None:
        return
    run.note(f"band {band} locked at vcp {run.link.loop.vcp:.3f} V with every band {100 * (1 - slower):.1f}% slower")
    run.link.drift(DRIFT, DRIFT_S, band)
    start = len(run.link.loop.ref_edges)
    lost = await run.until(lambda: run.state() != LOCKED, 6800)
    errors = [abs(e) for e in run.link.phase_errors()[start:] if not math.isnan(e)]
    run.note(f"vcp {run.link.loop.vcp:.3f} V, vcz {run.link.loop.vcz:.3f} V at the end of the drift, largest phase "
             f"error {1e12 * max(errors, default=math.nan):.0f} ps")
    if not run.check(lost is not None, f"band {band} 8% slower over 200 us and no loss of lock"):
        return
    run.note(f"loss of lock {lost * TREF_NS / 1000:.1f} us into the drift")
    took = await relock_after_loss(run)
    if took is not None:
        run.note(f"lock flag {took:.2f} us after the loss, band {band} to {int(run.dut.band.value)}")


async def relock_after_loss(run):
    """Lock flag after a loss of lock, with the output closed and lol set in between."""
    await run.plant_sampled()
    edges = run.link.clk_out_edges
    took = await run.lock(RELOCK_LIMIT_US, "the loss of lock")
    if took is None:
        return None
    await Timer(TREF_NS / 4 - 1, unit="ns")
    run.check(run.link.clk_out_edges == edges,
              f"{run.link.clk_out_edges - edges} clk_out edges between the loss of lock and the lock flag")
    run.check((await run.status())["lol"] == 1, "lol not set after the loss")
    return took


async def past_reach(run, case):
    # Every band drifts slower from an ordinary lock until the locked band's last measured point
    # falls short of the target, and then by the 8% of band_drift_8pct_slower. The model holds a
    # band at its last measured point and the pumps reach that far, so a smaller drift is followed.
    await run.start()
    if await run.lock(LOCK_LIMIT_US, "reset") is None:
        return
    await ClockCycles(run.dut.ref_clk, 128)
    band = int(run.dut.band.value)
    top_v, top_hz = run.parameters.oscillator.bands[band][-1]
    reach = case.n * run.parameters.reference_hz / (top_hz * run.link.loop.scale[band])
    run.note(f"band {band} locked at vcp {run.link.loop.vcp:.3f} V, and reaches the target up to "
             f"{100 * (1 - reach):.1f}% slower, at its last point {top_v:.2f} V")
    span = DRIFT_S * (1 - reach * DRIFT) / (1 - DRIFT) if case.follow else DRIFT_S
    run.link.drift(reach * DRIFT, span)
    begin = run.now_us()
    start = len(run.states)
    lost = await run.until(lambda: run.state() != LOCKED, math.ceil(span * 1e9 / TREF_NS))
    if not run.check(lost is not None, f"band {band} {100 * (1 - reach * DRIFT):.1f}% slower over "
                                        f"{span * 1e6:.0f} us and no loss of lock"):
        return
    run.note(f"loss of lock {run.now_us() - begin:.1f} us into the drift, vcp {run.link.loop.vcp:.3f} V, "
             f"band {band} {100 * (1 - run.link.loop.scale[band]):.1f}% slower")
    run.check(int(run.dut.out_en.value) == 0 and int(run.dut.lock.value) == 0, "output open after the loss")
    took = await relock_after_loss(run)
    if took is None:
        return
    run.check(SEARCH in run.states[start:], "no search after the loss of lock")
    run.check(run.lol_events == 1, f"{run.lol_events} losses of lock")
    run.check(run.indicator_rises == 2, f"lock indicator asserted {run.indicator_rises} times over two locks")
    run.note(f"lock flag {took:.2f} us after the loss, band {band} to {int(run.dut.band.value)}, "
             f"vcp {run.link.loop.vcp:.3f} V")

    # the new band follows the rest of the drift
    left = span * 1e6 - (run.now_us() - begin)
    await ClockCycles(run.dut.ref_clk, max(0, math.ceil(left * 1000 / TREF_NS)) + 64)
    run.check(run.state() == LOCKED and run.lol_events == 1,
              f"state {run.state()} and {run.lol_events} losses at the end of the drift")
    run.note(f"vcp {run.link.loop.vcp:.3f} V at the end of the drift")


async def step(run, case):
    await run.start()
    if await run.lock(LOCK_LIMIT_US, "reset") is None:
        return
    await ClockCycles(run.dut.ref_clk, 128)

    # registers in lock
    run.check(await run.read(CTRL) == 0x3, "CTRL after reset")
    run.check(await run.read(TOLERANCE) == 0x2, "TOLERANCE after reset")
    monitor = await run.read(MONITOR)
    run.check(monitor >> 16 == 256 and abs((monitor & 0x3FF) - 256) <= 1, f"MONITOR {monitor:#x} in lock")
    fields = await run.status()
    run.check(fields == {"lock": 1, "acquire": 0, "cal_fail": 0, "freq_err": 0, "phase_err": 0, "lol": 0,
                         "state": LOCKED, "band": int(run.dut.band.value)}, f"STATUS {fields} in lock")
    await run.write(TOLERANCE, 0x5)
    run.check(await run.read(TOLERANCE) == 0x5, "TOLERANCE write")
    await run.write(TOLERANCE, 0x2)

    # the locked band steps 5% slow: loss of lock, search, lock again
    band = int(run.dut.band.value)
    run.link.scale_band(0.95, band)
    lost = await run.until(lambda: run.state() != LOCKED, 64)
    if not run.check(lost is not None, "no loss of lock 64 cycles after a 5% step"):
        return
    run.check(int(run.dut.out_en.value) == 0 and int(run.dut.lock.value) == 0, "output open after the loss")
    await run.plant_sampled()
    edges = run.link.clk_out_edges
    took = await run.lock(RELOCK_LIMIT_US, "the loss of lock")
    if took is None:
        return
    await Timer(TREF_NS / 4 - 1, unit="ns")
    run.check(run.link.clk_out_edges == edges,
              f"{run.link.clk_out_edges - edges} clk_out edges between the loss of lock and the lock flag")
    run.note(f"lock flag {took:.2f} us after the loss, band {band} to {int(run.dut.band.value)}")

    # lol is sticky and clears on a written 1 alone
    await ClockCycles(run.dut.ref_clk, 8)
    run.check((await run.status())["lol"] == 1, "lol not set after the loss")
    await run.write(STATUS, 0xFFFF_FFDF)
    run.check((await run.status())["lol"] == 1, "lol cleared by a 0")
    await run.write(STATUS, 0x20)
    fields = await run.status()
    run.check(fields["lol"] == 0 and fields["lock"] == 1, f"STATUS {fields} after writing 1 to lol")
    await ClockCycles(run.dut.ref_clk, 128)
    run.check((await run.status())["lol"] == 0, "lol set again in lock")


async def supply(run, case):
    """The ring follows its measured response to each supply step, and the lock flag must hold."""
    if await run.first_lock(case.n) is None:
        return
    await ClockCycles(run.dut.ref_clk, 128)
    window = run.parameters.pfd.window_lead_s
    for delta in SUPPLY_STEPS:
        await FallingEdge(run.dut.ref_clk)
        first = len(run.link.loop.ref_edges)
        run.link.supply_step(delta)
        await ClockCycles(run.dut.ref_clk, SUPPLY_HOLD)
        errors = [abs(e) for e in run.link.phase_errors()[first:] if not math.isnan(e)]
        if run.check(errors, f"no closed PFD cycle after the {1e3 * delta:+.0f} mV step"):
            run.note(f"{1e3 * delta:+.0f} mV: largest phase error {1e12 * max(errors):.0f} ps, "
                     f"{sum(e > window for e in errors)} cycles outside the window")
    run.check(run.lol_events == 0 and run.state() == LOCKED and int(run.dut.lock.value) == 1,
              f"{run.lol_events} losses of lock, state {run.state()} and lock flag {int(run.dut.lock.value)} "
              f"after the supply steps")
    fields = await run.status()
    run.check(fields["lol"] == 0 and fields["lock"] == 1, f"STATUS {fields} after the supply steps")


async def stop(run, case):
    await run.start()
    if await run.lock(LOCK_LIMIT_US, "reset") is None:
        return
    await ClockCycles(run.dut.ref_clk, 128)
    run.link.stop_reference()
    stopped = run.now_us()
    # the tap runs on, and the lock pin and the output fall without a reference edge
    for _ in range(400):
        await RisingEdge(run.dut.tap)
        if not int(run.dut.lock.value):
            break
    run.check(not int(run.dut.lock.value), "lock still high 400 tap edges after the reference stopped")
    run.note(f"lock pin low {1000 * (run.now_us() - stopped):.0f} ns after the last reference edge")
    await Timer(100, unit="ns")
    run.check(not int(run.dut.out_en.value), "out_en still high without a reference")
    edges = run.link.clk_out_edges
    await Timer(2, unit="us")
    fields = await run.status()
    run.check(fields["lock"] == 0 and fields["lol"] == 1, f"STATUS {fields} without a reference")
    run.check(not int(run.dut.lock.value), "lock pin back up without a reference")
    run.check(run.link.clk_out_edges == edges, "clk_out edges without a reference")


async def reset_case(run, case):
    if case.state == FAIL:
        run.link.scale_band(SLOW_RING)
    await run.start()
    if case.state == OFF:
        if await run.lock(LOCK_LIMIT_US, "reset") is None:
            return
        await run.write(CTRL, 0x2)
    reached = await run.until(lambda: run.state() == case.state, 1200)
    if not run.check(reached is not None, f"state {case.state} never reached"):
        return
    await ClockCycles(run.dut.ref_clk, 5)
    await Timer(11, unit="ns")
    run.dut.rst_n.value = 0
    await Timer(1, unit="ns")
    outputs = {name: int(getattr(run.dut, name).value)
               for name in ("bias_en", "pre", "acq_en", "trk_en", "out_en", "lock", "band", "fb_tc")}
    run.check(not any(outputs.values()), f"outputs {outputs} in reset from state {case.state}")
    run.check(int(run.dut.nsel.value) == 1, "nsel not at its reset value")
    await ClockCycles(run.dut.ref_clk, 4)
    if case.state == FAIL:
        run.link.scale_band(1 / SLOW_RING)
    await run.release()
    took = await run.lock(LOCK_LIMIT_US, f"a reset in state {case.state}")
    if took is not None:
        run.note(f"lock flag {took:.2f} us after the reset")


async def frequency(run, case):
    if await run.first_lock(case.n) is None:
        return
    await ClockCycles(run.dut.ref_clk, 200)
    windows = len(run.windows)
    run.link.frequency_error(case.share)
    await ClockCycles(run.dut.ref_clk, 4 * 64)
    after = run.windows[windows:]
    run.note(f"window counts after the error: {[w.count for w in after]}")
    flagged = first_flagged(after)
    if run.check(flagged is not None, f"a {100 * case.share:+.0f}% error never flagged in {len(after)} windows"):
        run.record.detect_windows = flagged
        run.check(flagged <= 2, f"a {100 * case.share:+.0f}% error flagged in window {flagged}")


async def monitor(run, case):
    # Lock, then turn the sequencer off, which leaves the band and holds the control, so that
    # the error stays in the count and no search follows.
    if await run.first_lock(case.n) is None:
        return
    await run.write(CTRL, (case.n == 32) << 1)
    if not run.check(await run.until(lambda: run.state() == OFF, 16) is not None, "enable cleared and not off"):
        return
    await ClockCycles(run.dut.ref_clk, 140)
    windows = len(run.windows)
    run.link.frequency_error(case.share)
    await ClockCycles(run.dut.ref_clk, 4 * 64)
    after = run.windows[windows:]
    counts = [w.count for w in after]
    run.note(f"window counts after the error: {counts}")
    expected = 8 * case.n * (1 + case.share)
    run.check(all(abs(count - expected) <= 1 for count in counts[1:]),
              f"whole windows counted {counts[1:]}, not {expected:.1f} within 1")
    flagged = first_flagged(after)
    if run.check(flagged is not None, f"a {100 * case.share:+.0f}% error never flagged in {len(after)} windows"):
        run.record.detect_windows = flagged
        run.check(flagged <= 2, f"a {100 * case.share:+.0f}% error flagged in window {flagged}")
        run.check(all(w.freq_err for w in after[1:]), "a whole window of the error left unflagged")


async def long_lock(run, case):
    if await run.first_lock(case.n) is None:
        return
    await ClockCycles(run.dut.ref_clk, case.cycles)
    run.check(run.state() == LOCKED and run.lol_events == 0, f"state {run.state()}, {run.lol_events} losses")
    errors = [abs(e) for e in run.link.phase_errors()[-case.cycles:] if not math.isnan(e)]
    run.note(f"largest phase error over the last {case.cycles} cycles {1e12 * max(errors):.0f} ps")
    windows = [w for w in run.windows if w.locked]
    run.check(len(windows) >= case.cycles // 64 - 2, f"{len(windows)} monitor windows in lock")
    run.check(all(abs(w.count - 8 * case.n) <= 1 for w in windows), "a monitor count off by more than 1 in lock")


KINDS = {"cold": cold, "relock": relock, "out_of_reach": out_of_reach, "held": held, "drift": drift,
         "past_reach": past_reach, "step": step, "stop": stop, "supply": supply, "reset": reset_case,
         "frequency": frequency, "monitor": monitor, "long": long_lock}

if cocotb is not None:
    @cocotb.test()
    async def bench_case(dut):
        case = Case(**json.loads(os.environ["LOGIC_CASE"]))
        run = Run(dut, case)
        try:
            await KINDS[case.kind](run, case)
            run.check(run.link.unknown_reads == 0, f"{run.link.unknown_reads} outputs read as X or Z by the plant")
            if case.quiet:
                run.record.false_flags = false_flags(run.windows)
                run.check(run.lol_events == 0, f"{run.lol_events} losses of lock in a quiet case")
        finally:
            Path(os.environ["LOGIC_RECORD"]).write_text(json.dumps(asdict(run.record)))
            if os.environ.get("LOGIC_TRACE"):
                run.write_trace(Path(os.environ["LOGIC_TRACE"]))
        assert not run.record.misses, "; ".join(run.record.misses)


# the command

class BenchError(RuntimeError):
    pass


# the cases run in this many simulators at once, each case in its own folder
WORKERS = 4


def simulate(selected, folder, trace=False):
    from cocotb_tools.runner import get_runner

    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    build = folder / "build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="pll_logic", build_args=["-g2012"],
                     build_dir=build, always=True, timescale=("1ns", "1ps"), log_file=build / "build.log")
    except SystemExit:
        raise BenchError(f"the RTL does not build, see {build / 'build.log'}") from None

    # each case's simulator is a process of its own, so a thread is enough to wait for it
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda case: run_case(build, folder / case.name, case, trace), selected))


def run_case(build, where, case, trace):
    """One case in a simulator of its own, on the RTL built in build; its record, with a miss where
    the case did not run to its end."""
    from cocotb_tools.runner import get_results, get_runner

    where.mkdir(parents=True, exist_ok=True)
    record = where / "record.json"
    results = where / "results.xml"
    for stale in (record, results, where / "trace.json"):
        stale.unlink(missing_ok=True)
    env = {"LOGIC_CASE": json.dumps(asdict(case)), "LOGIC_RECORD": str(record)}
    if trace:
        env["LOGIC_TRACE"] = str(where / "trace.json")
    runner = get_runner("icarus")
    try:
        # the RTL is built already, so this build finds it up to date and only sets the runner up
        runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="pll_logic", build_args=["-g2012"],
                     build_dir=build, timescale=("1ns", "1ps"), log_file=where / "build.log")
        runner.test(test_module="logic", hdl_toplevel="pll_logic", build_dir=build, test_dir=where,
                    extra_env=env, seed=1, results_xml=str(results), log_file=where / "test.log")
    except SystemExit:
        pass
    try:
        _, failed = get_results(results)
        found = Record(**json.loads(record.read_text()))
    except (OSError, RuntimeError, ValueError, TypeError) as error:
        found = Record(case.name, misses=[f"the case did not run to its end: {error}"])
        failed = 1
    if failed and not found.misses:
        found.misses.append("the simulator reported a failure")
    return found


def reset_test(folder, sources, name):
    image = folder / f"reset_{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(RESET_BENCH),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"reset test ({name}) does not compile:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"reset_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"reset test ({name}) exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown:"):
            print(f"reset test ({name}) {line}")
    return unknown_count(result.stdout)


def unknown_count(log):
    """The reset test's count of unknown output bits, which must be printed exactly once and agree
    with the bits it listed."""
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} counts")
    listed = len(re.findall(r"^unknown: ", log, re.MULTILINE))
    if listed != int(found[0]):
        raise BenchError(f"the reset test counted {found[0]} unknown bits and listed {listed}")
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--case", action="append", help="run this case alone (repeatable)")
    parser.add_argument("--trace", action="store_true",
                        help="write each case's state, pump enables, filter nodes and frequency to trace.json")
    args = parser.parse_args(argv)
    if not args.out:
        parser.error("no run folder: give --out or run under signoff")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    selected = cases()
    known = {case.name for case in selected}
    for name in LISTED_MISSES:
        if name not in known:
            sys.exit(f"logic bench: listed miss {name} is not a case: take it off the list")
    if args.case:
        missing = [name for name in args.case if name not in known]
        if missing:
            parser.error(f"no case {missing[0]}")
        selected = [case for case in selected if case.name in args.case]

    try:
        if not GATES.exists():
            raise BenchError(f"{GATES.relative_to(ROOT)} is missing: run make all first")
        unknown = max(reset_test(folder, sorted((ROOT / "rtl").glob("*.sv")), "rtl"),
                      reset_test(folder, [GATES, KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"],
                                 "gates"))
        records = simulate(selected, folder, args.trace)
    except (BenchError, ImportError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"logic bench: {error}")

    for record in records:
        for note in record.notes:
            print(f"case {record.case}: {note}")
        listed = [is_listed(record.case, miss, LISTED_MISSES) for miss in record.misses]
        for miss, known in zip(record.misses, listed):
            print(f"case {record.case}: {'LISTED MISS' if known else 'MISS'} {miss}")
        if not all(listed):
            print(f"case {record.case}: miss")
        elif listed:
            print(f"case {record.case}: listed miss, {LISTED_MISSES[record.case][1]}")
        else:
            print(f"case {record.case}: pass")
    print(f"cases run {len(records)}, missed {sum(1 for r in records if r.misses)}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(time.process_time() - started + children.ru_utime + children.ru_stime) / 60:.3g}")

    try:
        figures = summary(records, selected, LISTED_MISSES)
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
    figures["reset_unknown_outputs"] = unknown
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value}")
    # a monitor figure that could not be measured is not printed, so that its row fails
    for name, value in figures.items():
        if value is None and not args.case:
            print(f"no {name}: the cases that measure it missed")


def summary(records, selected, listed=LISTED_MISSES):
    """Misses that are not listed, cases that showed their listed miss, the worst windows to flag
    a frequency error, and the false flags in lock."""
    if [r.case for r in records] != [c.name for c in selected]:
        raise BenchError("the records do not match the cases run")
    for record in records:
        if record.case in listed and not record.misses:
            raise BenchError(f"listed miss {record.case} now passes: take it off the list")
    detect = [r.detect_windows for r, c in zip(records, selected) if c.kind in ("frequency", "monitor")]
    quiet = [r.false_flags for r, c in zip(records, selected) if c.quiet]
    return {"failures": sum(not is_listed(r.case, miss, listed) for r in records for miss in r.misses),
            "listed_misses": sum(any(is_listed(r.case, miss, listed) for miss in r.misses) for r in records),
            "monitor_detect_windows": max(detect) if detect and None not in detect else None,
            "monitor_false_flags": sum(quiet) if quiet else None}


if __name__ == "__main__":
    main()
