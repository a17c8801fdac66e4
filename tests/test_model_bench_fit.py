import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import fit  # noqa: E402
from model.parameters import Parameters  # noqa: E402

SKEW = -4.3e-12
SLOPE = 2.4e-6
Q0 = 0.05e-15
TYPICAL = ROOT / "tests" / "cases" / "model_typical.json"


class Bench:
    """Cycles of a pump whose net charge is Q0 + SLOPE x (offset at the PFD's pins), split 3 to -2
    between vcp and vcz. The first cycle after the bench's own carries 0.1 fC of the run's start."""

    def __init__(self, skew=SKEW, slope=SLOPE, lost=0):
        self.skew, self.slope, self.lost = skew, slope, lost
        self.asked = None

    def cycles(self, name, cell, vc, n, offsets):
        self.asked = list(offsets)
        found = []
        for k, offset in enumerate(offsets):
            pins = offset + self.skew
            net = Q0 + self.slope * pins + (0.1e-15 if k == 0 else 0.0)
            found.append((pins, 3 * net, -2 * net))
        return found[:len(found) - self.lost]


def test_window_table_at_the_pins():
    bench = Bench()
    table = fit.pulse_table(bench, "cp_track", 0.6, 32, fit.CHARGE_OFFSETS, settle=False)
    assert bench.asked == list(fit.CHARGE_OFFSETS)
    assert table["control_v"] == 0.6
    assert table["offset_s"] == pytest.approx([offset + SKEW for offset in fit.CHARGE_OFFSETS], rel=1e-12)
    assert table["vcp_c"][2] == pytest.approx(3 * (Q0 + SLOPE * (150e-12 + SKEW)), rel=1e-9)
    assert table["vcz_c"][1] == pytest.approx(-2 * (Q0 + SLOPE * SKEW), rel=1e-9)
    # the first cycle keeps what the run started with
    assert table["vcp_c"][0] == pytest.approx(3 * (Q0 + SLOPE * (-150e-12 + SKEW) + 0.1e-15), rel=1e-9)
    assert fit.charge_at_zero(table) == pytest.approx(Q0, rel=1e-9)


def test_lock_table_drops_its_settling_cycle():
    bench = Bench(skew=6e-12)
    table = fit.pulse_table(bench, "cp_track", 0.69, 24, fit.LOCK_OFFSETS, settle=True)
    assert bench.asked == [fit.LOCK_OFFSETS[0]] + list(fit.LOCK_OFFSETS)
    assert len(table["offset_s"]) == len(fit.LOCK_OFFSETS)
    nets = [p + z for p, z in zip(table["vcp_c"], table["vcz_c"])]
    assert nets == pytest.approx([Q0 + SLOPE * (offset + 6e-12) for offset in fit.LOCK_OFFSETS], rel=1e-9)
    assert fit.charge_at_zero(table) == pytest.approx(Q0, rel=1e-9)


def test_table_fails_when_the_offsets_miss_zero():
    with pytest.raises(fit.BenchError, match="straddle"):
        fit.pulse_table(Bench(skew=200e-12), "cp_track", 0.6, 32, fit.CHARGE_OFFSETS, settle=False)


def test_table_fails_when_the_charge_falls_with_the_offset():
    with pytest.raises(fit.BenchError, match="rise"):
        fit.pulse_table(Bench(slope=-SLOPE), "cp_track", 0.6, 32, fit.LOCK_OFFSETS, settle=True)


def test_table_fails_on_a_lost_cycle():
    with pytest.raises(fit.BenchError, match="cycles"):
        fit.pulse_table(Bench(lost=1), "cp_acq", 0.35, 24, fit.CHARGE_OFFSETS, settle=False)


def test_dc_pulses_carry_no_excess():
    p = Parameters.load(TYPICAL)
    result = {name: {n: p.pumps[name][n].to_dict() for n in (24, 32)} for name in ("track", "acquire")}
    result["track"][32]["leak_a"] = 2e-9
    fit.dc_pulses(result, 120e-12, 32e-9)
    pump = Parameters.from_dict(dict(p.to_dict(), pumps={name: {str(n): entry for n, entry in values.items()}
                                                         for name, values in result.items()})).pumps["track"][32]
    for offset in (-400e-12, -150e-12, 0.0, 70e-12, 1e-9):
        assert pump.excess(0.6, offset, 120e-12, 32e-9) == pytest.approx((0, 0), abs=1e-22)


