import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_power", ROOT / "benches" / "logic_power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

LOG = """Circuit: logic power, n = 32
i_logic             =  -1.500000e-04 from=  1.280000e-07 to=  2.880000e-07
i_divider           =  -3.000000e-05 from=  1.280000e-07 to=  2.880000e-07
i_logic = -1.500000e-04
i_divider = -3.000000e-05
"""


def test_power_less_the_divider():
    # (150 - 30) uA at 1.2 V
    assert power.power_from_log(LOG, 1.2) == pytest.approx(0.144)
    assert power.power_from_log(LOG, 1.0) == pytest.approx(0.120)


def test_divider_above_the_logic_fails():
    swapped = LOG.replace("-1.500000e-04", "X").replace("-3.000000e-05", "-1.500000e-04").replace("X", "-3.000000e-05")
    with pytest.raises(power.PowerError):
        power.power_from_log(swapped, 1.2)


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("i_divider = -3.000000e-05\n", ""),
    LOG + "i_logic = -1.6e-04\n",
    LOG.replace("i_logic = -1.500000e-04", "i_logic = nan(x)"),
    LOG.replace("i_logic = -1.500000e-04", "i_logic = 1.500000e-04"),
    LOG + " meas tran i_logic avg i(vlogic) from=1.28e-07 to=2.88e-07 failed!\n",
    LOG + "Error: no such vector\n",
])
def test_bad_log_fails(log):
    with pytest.raises(power.PowerError):
        power.power_from_log(log, 1.2)


def rows(*segments):
    """wrdata rows: time and value pairs for bias_en, pre, acq_en, trk_en, out_en."""
    lines = []
    for start, stop, levels in segments:
        for k in range(5):
            t = start + (stop - start) * k / 4
            lines.append(" ".join(f"{t:.6e} {1.2 * level:.3f}" for level in levels))
    return "\n".join(lines) + "\n"


def test_state_in_the_window(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(rows((0, 19e-9, (0, 0, 0, 0, 0)), (19.5e-9, 86e-9, (1, 0, 0, 0, 0))))
    assert power.state_in_window(path, 1.2) == "bias"
    path.write_text(rows((0, 86e-9, (1, 0, 0, 1, 1))))
    assert power.state_in_window(path, 1.2) == "locked"
    path.write_text(rows((0, 86e-9, (1, 1, 0, 0, 0))))
    assert power.state_in_window(path, 1.2) == "search"


@pytest.mark.parametrize("text", [
    rows((0, 50e-9, (1, 0, 0, 0, 0)), (51e-9, 86e-9, (1, 1, 0, 0, 0))),
    rows((0, 86e-9, (1, 1, 1, 0, 0))),
    rows((0, 19e-9, (1, 0, 0, 0, 0))),
    "0 1.2 0 0\n",
    "",
])
def test_bad_state_fails(tmp_path, text):
    path = tmp_path / "state.txt"
    path.write_text(text)
    with pytest.raises(power.PowerError):
        power.state_in_window(path, 1.2)


def test_missing_state_file_fails(tmp_path):
    with pytest.raises(OSError):
        power.state_in_window(tmp_path / "state.txt", 1.2)


def test_deck_connects_every_port(monkeypatch):
    ports = (["ref_clk", "tap", "rst_n", "phase_err", "pclk", "presetn", "psel", "penable", "pwrite", "paddr_0",
              "pwdata_0", "prdata_0", "pready", "lock", "bias_en", "pre", "trk_en", "acq_en", "nsel", "band_0",
              "out_en", "fb_tc", "vdd", "vss"])
    monkeypatch.setattr(power, "subckt_ports", lambda path, name: ports if name == "pll_logic" else
                        ["clk", "rst_n", "nsel", "tc", "vdd", "vss"])
    deck = power.deck(Path("/nokit/header.spice"), 1.2, 32)
    logic = next(line for line in deck.splitlines() if line.startswith("xlogic "))
    assert logic.split()[1:] == ["ref_clk", "tap", "rst_n", "low", "pclk", "presetn", "low", "low", "low", "low",
                                 "low", "out_prdata_0", "out_pready", "out_lock", "out_bias_en", "out_pre",
                                 "out_trk_en", "out_acq_en", "out_nsel", "out_band_0", "out_out_en", "out_fb_tc",
                                 "vdd_logic", "0", "pll_logic"]
    # tap at fout/8: 8 ns at N = 32, 10.67 ns at N = 24
    assert "8.0000e-09)" in next(line for line in deck.splitlines() if line.startswith("vtap "))
    deck24 = power.deck(Path("/nokit/header.spice"), 1.2, 24)
    assert "1.0667e-08)" in next(line for line in deck24.splitlines() if line.startswith("vtap "))
    assert "from=2.0000e-08 to=8.4000e-08" in deck
    assert "tran 1.0e-09 8.600e-08" in deck


def test_reference_starts_fast_and_then_runs_at_its_rate():
    source = power.reference(1.2)[0]
    values = [float(value) for value in source[source.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    rising = [t for t, v, before in zip(times[1:], levels[1:], levels[:-1]) if v > 0.6 >= before]
    falling = [t for t, v, before in zip(times[1:], levels[1:], levels[:-1]) if v < 0.6 <= before]
    # rises end 100 ps after each edge, falls 100 ps after the high time
    assert rising == pytest.approx([edge + 100e-12 for edge in (3e-9, 11e-9, 19e-9, 51e-9, 83e-9)], abs=1e-13)
    assert falling == pytest.approx([7.1e-9, 15.1e-9, 35.1e-9, 67.1e-9, 99.1e-9], abs=1e-13)
    # the window holds two whole reference periods after the bias is enabled, and whole tap cycles
    start, stop = power.WINDOW_S
    assert start > 19e-9 and stop - start == pytest.approx(2 / power.REFERENCE_HZ)
    assert [edge for edge in power.REFERENCE_EDGES_S if start < edge < stop] == [51e-9, 83e-9]
    assert ((stop - start) * 32 * power.REFERENCE_HZ / 8) == pytest.approx(8)
    assert power.STOP_S > stop


def test_unknown_port_fails(monkeypatch):
    monkeypatch.setattr(power, "subckt_ports", lambda path, name: ["ref_clk", "scan_in", "vdd", "vss"]
                        if name == "pll_logic" else ["clk", "rst_n", "nsel", "tc", "vdd", "vss"])
    with pytest.raises(power.PowerError, match="scan_in"):
        power.deck(Path("/nokit/header.spice"), 1.2, 32)


def test_bad_ratio_and_missing_files_fail(tmp_path):
    with pytest.raises(power.PowerError):
        power.power_mw(tmp_path, tmp_path / "header.spice", 1.2, 16)
    with pytest.raises(power.PowerError, match="missing"):
        power.power_mw(tmp_path, tmp_path / "header.spice", 1.2, 32)
