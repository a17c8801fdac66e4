import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def unknown_outputs(workdir, sources):
    image = workdir / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(BENCH),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return int(found[0]), result.stdout


def test_rtl(tmp_path):
    count, log = unknown_outputs(tmp_path, sorted((ROOT / "rtl").glob("*.sv")))
    assert count == 0, log


def test_gate_level(tmp_path):
    subprocess.run(["make", "-s", "logic"], cwd=ROOT, check=True)
    sources = [ROOT / "build" / "logic" / "pll_logic.v", KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"]
    count, log = unknown_outputs(tmp_path, sources)
    assert count == 0, log


def test_undriven_output_counts(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "pll_logic.sv"
    text = top.read_text()
    line = "    assign out_en = output_enable && !ref_lost;\n"
    assert text.count(line) == 1
    top.write_text(text.replace(line, ""))
    count, log = unknown_outputs(tmp_path, sorted(rtl.glob("*.sv")))
    assert count == 1 and "unknown: out_en[0]" in log, log


def test_unknown_in_a_read_counts(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    regs = rtl / "pll_regs.sv"
    text = regs.read_text()
    old = "TOLERANCE: prdata = {28'd0, ctrl_tolerance};"
    assert text.count(old) == 1
    regs.write_text(text.replace(old, "TOLERANCE: prdata = {28'd0, 4'bxx10};"))
    count, log = unknown_outputs(tmp_path, sorted(rtl.glob("*.sv")))
    assert count == 2, log
