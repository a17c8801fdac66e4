import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "fb_divider_tb.sv"
RTL = ROOT / "rtl" / "fb_divider.sv"


def run_bench(workdir, sources, defines=()):
    image = workdir / "fb_divider_tb.vvp"
    flags = [f"-D{name}" for name in defines]
    subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image), str(BENCH), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(found) == 1, "no failure count in:\n" + result.stdout
    return int(found[0]), result.stdout


def test_rtl(tmp_path):
    failures, log = run_bench(tmp_path, [RTL])
    assert failures == 0, log


# each planted bug must be caught by the bench
BUGS = {
    "wrap only at the last count": ("count >= {1'b1, nsel}", "count == {1'b1, nsel}"),
    "ratio select inverted": ("count >= {1'b1, nsel}", "count >= {1'b1, ~nsel}"),
    "tc left out of reset": ("tc    <= 1'b0;", ""),
    "count reset to one": ("count <= 2'd0;", "count <= 2'd1;"),
}


@pytest.mark.parametrize("bug", BUGS)
def test_planted_bug_is_caught(tmp_path, bug):
    old, new = BUGS[bug]
    text = RTL.read_text()
    assert text.count(old) == 1
    mutant = tmp_path / "fb_divider.sv"
    mutant.write_text(f"// deliberate test bug: {bug}\n" + text.replace(old, new))
    failures, log = run_bench(tmp_path, [mutant])
    assert failures > 0, log
