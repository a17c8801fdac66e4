import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from common import *

TAP_32 = 8000
TAP_24 = 10667


async def cold_start(dut, tap_period=TAP_32):
    tap = start_clocks(dut, ring_tap(dut, tap_period) if tap_period in (TAP_32, TAP_24) else tap_period)
    recorder = Recorder(dut)
    await reset(dut)
    cocotb.start_soon(recorder.run())
    return tap, recorder


@cocotb.test()
async def start_up_sequence(dut):
    tap, recorder = await cold_start(dut)
    await wait_state(dut, LOCKED, 400)
    await ClockCycles(dut.ref_clk, 4)

    bias = recorder.first(lambda v: v["bias_en"])
    search = recorder.first(lambda v: v["state"] == SEARCH)
    acquire = recorder.first(lambda v: v["acq_en"])
    track = recorder.first(lambda v: v["trk_en"])
    locked = recorder.first(lambda v: v["out_en"])
    dut._log.info(f"bias {bias}, search {search}, acquire {acquire}, track {track}, lock flag {locked}")

    # four trials of 20 cycles and one for the result; 64 cycles in the window and one for the
    # phase sample; 64 for the monitor window and one for its result
    assert search - bias == 16
    assert acquire - search == 81
    assert track - acquire == 65
    assert locked - track == 65
    assert locked * REFERENCE_NS < 9500

    # pump enables and precharge move only on the falling edge; pre and CP_h swap on one edge, as do CP_h and CP_l
    for name in ("pre", "acq_en", "trk_en"):
        for cycle, edge, value in recorder.changes(name):
            assert edge == "fall", f"{name} changed at the rising edge of cycle {cycle}"
    assert recorder.changes("pre")[-1][:2] == recorder.changes("acq_en")[0][:2]
    assert recorder.changes("acq_en")[-1][:2] == recorder.changes("trk_en")[0][:2]
    assert int(dut.lock.value) == 1 and int(dut.out_en.value) == 1
    assert not any(v["out_en"] for c, e, v in recorder.samples if c < locked)


@cocotb.test()
async def acquisition_time_out_then_fail(dut):
    tap, recorder = await cold_start(dut)
    dut.phase_err.value = 1
    await wait_state(dut, FAIL, 1200)
    await ClockCycles(dut.ref_clk, 4)

    acquire = [c for c, e, v in recorder.changes("acq_en") if v == 1]
    ends = [c for c, e, v in recorder.changes("acq_en") if v == 0]
    assert len(acquire) == 2 and len(ends) == 2
    assert [end - begin for begin, end in zip(acquire, ends)] == [256, 256]
    assert acquire[1] - ends[0] == 81
    assert int(dut.acq_en.value) == 0 and int(dut.trk_en.value) == 0
    assert int(dut.bias_en.value) == 1 and int(dut.out_en.value) == 0
    assert status_fields(await apb_read(dut, STATUS))["cal_fail"] == 1


@cocotb.test()
async def search_out_of_reach_then_fail(dut):
    # 400 MHz at the tap, so every band counts 204 against 64
    tap, recorder = await cold_start(dut, 2500)
    cycles = await wait_state(dut, FAIL, 400)
    assert not recorder.changes("acq_en")
    searches = [c for c, e, v in recorder.samples if e == "rise" and v["state"] == SEARCH]
    assert len(searches) == 2 * 81
    await ClockCycles(dut.ref_clk, 8)
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["cal_fail"] == 1 and fields["state"] == FAIL and fields["acquire"] == 0


@cocotb.test()
async def track_time_out_searches_again(dut):
    tap, recorder = await cold_start(dut)
    await wait_state(dut, TRACK, 400)
    # one cycle out of the window every 50 keeps the lock flag away
    for _ in range(6):
        await ClockCycles(dut.ref_clk, 49)
        await FallingEdge(dut.ref_clk)
        dut.phase_err.value = 1
        await FallingEdge(dut.ref_clk)
        dut.phase_err.value = 0
    assert int(dut.control.state.value) == SEARCH or int(dut.control.state.value) == ACQUIRE
    track = recorder.changes("trk_en")
    assert [value for _, _, value in track] == [1, 0] and track[1][0] - track[0][0] == 256
    assert not recorder.changes("out_en")


async def lock_then(dut, tap_period=TAP_32):
    tap, recorder = await cold_start(dut, tap_period)
    await wait_state(dut, LOCKED, 400)
    return tap, recorder


@cocotb.test()
async def loss_of_lock_on_phase(dut):
    tap, recorder = await lock_then(dut)
    await FallingEdge(dut.ref_clk)
    dut.phase_err.value = 1
    await ClockCycles(dut.ref_clk, 31, rising=False)
    dut.phase_err.value = 0
    await ClockCycles(dut.ref_clk, 10)
    assert int(dut.control.state.value) == LOCKED
    assert status_fields(await apb_read(dut, STATUS))["lol"] == 0

    dut.phase_err.value = 1
    await ClockCycles(dut.ref_clk, 32, rising=False)
    dut.phase_err.value = 0
    await ClockCycles(dut.ref_clk, 3)
    assert int(dut.control.state.value) == SEARCH
    assert int(dut.out_en.value) == 0 and int(dut.lock.value) == 0 and int(dut.bias_en.value) == 1
    assert status_fields(await apb_read(dut, STATUS))["lol"] == 1
    await wait_state(dut, LOCKED, 400)
    assert status_fields(await apb_read(dut, STATUS))["lol"] == 1


