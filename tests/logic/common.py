"""Clocks, reset and bus access shared by the module tests of the logic."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

REFERENCE_NS = 32
BUS_NS = 10

CTRL, STATUS, MONITOR, TOLERANCE = 0x0, 0x4, 0x8, 0xC

OFF, BIAS, SEARCH, ACQUIRE, TRACK, LOCKED, FAIL = range(7)


class Tap:
    """Tap clock whose period follows a callable of the band, read at every rising edge."""

    def __init__(self, signal, period_ps):
        self.signal = signal
        self.period_ps = period_ps
        self.edges = 0
        self.running = True

    async def run(self):
        self.signal.value = 0
        await Timer(1317, unit="ps")
        while True:
            if not self.running:
                self.signal.value = 0
                await Timer(1, unit="ns")
                continue
            period = self.period_ps()
            self.signal.value = 1
            self.edges += 1
            await Timer(period // 2, unit="ps")
            self.signal.value = 0
            await Timer(period - period // 2, unit="ps")


def ring_tap(dut, locked_ps=8000, bands_mhz=tuple(560 + 115 * band for band in range(8))):
    """Tap period for a test: a band's own frequency while the filter is precharged, as if
    the loop held the target otherwise."""
    def period():
        if dut.pre.value.is_resolvable and int(dut.pre.value):
            return round(8e6 / bands_mhz[int(dut.band.value)])
        return locked_ps
    return period


async def reset(dut, cycles=4):
    dut.rst_n.value = 0
    dut.presetn.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    dut.presetn.value = 1


def start_clocks(dut, tap_period_ps=8000):
    """Reference, bus clock and a tap; returns the tap so that a test can change its period."""
    dut.phase_err.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    cocotb.start_soon(Clock(dut.ref_clk, REFERENCE_NS, unit="ns").start())
    cocotb.start_soon(Clock(dut.pclk, BUS_NS, unit="ns").start(start_high=False))
    period = tap_period_ps if callable(tap_period_ps) else (lambda: tap_period_ps)
    tap = Tap(dut.tap, period)
    cocotb.start_soon(tap.run())
    return tap


async def apb_write(dut, address, data):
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


async def apb_read(dut, address):
    await RisingEdge(dut.pclk)
    dut.psel.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = address
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await FallingEdge(dut.pclk)
    assert int(dut.pready.value) == 1
    value = int(dut.prdata.value)
    await RisingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    return value


def status_fields(word):
    return {
        "lock": word & 1,
        "acquire": word >> 1 & 1,
        "cal_fail": word >> 2 & 1,
        "freq_err": word >> 3 & 1,
        "phase_err": word >> 4 & 1,
        "lol": word >> 5 & 1,
        "state": word >> 8 & 7,
        "band": word >> 12 & 7,
    }


async def wait_state(dut, state, limit):
    """Reference cycles until the sequencer is in state; fails after limit cycles."""
    for cycle in range(limit):
        await RisingEdge(dut.ref_clk)
        if int(dut.control.state.value) == state:
            return cycle + 1
    raise AssertionError(f"state {state} not reached in {limit} cycles, "
                         f"state is {int(dut.control.state.value)}")


OUTPUTS = ("bias_en", "pre", "acq_en", "trk_en", "out_en", "lock", "nsel", "band")


class Recorder:
    """Outputs sampled just after every rising and falling reference edge."""

    def __init__(self, dut):
        self.dut = dut
        self.samples = []
        self.cycle = 0

    async def run(self):
        while True:
            await RisingEdge(self.dut.ref_clk)
            self.cycle += 1
            await Timer(1, unit="ns")
            self.take("rise")
            await FallingEdge(self.dut.ref_clk)
            await Timer(1, unit="ns")
            self.take("fall")

    def take(self, edge):
        values = {name: int(getattr(self.dut, name).value) for name in OUTPUTS}
        values["state"] = int(self.dut.control.state.value)
        self.samples.append((self.cycle, edge, values))

    def first(self, condition, after=0):
        """First rising-edge cycle after cycle `after` at which condition(values) holds."""
        for cycle, edge, values in self.samples:
            if cycle > after and condition(values):
                return cycle
        return None

    def changes(self, name):
        """(cycle, edge, value) of every change of an output."""
        found = []
        for (_, _, before), (cycle, edge, after) in zip(self.samples, self.samples[1:]):
            if before[name] != after[name]:
                found.append((cycle, edge, after[name]))
        return found


def start_clocks_without_reference(dut, tap_period_ps=8000):
    """As start_clocks, for a test that starts and stops the reference itself."""
    dut.phase_err.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    cocotb.start_soon(Clock(dut.pclk, BUS_NS, unit="ns").start(start_high=False))
    tap = Tap(dut.tap, lambda: tap_period_ps)
    cocotb.start_soon(tap.run())
    return tap
