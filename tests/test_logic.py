import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from runner import ROOT, rtl_sources, run  # noqa: E402

MODULES = {
    "synchroniser": ("sync_bits", "test_sync", {}, ["bit_takes_two_edges"]),
    "reset synchroniser": ("reset_sync", "test_sync", {}, ["reset_released_on_second_edge"]),
    "word crossing": ("sync_bus", "test_sync", {"WIDTH": 8}, ["bus_slow_to_fast", "bus_fast_to_slow"]),
    "gray crossing": ("gray_crossing", "test_gray", {}, None),
    "band search": ("band_search", "test_band_search", {}, None),
    "lock detect": ("lock_detect", "test_lock_detect", {}, None),
    "sequencer": ("pll_logic", "test_sequencer", {}, None),
    "registers": ("pll_logic", "test_regs", {}, None),
}


def log_of(build):
    return (build / "test.log").read_text()[-4000:]


@pytest.mark.parametrize("name", MODULES)
def test_module(tmp_path, name):
    top, module, parameters, cases = MODULES[name]
    tests, failures = run(top, module, tmp_path, parameters=parameters, testcase=cases)
    assert tests > 0 and failures == 0, log_of(tmp_path)


# each planted slip must be caught by the module's own tests
SLIPS = {
    "gray decoded from the wrong bit": (
        "gray_crossing", "test_gray", "tap_sampler.sv",
        "binary[i] = binary[i+1] ^ gray_sync[i];", "binary[i] = gray_sync[i+1] ^ gray_sync[i];"),
    "trial counted a cycle early": (
        "band_search", "test_band_search", "band_search.sv",
        "localparam int FIRST = 4;\n    localparam int LAST  = 19;",
        "localparam int FIRST = 3;\n    localparam int LAST  = 18;"),
    "loss armed before the lock flag": (
        "lock_detect", "test_lock_detect", "lock_detect.sv",
        "assign lost    = locked && ", "assign lost    = (locked || tracking) && "),
    "tie goes to the upper band": (
        "band_search", "test_band_search", "band_search.sv",
        "if (distance(lower_value, goal) <= distance(upper_value, goal))",
        "if (distance(lower_value, goal) < distance(upper_value, goal))"),
}


@pytest.mark.parametrize("slip", SLIPS)
def test_slip_is_caught(tmp_path, slip):
    top, module, name, old, new = SLIPS[slip]
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / name).read_text()
    assert text.count(old) == 1
    (rtl / name).write_text(text.replace(old, new))
    tests, failures = run(top, module, tmp_path / "build", sources=rtl_sources(rtl))
    assert tests > 0 and failures > 0, log_of(tmp_path / "build")
