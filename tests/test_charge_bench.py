import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import charge  # noqa: E402
from measure.charge import BracketError, ChargeError  # noqa: E402

SKEW = -4.3e-12


class Linear(charge.Bench):
    """A pump whose net charge a cycle is q0 + net * offset, seen 4.3 ps early at the PFD's pins."""

    def __init__(self, tmp_path, q0, net, kink=0.0):
        super().__init__(tmp_path, "header.spice", "cells.spice", 1.2)
        self.q0, self.net, self.kink = q0, net, kink

    def cycles(self, name, pump, vc, ratio, offsets):
        self.runs += 1
        found = []
        for offset in offsets:
            pins = offset + SKEW
            q = self.q0 + self.net * pins + (self.kink * pins if pins > 0 else 0.0)
            found.append((pins, 0.7 * q, 0.3 * q))
        return found


def test_clock_edges():
    text = charge.clock(4e-9, [0.0, 20e-12], 1.2)
    times = [float(word) for word in text[4:-1].split()[0::2]]
    assert times[1:5] == pytest.approx([3.95e-9, 4.05e-9, 19.95e-9, 20.05e-9])
    assert times[5:9] == pytest.approx([35.97e-9, 36.07e-9, 51.97e-9, 52.07e-9])


def test_deck_enables_the_measured_pump_only():
    track = charge.deck("t", "h.spice", "c.spice", 1.2, "cp_track", 0.35, 24, [0.0, 0.0])
    assert "vtrk trk 0 {vdd}" in track and "vacq acq 0 0" in track and "vnsel nsel 0 0" in track
    assert "vcp vcp 0 0.350000" in track and "vcz vcz 0 0.350000" in track
    acq = charge.deck("a", "h.spice", "c.spice", 1.2, "cp_acq", 0.85, 32, [0.0])
    assert "vtrk trk 0 0" in acq and "vacq acq 0 {vdd}" in acq and "vnsel nsel 0 {vdd}" in acq


@pytest.mark.parametrize("q0, expected", [(0.24e-15, -100e-12), (-0.24e-15, 100e-12), (0.48e-15, -200e-12)])
def test_zero_error_sign_and_size(tmp_path, q0, expected):
    # a positive charge at zero phase error is cancelled by a feedback edge that leads
    bench = Linear(tmp_path, q0, 2.4e-6)
    offset, charge_at_zero, points = bench.zero_error("p", "cp_track", 0.6, 32)
    assert offset == pytest.approx(expected, abs=0.1e-12)
    assert charge_at_zero == pytest.approx(q0, rel=1e-6)


def test_zero_error_refines_across_a_kink(tmp_path):
    # the slope doubles above zero offset, so a line through the first run's ends misses the zero
    bench = Linear(tmp_path, -0.24e-15, 2.4e-6, kink=2.4e-6)
    offset, _, points = bench.zero_error("p", "cp_track", 0.6, 32)
    assert offset == pytest.approx(50e-12, abs=0.1e-12)
    assert len(points) >= 4


class Flattening(Linear):
    """CP_h's charge at slow, N = 32 and 0.6 V through the drawn PFD: 9 uA far below its zero at
    about 309 ps and 6 uA near it, between the points of one run of the charge bench."""

    OFFSETS = [-180e-12, -30e-12, 120e-12, 225e-12, 276e-12, 306e-12, 340e-12]
    CHARGES = [-3.84e-15, -2.50e-15, -1.09e-15, -0.468e-15, -0.196e-15, -0.016e-15, 0.19e-15]

    def cycles(self, name, pump, vc, ratio, offsets):
        self.runs += 1
        found = []
        for offset in offsets:
            pins = offset + SKEW
            q = float(np.interp(pins, self.OFFSETS, self.CHARGES))
            found.append((pins, 0.7 * q, 0.3 * q))
        return found


def test_zero_error_far_out_on_a_flattening_charge(tmp_path):
    # a line through every point stalled short of the zero, run after run
    bench = Flattening(tmp_path, 0.0, 0.0)
    offset, _, _ = bench.zero_error("p", "cp_acq", 0.6, 32)
    assert offset == pytest.approx(308.7e-12, abs=0.5e-12)
    assert bench.runs <= charge.ROUNDS


def test_zero_error_out_of_range_fails(tmp_path):
    bench = Linear(tmp_path, 50e-15, 2.4e-6)
    with pytest.raises(charge.BenchError):
        bench.zero_error("p", "cp_track", 0.6, 32)


def test_zero_error_with_a_swapped_sign_fails(tmp_path):
    bench = Linear(tmp_path, 0.1e-15, -2.4e-6)
    with pytest.raises(ChargeError):
        bench.zero_error("p", "cp_track", 0.6, 32)


def test_bracket_error_is_a_charge_error():
    assert issubclass(BracketError, ChargeError)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(charge.BenchError):
        charge.environment()


HEADER = "* {name}\n.lib models/cornerMOSlv.lib mos_{process}\n.temp {temp}\n.param vdd={vdd}\n"


@pytest.mark.parametrize("temp, other", [("125", -40.0), ("-40", 125.0)])
def test_crossed_header_swaps_the_temperature_end(temp, other):
    text, found = charge.crossed_header(HEADER.format(name="corner", process="ss", temp=temp, vdd=1.14))
    assert found == other
    assert f".temp {other:g}\n" in text and f".temp {temp}\n" not in text
    assert "mos_ss" in text and ".param vdd=1.14" in text


def test_crossed_header_inside_the_range_is_none():
    assert charge.crossed_header(HEADER.format(name="typical", process="tt", temp=27, vdd=1.2)) is None


@pytest.mark.parametrize("text", ["* no temperature\n.param vdd=1.2\n", ".temp 125\n.temp -40\n", ".temp hot\n"])
def test_crossed_header_garbled_fails(text):
    with pytest.raises(charge.BenchError):
        charge.crossed_header(text)
