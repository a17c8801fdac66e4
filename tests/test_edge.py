import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from model import edge, linear
from model.parameters import Currents, Parameters

TYPICAL = Path(__file__).resolve().parent / "cases" / "model_typical.json"
OVERLAP = 114e-12
TREF = 32e-9


def dc_pulses(entry):
    """Pulse tables of one pump that carry its DC currents and one period of its leakage alone."""
    for table in entry["pulses"]:
        volts = [c["control_v"] for c in entry["currents"]]
        dc = Currents(table["control_v"], *(float(np.interp(table["control_v"], volts, [c[key] for c in entry["currents"]]))
                                            for key in Currents.KEYS[1:]))
        charges = [dc.charge(offset, OVERLAP) for offset in table["offset_s"]]
        table["vcp_c"] = [qp + entry["leak_a"] * TREF for qp, _ in charges]
        table["vcz_c"] = [qz for _, qz in charges]


def design(data):
    """The measured typical set with the plan's figures typed over it, so that the known answers
    below hold: CP_l 12 uA at N = 32 and 9 uA at N = 24 with alpha 0.8, CP_h 2.5 times that with
    alpha 0.7, the same at every control voltage and with pulses that carry the DC currents
    alone, the plan's filter, PFD and retiming delay, and each lock point exactly on target."""
    data["pfd"] = {"reset_overlap_s": OVERLAP, "window_lead_s": 1.43e-9, "window_lag_s": 1.43e-9, "flag_delay_s": 0.0}
    data["filter"] = {"rz_ohm": 21.9e3, "c_f": 9.75e-12}
    data["dividers"] = {"tap_ratio": 8, "tap_delay_s": 0.0, "retime_delay_s": 225e-12}
    for n, lock in data["oscillator"]["lock"].items():
        lock["frequency_hz"] = int(n) * 31.25e6
    for pump, scale, alpha in (("track", 1.0, 0.8), ("acquire", 2.5, 0.7)):
        for n, unit in (("24", 9e-6), ("32", 12e-6)):
            icp = scale * unit
            entry = data["pumps"][pump][n]
            entry["currents"] = [
                {"control_v": v, "up_vcp_a": icp, "up_vcz_a": alpha * icp, "dn_vcp_a": icp, "dn_vcz_a": alpha * icp}
                for v in (0.35, 0.6, 0.85)]
            entry["pulses"] = [{"control_v": v, "offset_s": [-150e-12, 0.0, 150e-12]} for v in (0.35, 0.6, 0.85)]
            dc_pulses(entry)
    return data


def parameters(change=None, excess=None):
    """The design set with no leakage and pulses that carry the DC currents alone, changed by
    change(data). excess(pump, n, offset) adds charge into vcp and into vcz to a pulse."""
    data = design(json.loads(TYPICAL.read_text()))
    for pump in ("track", "acquire"):
        for n in ("24", "32"):
            data["pumps"][pump][n]["leak_a"] = 0.0
    if change:
        change(data)
    for pump in ("track", "acquire"):
        for n in ("24", "32"):
            entry = data["pumps"][pump][n]
            dc_pulses(entry)
            for table in entry["pulses"] if excess else []:
                extra = [excess(pump, int(n), offset) for offset in table["offset_s"]]
                table["vcp_c"] = [q + ep for q, (ep, _) in zip(table["vcp_c"], extra)]
                table["vcz_c"] = [q + ez for q, (_, ez) in zip(table["vcz_c"], extra)]
    return Parameters.from_dict(data)


def track_currents(data, n="32"):
    return data["pumps"]["track"][n]["currents"]


def settled(p, n=32, cycles=500):
    errors = edge.step(p, n, lead=0.0, cycles=cycles, first_pumped=0)
    assert abs(errors[-1] - errors[-20]) < 0.2e-12, "the loop has not settled"
    return errors[-1]


# filter and ring over one interval

