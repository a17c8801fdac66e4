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
    # N = 32 in band 4 and N = 24 in band 1: the two moves land in their own bands
    assert dict(after.oscillator.bands[4])[before.oscillator.lock[32].control_v] == steady[32]
    assert dict(after.oscillator.bands[1])[before.oscillator.lock[24].control_v] == steady[24]
    assert after.oscillator.bands[0] == before.oscillator.bands[0]
    assert after.source.endswith("in steady oscillation under the loop's load")
    assert after.pumps == before.pumps and after.filter == before.filter


class LinearRing:
    """A stand-in for the ring's operating points: bands 115 MHz apart, 650 MHz/V on vcp and -0.3
    of that on vcz, each point recorded."""

    def __init__(self, folder, header, netlist, vdd):
        self.asked, self.runs = [], 0

    def point(self, name, band, vcp, vcz, guess, **options):
        self.asked.append((band, round(vcp, 6), round(vcz, 6)))
        return 520e6 + 115e6 * band + 650e6 * (vcp - 0.6) - 0.3 * 650e6 * (vcz - 0.6), 1e-3


@pytest.mark.parametrize("full", [False, True])
def test_sweep_measures_the_window_on_the_picked_bands(monkeypatch, tmp_path, full):
    rings = []
    monkeypatch.setattr(fit.oscillator, "Simulator", lambda *args: rings.append(LinearRing(*args)) or rings[-1])
    figures = {}
    values, _ = fit.oscillator_fit(tmp_path, "header.spice", "cells.spice", 1.2, figures, full)
    asked = {(band, vcp) for band, vcp, vcz in rings[0].asked if vcp == vcz}
    # 1.0 GHz and 750 MHz at vmid lie in bands 4 and 2, and the search picks them
    assert {n: values["lock"][str(n)]["band"] for n in (32, 24)} == {32: 4, 24: 2}
    assert figures["band_n32"] == 4 and figures["band_n24"] == 2
    for band, points in enumerate(values["bands"]):
        volts = [vc for vc, _ in points]
        if full:
            assert {0.35, 0.6, 0.85} <= set(volts) and len(volts) >= 6
        elif band in (2, 4):
            assert {0.35, 0.6, 0.85} <= set(volts)
            assert {(band, 0.35), (band, 0.85)} <= asked
        else:
            assert volts == [0.6] and {(band, 0.35), (band, 0.85)}.isdisjoint(asked)
    for n, band in ((32, 4), (24, 2)):
        lock = values["lock"][str(n)]
        assert lock["frequency_hz"] == pytest.approx(n * 31.25e6, rel=3e-4)
        assert lock["k1_hz_per_v"] == pytest.approx(650e6, rel=1e-6) and lock["beta"] == pytest.approx(-0.3, rel=1e-6)


# bands that the search could pick

FAST = {0: 671.7e6, 1: 817.8e6, 2: 954.1e6, 3: 1082.0e6}


def test_a_neighbour_the_search_could_pick_is_a_rival():
    # 42.99 and 52.34 counts against 48: either band can count 5 away
    assert fit.rivals(FAST, 24, 1) == {0, 1}
    assert fit.rivals(FAST, 24, 0) == {0, 1}


def test_a_clear_pick_has_no_rival():
    clear = {**FAST, 0: 640e6}
    assert fit.rivals(clear, 24, 1) == {1}
    assert fit.rivals(FAST, 32, 2) == {2}
    assert fit.rivals({7: 1.0e9, 6: 0.9e9}, 32, 7) == {7}


def test_window_share_takes_the_larger_magnitude_in_either_order():
    assert fit.window_share([160e-12, -311e-12], 1.4e-9) == pytest.approx(22.214, rel=1e-4)
    assert fit.window_share([-311e-12, 160e-12], 1.4e-9) == pytest.approx(22.214, rel=1e-4)
    assert fit.window_share([70e-12], 1.4e-9) == pytest.approx(5.0)


@pytest.mark.parametrize("statics, window", [([], 1.4e-9), ([float("nan")], 1.4e-9), (["160"], 1.4e-9),
                                             ([160e-12], 0.0), ([160e-12], None)])
def test_window_share_fails_on_missing_or_garbled_input(statics, window):
    with pytest.raises(fit.BenchError):
        fit.window_share(statics, window)
