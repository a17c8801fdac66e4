import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from common import *


async def first_high(dut, name, limit):
    for cycle in range(limit):
        await RisingEdge(dut.ref_clk)
        await Timer(20, unit="ns")
        if int(getattr(dut, name).value):
            return cycle + 1
    raise AssertionError(f"{name} not high in {limit} cycles")


@cocotb.test()
async def start_up_on_ports(dut):
    """The same sequence as the RTL's, read at the ports alone."""
    start_clocks(dut, ring_tap(dut))
    await reset(dut)
    bias = await first_high(dut, "bias_en", 10)
    search = bias + await first_high(dut, "pre", 40)
    acquire = search + await first_high(dut, "acq_en", 120)
    track = acquire + await first_high(dut, "trk_en", 120)
    locked = track + await first_high(dut, "out_en", 120)
    assert (search - bias, acquire - search, track - acquire, locked - track) == (16, 81, 65, 65)
    assert int(dut.band.value) == 4 and int(dut.lock.value) == 1

    await ClockCycles(dut.ref_clk, 8)
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["lock"] == 1 and fields["state"] == LOCKED and fields["band"] == 4
    assert await apb_read(dut, CTRL) == 0x3

    # fb_tc at one tap edge in four
    pulses = 0
    for _ in range(64):
        await RisingEdge(dut.tap)
        await Timer(1, unit="ns")
        pulses += int(dut.fb_tc.value)
    assert pulses == 16
