import os
import re
import subprocess
from pathlib import Path

from test_fb_divider import run_bench

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "build" / "logic"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def build():
    subprocess.run(["make", "-s", "divider"], cwd=ROOT, check=True)


def kit_ports():
    ports = {}
    for line in (KIT / "spice" / "sg13g2_stdcell.spice").read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            ports[fields[1]] = fields[2:]
    return ports


def test_spice_subckt():
    build()
    lines = [line for line in (LOGIC / "fb_divider.spice").read_text().splitlines()
             if line and not line.startswith("*")]
    assert lines[0] == ".subckt fb_divider clk rst_n nsel tc vdd vss"
    assert lines[-1].startswith(".ends")

    ports = kit_ports()
    instances = lines[1:-1]
    cells = re.findall(r"^\s+(sg13g2_\w+) ", (LOGIC / "fb_divider.v").read_text(), re.MULTILINE)
    assert len(instances) == len(cells) > 0
    for line in instances:
        fields = line.split()
        assert fields[-1] in ports, line
        assert len(fields) - 2 == len(ports[fields[-1]]), line
        assert fields[-3:-1] == ["vdd", "vss"], line

    # tc comes straight from a flop, so it cannot glitch
    drivers = [fields for fields in map(str.split, instances)
               if "Q" in ports[fields[-1]] and fields[1 + ports[fields[-1]].index("Q")] == "tc"]
    assert len(drivers) == 1 and "CLK" in ports[drivers[0][-1]]


def test_gate_level(tmp_path):
    build()
    models = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
    failures, log = run_bench(tmp_path, [LOGIC / "fb_divider.v", *models], defines=["GATE_LEVEL"])
    assert failures == 0, log


def test_equivalent_to_rtl():
    build()
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-c", "syn/fb_divider_equiv.tcl"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