def test_pulse_splits_its_charge_between_the_nodes():
    icp, alpha, c, rz, width = 12e-6, 0.8, 9.75e-12, 21.9e3, 1e-9
    tau = rz * c / 2
    interval = edge.Interval(0.6, 0.6, icp, -alpha * icp, c, c, rz, -0.3, edge.Curve([0, 1], [1e8, 1e9]), 1, width)
    vcp, vcz = interval.nodes(width)
    # the pair's charge is (1 - alpha) Icp w, and the difference charges through Rz with tau = Rz C / 2
    assert c * (vcp - 0.6) + c * (vcz - 0.6) == pytest.approx((1 - alpha) * icp * width, rel=1e-9)
    difference = tau * icp * (1 + alpha) / c * (1 - math.exp(-width / tau))
    assert vcp - vcz == pytest.approx(difference, rel=1e-9)
    assert vcp - 0.6 == pytest.approx(icp * width / c, rel=0.01)
    assert 0.6 - vcz == pytest.approx(alpha * icp * width / c, rel=0.01)

    # with no current the nodes meet at the mean and hold the charge
    rest = edge.Interval(vcp, vcz, 0, 0, c, c, rz, -0.3, edge.Curve([0, 1], [1e8, 1e9]), 1, 1e-6)
    late = rest.nodes(40 * tau)
    assert late == pytest.approx(((vcp + vcz) / 2,) * 2, abs=1e-12)


def test_phase_is_the_integral_of_the_curve():
    # net charge up, proportional path down: the control falls across two knots, turns and rises across one
    curve = edge.Curve([0.30, 0.33, 0.34, 0.36], [5e8, 6e8, 8e8, 9e8])
    interval = edge.Interval(0.5, 0.5, 0, 30e-6, 9.75e-12, 9.75e-12, 21.9e3, -0.3, curve, 1.02, 120e-9)
    u = [interval.control(t) for t in np.linspace(0, 120e-9, 401)]
    assert np.argmin(u) not in (0, 400) and len(interval.ends) == 5
    for t in (3e-9, 47e-9, 90e-9, 120e-9):
        exact, _ = quad(lambda s: 1.02 * curve(interval.control(s)), 0, t, points=interval.ends[:-1], epsabs=1e-12,
                        epsrel=1e-12, limit=200)
        assert interval.phase(t) == pytest.approx(exact, rel=1e-10)
    assert interval.time_to(interval.phase(83e-9)) == pytest.approx(83e-9, rel=1e-12)
    assert interval.time_to(interval.total_phase * 1.01) is None


def test_curve_holds_beyond_its_ends():
    curve = edge.Curve([0.3, 0.5], [5e8, 7e8])
    assert curve(0.4) == pytest.approx(6e8)
    assert curve(0.6) == pytest.approx(7e8) and curve(1.2) == pytest.approx(7e8)
    assert curve(0.0) == pytest.approx(5e8) and curve(-1.0) == pytest.approx(5e8)
    # a control that runs past the top knot gains no more phase than the top frequency gives
    interval = edge.Interval(0.45, 0.45, 12e-6, 0, 9.75e-12, 9.75e-12, 21.9e3, 0.0, curve, 1, 200e-9)
    assert interval.control(200e-9) > 0.5
    assert interval.phase(200e-9) < 7e8 * 200e-9
    assert interval.phase(200e-9) - interval.phase(150e-9) == pytest.approx(7e8 * 50e-9, rel=1e-9)
    with pytest.raises(edge.ModelError):
        edge.Curve([0.5, 0.3], [5e8, 7e8])
    with pytest.raises(edge.ModelError):
        edge.Curve([0.3, 0.5], [5e8, 0])
    with pytest.raises(edge.ModelError):
        edge.Curve([], [])
    with pytest.raises(edge.ModelError):
        edge.Curve([0.3, 0.5], [5e8])


def test_curve_of_one_knot_is_flat():
    curve = edge.Curve([0.6], [8e8])
    assert [curve(u) for u in (-1.0, 0.6, 2.0)] == [8e8] * 3
    interval = edge.Interval(0.45, 0.45, 12e-6, 0, 9.75e-12, 9.75e-12, 21.9e3, 0.0, curve, 1, 200e-9)
    assert interval.phase(200e-9) == pytest.approx(8e8 * 200e-9, rel=1e-12)


# loop

@pytest.mark.xfail(strict=True, reason="listed miss: the typical fit's lock point of N = 32 at 0.499 V and its gain "
                                       "steps replace band 4's table points near it in the model's curve, which then "
                                       "differs from the table by 4e-4 at 0.45 V")
