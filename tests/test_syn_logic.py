import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from runner import gate_sources, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "build" / "logic"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"

PORTS = (["ref_clk", "tap", "rst_n", "phase_err", "pclk", "presetn", "psel", "penable", "pwrite"]
         + [f"paddr_{i}" for i in range(4)] + [f"pwdata_{i}" for i in range(32)]
         + [f"prdata_{i}" for i in range(32)]
         + ["pready", "lock", "bias_en", "pre", "trk_en", "acq_en", "nsel"]
         + [f"band_{i}" for i in range(3)] + ["out_en", "fb_tc", "vdd", "vss"])


def build():
    result = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_cell_count_printed():
    assert re.search(r"^pll_logic: \d+ cells$", build(), re.MULTILINE)


def test_spice_subckt():
    build()
    lines = [line for line in (LOGIC / "pll_logic.spice").read_text().splitlines()
             if line and not line.startswith("*")]
    assert lines[0].split() == [".subckt", "pll_logic", *PORTS]
    assert lines[-1] == ".ends pll_logic"
    kit = {}
    for line in (KIT / "spice" / "sg13g2_stdcell.spice").read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            kit[fields[1]] = fields[2:]
    cells = re.findall(r"^\s+(sg13g2_\w+) ", (LOGIC / "pll_logic.v").read_text(), re.MULTILINE)
    instances = lines[1:-1]
    assert len(instances) == len(cells) > 500
    for line in instances:
        fields = line.split()
        assert fields[-1] in kit and len(fields) - 2 == len(kit[fields[-1]]), line


def test_gate_level_start_up(tmp_path):
    build()
    tests, failures = run("pll_logic", "test_gate", tmp_path, sources=gate_sources())
    assert tests == 1 and failures == 0, (tmp_path / "test.log").read_text()[-4000:]