def test_remeasure_replaces_one_pump_at_one_ratio(monkeypatch, tmp_path):
    import charge

    p = Parameters.load(TYPICAL)
    entry = p.pumps["track"][24].to_dict()
    for point in entry["currents"]:
        point["up_vcp_a"] *= 1.2
    vc = p.oscillator.lock[24].control_v
    before = p.pumps["track"][24].current(vc)
    monkeypatch.setattr(fit, "pumps", lambda folder, header, netlist, vdd: {"track": {24: entry, 32: None}})
    monkeypatch.setattr(charge, "Bench", lambda folder, header, netlist, vdd: Bench())
    again, figures = fit.remeasure(p, tmp_path, "header.spice", "bounded.spice", 1.2, 24)

    assert again.pumps["track"][24].current(vc).up_vcp_a == pytest.approx(1.2 * before.up_vcp_a)
    tables = again.pumps["track"][24].pulses
    assert len(tables) == 1 and tables[0].control_v == vc
    assert again.pumps["track"][32] == p.pumps["track"][32] and again.pumps["acquire"] == p.pumps["acquire"]
    assert p.pumps["track"][24].current(vc) == before
    assert figures["track_n24_lock_charge_fc"] == pytest.approx(Q0 * 1e15, rel=1e-9)
    assert figures["track_n24_icp_ua"] == pytest.approx((1.2 * before.up_vcp_a + before.dn_vcp_a) / 2 * 1e6)
    assert "bounded.spice" in again.source


def lean_pfd_deck(tmp_path, monkeypatch, bench_text=None):
    decks = []

    def run(folder, name, text):
        decks.append(text)
        return "reset_overlap_ps = 120\nwindow_low_ns = 1.44\nwindow_high_ns = 1.36\nflag_delay_ps = 175\n"

    monkeypatch.setattr(fit, "run", run)
    if bench_text is not None:
        monkeypatch.setattr(fit, "block_deck", lambda *args: bench_text)
    return fit.pfd(tmp_path, "header.spice", "cells.spice"), decks


def test_fit_takes_the_pfd_bench_without_its_gain_runs(tmp_path, monkeypatch):
    values, decks = lean_pfd_deck(tmp_path, monkeypatch)
    assert "\nwhile run < 0\n" in decks[0] and "\nrepeat 5\n" in decks[0]
    assert "\nwhile run < 2\n" not in decks[0] and "\nrepeat 8\n" not in decks[0]
    # the window is the middle of the bracket, for lead and lag alike
    assert values["window_lead_s"] == pytest.approx(1.40e-9) and values["window_lag_s"] == pytest.approx(1.40e-9)
    assert values["reset_overlap_s"] == pytest.approx(120e-12)


def test_fit_fails_on_a_pfd_bench_it_cannot_shorten(tmp_path, monkeypatch):
    with pytest.raises(fit.BenchError):
        lean_pfd_deck(tmp_path, monkeypatch, "pfd bench\nrepeat 8\n")


# cells of one transistor each, by their pins and the transistor's drain and gate
ONE_DEVICE = {"pfd": ("ref fb up dn", "up ref"), "tspc_div2": ("clk q qb", "q clk"), "fb_retime": ("clk d q", "q d"),
              "bias_gen": ("en vmid", "vmid en"), "cp_track": ("up dn vcp", "vcp up"), "cp_acq": ("up dn vcp", "vcp up"),
              "vco_vi": ("vcp ictl", "ictl vcp"), "ring_level": ("inp inn out", "out inp"), "out_buf": ("in en out", "out in")}
