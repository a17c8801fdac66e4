import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer


async def start(dut, mode):
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    dut.phase_err.value = 1
    dut.clear.value = 0
    dut.acquiring.value = mode == "acquiring"
    dut.tracking.value = mode == "tracking"
    dut.locked.value = mode == "locked"
    dut.window_done.value = 0
    dut.freq_err.value = 0
    await Timer(100, unit="ns")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0


async def run(dut, errors, watch, window_at=None, freq_err=0):
    """Drive phase_err from errors (one per cycle, after the falling edge) and report the
    first cycle at which watch is high, or None."""
    for cycle, error in enumerate(errors):
        dut.phase_err.value = error
        dut.window_done.value = cycle == window_at
        dut.freq_err.value = freq_err if cycle == window_at else 0
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(getattr(dut, watch).value):
            return cycle
        await FallingEdge(dut.clk)
    return None


@cocotb.test()
async def found_after_64_clean_cycles(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    await start(dut, "acquiring")
    # the sample taken at edge k is counted at edge k + 1
    assert await run(dut, [0] * 100, "found") == 64


@cocotb.test()
async def one_error_starts_the_count_again(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    await start(dut, "acquiring")
    errors = [0] * 60 + [1] + [0] * 100
    assert await run(dut, errors, "found") == 61 + 64


@cocotb.test()
async def not_found_unless_acquiring(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    await start(dut, "tracking")
    assert await run(dut, [0] * 100, "found") is None


@cocotb.test()
async def lost_after_32_errors(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    await start(dut, "locked")
    assert await run(dut, [0] * 10 + [1] * 40, "lost") == 10 + 32


@cocotb.test()
async def runs_of_31_errors_are_not_a_loss(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    await start(dut, "locked")
    errors = ([0] * 5 + [1] * 31) * 6
    assert await run(dut, errors, "lost") is None


@cocotb.test()
async def errors_ignored_before_the_lock_flag(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    for mode in ("acquiring", "tracking"):
        await start(dut, mode)
        assert await run(dut, [1] * 40, "lost", window_at=20, freq_err=1) is None


@cocotb.test()
async def lost_on_a_count_out_of_tolerance(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    await start(dut, "locked")
    assert await run(dut, [0] * 40, "lost", window_at=30, freq_err=1) == 30
    await start(dut, "locked")
    assert await run(dut, [0] * 40, "lost", window_at=30, freq_err=0) is None


@cocotb.test()
async def settled_at_a_clean_window(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    await start(dut, "tracking")
    assert await run(dut, [0] * 70, "settled", window_at=65) == 65
    # one error in the window
    await start(dut, "tracking")
    assert await run(dut, [0] * 10 + [1] + [0] * 60, "settled", window_at=65) is None
    # count out of tolerance
    await start(dut, "tracking")
    assert await run(dut, [0] * 70, "settled", window_at=65, freq_err=1) is None
    # window ends before 64 clean cycles
    await start(dut, "tracking")
    assert await run(dut, [0] * 70, "settled", window_at=60) is None


@cocotb.test()
async def phase_flag_per_window(dut):
    cocotb.start_soon(Clock(dut.clk, 32, unit="ns").start())
    await start(dut, "locked")
    await run(dut, [0] * 10 + [1] + [0] * 30, "lost", window_at=40)
    await RisingEdge(dut.clk)
    assert int(dut.phase_flag.value) == 1
    await FallingEdge(dut.clk)
    await run(dut, [0] * 41, "lost", window_at=40)
    await RisingEdge(dut.clk)
    assert int(dut.phase_flag.value) == 0
