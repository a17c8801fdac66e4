import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise as bench  # noqa: E402

NAMES = ["frequency", "inoise_spectrum", "onoise_n.xrc.xm1an.nsg13_lv_nmos", "onoise_n.xrc.xm1an.nsg13_lv_nmos_flicker",
         "onoise_n.xrc.xm1an.nsg13_lv_nmos_flicker", "onoise_n.xrc.xm1an.nsg13_lv_nmos_idid",
         "onoise_n.xvi.xr1.nr1", "onoise_n.xvi.xr1.nr1_body", "onoise_r.xvi.xcb.r1", "onoise_r.xvi.xcb.r1_1overf",
         "onoise_spectrum"]


def raw_file(path, names, rows, flags="real"):
    header = ["Title: case", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    body = struct.pack(f"<{len(names) * len(rows)}d", *[x for row in rows for x in row])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


ROWS = [[1e3, 1e-6, 5e-12, 0.0, 4e-12, 3e-12, 2e-12, 1e-13, 1e-12, 6e-13, 7e-12],
        [1e6, 1e-7, 3e-12, 0.0, 0.0, 3e-12, 2e-12, 1e-13, 1e-12, 0.0, 4e-12]]


def test_raw_and_devices(tmp_path):
    names, values = bench.read_raw(raw_file(tmp_path / "a.raw", NAMES, ROWS))
    assert names == NAMES and values.shape == (2, len(NAMES))
    frequency, total, flicker = bench.device_noise(names, values)
    assert frequency.tolist() == [1e3, 1e6]
    assert set(total) == {"xrc.xm1an", "xvi.xr1", "xvi.xcb"}
    assert total["xrc.xm1an"] == pytest.approx([25e-24, 9e-24])
    assert flicker["xrc.xm1an"] == pytest.approx([16e-24, 0.0])
    assert flicker["xvi.xcb"] == pytest.approx([0.36e-24, 0.0])
    assert flicker["xvi.xr1"].tolist() == [0.0, 0.0]


def test_raw_cut_short_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", NAMES, ROWS)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


@pytest.mark.parametrize("change", [
    lambda path: path.with_name("missing.raw"),
    lambda path: (path.write_text("Title: no values\n"), path)[1],
    lambda path: raw_file(path, NAMES, ROWS, flags="complex"),
])
def test_unreadable_raw_fails(tmp_path, change):
    path = change(raw_file(tmp_path / "a.raw", NAMES, ROWS))
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def test_unexpected_vector_fails():
    names = ["frequency", "onoise_something_else"]
    with pytest.raises(bench.BenchError):
        bench.device_noise(names, np.ones((2, 2)))
    with pytest.raises(bench.BenchError):
        bench.device_noise(["inoise_spectrum", "onoise_spectrum"], np.ones((2, 2)))


RING = """.subckt ring_core ictl band0 band1 band2 outp outn iband vdd vss
XMC vr ictl vdd vdd sg13_lv_pmos w=400u l=1u ng=200
XM1AN n1 outp vss vss sg13_lv_nmos w=32u l=0.26u ng=16
XM1AP n1 outp vr vr sg13_lv_pmos w=64u l=0.13u ng=32
XM1BN p1 outn vss vss sg13_lv_nmos w=32u l=0.26u ng=16
XM2AN n2 p1 vss vss sg13_lv_nmos w=32u l=0.26u ng=16
XM2BN p2 n1 vss vss sg13_lv_nmos w=32u l=0.26u ng=16
XM3AN outp p2 vss vss sg13_lv_nmos w=32u l=0.26u ng=16
XM3BN outn n2 vss vss sg13_lv_nmos w=32u l=0.26u ng=16
XCL1 p1 vss cap_cmim w=10u l=10u m=1
.ends
"""


def test_ring_nodes_and_stage_devices():
    ring = bench.Ring(RING)
    assert ring.stage == ["xm1an", "xm1ap", "xm1bn", "xm2an", "xm2bn", "xm3an", "xm3bn"]
    assert ring.in_vco("p1") == f"xvco.{ring.ring}.p1"
    assert ring.in_vco("outp") == "xvco.outp"
    assert ring.alone("outn") == "outn" and ring.alone("vr") == "xrc.vr"


def test_ring_without_a_stage_node_fails():
    with pytest.raises(bench.BenchError):
        bench.Ring(RING.replace("n2", "x2"))
    with pytest.raises(bench.BenchError):
        bench.Ring(RING.replace("ring_core", "ring_other"))


def test_kicks_cover_each_node_evenly():
    plan = bench.kick_plan(1e-9)
    assert len(plan) == bench.KICKS
    supply = [when for node, when, _ in plan if node == bench.SUPPLY_NODE]
    assert len(supply) == bench.KICKS // bench.SUPPLY_EVERY
    assert sorted(round(((when / 1e-9) % 1) * 72) for when in supply) == list(range(12))
    for n, node in enumerate(bench.STAGE_NODES):
        phases = sorted(round(((when / 1e-9) % 1) * 36) for kicked, when, _ in plan if kicked == node)
        assert phases == [6 * i + n for i in range(6)]
    assert np.diff([when for _, when, _ in plan]).min() > (bench.SPACING - 1) * 1e-9


def test_plot_from_a_table(tmp_path):
    table = tmp_path / "phase_noise.csv"
    rows = ["n,f_hz,ring,vi,pump,filter,total"]
    rows += [f"{n},{f:.6g},-100,-95,-120,-110,-94" for n in (32, 24) for f in (1e4, 1e5, 1e6, 1e7)]
    table.write_text("\n".join(rows) + "\n")
    bench.plot(table, tmp_path / "a.png")
    assert (tmp_path / "a.png").stat().st_size > 1000


def test_plot_of_an_empty_table_fails(tmp_path):
    table = tmp_path / "phase_noise.csv"
    table.write_text("n,f_hz,ring,vi,pump,filter,total\n")
    with pytest.raises(bench.BenchError):
        bench.plot(table, tmp_path / "a.png")