NETLIST = ("* The cells of bench model\n"
           + "".join(f".subckt {name} {pins} vdd vss\nxm1 {drain_gate} vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                     for name, (pins, drain_gate) in ONE_DEVICE.items())
           + """.subckt loop_filter vcp vcz vdd vss
xrz vcp vcz vss rppd w=1u l=85u m=1
.ends
.subckt ring_stage a y vdd vss
xm1 y a vss vss sg13_lv_nmos w=1u
+ l=0.13u
.ends
.subckt ring_core ictl outp outn vdd vss
x1 outp outn vdd vss ring_stage
x2 outn outp vdd vss
+ ring_stage
.ends
""")


def test_netlist_reading_joins_continuations_and_follows_instances():
    defined = fit.subcircuits(NETLIST)
    assert sorted(defined) == sorted(["pfd", "loop_filter", "tspc_div2", "fb_retime", "bias_gen", "cp_track", "cp_acq",
                                      "vco_vi", "ring_stage", "ring_core", "ring_level", "out_buf"])
    assert defined["ring_stage"][1] == "xm1 y a vss vss sg13_lv_nmos w=1u l=0.13u"
    assert fit.instantiated(defined["ring_core"]) == {"ring_stage"}
    assert fit.instantiated(["xrz vcp vcz vss rppd w=1u l=85u m=1"]) == {"rppd"}
    assert fit.reached(defined, ["ring_core", "vco_vi"]) == {"ring_core", "ring_stage", "vco_vi"}
    assert fit.reached(defined, ["pfd"]) == {"pfd"}
    with pytest.raises(fit.BenchError, match="no subcircuit nokit_cell"):
        fit.reached(defined, ["pfd", "nokit_cell"])
    with pytest.raises(fit.BenchError, match="defines pfd twice"):
        fit.subcircuits(NETLIST + ".subckt pfd a b\n.ends\n")


class FakeParts:
    """The fit's six parts as stand-ins: each writes a deck that instantiates its cells, counts
    its calls, and gives back the committed typical fit's values."""

    DECKS = {"pfd": ["xdut ref fb up dn vdd 0 pfd"], "filter": ["xdut vcp vcz vdd 0 loop_filter"],
             "dividers": [".include {chain}", "xdiv clk tap vdd 0 div8", "xret tap d fb vdd 0 fb_retime"],
             "pumps": ["xb en vmid vdd 0 bias_gen", "xt up dn vcp vdd 0 cp_track", "xa up dn vcp vdd 0 cp_acq",
                       "xi a b vdd 0 bench_inv", ".subckt bench_inv a y vdd vss", ".ends"],
             "vco": ["xvi vcp ictl vdd 0 vco_vi", "xring ictl outp outn vdd 0 ring_core", "xl outp outn clk vdd 0 ring_level"],
             "charge": ["xb en vmid vdd 0 bias_gen", "xp ref fb up dn vdd 0 pfd", "xt up dn vcp vdd 0 cp_track",
                        "xa up dn vcp vdd 0 cp_acq"]}

    def __init__(self, monkeypatch, tmp_path, beyond=None, fail=None):
        self.calls = {name: 0 for name in self.DECKS}
        self.typical = Parameters.load(TYPICAL).to_dict()
        self.beyond, self.fail, self.folder = beyond, fail, tmp_path
        chain = tmp_path / "chain.spice"
        chain.write_text(".subckt div8 clk tap vdd vss\nx1 clk tap qb vdd vss tspc_div2\n.ends\n")
        self.chain = chain
        for name, stand_in in (("pfd", self.pfd), ("loop_filter", self.filter), ("dividers", self.dividers),
                               ("pumps", self.pumps), ("oscillator_fit", self.oscillator), ("charges", self.charges)):
            monkeypatch.setattr(fit, name, stand_in)

    def deck(self, name, folder):
        self.calls[name] += 1
        if self.fail == name:
            raise fit.BenchError(f"the {name} bench printed nothing")
        lines = [line.format(chain=self.chain) for line in self.DECKS[name]]
        if self.beyond == name:
            lines.append("xextra vcp vcz vdd 0 loop_filter")
        includes = f".include {self.folder / 'header.spice'}\n.include {self.folder / 'cells.spice'}\n"
        Path(folder, f"{name}.sp").write_text(f"{name} deck\n{includes}" + "\n".join(lines) + "\n.end\n")

    def pfd(self, folder, header, netlist):
        self.deck("pfd", folder)
        return dict(self.typical["pfd"])

    def filter(self, folder, header, netlist):
        self.deck("filter", folder)
        return dict(self.typical["filter"])

    def dividers(self, folder, header, netlist, vdd):
        self.deck("dividers", folder)
        return dict(self.typical["dividers"])

    def pumps(self, folder, header, netlist, vdd):
        self.deck("pumps", folder)
        return {pump: {int(n): {**entry, "pulses": []} for n, entry in entries.items()}
                for pump, entries in self.typical["pumps"].items()}

    def oscillator(self, folder, header, netlist, vdd, figures, full=True):
        self.deck("vco", folder)
        figures.update({"band_n32": 3, "vc_n32_v": 0.6199})
        return dict(self.typical["oscillator"]), 35

    def charges(self, folder, header, netlist, vdd, result, lock, figures, full=True):
        self.deck("charge", folder)
        for pump, entries in result.items():
            for n, entry in entries.items():
                entry["pulses"] = self.typical["pumps"][pump][str(n)]["pulses"]
        figures["track_n32_lock_charge_fc"] = -0.0676


def filed_inputs(tmp_path, netlist_text=NETLIST):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return header, netlist


def test_shared_measures_each_part_once_and_gives_the_same_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "FILED", tmp_path / "filed")
    parts = FakeParts(monkeypatch, tmp_path)
    header, netlist = filed_inputs(tmp_path)
    first, figures, came = fit.shared(tmp_path / "a", header, netlist, 1.2, "typical", "the model bench")
    assert parts.calls == {name: 1 for name in parts.calls}
    assert came.count("measured here") == 6
    second, again, came = fit.shared(tmp_path / "b", header, netlist, 1.2, "typical", "the loop bench")
    assert parts.calls == {name: 1 for name in parts.calls}
    assert came.count("measured by the model bench") == 6 and "measured here" not in came
    assert second.to_dict() == first.to_dict() and again == figures
    # the fit without filing gives the same parameter set
    direct, figures_direct = fit.fit(tmp_path / "c", header, netlist, 1.2, "typical")
    assert direct.to_dict() == first.to_dict() and figures_direct == figures
    # another corner, or other options, measure again
    fit.shared(tmp_path / "d", header, netlist, 1.2, "slow", "the loop bench")
    assert parts.calls["pfd"] == 3


