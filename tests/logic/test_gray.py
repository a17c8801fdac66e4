import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge, Timer

REFERENCE_PS = 32000


async def run_tap(dut, periods_ps, stop, edges):
    rng = random.Random(7)
    while not stop():
        period = periods_ps()
        dut.tap.value = 1
        edges.append(period)
        # up to 2% of period jitter keeps the sampling phase moving
        high = period // 2 + rng.randint(-period // 100, period // 100)
        await Timer(high, unit="ps")
        dut.tap.value = 0
        await Timer(period - high, unit="ps")


async def count_check(dut, period_ps, cycles):
    edges = []
    state = {"stop": False}
    cocotb.start_soon(Clock(dut.clk, REFERENCE_PS, unit="ps").start())
    dut.tap.value = 0
    dut.rst_n.value = 0
    await Timer(100, unit="ns")
    dut.rst_n.value = 1
    await Timer(1, unit="ns")
    cocotb.start_soon(run_tap(dut, lambda: period_ps, lambda: state["stop"], edges))

    total = 0
    deltas = []
    for _ in range(cycles):
        await RisingEdge(dut.clk)
        await ReadOnly()
        value = int(dut.delta.value)
        deltas.append(value)
        total += value
        await FallingEdge(dut.clk)
    state["stop"] = True

    # the edges still in the synchroniser arrive in the next three cycles
    for _ in range(3):
        await RisingEdge(dut.clk)
        await ReadOnly()
        total += int(dut.delta.value)
        await FallingEdge(dut.clk)
    assert total == len(edges), f"{total} counted, {len(edges)} tap edges"

    per_cycle = REFERENCE_PS // period_ps
    assert per_cycle - 1 <= min(deltas[4:]) <= max(deltas[4:]) <= per_cycle + 2
    return deltas


@cocotb.test()
async def counts_at_125_mhz(dut):
    deltas = await count_check(dut, 8000, 200)
    assert sum(deltas[10:74]) in (255, 256, 257)


@cocotb.test()
async def counts_at_93_mhz(dut):
    deltas = await count_check(dut, 10667, 200)
    assert sum(deltas[10:74]) in (191, 192, 193)


@cocotb.test()
async def counts_at_the_fastest_band(dut):
    # 1.7 GHz at fout/8, about 6.8 edges a reference cycle
    await count_check(dut, 4706, 200)


@cocotb.test()
async def gray_moves_one_bit(dut):
    cocotb.start_soon(Clock(dut.clk, REFERENCE_PS, unit="ps").start())
    cocotb.start_soon(Clock(dut.tap, 5002, unit="ps").start())
    dut.rst_n.value = 0
    await Timer(50, unit="ns")
    dut.rst_n.value = 1
    previous = 0
    seen = set()
    for _ in range(200):
        await Edge(dut.gray)
        await ReadOnly()
        value = int(dut.gray.value)
        assert bin(value ^ previous).count("1") == 1, f"{previous:05b} to {value:05b}"
        seen.add(value)
        previous = value
    assert len(seen) == 32
