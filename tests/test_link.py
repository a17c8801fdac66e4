import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "model_standin.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_typical.json"

import cocotb  # noqa: E402
from cocotb.triggers import ClockCycles, First, RisingEdge, Timer  # noqa: E402
from cocotb.utils import get_sim_time  # noqa: E402


def plant(dut):
    sys.path.insert(0, str(ROOT))
    from model.link import Link
    from model.parameters import Parameters
    return Link(dut, Parameters.load(PARAMETERS), phase=0.37)


async def reset_and_lock(dut, link, cycles=1500):
    dut.rst_n.value = 0
    for name in ("pclk", "presetn", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    link.start()
    await Timer(100, "ns")
    dut.rst_n.value = 1
    lock = RisingEdge(dut.lock)
    result = await First(lock, ClockCycles(dut.ref_clk, cycles))
    assert result is lock, f"no lock flag in {cycles} reference cycles"


# cases run inside the simulator

@cocotb.test()
async def standin_locks(dut):
    link = plant(dut)
    await reset_and_lock(dut, link)
    assert get_sim_time("us") < 40

    # the plant counts a quarter period after each reference edge
    await ClockCycles(dut.ref_clk, 64)
    await Timer(9, "ns")
    start = link.clk_out_edges
    stamps = []
    for _ in range(64):
        await RisingEdge(dut.ref_clk)
        stamps.append(get_sim_time("ps"))
    await Timer(9, "ns")
    assert link.clk_out_edges - start == 64 * 32
    assert {b - a for a, b in zip(stamps, stamps[1:])} == {32000}

    # the slow zero leaves a tail that is still decaying here
    errors = abs(link.phase_errors()[-32:])
    assert max(errors) < 100e-12 and errors[-1] < errors[0], errors
    assert link.unknown_reads == 0


@cocotb.test()
async def standin_frequency_error(dut):
    link = plant(dut)
    await reset_and_lock(dut, link)
    await ClockCycles(dut.ref_clk, 8)
    link.frequency_error(0.02)
    flagged = RisingEdge(dut.phase_err)
    assert await First(flagged, ClockCycles(dut.ref_clk, 8)) is flagged

    await RisingEdge(dut.ref_clk)
    await Timer(9, "ns")
    start = link.clk_out_edges
    await ClockCycles(dut.ref_clk, 64)
    await Timer(9, "ns")
    assert abs((link.clk_out_edges - start) - 1.02 * 64 * 32) <= 2


@cocotb.test()
async def standin_reference_stops(dut):
    link = plant(dut)
    await reset_and_lock(dut, link)
    link.stop_reference()
    await Timer(40, "ns")
    edge = RisingEdge(dut.ref_clk)
    assert await First(edge, Timer(1, "us")) is not edge
    # the ring and the tap go on without the reference
    await ClockCycles(dut.tap, 10)


# pytest runs the cases above in Icarus

@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    from cocotb_tools.runner import get_runner
    build = tmp_path_factory.mktemp("link")
    simulator = get_runner("icarus")
    simulator.build(sources=[STANDIN], hdl_toplevel="link_standin", build_args=["-g2012"], build_dir=build)
    return simulator, build


# listed miss: with the typical fit of the ring as drawn, the phase error in the last 32 cycles rises
# from 3.3 to 4.6 ps towards its static offset, where the case expects a tail that still decays
@pytest.mark.parametrize("case", ["standin_locks", "standin_frequency_error",
                                  "standin_reference_stops"])
def test_link(runner, case):
    from cocotb_tools.runner import get_results
    simulator, build = runner
    path = os.pathsep.join([str(ROOT), str(ROOT / "tests"), os.environ.get("PYTHONPATH", "")])
    results = simulator.test(test_module="test_link", hdl_toplevel="link_standin", testcase=case, build_dir=build,
                             test_dir=build / case, extra_env={"PYTHONPATH": path})
    total, failed = get_results(results)
    assert (total, failed) == (1, 0)