def test_a_changed_cell_measures_again_the_parts_that_hold_it_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "FILED", tmp_path / "filed")
    parts = FakeParts(monkeypatch, tmp_path)
    header, netlist = filed_inputs(tmp_path)
    fit.shared(tmp_path / "a", header, netlist, 1.2, "typical", "the model bench")
    # a comment, such as the bench's name on the first line, is not read
    netlist.write_text(NETLIST.replace("bench model", "bench loop"))
    fit.shared(tmp_path / "b", header, netlist, 1.2, "typical", "the loop bench")
    assert parts.calls == {name: 1 for name in parts.calls}
    # the filter fault's change
    netlist.write_text(NETLIST.replace("l=85u", "l=42.5u"))
    _, _, came = fit.shared(tmp_path / "c", header, netlist, 1.2, "typical", "the filter fault")
    assert parts.calls == {**{name: 1 for name in parts.calls}, "filter": 2}
    assert "filter measured here" in came and came.count("taken from") == 5
    # a subcircuit inside the ring core
    netlist.write_text(NETLIST.replace("w=1u\n+ l=0.13u", "w=2u\n+ l=0.13u"))
    fit.shared(tmp_path / "d", header, netlist, 1.2, "typical", "the loop bench")
    assert parts.calls == {**{name: 1 for name in parts.calls}, "filter": 2, "vco": 2}
    # the header
    header.write_text(".temp 125\n.param vdd=1.2\n")
    fit.shared(tmp_path / "e", header, netlist, 1.2, "typical", "the loop bench")
    assert parts.calls["pfd"] == 2 and parts.calls["charge"] == 2


def test_a_deck_beyond_its_part_fails_and_files_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "FILED", tmp_path / "filed")
    FakeParts(monkeypatch, tmp_path, beyond="pfd")
    header, netlist = filed_inputs(tmp_path)
    with pytest.raises(fit.BenchError, match="pfd.sp instantiates loop_filter, which the fit's pfd part is not keyed by"):
        fit.shared(tmp_path / "a", header, netlist, 1.2, "typical", "the model bench")
    parts = FakeParts(monkeypatch, tmp_path)
    fit.shared(tmp_path / "b", header, netlist, 1.2, "typical", "the model bench")
    assert parts.calls["pfd"] == 1


def test_a_failing_part_files_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "FILED", tmp_path / "filed")
    FakeParts(monkeypatch, tmp_path, fail="filter")
    header, netlist = filed_inputs(tmp_path)
    with pytest.raises(fit.BenchError, match="filter bench printed nothing"):
        fit.shared(tmp_path / "a", header, netlist, 1.2, "typical", "the model bench")
    parts = FakeParts(monkeypatch, tmp_path)
    _, _, came = fit.shared(tmp_path / "b", header, netlist, 1.2, "typical", "the loop bench")
    assert parts.calls["filter"] == 1 and "filter measured here" in came


def test_a_garbled_filing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "FILED", tmp_path / "filed")
    FakeParts(monkeypatch, tmp_path)
    header, netlist = filed_inputs(tmp_path)
    fit.shared(tmp_path / "a", header, netlist, 1.2, "typical", "the model bench")
    entry = next((tmp_path / "filed").glob("pumps-*[!k]"))
    (entry / "value.json").write_text('{"track": {"32"')
    with pytest.raises(fit.BenchError, match="cannot be read"):
        fit.shared(tmp_path / "b", header, netlist, 1.2, "typical", "the loop bench")
    (entry / "value.json").write_text('{"track": {"n32": {}}}')
    with pytest.raises(fit.BenchError, match="cannot be read"):
        fit.shared(tmp_path / "b", header, netlist, 1.2, "typical", "the loop bench")
    (entry / "value.json").unlink()
    with pytest.raises(fit.BenchError, match="cannot be read"):
        fit.shared(tmp_path / "b", header, netlist, 1.2, "typical", "the loop bench")


