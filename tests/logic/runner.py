"""Builds a module of the logic in Icarus and runs one cocotb test module against it."""

import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
KIT_VERILOG = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")


def rtl_sources(rtl=ROOT / "rtl"):
    return sorted(Path(rtl).glob("*.sv")) + [HERE / "gray_crossing.sv"]


def gate_sources(netlist=ROOT / "build" / "logic" / "pll_logic.v"):
    return [Path(netlist), KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]


def run(top, module, build_dir, sources=None, parameters=None, testcase=None, seed=1):
    """Returns (tests, failures) from the results file; a missing file raises."""
    build_dir = Path(build_dir)
    # the runner hands sys.path to the simulator's Python as PYTHONPATH
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=sources or rtl_sources(), hdl_toplevel=top, build_args=["-g2012"],
                 parameters=parameters or {}, build_dir=build_dir, always=True,
                 timescale=("1ns", "1ps"), log_file=build_dir / "build.log")
    results = build_dir / "results.xml"
    # the runner exits when a test fails; the results file still tells how many
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=build_dir, test_dir=HERE,
                    testcase=testcase, seed=seed, results_xml=str(results),
                    log_file=build_dir / "test.log")
    except SystemExit:
        pass
    return get_results(results)
