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


def deck_text(tmp_path, models):
    bench = loop.Loop(tmp_path, "header.spice", "cells.spice", 1.2, 32, 3, 0.6)
    return bench.deck("settle", models, {}, 1e-6, 10e-9, 20e-9, ["fb", "ref"], 20e-12).read_text()


def test_deck_starts_the_transistor_pfd_reset(tmp_path):
    text = deck_text(tmp_path, ("fb_path",))
    assert ".ic v(xpll.xpfd.nu)=0 v(xpll.xpfd.nd)=0 v(xpll.xpfd.yu)=1.2 v(xpll.xpfd.yd)=1.2" in text
    labels = set(re.findall(r"lab=(\w+)", (ROOT / "cells/pfd.sch").read_text()))
    assert {"nu", "nd", "yu", "yd"} <= labels


def test_deck_leaves_a_modelled_pfd_alone(tmp_path):
    assert "xpfd" not in deck_text(tmp_path, ("pfd", "fb_path"))