@cocotb.test()
async def loss_of_lock_on_count(dut):
    tap, recorder = await lock_then(dut)
    # 2% slow: 251 counts against 256
    tap.period_ps = lambda: 8163
    cycles = await wait_state(dut, SEARCH, 140)
    assert cycles <= 128
    assert status_fields(await apb_read(dut, STATUS))["lol"] == 1


@cocotb.test()
async def n_write_restarts_with_the_bias_on(dut):
    tap, recorder = await lock_then(dut)
    locked = recorder.cycle
    await apb_write(dut, CTRL, 0x1)
    tap.period_ps = ring_tap(dut, TAP_24)
    cycles = await wait_state(dut, SEARCH, 20)
    assert int(dut.nsel.value) == 0 and int(dut.out_en.value) == 0
    await wait_state(dut, LOCKED, 400)
    assert not [c for c, e, v in recorder.changes("bias_en") if c > locked]
    relock = recorder.cycle - locked
    dut._log.info(f"relock at N = 24 after {relock} cycles")
    assert relock * REFERENCE_NS < 9000

    # fb_tc at one tap edge in three
    pulses = 0
    for _ in range(60):
        await RisingEdge(dut.tap)
        await Timer(1, unit="ns")
        pulses += int(dut.fb_tc.value)
    assert pulses == 20
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["lol"] == 0 and fields["lock"] == 1
    assert await apb_read(dut, MONITOR) == (192 << 16) | 192

    # the same N again restarts nothing
    await apb_write(dut, CTRL, 0x1)
    await ClockCycles(dut.ref_clk, 10)
    assert int(dut.control.state.value) == LOCKED

    await apb_write(dut, CTRL, 0x3)
    tap.period_ps = ring_tap(dut, TAP_32)
    await wait_state(dut, SEARCH, 20)
    await wait_state(dut, LOCKED, 400)
    assert int(dut.nsel.value) == 1


@cocotb.test()
async def restart_bit_and_fail_exit(dut):
    tap, recorder = await cold_start(dut, 2500)
    await wait_state(dut, FAIL, 400)
    tap.period_ps = lambda: TAP_32
    await apb_write(dut, CTRL, 0x7)
    assert (await apb_read(dut, CTRL)) == 0x3
    await wait_state(dut, SEARCH, 20)
    await wait_state(dut, LOCKED, 400)
    await apb_write(dut, CTRL, 0x7)
    await wait_state(dut, SEARCH, 20)
    assert status_fields(await apb_read(dut, STATUS))["lol"] == 0


@cocotb.test()
async def enable_off_and_on(dut):
    tap, recorder = await lock_then(dut)
    await apb_write(dut, CTRL, 0x2)
    await wait_state(dut, OFF, 20)
    await ClockCycles(dut.ref_clk, 2)
    for name in ("bias_en", "pre", "acq_en", "trk_en", "out_en", "lock"):
        assert int(getattr(dut, name).value) == 0, name
    await apb_write(dut, CTRL, 0x3)
    bias = await wait_state(dut, BIAS, 20)
    search = await wait_state(dut, SEARCH, 40)
    assert search == 16
    await wait_state(dut, LOCKED, 400)


@cocotb.test()
async def reference_stops(dut):
    tap = start_clocks_without_reference(dut)
    reference = cocotb.start_soon(Clock(dut.ref_clk, REFERENCE_NS, unit="ns").start())
    await reset(dut)
    await wait_state(dut, LOCKED, 400)
    await ClockCycles(dut.ref_clk, 20)

    await FallingEdge(dut.ref_clk)
    reference.cancel()
    dut.ref_clk.value = 0
    edges = tap.edges
    while int(dut.lock.value):
        await RisingEdge(dut.tap)
        assert tap.edges - edges < 24, "lock still set 24 tap edges after the reference stopped"
    assert int(dut.out_en.value) == 0
    fields = status_fields(await apb_read(dut, STATUS))
    assert fields["lock"] == 0 and fields["lol"] == 1
    await Timer(5, unit="us")
    assert int(dut.lock.value) == 0 and int(dut.out_en.value) == 0

    # the lock pin stays low from the return until the new lock flag
    reference = cocotb.start_soon(Clock(dut.ref_clk, REFERENCE_NS, unit="ns").start())
    for _ in range(4):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        assert int(dut.lock.value) == 0 and int(dut.out_en.value) == 0
    assert int(dut.control.state.value) == SEARCH
    await wait_state(dut, LOCKED, 400)
    assert int(dut.lock.value) == 1


@cocotb.test()
async def reset_in_every_state(dut):
    tap = start_clocks(dut, TAP_32)
    for state in (BIAS, SEARCH, ACQUIRE, TRACK, LOCKED, FAIL):
        await reset(dut)
        dut.phase_err.value = 0
        if state == FAIL:
            dut.phase_err.value = 1
        await wait_state(dut, state, 1200)
        await ClockCycles(dut.ref_clk, 5)
        await Timer(7, unit="ns")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        for name in ("bias_en", "pre", "acq_en", "trk_en", "out_en", "lock", "band", "fb_tc"):
            assert int(getattr(dut, name).value) == 0, f"{name} after reset in state {state}"
        assert int(dut.nsel.value) == 1
    dut.phase_err.value = 0
    await reset(dut)
    await wait_state(dut, LOCKED, 400)
