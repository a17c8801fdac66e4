import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer


@cocotb.test()
async def bit_takes_two_edges(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.rst_n.value = 0
    dut.d.value = 1
    await ClockCycles(dut.clk, 2)
    assert int(dut.q.value) == 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.q.value) == 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.q.value) == 1

    await FallingEdge(dut.clk)
    dut.d.value = 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.q.value) == 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.q.value) == 0

    # reset clears at once, with no clock edge
    await FallingEdge(dut.clk)
    dut.d.value = 1
    await ClockCycles(dut.clk, 3)
    await Timer(2, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert int(dut.q.value) == 0


@cocotb.test()
async def reset_released_on_second_edge(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start(start_high=False))
    dut.rst_n.value = 0
    await Timer(23, unit="ns")
    assert int(dut.rst_n_out.value) == 0
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.rst_n_out.value) == 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.rst_n_out.value) == 1

    # asserted between edges
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert int(dut.rst_n_out.value) == 0


async def check_bus(dut, source_ns, target_ns, words, seed):
    rng = random.Random(seed)
    cocotb.start_soon(Clock(dut.source_clk, source_ns, unit="ns").start())
    cocotb.start_soon(Clock(dut.target_clk, target_ns, unit="ns").start(start_high=False))
    dut.source_rst_n.value = 0
    dut.target_rst_n.value = 0
    dut.load.value = 0
    dut.source_data.value = 0
    await Timer(3 * max(source_ns, target_ns), unit="ns")
    dut.source_rst_n.value = 1
    dut.target_rst_n.value = 1

    sent = []
    received = []

    async def watch():
        while True:
            await RisingEdge(dut.target_clk)
            await ReadOnly()
            if int(dut.taken.value):
                received.append(int(dut.target_data.value))

    cocotb.start_soon(watch())

    # the source changes its word every cycle, so a word sampled while moving would show
    for _ in range(words):
        await FallingEdge(dut.source_clk)
        word = rng.getrandbits(len(dut.source_data))
        load = rng.random() < 0.7
        dut.source_data.value = word
        dut.load.value = load
        if load and not int(dut.busy.value):
            sent.append(word)
    await FallingEdge(dut.source_clk)
    dut.load.value = 0
    await Timer(8 * max(source_ns, target_ns), unit="ns")

    assert len(sent) > 10
    assert received == sent, f"sent {sent[:8]}..., received {received[:8]}..."
    assert int(dut.busy.value) == 0


@cocotb.test()
async def bus_slow_to_fast(dut):
    await check_bus(dut, 32, 10, 300, 1)


@cocotb.test()
async def bus_fast_to_slow(dut):
    await check_bus(dut, 10, 32, 300, 2)
