import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.search import pick

# the tap follows a new band two reference cycles late; until then it runs at the old band's rate
SETTLE = 2
# tap edges in the cycle before edge e reach band_search at edge e + 2
LATENCY = 2


class Ring:
    """Tap edges of each reference cycle for a table of counts per 16-cycle trial."""

    def __init__(self, counts):
        self.counts = counts
        self.bands = []

    def edges(self, cycle):
        band = self.bands[max(cycle - SETTLE, 0)]
        count = self.counts[band]
        return (cycle + 1) * count // 16 - cycle * count // 16


async def search(dut, counts, nsel, force=None):
    ring = Ring(counts)
    dut.nsel.value = nsel
    dut.force_band.value = force is not None
    dut.force_value.value = force or 0
    dut.start.value = 0
    dut.delta.value = 0

    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0

    # cycle k runs from edge k to edge k + 1; its edges are summed at edge k + 1 + LATENCY
    trials = []
    pending = [0] * LATENCY
    for cycle in range(100):
        band = int(dut.band.value)
        if int(dut.done.value):
            return band, bool(int(dut.ok.value)), cycle, trials
        if cycle % 20 == 0:
            trials.append(band)
        ring.bands.append(band)
        pending.append(ring.edges(cycle))
        dut.delta.value = pending.pop(0)
        await FallingEdge(dut.clk)
    raise AssertionError("no result in 100 cycles")


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.delta.value = 0
    dut.nsel.value = 1
    dut.force_band.value = 0
    dut.force_value.value = 0
    await Timer(100, unit="ns")
    dut.rst_n.value = 1


def patterns(rng):
    n_cases = []
    for n in (24, 32):
        goal = 2 * n
        reach = n // 4
        # every band too slow, too fast, exactly on target, ties, the edge of reach
        tables = [
            [goal // 4 + band for band in range(8)],
            [goal * 2 + band for band in range(8)],
            [goal] * 8,
            [goal - 30 + 7 * band for band in range(8)],
            [goal - 3, goal + 3, goal + 9, goal + 15, goal + 21, goal + 27, goal + 33, goal + 39],
            [goal - 60, goal - 50, goal - 40, goal - 30, goal - 20, goal - 10, goal - reach, goal + reach + 1],
            [goal - 60, goal - 50, goal - 40, goal - 30, goal - 20, goal - 10, goal - reach - 1, goal + reach + 1],
            [goal - 7 * 8 + 8 * band for band in range(8)],
            [goal + reach, goal + 20, goal + 30, goal + 40, goal + 50, goal + 60, goal + 70, goal + 80],
            [goal + reach + 1, goal + 20, goal + 30, goal + 40, goal + 50, goal + 60, goal + 70, goal + 80],
        ]
        n_cases += [(n, [max(0, value) for value in table]) for table in tables]
        # rising tables like a ring's bands, with random steps
        for _ in range(40):
            table = [rng.randint(goal // 3, goal + 10)]
            for _ in range(7):
                table.append(table[-1] + rng.randint(3, 16))
            n_cases.append((n, table))
        # tables in no order
        for _ in range(20):
            n_cases.append((n, [rng.randint(0, 160) for _ in range(8)]))
    return n_cases


@cocotb.test()
async def search_follows_the_rule(dut):
    await start(dut)
    rng = random.Random(3)
    cases = patterns(rng)
    misses = []
    for n, counts in cases:
        band, ok, cycles, trials = await search(dut, counts, 1 if n == 32 else 0)
        visited = []
        expected = pick(lambda band: visited.append(band) or counts[band], n)
        if (band, ok, trials) != (*expected, visited):
            misses.append((n, counts, (band, ok, trials), (*expected, visited)))
    assert not misses, f"{len(misses)} of {len(cases)} differ, first {misses[0]}"


@cocotb.test()
async def search_takes_four_trials(dut):
    await start(dut)
    # rising table; band 7 is the only one that ends after three trials
    for counts, trials in (([40 + 6 * band for band in range(8)], 4), ([20 + band for band in range(8)], 3)):
        band, ok, cycles, visited = await search(dut, counts, 1)
        assert cycles == 20 * trials and len(visited) == trials, f"{cycles} cycles, {visited}"


@cocotb.test()
async def forced_band(dut):
    await start(dut)
    counts = [200] * 8
    band, ok, cycles, visited = await search(dut, counts, 1, force=5)
    assert (band, ok, cycles, visited) == (5, True, 20, [5])