def test_free_ring_runs_at_the_band_table():
    p = parameters()
    band = p.oscillator.lock[32].band
    loop = edge.Loop(p, edge.Controls(nsel=1, band=band), 0.45, 0.45, divider=edge.Divider(32))
    assert loop.frequency() == pytest.approx(p.oscillator.at(band, 0.45), rel=1e-12)


def test_free_ring_divides_by_n():
    p = parameters()
    loop = edge.Loop(p, edge.Controls(nsel=1, band=3), 0.45, 0.45, divider=edge.Divider(32))
    f = loop.frequency()
    loop.run(500e-9)
    periods = np.diff(loop.fb_edges)
    assert len(periods) >= 10
    assert periods == pytest.approx(32 / f, rel=1e-12)


@pytest.mark.parametrize("n", [32, 24])
def test_first_error_is_the_lead(n):
    p = parameters()
    assert edge.step(p, n, lead=0.5e-9, cycles=3)[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert edge.step(p, n, lead=-0.3e-9, cycles=3)[0] == pytest.approx(-0.3e-9, abs=1e-15)


def test_unpumped_first_pair_keeps_its_error():
    # the second pulse is pumped and speeds the ring before its own feedback edge, by 0.04 ps
    errors = edge.step(parameters(), 32, lead=0.5e-9, cycles=4, first_pumped=1)
    assert errors[1] == pytest.approx(0.5e-9, abs=0.1e-12)
    assert errors[2] < 0.49e-9


@pytest.mark.parametrize("n", [32, 24])
def test_step_follows_the_linear_loop(n):
    p = parameters()
    errors = edge.step(p, n, lead=0.5e-9, cycles=80, first_pumped=0)
    expected = 0.5e-9 * linear.from_parameters(p, n).step_error(np.arange(80) * TREF)
    # the pulse charges the filter as the cycle starts, where the linear loop spreads it over
    # the cycle with half a period of delay, so the edges run a little ahead early on
    assert np.max(np.abs(errors - expected)) < 0.08 * 0.5e-9
    assert np.max(np.abs(errors - expected)[40:]) < 0.01 * 0.5e-9
    assert errors[25] < 0 < errors[10]


def test_against_small_time_steps():
    p = parameters()
    n, lead, cycles = 24, 0.5e-9, 3
    errors = edge.step(p, n, lead=lead, cycles=cycles, first_pumped=0)

    # forward Euler at 1 ps on a linear ring, the feedback edge where the phase crosses whole periods
    lock = p.oscillator.lock[n]
    c, rz, icp, alpha, beta = p.filter.c_f, p.filter.rz_ohm, 9e-6, 0.8, lock.beta
    k1, dt = lock.k1_hz_per_v, 1e-12
    vcp = vcz = lock.control_v
    u0 = vcp + beta * vcz
    phase, time, up, dn, reset, found = -lead * lock.frequency_hz, 0.0, False, False, None, []
    for k in range(round(cycles * TREF / dt)):
        time = k * dt
        if k % round(TREF / dt) == 0:
            up, ref = True, time
        if phase >= n * len(found) and not dn:
            dn = True
            found.append(time - ref)
        if up and dn and reset is None:
            reset = time + OVERLAP
        if reset is not None and time >= reset:
            up = dn = False
            reset = None
        ip, iz, ir = icp * (up - dn), alpha * icp * (dn - up), (vcp - vcz) / rz
        phase += (lock.frequency_hz + k1 * (vcp + beta * vcz - u0)) * dt
        vcp, vcz = vcp + (ip - ir) / c * dt, vcz + (iz + ir) / c * dt
    assert np.array(found) == pytest.approx(errors, abs=2e-12)


def test_skew_on_both_outputs_gives_1_125_overlaps():
    # 8% PMOS-to-NMOS skew on both outputs: net up 0.272 Icp, net down 0.128 Icp, and pulses
    # that carry the DC currents, so their overlap carries the mismatch
    def skew(data):
        for point in track_currents(data):
            icp = point["up_vcp_a"]
            point.update(up_vcp_a=1.04 * icp, up_vcz_a=0.8 * 0.96 * icp, dn_vcp_a=0.96 * icp, dn_vcz_a=0.8 * 1.04 * icp)

    # more net up current: the feedback edge leads, so the down pulse is the longer
    assert settled(parameters(skew)) == pytest.approx(-1.125 * OVERLAP, rel=0.01)


@pytest.mark.parametrize("mismatch", [0.2, -0.2])
def test_pump_bound_in_both_senses(mismatch):
    # net up 1.1 and down 0.9 of the mean: |te| = tr * 0.2 / 0.9, fb early when up is the stronger
    errors = edge.step(parameters(), 32, lead=0.0, cycles=500, first_pumped=0, mismatch=mismatch)
    assert errors[-1] == pytest.approx(-math.copysign(OVERLAP * 0.2 / 0.9, mismatch), rel=0.01)


@pytest.mark.parametrize("leak", [3e-9, -3e-9])
def test_leakage(leak):
    def leaky(data):
        data["pumps"]["track"]["32"]["leak_a"] = leak

    # te = Tref Ileak / ((1 - alpha) Icp), 40 ps for 3 nA at 2.4 uA; a leak that raises the nodes puts fb early
    assert settled(parameters(leaky)) == pytest.approx(-TREF * leak / (0.2 * 12e-6), rel=0.01)


@pytest.mark.parametrize("charge", [0.24e-15, -0.48e-15])
def test_charge_at_zero_error(charge):
    def charged(pump, n, offset):
        return (charge, 0.0) if (pump, n) == ("track", 24) else (0.0, 0.0)

    # te = Q0 / ((1 - alpha) Icp) at N = 24, with 1.8 uA of net current
    assert settled(parameters(excess=charged), n=24) == pytest.approx(-charge / (0.2 * 9e-6), rel=0.01)


def fast_pulses(pump, n, offset):
    """Pulses of CP_l that move half as much again as its DC currents into vcp and out of vcz
    for each unit of offset, up to the last measured offset (150 ps either way)."""
    if pump != "track":
        return 0.0, 0.0
    return 0.5 * icp_of(n) * offset, -0.5 * 0.8 * icp_of(n) * offset


@pytest.mark.parametrize("n", [32, 24])
def test_small_steps_follow_the_small_signal_loop(n):
    p = parameters(excess=fast_pulses)
    assert p.small_signal("track", n, p.oscillator.lock[n].control_v) == pytest.approx((1.5 * icp_of(n), 0.8))
    errors = edge.step(p, n, lead=50e-12, cycles=60, first_pumped=0)
    times = np.arange(60) * TREF
    small = 50e-12 * linear.from_parameters(p, n).step_error(times)
    dc = 50e-12 * linear.from_parameters(p, n, small_signal=False).step_error(times)
    # early on the edges run ahead of the linear loop, as in the DC case above
    assert np.max(np.abs(errors - small)) < 0.12 * 50e-12
    assert np.max(np.abs(errors - small)[30:]) < 0.015 * 50e-12
    assert np.max(np.abs(errors - dc)) > 0.2 * 50e-12 and np.max(np.abs(errors - dc)[30:]) > 0.05 * 50e-12


def icp_of(n):
    return 12e-6 if n == 32 else 9e-6


def test_window_flags_a_wide_pulse():
    p = parameters()
    lock = p.oscillator.lock[32]

    def flags(lead):
        loop = edge.Loop(p, edge.Controls(nsel=1, band=lock.band), lock.control_v, lock.control_v,
                         divider=edge.Divider(32, 0, 1), phase=2.0, reference_start=2 / loop_f + 225e-12 - lead)
        return [(event.time, event.level) for event in loop.run(3 * TREF) if event.pin == "phase_err"]

    loop_f = edge.Loop(p, edge.Controls(nsel=1, band=lock.band), lock.control_v, lock.control_v).frequency()
    start = 2 / loop_f + 225e-12
    # with the pump off the error stays; the flag follows the falling reference edge of each cycle
    assert flags(1.3e-9) == [(pytest.approx(start - 1.3e-9 + k * TREF + TREF / 2), 0) for k in range(3)]
    assert flags(1.6e-9) == [(pytest.approx(start - 1.6e-9 + k * TREF + TREF / 2), 1) for k in range(3)]
    assert [level for _, level in flags(-1.6e-9)] == [1, 1, 1]
    assert [level for _, level in flags(-1.3e-9)] == [0, 0, 0]


def test_gain_hook_speeds_the_loop():
    p = parameters()
    lock = p.oscillator.lock[32]
    results = {}
    for gain in (0.7, 1.3):
        loop = edge.Loop(p, edge.Controls(nsel=1, band=lock.band, trk_en=1), lock.control_v, lock.control_v,
                         divider=edge.Divider(32, 0, 1), phase=2.0, reference_start=2 / 1e9 + 225e-12 - 0.5e-9)
        loop.gain = gain
        loop.run(10.5 * TREF)
        results[gain] = loop.phase_errors()[10]
    assert results[1.3] < results[0.7] < 0.5e-9


def test_drift_and_scale():
    p = parameters()
    loop = edge.Loop(p, edge.Controls(band=2), 0.6, 0.6, divider=edge.Divider(32))
    f = loop.frequency()
    loop.drift(0.92, 100 * TREF, band=2)
    loop.run(50.1 * TREF)
    assert loop.frequency() == pytest.approx(f * 0.96, rel=2e-3)
    loop.run(120 * TREF)
    assert loop.frequency() == pytest.approx(f * 0.92, rel=1e-12)
    loop.frequency_error(0.02)
    assert loop.frequency() == pytest.approx(f * 0.92 * 1.02, rel=1e-12)
    assert loop.currents() == (0, 0)


def test_precharge_holds_both_nodes():
    p = parameters()
    loop = edge.Loop(p, edge.Controls(band=3, pre=1, acq_en=1), 0.3, 0.9, divider=edge.Divider(32))
    loop.run(5 * TREF)
    assert (loop.vcp, loop.vcz) == (p.vmid_v, p.vmid_v)


def test_stopped_reference():
    p = parameters()
    loop = edge.Loop(p, edge.Controls(band=3), divider=edge.Divider(32))
    loop.run(3 * TREF)
    loop.stop_reference()
    events = loop.run(20 * TREF)
    assert not [event for event in events if event.pin == "ref_clk" and event.level == 1]
    assert len([event for event in events if event.kind == "tap_rise"]) > 60


def test_clk_out_counts_only_while_enabled():
    p = parameters()
    controls = edge.Controls(band=3, out_en=0)
    loop = edge.Loop(p, controls, 0.6, 0.6, divider=edge.Divider(32))
    loop.run(10 * TREF)
    assert loop.clk_out_edges == 0
    controls.out_en = 1
    loop.run(10.9 * TREF)
    start = loop.clk_out_edges
    loop.run(110.9 * TREF)
    assert loop.clk_out_edges - start == pytest.approx(100 * TREF * loop.frequency(), abs=1)


@pytest.mark.parametrize("n", [32, 24])
def test_lead_during_the_run(n):
    p = parameters()
    still = edge.step(p, n, lead=20e-12, cycles=10, first_pumped=1)
    led = edge.step(p, n, lead=20e-12, cycles=10, first_pumped=1, leads={5: 100e-12})
    # the cycles before the lead are untouched, and the reference edge of cycle 5 comes 100 ps early
    assert led[:5] == pytest.approx(still[:5], abs=1e-15)
    assert led[5] - still[5] == pytest.approx(100e-12, abs=0.5e-12)
    assert led[9] < led[5]
    # the same lead twice as large moves cycle 5 twice as far
    twice = edge.step(p, n, lead=20e-12, cycles=10, first_pumped=1, leads={5: 200e-12})
    assert twice[5] - still[5] == pytest.approx(200e-12, abs=1e-12)


def test_lead_with_unequal_nodes():
    p = parameters()
    vc = p.oscillator.lock[32].control_v
    level = edge.step(p, 32, lead=0.0, cycles=6, control_v=vc, vcz=vc)
    apart = edge.step(p, 32, lead=0.0, cycles=6, control_v=vc + 0.01, vcz=vc)
    # vcp 10 mV higher runs the ring faster, so the feedback edges come earlier
    assert apart[3] < level[3] - 1e-12


@pytest.mark.parametrize("arguments", [{"n": 16}, {"n": 32, "pump": "fast"}, {"n": 32, "lead": 30e-9},
                                       {"n": 32, "cycles": 6, "leads": {6: 1e-10}},
                                       {"n": 32, "cycles": 6, "leads": {0: 1e-10}}])
def test_bad_step(arguments):
    with pytest.raises(edge.ModelError):
        edge.step(parameters(), **arguments)


def test_bad_phase():
    with pytest.raises(edge.ModelError):
        edge.Loop(parameters(), phase=8.0)


# supply steps

def supply(f0, fractions, start=0.0):
    """A measured step whose cycles run at f0 (1 + fraction), the first edge start before the step."""
    edges = [start]
    for share in fractions:
        edges.append(edges[-1] + 1 / (f0 * (1 + share)))
    return {"delta_v": -0.06, "frequency_hz": f0, "edges_s": edges, "fraction": list(fractions)}


def stepped(fractions, start=0.0):
    p = parameters()
    f0 = edge.Loop(p, edge.Controls(band=3), 0.6, 0.6).frequency()

    def change(data):
        response = supply(f0, fractions, start)
        data["supply"] = [response, dict(response, delta_v=0.06)]
    return parameters(change), f0


def cycles(loop):
    return 8 * loop.tap_periods + loop.phase


def test_supply_step_follows_the_measured_cycles():
    fractions = [-0.02] * 50 + [-0.005] * 50
    p, f0 = stepped(fractions)
    loop = edge.Loop(p, edge.Controls(band=3), 0.6, 0.6, divider=edge.Divider(32))
    loop.run(100e-9)
    begin, before = loop.t, cycles(loop)
    loop.supply_step(-0.06)
    response = p.supply[-0.06]
    loop.run(begin + response.edges_s[-1])
    assert loop.t == pytest.approx(begin + response.edges_s[-1], abs=1e-18)
    # exactly one ring cycle for each measured one, 1.25 cycles fewer than without the step
    assert cycles(loop) - before == pytest.approx(100, abs=1e-6)
    assert f0 * response.edges_s[-1] - 100 == pytest.approx(1.25, rel=0.02)
    loop.run(loop.t + 50e-9)
    assert loop.frequency() == pytest.approx(f0 * 0.995, rel=1e-9)


def test_supply_step_first_cycle_shares_the_step():
    # the last edge before the step lies 0.4 ns before it: the rest of that cycle is sped up so
    # that it still ends on its measured edge
    p, f0 = stepped([-0.02] * 50, start=-0.4e-9)
    loop = edge.Loop(p, edge.Controls(band=3), 0.6, 0.6, divider=edge.Divider(32))
    loop.run(100e-9)
    begin, before = loop.t, cycles(loop)
    loop.supply_step(-0.06)
    edges = p.supply[-0.06].edges_s
    loop.run(begin + edges[1])
    assert cycles(loop) - before == pytest.approx(1 - 0.4e-9 * f0, abs=1e-9)


def test_supply_step_back_is_the_mirror():
    p, f0 = stepped([-0.02] * 50 + [-0.005] * 50)
    loop = edge.Loop(p, edge.Controls(band=3), 0.6, 0.6, divider=edge.Divider(32))
    loop.run(100e-9)
    loop.supply_step(-0.06)
    loop.run(300e-9)
    loop.supply_step(0.06)
    loop.run(loop.t + 10e-9)
    assert loop.frequency() == pytest.approx(f0 * (1 - 0.005 + 0.02), rel=1e-9)
    loop.run(loop.t + 200e-9)
    assert loop.frequency() == pytest.approx(f0, rel=1e-9)
    # and from nominal the measured step up
    loop.supply_step(0.06)
    loop.run(loop.t + 200e-9)
    assert loop.frequency() == pytest.approx(f0 * 0.995, rel=1e-9)


def test_bad_supply_steps():
    p, _ = stepped([-0.02] * 50)
    loop = edge.Loop(p, edge.Controls(band=3), 0.6, 0.6, divider=edge.Divider(32))
    with pytest.raises(edge.ModelError):
        loop.supply_step(-0.03)
    loop.supply_step(-0.06)
    with pytest.raises(edge.ModelError):
        loop.supply_step(0.06)
    loop.run(200e-9)
    with pytest.raises(edge.ModelError):
        loop.supply_step(-0.06)
    with pytest.raises(edge.ModelError):
        loop.supply_step(0.06, at=loop.t - 1e-9)
    bare = edge.Loop(parameters(lambda data: data.pop("supply")), edge.Controls(band=3), 0.6, 0.6)
    with pytest.raises(edge.ModelError):
        bare.supply_step(-0.06)
