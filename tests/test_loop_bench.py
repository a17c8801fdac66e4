import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

NETLIST = """.subckt bias_gen en vmid a b vdd vss
XMnetup x y vdd vdd sg13_lv_pmos w=9u l=1u ng=1
.ends
.subckt cp_track up upb dn dnb en nsel ibias vcp vcz vdd vss
XMnetup npd vbp vdd vdd sg13_lv_pmos w=3.2u l=4.0u ng=4 as=0.848p
XMnetdn nnd ibias vss vss sg13_lv_nmos w=4.8u l=12.0u ng=4
.ends
"""


def test_scaled_touches_only_the_net_up_device_of_cp_track():
    text = loop.scaled(NETLIST, 1.25)
    assert "XMnetup npd vbp vdd vdd sg13_lv_pmos w=4u l=4.0u" in text
    assert "w=9u" in text and "w=4.8u" in text
    assert loop.scaled(NETLIST, 0.5).count("w=1.6u") == 1


@pytest.mark.parametrize("text", [NETLIST.replace("cp_track", "cp_other"), NETLIST.replace("XMnetup npd", "XMother npd")])
def test_scaled_fails_without_the_device(text):
    with pytest.raises(loop.BenchError):
        loop.scaled(text, 1.2)


def deck_text(tmp_path, settling):
    runs = loop.Runs(tmp_path, "header.spice", 1.2, 32, 3)
    parameters = {"fc": 1e9, "vc": 0.6, "k1": 650e6, "beta": -0.3, "n": 32} if settling else None
    return runs.deck("run", "cells.spice", settling, parameters, 1e-6, "0", 20e-9, 0.61, 0.62, ["fb", "ref"], 20e-12,
                     (0.25, 0.42)).read_text()


@pytest.mark.parametrize("settling", [True, False])
def test_deck_starts_the_transistor_pfd_reset(tmp_path, settling):
    text = deck_text(tmp_path, settling)
    assert ".ic v(xpll.xpfd.nu)=0 v(xpll.xpfd.nd)=0 v(xpll.xpfd.yu)=1.2 v(xpll.xpfd.yd)=1.2" in text
    assert ".ic v(xpll.vcp)=0.610000 v(xpll.vcz)=0.620000" in text
    labels = set(re.findall(r"lab=(\w+)", (ROOT / "cells/pfd.sch").read_text()))
    assert {"nu", "nd", "yu", "yd"} <= labels


def test_settling_core_drives_fb_from_the_behavioural_block(tmp_path):
    deck_text(tmp_path, True)
    core = (tmp_path / "run.core.spice").read_text()
    assert re.search(r"^xvco vcp vcz band0 band1 band2 fb vdd vss vco_fb_model fc=1e\+09 vc=0.6 k1=6.5e\+08 beta=-0.3 n=32$",
                     core, re.M)
    assert not re.search(r"^x(fb|out) ", core, re.M)
    assert re.search(r"^xpfd ref_clk fb ", core, re.M)
    text = (tmp_path / "run.sp").read_text()
    assert "models.spice" in text and "fb_divider.spice" not in text and "xvco.outp" not in text


def test_transistor_deck_holds_the_ring_and_divider(tmp_path):
    text = deck_text(tmp_path, False)
    assert "fb_divider.spice" in text and "models.spice" not in text
    assert ".ic v(xpll.xvco.outp)=0.3 v(xpll.xvco.outn)=0.504" in text
    assert (tmp_path / "run.core.spice").read_text() == (ROOT / "spice/pll.spice").read_text()


def test_behavioural_block_has_the_core_ports():
    text = (ROOT / "spice/behavioural/models.spice").read_text()
    assert re.search(r"^\.subckt vco_fb_model vcp vcz band0 band1 band2 fb vdd vss$", text, re.M)


@pytest.mark.parametrize("name, ratio, printed", [
    ("static_phase_ps", 32, "static_phase_ps"), ("static_phase_ps", 24, "static_phase_n24_ps"),
    ("spur_dbc", 24, "spur_n24_dbc"), ("locked", 24, "locked_n24"), ("k1_mhz_per_v", 24, "k1_mhz_per_v_n24"),
    ("bound_sense", 24, "bound_sense_n24")])
def test_printed_names(name, ratio, printed):
    assert loop.named(name, ratio) == printed


def test_rows_read_the_printed_names():
    text = (ROOT / "signoff/pll.toml").read_text() + (ROOT / "signoff/pll.limits.toml").read_text()
    figures = set(re.findall(r'figure = "loop\.(\w+)"', text))
    assert figures == {"locked", "locked_n24", "static_phase_ps", "static_phase_n24_ps", "spur_dbc", "spur_n24_dbc",
                       "model_error_pct", "power_mw"}


def test_whole_loop_deck_saves_its_probes_alone(tmp_path):
    runs = loop.Runs(tmp_path, "header.spice", 1.2, 32, 3)
    plain = runs.deck("run", "cells.spice", False, None, 1e-6, "0", 20e-9, 0.61, 0.62, ["fb", "isup"], 20e-12,
                      (0.25, 0.42)).read_text()
    assert "\nsave " not in plain
    runs.save_probes = True
    text = runs.deck("run", "cells.spice", False, None, 1e-6, "0", 20e-9, 0.61, 0.62, ["fb", "isup"], 20e-12,
                     (0.25, 0.42)).read_text()
    lines = text.splitlines()
    assert lines[lines.index("save v(xpll.fb) i(vsup)") + 1].startswith("tran ")