def test_a_second_bench_waits_for_the_part_that_the_first_measures(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(fit, "FILED", tmp_path / "filed")
    header, netlist = filed_inputs(tmp_path)
    entered, release = threading.Event(), threading.Event()
    calls = []

    def measure(folder):
        def run():
            calls.append(folder)
            entered.set()
            release.wait()
            Path(folder, "pfd.sp").write_text("pfd deck\nxdut ref fb up dn vdd 0 pfd\n.end\n")
            return {"reset_overlap_s": 1.2e-10}
        return run

    came = {}

    def bench(name):
        folder = tmp_path / name
        folder.mkdir()
        filing = fit.Filing(header, netlist, {"corner": "typical"}, f"the {name} bench")
        came[name] = filing.part("pfd", folder, None, measure(folder), lambda value: value)
        came[name + " came"] = filing.came["pfd"]

    first = threading.Thread(target=bench, args=("model",))
    first.start()
    assert entered.wait(60)
    second = threading.Thread(target=bench, args=("loop",))
    second.start()
    # the second holds at the part's lock for as long as the first is inside it
    second.join(1)
    assert second.is_alive()
    release.set()
    first.join()
    second.join()
    assert len(calls) == 1
    assert came["model"] == came["loop"] == {"reset_overlap_s": 1.2e-10}
    assert came["model came"] == "measured here"
    assert came["loop came"].endswith("measured by the model bench")


def test_steady_lock_moves_the_lock_points_and_their_band_points(tmp_path, monkeypatch):
    steady = {32: 999.61e6, 24: 749.83e6}

    class Simulator:
        def __init__(self, folder, header, netlist, vdd):
            self.asked = []

        def point(self, name, band, vcp, vcz, guess, settle, cycles, load):
            assert (settle, cycles, load) == (fit.STEADY_SETTLE, fit.STEADY_CYCLES, fit.LOOP_LOAD)
            assert vcp == vcz
            return steady[round(guess / fit.REFERENCE_HZ)], None

    monkeypatch.setattr(fit.oscillator, "Simulator", Simulator)
    before = Parameters.load(TYPICAL)
    after = fit.steady_lock(before, tmp_path / "steady", "header.spice", "cells.spice", 1.2)
    for n, frequency in steady.items():
        point = before.oscillator.lock[n]
        assert after.oscillator.lock[n].frequency_hz == frequency
        assert after.oscillator.lock[n].control_v == point.control_v
        band = dict(after.oscillator.bands[point.band])
        assert band[point.control_v] == frequency
        others = {vc: f for vc, f in before.oscillator.bands[point.band] if vc != point.control_v}
        assert {vc: band[vc] for vc in others} == others
    # N = 32 in band 3 and N = 24 in band 1: the two moves land in their own bands
    assert dict(after.oscillator.bands[3])[before.oscillator.lock[32].control_v] == steady[32]
    assert dict(after.oscillator.bands[1])[before.oscillator.lock[24].control_v] == steady[24]
    assert after.oscillator.bands[0] == before.oscillator.bands[0]
    assert after.source.endswith("in steady oscillation under the loop's load")
    assert after.pumps == before.pumps and after.filter == before.filter



def test_the_deck_check_follows_includes_however_deep(tmp_path):
    header, netlist = filed_inputs(tmp_path)
    filing = fit.Filing(header, netlist, {"corner": "typical"}, "the model bench")
    folder = tmp_path / "pfd"
    folder.mkdir()
    inner, outer = tmp_path / "inner.spice", tmp_path / "outer.spice"
    inner.write_text(".subckt helper a b\nx1 a b vdd 0 loop_filter\n.ends\n")
    outer.write_text(f".include {inner}\n")
    deck = folder / "pfd.sp"
    deck.write_text(f"pfd deck\n.include {header}\n.include {netlist}\n.include {outer}\n"
                    "xdut ref fb up dn vdd 0 pfd\nxh a b helper\n.end\n")
    with pytest.raises(fit.BenchError, match="instantiates loop_filter"):
        filing.check("pfd", folder)
    inner.write_text(".subckt helper a b\nx1 a b c d vdd 0 pfd\n.ends\n")
    filing.check("pfd", folder)
    deck.unlink()
    with pytest.raises(fit.BenchError, match="wrote no deck"):
        filing.check("pfd", folder)
