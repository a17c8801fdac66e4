import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge import NetlistError, merge  # noqa: E402

PORTS = ["a", "b", "vdd", "vss"]

FLAT = """\
* flat extraction
.subckt ring_core_flat
X0 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.26u
X1 vss b a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.26u
X2 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X3 a vdd vss rhigh l=0.5u w=8u
C0 a vss 12f $ **FLOATING
C1 b vss 0
C2 a body 3f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_flipped_fingers_join_in_the_groups_sense():
    text, fingers, count = merge(FLAT, PORTS, "ring_core")
    assert (fingers, count) == (3, 2)
    joined = devices(text)[0]
    assert joined[1:6] == ["a", "b", "vss", "vss", "sg13_lv_nmos"]
    assert "w=4u" in joined and "ng=2" in joined and "l=0.26u" in joined
    # drain a: 0.38p from X0 and 0.38p from X1's source; source vss: 0.68p twice
    assert "ad=0.76p" in joined and "as=1.36p" in joined
    assert "pd=4.76u" in joined and "ps=9.36u" in joined


def test_other_length_stays_apart():
    text, _, _ = merge(FLAT, PORTS, "ring_core")
    second = devices(text)[1]
    assert "l=0.5u" in second and "ng=1" in second and "w=2u" in second


def test_ports_in_the_schematics_order_and_capacitors_kept_or_dropped():
    text, _, _ = merge(FLAT, ["vss", "b", "a", "vdd"], "ring_core")
    assert text.splitlines()[0] == ".subckt ring_core vss b a vdd"
    assert "C0 a vss 12f" in text
    assert "X3 a vdd vss rhigh l=0.5u w=8u" in text
    assert "C1 " not in text and "C2 " not in text


def test_missing_port_fails():
    with pytest.raises(NetlistError, match="named out"):
        merge(FLAT, PORTS + ["out"], "ring_core")


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="value"):
        merge(FLAT.replace("ad=0.38p pd=2.38u as=0.68p", "ad=0.38q pd=2.38u as=0.68p"), PORTS, "ring_core")


def test_missing_area_fails():
    with pytest.raises(NetlistError, match="lacks ad"):
        merge(FLAT.replace("X2 a b vss vss sg13_lv_nmos ad=0.38p ", "X2 a b vss vss sg13_lv_nmos "), PORTS, "ring_core")


def test_unknown_card_fails():
    with pytest.raises(NetlistError, match="cannot read the card"):
        merge(FLAT.replace("C2 a body 3f", "R2 a body 3k"), PORTS, "ring_core")


def test_no_subckt_fails():
    with pytest.raises(NetlistError, match="0 subckts"):
        merge(FLAT.replace(".subckt ring_core_flat", ""), PORTS, "ring_core")


def test_capacitors_in_any_order_give_the_same_netlist():
    shuffled = FLAT.replace("C0 a vss 12f $ **FLOATING\nC1 b vss 0\nC2 a body 3f\n",
                            "C7 a body 3f\nC5 b vss 0\nC9 vss b 2f\nC4 vss a 12f\n")
    ordered = FLAT.replace("C0 a vss 12f $ **FLOATING\nC1 b vss 0\nC2 a body 3f\n",
                           "C0 a vss 12f\nC1 b vss 2f\nC2 b vss 0\n")
    assert shuffled != ordered
    first, _, _ = merge(shuffled, PORTS, "ring_core")
    second, _, _ = merge(ordered, PORTS, "ring_core")
    assert first == second
    assert [line for line in first.splitlines() if line.startswith("C")] == ["C0 a vss 12f", "C1 b vss 2f"]


def test_subckt_takes_the_cells_name():
    text, _, _ = merge(FLAT, PORTS, "cp_track")
    assert text.splitlines()[0] == ".subckt cp_track a b vdd vss"
