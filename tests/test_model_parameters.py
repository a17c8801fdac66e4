import copy
import json
import math
from pathlib import Path

import pytest

from model.parameters import ParameterError, Parameters, Pump

TYPICAL = Path(__file__).resolve().parent / "cases" / "model_typical.json"


@pytest.fixture
def data():
    return json.loads(TYPICAL.read_text())


def test_typical_reads(data):
    p = Parameters.load(TYPICAL)
    assert p.corner == "typical" and p.tref == pytest.approx(32e-9)
    assert p.oscillator.lock[32].band == 3 and p.oscillator.lock[24].band == 1
    assert p.pumps["track"][32].icp_alpha(0.6) == pytest.approx((12e-6, 0.8))
    assert p.pumps["acquire"][24].icp_alpha(0.6) == pytest.approx((22.5e-6, 0.7))


def test_round_trip(tmp_path, data):
    p = Parameters.from_dict(data)
    p.save(tmp_path / "again.json")
    assert Parameters.load(tmp_path / "again.json") == p
    assert p.to_dict() == data


def test_pump_interpolates_and_holds():
    pump = Pump.from_dict({"points": [
        {"control_v": 0.35, "up_vcp_a": 10e-6, "up_vcz_a": 8e-6, "dn_vcp_a": 12e-6, "dn_vcz_a": 9e-6, "charge_c": 1e-15},
        {"control_v": 0.85, "up_vcp_a": 14e-6, "up_vcz_a": 10e-6, "dn_vcp_a": 12e-6, "dn_vcz_a": 9e-6, "charge_c": -1e-15}],
        "leak_a": 0}, "pump")
    middle = pump.at(0.6)
    assert middle.up_vcp_a == pytest.approx(12e-6) and middle.charge_c == pytest.approx(0)
    assert pump.at(0.1).up_vcp_a == pytest.approx(10e-6) and pump.at(1.1).charge_c == pytest.approx(-1e-15)
    # Icp the mean vcp current, alpha the transfer share over both
    assert pump.icp_alpha(0.35) == pytest.approx((11e-6, 17 / 22))


def test_beta_of_the_nearest_lock_band(data):
    data["oscillator"]["lock"]["24"]["beta"] = -0.25
    osc = Parameters.from_dict(data).oscillator
    assert osc.beta(0) == -0.25 and osc.beta(1) == -0.25
    assert osc.beta(2) == osc.lock[32].beta and osc.beta(7) == osc.lock[32].beta


def remove(data, path):
    *parents, last = path
    for key in parents:
        data = data[key]
    del data[last]


def put(data, path, value):
    *parents, last = path
    for key in parents:
        data = data[key]
    data[last] = value


@pytest.mark.parametrize("path, name", [
    (("pfd", "reset_overlap_s"), "pfd.reset_overlap_s"),
    (("pumps", "track", "32", "points", 1, "up_vcz_a"), "pumps.track.32.points[1].up_vcz_a"),
    (("pumps", "acquire", "24"), "pumps.acquire.24"),
    (("oscillator", "lock", "32", "beta"), "oscillator.lock.32.beta"),
    (("dividers", "retime_delay_s"), "dividers.retime_delay_s"),
    (("vmid_v",), "parameters.vmid_v"),
])
def test_missing_field_is_named(data, path, name):
    remove(data, path)
    with pytest.raises(ParameterError, match=name.replace("[", r"\[").replace("]", r"\]") + ": missing"):
        Parameters.from_dict(data)


@pytest.mark.parametrize("path, value, name", [
    (("pfd", "window_lead_s"), "1.4n", "pfd.window_lead_s"),
    (("pfd", "window_lag_s"), 0, "pfd.window_lag_s"),
    (("filter", "c_f"), math.nan, "filter.c_f"),
    (("filter", "rz_ohm"), True, "filter.rz_ohm"),
    (("pumps", "track", "32", "points", 0, "up_vcp_a"), -12e-6, "pumps.track.32.points[0].up_vcp_a"),
    (("pumps", "track", "32", "points", 2, "up_vcz_a"), 13e-6, "pumps.track.32.points[2]"),
    (("pumps", "track", "24", "points", 1, "control_v"), 0.35, "pumps.track.24.points"),
    (("oscillator", "bands", 3, 1), [0.5, -1e9], "oscillator.bands[3][1].frequency_hz"),
    (("oscillator", "bands", 5, 2), [0.6], "oscillator.bands[5][2]"),
    (("oscillator", "lock", "24", "band"), 8, "oscillator.lock.24.band"),
    (("dividers", "tap_ratio"), 4, "dividers.tap_ratio"),
    (("corner",), "", "parameters.corner"),
    (("pfd", "window"), 1e-9, "pfd.window"),
])
def test_garbled_field_is_named(data, path, value, name):
    put(data, path, value)
    with pytest.raises(ParameterError) as caught:
        Parameters.from_dict(data)
    assert name in str(caught.value)


def test_band_count(data):
    data["oscillator"]["bands"].pop()
    with pytest.raises(ParameterError, match="oscillator.bands"):
        Parameters.from_dict(data)


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError, match="nothing.json"):
        Parameters.load(tmp_path / "nothing.json")


def test_not_json(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text(TYPICAL.read_text()[:-20])
    with pytest.raises(ParameterError, match="not JSON"):
        Parameters.load(path)


def test_load_names_the_file(tmp_path, data):
    broken = copy.deepcopy(data)
    remove(broken, ("filter", "c_f"))
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ParameterError, match=r"corner.json: filter.c_f: missing"):
        Parameters.load(path)
