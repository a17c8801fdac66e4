import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from common import *


@cocotb.test()
async def reset_values(dut):
    start_clocks(dut, ring_tap(dut))
    await reset(dut)
    await ClockCycles(dut.ref_clk, 8)
    assert await apb_read(dut, CTRL) == 0x3
    assert await apb_read(dut, TOLERANCE) == 0x2
    assert await apb_read(dut, MONITOR) >> 16 == 256
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields == {"lock": 0, "acquire": 0, "cal_fail": 0, "freq_err": 0, "phase_err": 0,
                      "lol": 0, "state": BIAS, "band": 0}
    for address in (0x1, 0x2, 0x3, 0x5, 0xD, 0xF):
        assert await apb_read(dut, address) == 0


@cocotb.test()
async def write_and_read_back(dut):
    start_clocks(dut, ring_tap(dut))
    await reset(dut)
    await apb_write(dut, TOLERANCE, 0xFFFF_FFF7)
    assert await apb_read(dut, TOLERANCE) == 0x7
    # restart reads as zero, band_force and band_value read back
    await apb_write(dut, CTRL, 0x5F)
    assert await apb_read(dut, CTRL) == 0x5B
    await apb_write(dut, CTRL, 0x3)
    assert await apb_read(dut, CTRL) == 0x3
    # STATUS and MONITOR ignore writes, bar lol
    await apb_write(dut, STATUS, 0xFFFF_FFDF)
    await apb_write(dut, MONITOR, 0xFFFF_FFFF)
    assert await apb_read(dut, MONITOR) >> 16 == 256


@cocotb.test()
async def forced_band(dut):
    start_clocks(dut, ring_tap(dut))
    await reset(dut)
    await wait_state(dut, LOCKED, 400)
    assert int(dut.band.value) == 4
    await apb_write(dut, CTRL, 0x3 | 0x4 | 0x8 | 6 << 4)
    await wait_state(dut, SEARCH, 20)
    cycles = await wait_state(dut, ACQUIRE, 100)
    assert cycles == 21
    assert int(dut.band.value) == 6
    await wait_state(dut, LOCKED, 400)
    await ClockCycles(dut.ref_clk, 8)
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["band"] == 6 and fields["state"] == LOCKED and fields["lock"] == 1


@cocotb.test()
async def monitor_counts(dut):
    tap = start_clocks(dut, ring_tap(dut))
    await reset(dut)
    await wait_state(dut, LOCKED, 400)
    await ClockCycles(dut.ref_clk, 140)
    word = await apb_read(dut, MONITOR)
    assert word >> 16 == 256 and abs((word & 0x3FF) - 256) <= 1
    assert status_fields(await apb_read(dut, STATUS))["freq_err"] == 0

    await apb_write(dut, CTRL, 0x1)
    tap.period_ps = ring_tap(dut, 10667)
    await wait_state(dut, SEARCH, 10)
    await wait_state(dut, LOCKED, 400)
    await ClockCycles(dut.ref_clk, 140)
    word = await apb_read(dut, MONITOR)
    assert word >> 16 == 192 and abs((word & 0x3FF) - 192) <= 1


@cocotb.test()
async def tolerance_sets_the_frequency_flag(dut):
    tap = start_clocks(dut, ring_tap(dut))
    await reset(dut)
    await wait_state(dut, LOCKED, 400)
    # 1.6% fast, 260 counts: out of the default tolerance of 2, inside a tolerance of 5
    await apb_write(dut, TOLERANCE, 5)
    await ClockCycles(dut.ref_clk, 8)
    tap.period_ps = lambda: 7874
    await ClockCycles(dut.ref_clk, 140)
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["freq_err"] == 0 and fields["lock"] == 1
    assert abs((await apb_read(dut, MONITOR) & 0x3FF) - 260) <= 1

    await apb_write(dut, TOLERANCE, 2)
    await wait_state(dut, SEARCH, 140)
    await ClockCycles(dut.ref_clk, 8)
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["freq_err"] == 1 and fields["lol"] == 1 and fields["lock"] == 0


@cocotb.test()
async def lol_sticky_and_cleared_by_one(dut):
    start_clocks(dut, ring_tap(dut))
    await reset(dut)
    await wait_state(dut, LOCKED, 400)
    await FallingEdge(dut.ref_clk)
    dut.phase_err.value = 1
    await ClockCycles(dut.ref_clk, 33, rising=False)
    dut.phase_err.value = 0
    await wait_state(dut, SEARCH, 10)
    await wait_state(dut, LOCKED, 400)
    await ClockCycles(dut.ref_clk, 8)
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["lol"] == 1 and fields["lock"] == 1
    assert fields["phase_err"] == 0

    await apb_write(dut, STATUS, 0xFFFF_FFDF)
    assert status_fields(await apb_read(dut, STATUS))["lol"] == 1
    await apb_write(dut, STATUS, 0x20)
    assert status_fields(await apb_read(dut, STATUS))["lol"] == 0
    await ClockCycles(dut.ref_clk, 100)
    assert status_fields(await apb_read(dut, STATUS))["lol"] == 0


@cocotb.test()
async def phase_flag_in_status(dut):
    start_clocks(dut, ring_tap(dut))
    await reset(dut)
    await wait_state(dut, LOCKED, 400)
    for _ in range(64):
        await FallingEdge(dut.ref_clk)
        dut.phase_err.value = 1
        await FallingEdge(dut.ref_clk)
        dut.phase_err.value = 0
        await ClockCycles(dut.ref_clk, 4, rising=False)
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["phase_err"] == 1 and fields["lock"] == 1 and fields["lol"] == 0
    await ClockCycles(dut.ref_clk, 140)
    assert status_fields(await apb_read(dut, STATUS))["phase_err"] == 0


@cocotb.test()
async def bus_reset_alone(dut):
    start_clocks(dut, ring_tap(dut))
    await reset(dut)
    await wait_state(dut, LOCKED, 400)
    await apb_write(dut, TOLERANCE, 9)
    await apb_write(dut, CTRL, 0x3 | 0x8 | 2 << 4)
    await FallingEdge(dut.pclk)
    dut.presetn.value = 0
    await ClockCycles(dut.pclk, 3)
    dut.presetn.value = 1
    await ClockCycles(dut.ref_clk, 10)
    assert await apb_read(dut, CTRL) == 0x3
    assert await apb_read(dut, TOLERANCE) == 0x2
    # the reference domain keeps its lock, because N is unchanged
    assert int(dut.control.state.value) == LOCKED
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["lock"] == 1 and fields["state"] == LOCKED
