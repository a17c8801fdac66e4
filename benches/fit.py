#!/usr/bin/env python3
"""Block measurements for the loop model at one corner, written as a parameter set."""

import argparse
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vco as oscillator  # noqa: E402
from measure import pushing, tuning  # noqa: E402
from measure.charge import ChargeError  # noqa: E402
from measure.waveform import WaveformError, crossings, read_wrdata  # noqa: E402
from model import search  # noqa: E402
from model.parameters import ParameterError, Parameters, SupplyStep  # noqa: E402

REFERENCE_HZ = 31.25e6
RATIOS = (32, 24)
POINTS = (0.35, 0.6, 0.85)
PUMPS = {"track": "cp_track", "acquire": "cp_acq"}
# out_buf loads the ring in the steady reading of the lock points
CELLS = ("bias_gen", "pfd", "cp_track", "cp_acq", "loop_filter", "vco_vi", "ring_core", "ring_level", "tspc_div2",
         "fb_retime", "out_buf")
WINDOW = (0.35, 0.85)
# DC sweep of the pumps from ground to the supply
CURRENT_STEPS = 24
# ring points beyond the window, up to 0.1 V short of the supply, where the pumps still reach
BEYOND = (0.15, 1.0)
TOP_MARGIN = 0.1
# Each cycle of a charge run keeps about 5% of the charge step from the cycle before (0.02 fC after
# a 150 ps step at typical). The window points take one short run and carry that lag. At the lock
# points CP_l's offsets rise in small steps after a settling cycle at the first, which leaves less
# than 0.005 fC.
CHARGE_OFFSETS = (-150e-12, 0.0, 150e-12)
# pulse tables measured at once, one ngspice run each
CHARGE_JOBS = 4
# the preset's frequency within 0.03% of the target, in at most three secant steps
LOCK_TOLERANCE = 3e-4
LOCK_STEPS = 3
# a lock point closer than this to a band point is left out of the band, as the two would be noise apart
LOCK_APART = 5e-3
LOCK_OFFSETS = (-150e-12, -75e-12, -35e-12, 0.0, 35e-12, 75e-12, 150e-12)
# the lock point's frequency in steady oscillation, read over 100 cycles after 200, with the ring
# loaded as in the loop: the first divider stage, the output buffer with its 150 fF, and the wire
STEADY_SETTLE = 200
STEADY_CYCLES = 100
LOOP_LOAD = ["xload clk loadq loadqb vdd 0 tspc_div2", "cloadq loadq 0 2f", "xload_out clk vdd load_out vdd 0 out_buf",
             "cload_out load_out 0 150f", "cload_wire clk 0 8f"]
PARTS = ("pfd", "filter", "dividers", "pumps", "vco", "charge", "supply")


class BenchError(RuntimeError):
    pass


FAILURES = (BenchError, oscillator.BenchError, tuning.TuningError, pushing.PushingError, search.SearchError, WaveformError, ChargeError,
            ParameterError, OSError)


def run(folder, name, text):
    """Runs one deck and returns its output; any ngspice error fails."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode or re.search(r"^Error", output, re.M | re.I) or "imestep too small" in output:
        raise BenchError(f"ngspice failed on {deck}; see {deck.with_suffix('.log')}")
    return output


def printed(output, names, source):
    """The figures a deck prints as 'name = value', each exactly once and finite."""
    if re.search(r"^error:", output, re.M):
        raise BenchError(f"{source} reported an error: " + re.search(r"^error:.*$", output, re.M)[0])
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", output, re.M)
        if len(found) != 1:
            raise BenchError(f"{source} printed {name} {len(found)} times, once was expected")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{source} printed {name} = {found[0]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{source} printed {name} = {value}")
        values[name] = value
    return values


def block_deck(path, title, header, netlist):
    """A block bench of the project with the corner's models and cells in place of its title."""
    body = (ROOT / path).read_text().split("\n", 1)[1]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


# The model needs the PFD's overlap, flag delay and window, not its gain through zero, and a window
# bracketed to 2.5 ns / 2^5 = 78 ps, so the fit skips the bench's gain runs and stops its window
# search at five halvings, about half the bench's time.
PFD_LEAN = (("while run < 2", "while run < 0"), ("repeat 8", "repeat 5"))


def pfd(folder, header, netlist):
    deck = block_deck("benches/blocks/pfd.sp", "pfd for the model fit", header, netlist)
    for old, new in PFD_LEAN:
        if deck.count(f"\n{old}\n") != 1:
            raise BenchError(f"benches/blocks/pfd.sp has no single line {old!r} for the fit to shorten")
        deck = deck.replace(f"\n{old}\n", f"\n{new}\n")
    output = run(folder, "pfd", deck)
    values = printed(output, ("reset_overlap_ps", "window_low_ns", "window_high_ns", "flag_delay_ps"), "the pfd bench")
    # the bench brackets lead and lag together, so both take the middle of the bracket
    window = (values["window_low_ns"] + values["window_high_ns"]) / 2 * 1e-9
    return {"reset_overlap_s": values["reset_overlap_ps"] * 1e-12, "window_lead_s": window, "window_lag_s": window,
            "flag_delay_s": values["flag_delay_ps"] * 1e-12}


def loop_filter(folder, header, netlist):
    output = run(folder, "filter", block_deck("benches/blocks/loop_filter.sp", "loop filter for the model fit", header,
                                               netlist))
    values = printed(output, ("rz_kohm", "cp_pf", "cz_pf"), "the filter bench")
    return {"rz_ohm": values["rz_kohm"] * 1e3, "c_f": (values["cp_pf"] + values["cz_pf"]) / 2 * 1e-12}


def pump_deck(header, netlist, vdd):
    """DC currents of both pumps, each output held at the swept node voltage through its own
    ammeter: UP held, DN held, and each pump enabled and idle with the other off."""
    lines = ["pump currents for the model fit", f".include {header}", f".include {netlist}", "vsup vdd 0 {vdd}"]
    inputs = ["bias", "trk", "acq", "upl", "dnl", "upa", "dna", "nsel"]
    for k, net in enumerate(inputs):
        lines += [f"v{net} {net}in 0 0", f"xi{k}a {net}in {net}b vdd 0 bench_inv", f"xi{k}b {net}b {net} vdd 0 bench_inv"]
    lines += ["xbias bias vmid icpl icph vdd 0 bias_gen", "cmid vmid 0 20f",
              "xtrack upl upl_b dnl dnl_b trk nsel icpl tcp tcz vdd 0 cp_track",
              "xi8 upl upl_b vdd 0 bench_inv", "xi9 dnl dnl_b vdd 0 bench_inv",
              "xacq upa dna acq nsel icph acp acz vdd 0 cp_acq",
              "vhold hold 0 0.6"]
    lines += [f"v{node} {node} hold 0" for node in ("tcp", "tcz", "acp", "acz")]
    lines += ["", ".subckt bench_inv a y vdd vss", "xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
              "xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1", ".ends", "", ".control", "set num_threads=1"]
    conditions = {"up": {"bias": 1, "trk": 1, "acq": 1, "upl": 1, "upa": 1}, "dn": {"bias": 1, "trk": 1, "acq": 1, "dnl": 1, "dna": 1},
                  "idle_track": {"bias": 1, "trk": 1}, "idle_acquire": {"bias": 1, "acq": 1}}
    for n in RATIOS:
        for name, levels in conditions.items():
            for net in inputs:
                level = 1 if net == "nsel" and n == 32 else levels.get(net, 0)
                lines.append(f"alter v{net} dc={vdd if level else 0:g}")
            lines += [f"dc vhold 0 {vdd:g} {vdd / CURRENT_STEPS:.6g}",
                      f"wrdata {name}_n{n}.txt i(vtcp) i(vtcz) i(vacp) i(vacz)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pumps(folder, header, netlist, vdd):
    """Currents into vcp and out of vcz on UP, out of vcp and into vcz on DN, from ground to the
    supply, and the leakage of largest size inside the window."""
    run(folder, "pumps", pump_deck(header, netlist, vdd))
    expected = np.linspace(0, vdd, CURRENT_STEPS + 1)
    result = {}
    for n in RATIOS:
        table = {}
        for name in ("up", "dn", "idle_track", "idle_acquire"):
            volts, values = read_wrdata(folder / f"{name}_n{n}.txt", ["tcp", "tcz", "acp", "acz"])
            if len(volts) != len(expected) or not np.allclose(volts, expected, atol=1e-6):
                raise BenchError(f"the pump sweep {name} at N = {n} ran at {volts}, not 0 to {vdd} V")
            table[name] = values
        inside = (expected >= WINDOW[0] - 1e-9) & (expected <= WINDOW[1] + 1e-9)
        for pump, (vcp, vcz) in {"track": ("tcp", "tcz"), "acquire": ("acp", "acz")}.items():
            currents = []
            for k, v in enumerate(expected):
                point = {"control_v": float(v), "up_vcp_a": table["up"][vcp][k], "up_vcz_a": -table["up"][vcz][k],
                         "dn_vcp_a": -table["dn"][vcp][k], "dn_vcz_a": table["dn"][vcz][k]}
                # near the rails a pump runs out of headroom, and what it does there is kept as measured
                if inside[k] and not all(value > 0 for key, value in point.items() if key != "control_v"):
                    raise BenchError(f"{PUMPS[pump]} at N = {n} and {v:.3f} V drives a current the wrong way: {point}")
                currents.append(point)
            idle = table[f"idle_{pump}"]
            leak = (idle["tcp"] + idle["tcz"] + idle["acp"] + idle["acz"])[inside]
            result.setdefault(pump, {})[n] = {"currents": currents, "pulses": [],
                                              "leak_a": float(leak[np.argmax(np.abs(leak))])}
    return result


def pulse_table(bench, cell, vc, n, offsets, settle):
    """Charge into vcp and into vcz of each cycle of one run at the given feedback offsets, after
    the bench's own settling cycle and, with settle, one more cycle at the first offset. The
    offsets are taken where the PFD's pins saw them."""
    import charge
    name = f"{cell}_n{n}_{vc * 1e3:.0f}mv"
    asked = ([offsets[0]] if settle else []) + list(offsets)
    try:
        found = bench.cycles(name, cell, vc, n, asked)
    except charge.BenchError as error:
        raise BenchError(f"charge of {cell}: {error}") from None
    if len(found) != len(asked):
        raise BenchError(f"{name}: {len(found)} cycles measured, {len(asked)} asked")
    found = sorted(found[len(asked) - len(offsets):])
    pins = np.array([entry[0] for entry in found])
    if np.any(np.diff(pins) <= 0):
        raise BenchError(f"{name}: feedback offsets {pins * 1e12} ps at the PFD's pins do not rise")
    if not pins[0] < 0 < pins[-1]:
        raise BenchError(f"{name}: feedback offsets {pins * 1e12} ps at the PFD's pins do not straddle zero")
    net = np.array([entry[1] + entry[2] for entry in found])
    # a later feedback edge gives a longer up pulse
    if not net[-1] > net[0]:
        raise BenchError(f"{name}: the charge does not rise with the feedback offset ({net * 1e15} fC)")
    return {"control_v": vc, "offset_s": [float(p) for p in pins], "vcp_c": [float(entry[1]) for entry in found],
            "vcz_c": [float(entry[2]) for entry in found]}


def charge_at_zero(table):
    """Net charge of a pulse table at zero offset, linear between its offsets."""
    return float(np.interp(0.0, table["offset_s"], np.add(table["vcp_c"], table["vcz_c"])))


def charges(folder, header, netlist, vdd, result, lock, figures, full=True):
    """Pulse tables of both pumps at POINTS and both ratios, and of CP_l at each ratio's lock point.
    Without full, each pump has one table at each ratio's lock point, which is where the model's
    loop runs once the search has picked its band."""
    import charge
    bench = charge.Bench(folder, header, netlist, vdd)
    bench.folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for pump, cell in PUMPS.items():
        for n in RATIOS:
            points = POINTS if full else (lock[str(n)]["control_v"],) if pump == "acquire" else ()
            if pump == "track":
                vc = lock[str(n)]["control_v"]
                runs += [(pump, n, cell, point, CHARGE_OFFSETS, False) for point in points if abs(point - vc) > 1e-3]
                runs.append((pump, n, cell, vc, LOCK_OFFSETS, True))
            else:
                runs += [(pump, n, cell, point, CHARGE_OFFSETS, False) for point in points]
    # each table is a run of its own, so they run side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=CHARGE_JOBS) as pool:
        measured = list(pool.map(lambda job: pulse_table(bench, job[2], job[3], job[1], job[4], settle=job[5]), runs))
    for pump in PUMPS:
        for n in RATIOS:
            tables = [table for job, table in zip(runs, measured) if job[:2] == (pump, n)]
            tables.sort(key=lambda table: table["control_v"])
            result[pump][n]["pulses"] = tables
            for table in tables:
                at_lock = pump == "track" and table["control_v"] == lock[str(n)]["control_v"]
                place = "lock" if at_lock else f"{table['control_v'] * 1e3:.0f}"
                figures[f"{pump}_n{n}_{place}_charge_fc"] = charge_at_zero(table) * 1e15


def dc_pulses(result, overlap, tref):
    """Pulse tables at POINTS that carry the DC currents and the leakage alone."""
    from model.parameters import Currents
    for entry in (entry for pump in result.values() for entry in pump.values()):
        tables = []
        for vc in POINTS:
            volts = [point["control_v"] for point in entry["currents"]]
            dc = Currents(vc, *(float(np.interp(vc, volts, [point[key] for point in entry["currents"]]))
                                for key in Currents.KEYS[1:]))
            into = [dc.charge(offset, overlap) for offset in CHARGE_OFFSETS]
            tables.append({"control_v": vc, "offset_s": list(CHARGE_OFFSETS),
                           "vcp_c": [qp + entry["leak_a"] * tref for qp, _ in into], "vcz_c": [qz for _, qz in into]})
        entry["pulses"] = tables


def divider_deck(header, netlist, vdd, period):
    """The tap chain at the oscillator's frequency and the retiming flop with one pulse of terminal count."""
    edge = period / 10
    lines = ["dividers for the model fit", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'fb_chain.spice'}", "vsup vdd 0 {vdd}",
             f"vclk csrc 0 pulse(0 {vdd:g} {2 * period:.6e} {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})",
             "xc1n cmid csrc 0 0 sg13_lv_nmos w=1u l=0.13u ng=1", "xc1p cmid csrc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
             "xc2n clk cmid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1", "xc2p clk cmid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
             "xdiv clk tap vdd 0 div8",
             # one tap period of terminal count, over the falling tap edge after 20 clock periods
             f"vtc d 0 pwl(0 0 {20 * period:.6e} 0 {20 * period + edge:.6e} {vdd:g} {28 * period:.6e} {vdd:g} "
             f"{28 * period + edge:.6e} 0)",
             "xret tap d fb vdd 0 fb_retime",
             # the logic's clock input on the tap, the pfd's fb input with its wire
             "ctap tap 0 5f", "cfb fb 0 8f",
             ".control", "set num_threads=1",
             f"tran {period / 50:.4e} {48 * period:.6e} 0 {period / 50:.4e}",
             "wrdata dividers.txt v(clk) v(tap) v(fb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dividers(folder, header, netlist, vdd):
    run(folder, "dividers", divider_deck(header, netlist, vdd, 1e-9))
    t, values = read_wrdata(folder / "dividers.txt", ["clk", "tap", "fb"])
    level = vdd / 2
    clk = crossings(t, values["clk"], level, "rise")
    tap = crossings(t, values["tap"], level, "rise")
    tap_fall = crossings(t, values["tap"], level, "fall")
    fb = crossings(t, values["fb"], level, "rise")
    if len(tap) < 3 or len(fb) != 1:
        raise BenchError(f"the divider run gave {len(tap)} rising tap edges and {len(fb)} feedback edges")
    # each tap edge follows the last clock edge before it
    delays = [edge - clk[clk < edge][-1] for edge in tap[1:]]
    before = tap_fall[tap_fall < fb[0]]
    if not len(before):
        raise BenchError("the feedback edge has no falling tap edge before it")
    return {"tap_ratio": 8, "tap_delay_s": float(np.mean(delays)), "retime_delay_s": float(fb[0] - before[-1])}


def rivals(at_vmid, n, band):
    """The picked band, and each neighbour that the logic's search could pick in its place,
    since a trial counts one edge more or fewer than the steady count with the tap's phase."""
    goal = search.target(n)

    def distances(b):
        count = search.ideal_count(at_vmid[b], n)
        return [abs(count + step - goal) for step in (0, 1)]

    worst = max(distances(band))
    return {band} | {b for b in (band - 1, band + 1) if b in at_vmid and min(distances(b)) <= worst}


def oscillator_fit(folder, header, netlist, vdd, figures, full=True):
    """Each band at vmid, the band that the search picks for each ratio, the control voltage that
    puts it on target, and K1 and beta there. With full, every band is also measured at the
    window's ends and beyond the window; without, only the picked bands are measured at the
    window's ends, and so is a neighbour that the search could pick in its place by a count's
    quantisation, since the model runs every other band at vmid alone, where the precharge holds
    both nodes during the search."""
    sim = oscillator.Simulator(folder, header, netlist, vdd)
    vmid = vdd / 2
    controls = sorted({WINDOW[0], vmid, WINDOW[1]} | ({*BEYOND, round(vdd - TOP_MARGIN, 6)} if full else set()))
    curves, guess = {}, 450e6
    for band in range(8):
        curves[band] = []
        for vc in controls if full else [vmid]:
            frequency, _ = sim.point(f"b{band}_v{controls.index(vc)}", band, vc, vc, guess)
            curves[band].append((vc, frequency))
            guess = frequency
        guess = curves[band][0][1] * 1.1
    counts = {n: {band: search.ideal_count(dict(curves[band])[vmid], n) for band in curves} for n in RATIOS}
    picked = {n: search.pick(counts[n].__getitem__, n) for n in RATIOS}
    if not full:
        for band in sorted(set().union(*(rivals({b: dict(curves[b])[vmid] for b in curves}, n, picked[n][0])
                                         for n in RATIOS))):
            middle = curves[band][0][1]
            for vc in (WINDOW[0], WINDOW[1]):
                frequency, _ = sim.point(f"b{band}_v{controls.index(vc)}", band, vc, vc, middle)
                curves[band].append((vc, frequency))
            curves[band].sort()
    lock = {}
    for n in RATIOS:
        target = n * REFERENCE_HZ
        band, reached = picked[n]
        if not reached:
            raise BenchError(f"the band search fails at N = {n}: counts {counts[n]} against {search.target(n)}")
        low, high = tuning.band_range(curves[band])
        if not low <= target <= high:
            raise BenchError(f"band {band}, picked by the search at N = {n}, runs {low / 1e6:.1f} to {high / 1e6:.1f} MHz")
        window = [(vc, f) for vc, f in curves[band] if WINDOW[0] <= vc <= WINDOW[1]]
        vc = tuning.control_for(window, target)
        frequency, _ = sim.point(f"lock_n{n}", band, vc, vc, target)
        k1, beta = oscillator.gains(sim, band, vc, frequency, f"n{n}")
        # the band is curved between the window's points, which leaves the straight line 0.1 to 0.2%
        # off target: one secant step on the measured K1 puts the preset within a few hundred kHz
        for step in range(LOCK_STEPS):
            if abs(frequency - target) <= LOCK_TOLERANCE * target:
                break
            vc += (target - frequency) / (k1 * (1 + beta))
            frequency, _ = sim.point(f"lock_n{n}_s{step}", band, vc, vc, target)
        if abs(frequency - target) > LOCK_TOLERANCE * target:
            raise BenchError(f"band {band} at N = {n}: {frequency / 1e6:.3f} MHz at {vc:.4f} V after {LOCK_STEPS} "
                             f"secant steps, against {target / 1e6:.3f} MHz")
        lock[str(n)] = {"band": band, "control_v": vc, "frequency_hz": frequency, "k1_hz_per_v": k1, "beta": beta}
        # the model's band passes through the measured lock point, so model and transistors start alike
        if min(abs(v - vc) for v, _ in curves[band]) > LOCK_APART:
            curves[band] = sorted(curves[band] + [(vc, frequency)])
        figures.update({f"band_n{n}": band, f"vc_n{n}_v": vc, f"k1_n{n}_mhz_per_v": k1 / 1e6, f"beta_n{n}": beta})
    bands = [[[vc, f] for vc, f in curves[band]] for band in range(8)]
    return {"bands": bands, "lock": lock}, sim.runs


def supply_steps(folder, header, netlist, vdd, lock, figures):
    """The ring's response to the supply stepping by 60 mV either way in 5 ns at the lock point of
    N = 32, loaded as in the loop."""
    sim = oscillator.Simulator(folder, header, netlist, vdd)
    point = lock["32"]
    found = []
    for delta in (-oscillator.PUSH_V, oscillator.PUSH_V):
        sense = "down" if delta < 0 else "up"
        response = sim.supply_step(f"step_{sense}", point["band"], point["control_v"], point["frequency_hz"], delta,
                                   load=LOOP_LOAD)
        found.append({"delta_v": response.delta_v, "frequency_hz": response.frequency_hz,
                      "edges_s": list(response.edges_s), "fraction": list(response.fraction)})
        figures[f"supply_{sense}_extreme_pct"] = 100 * response.extreme()
        figures[f"supply_{sense}_settled_pct"] = 100 * response.settled(SupplyStep.SETTLED_CYCLES)
    return found


def fit(folder, header, netlist, vdd, corner, with_charge=True, full=False, supply=False):
    """The parameter set of the corner, and the figures to print. Without full, the picked bands
    are measured inside the control window alone, the others at vmid, and the pumps' pulses at
    the lock points alone, which is what the model's lock, relock and loop need. The committed
    fits of the logic bench, whose drift cases leave the window, are taken in full. With supply
    the set also holds the ring's response to the supply steps."""
    folder = Path(folder).resolve()
    parts = {}
    for name in PARTS:
        parts[name] = folder / name
        parts[name].mkdir(parents=True, exist_ok=True)

    # the oscillator's sweep takes longest, and the other blocks do not depend on it, so they run beside it
    with ThreadPoolExecutor(max_workers=1) as pool:
        others = pool.submit(lambda: (pfd(parts["pfd"], header, netlist), loop_filter(parts["filter"], header, netlist),
                                      dividers(parts["dividers"], header, netlist, vdd),
                                      pumps(parts["pumps"], header, netlist, vdd)))
        figures = {}
        oscillator_values, _ = oscillator_fit(parts["vco"], header, netlist, vdd, figures, full)
        if supply:
            supply_values = supply_steps(parts["supply"], header, netlist, vdd, oscillator_values["lock"], figures)
        pfd_values, filter_values, divider_values, pump_values = others.result()
    if with_charge:
        charges(parts["charge"], header, netlist, vdd, pump_values, oscillator_values["lock"], figures, full)
        source = (f"benches/fit.py at {corner}, from the block benches on the cells given to it"
                  + ("" if full else ", the picked bands inside the control window, the others at vmid, and the "
                                      "pulses at the lock points"))
    else:
        dc_pulses(pump_values, pfd_values["reset_overlap_s"], 1 / REFERENCE_HZ)
        source = (f"benches/fit.py at {corner}, from the block benches on the cells given to it; the charge of the "
                  f"pulses through the PFD was not measured, and the pulses carry the DC currents alone")

    if supply:
        source += "; the ring's response to a supply step of 60 mV either way at the lock point of N = 32"
    parameters = Parameters.from_dict({
        "source": source, "corner": corner, "vdd_v": vdd, "vmid_v": vdd / 2, "reference_hz": REFERENCE_HZ,
        "pfd": pfd_values, "pumps": {pump: {str(n): entry for n, entry in values.items()} for pump, values in pump_values.items()},
        "filter": filter_values, "oscillator": oscillator_values, "dividers": divider_values}
        | ({"supply": supply_values} if supply else {}))

    figures.update({"reset_overlap_ps": pfd_values["reset_overlap_s"] * 1e12, "window_ns": pfd_values["window_lead_s"] * 1e9,
                    "rz_kohm": filter_values["rz_ohm"] / 1e3, "c_pf": filter_values["c_f"] * 1e12,
                    "tap_delay_ps": divider_values["tap_delay_s"] * 1e12,
                    "retime_delay_ps": divider_values["retime_delay_s"] * 1e12})
    for pump in PUMPS:
        for n in RATIOS:
            figures.update(pump_figures(parameters, pump, n))
    figures["acquire_static_share_pct"] = window_share(
        [figures[f"acquire_n{n}_static_ps"] * 1e-12 for n in RATIOS],
        min(pfd_values["window_lead_s"], pfd_values["window_lag_s"]))
    return parameters, figures


def window_share(statics_s, window_s):
    """Largest static phase error, either sign, as a percentage of the PFD's lock window."""
    statics = list(statics_s)
    if not statics:
        raise BenchError("no static phase error to compare with the lock window")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in statics):
        raise BenchError(f"a static phase error must be a finite number, not {statics!r}")
    if not (isinstance(window_s, (int, float)) and math.isfinite(window_s) and window_s > 0):
        raise BenchError(f"the lock window must be a positive time, not {window_s!r}")
    return 100 * max(abs(value) for value in statics) / window_s


def steady_lock(parameters, folder, header, netlist, vdd):
    """The parameter set with each lock point's frequency read in steady oscillation, and the
    band point put at the lock point by the fit moved with it. Started from its operating point
    the ring runs about 1e-4 fast for its first tens of cycles while its bias settles, and the
    loop's load slows it by up to 1.2e-4 against the sweep's 15 fF, so a loop that starts a
    transistor ring against a fitted one takes the preset's frequency once settled under that load."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sim = oscillator.Simulator(folder, header, netlist, vdd)
    oscillator_values = parameters.oscillator
    bands = [list(points) for points in oscillator_values.bands]
    lock = {}
    for n in RATIOS:
        point = oscillator_values.lock[n]
        frequency, _ = sim.point(f"lock_n{n}_steady", point.band, point.control_v, point.control_v, n * REFERENCE_HZ,
                                 settle=STEADY_SETTLE, cycles=STEADY_CYCLES, load=LOOP_LOAD)
        lock[n] = dataclasses.replace(point, frequency_hz=frequency)
        bands[point.band] = [(vc, frequency if vc == point.control_v else f) for vc, f in bands[point.band]]
    steady = dataclasses.replace(oscillator_values, bands=tuple(tuple(points) for points in bands), lock=lock)
    return dataclasses.replace(parameters, oscillator=steady,
                               source=parameters.source + "; the lock points' frequencies read in steady oscillation "
                                                          "under the loop's load")


def pump_figures(parameters, pump, n):
    """Icp and alpha on DC currents and for small errors in lock, the static offset and the
    leakage of one pump at the lock point of a ratio."""
    vc = parameters.oscillator.lock[n].control_v
    icp, alpha = parameters.pumps[pump][n].icp_alpha(vc)
    small, small_alpha = parameters.small_signal(pump, n, vc)
    return {f"{pump}_n{n}_icp_ua": icp * 1e6, f"{pump}_n{n}_alpha": alpha,
            f"{pump}_n{n}_icp_small_ua": small * 1e6, f"{pump}_n{n}_alpha_small": small_alpha,
            f"{pump}_n{n}_static_ps": parameters.static_offset(pump, n, vc) * 1e12,
            f"{pump}_n{n}_leak_na": parameters.pumps[pump][n].leak_a * 1e9}


def remeasure(parameters, folder, header, netlist, vdd, n):
    """A copy of the parameter set with CP_l at ratio n measured again on another netlist: its DC
    currents and leakage, and one pulse table at the lock point, which then stands alone."""
    from model.parameters import Pump
    import charge

    folder = Path(folder).resolve()
    for name in ("pumps", "charge"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    entry = pumps(folder / "pumps", header, netlist, vdd)["track"][n]
    bench = charge.Bench(folder / "charge", header, netlist, vdd)
    entry["pulses"] = [pulse_table(bench, PUMPS["track"], parameters.oscillator.lock[n].control_v, n, LOCK_OFFSETS,
                                   settle=True)]
    try:
        track = dict(parameters.pumps["track"])
        track[n] = Pump.from_dict(entry, f"pumps.track.{n}")
    except ParameterError as error:
        raise BenchError(f"CP_l measured again: {error}") from None
    pumps_again = dict(parameters.pumps, track=track)
    again = dataclasses.replace(parameters, pumps=pumps_again,
                                source=parameters.source + f"; CP_l at N = {n} measured again on {netlist}")
    figures = pump_figures(again, "track", n)
    figures[f"track_n{n}_lock_charge_fc"] = charge_at_zero(entry["pulses"][0]) * 1e15
    return again, figures


def outside(corner, folder):
    """Header and netlist of a corner for a run outside signoff, from the schematic netlists and
    the drawn ring core's extraction."""
    from corner import CornerError, cell_netlists, corner_header, spiceinit
    try:
        text, vdd = corner_header(corner)
        cells = cell_netlists(CELLS)
    except CornerError as error:
        raise BenchError(f"corner {corner}: {error}") from None
    header = folder / "header.spice"
    header.write_text(text)
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    os.environ.update(spiceinit(folder))
    return header, netlist, vdd


def report(parameters, figures):
    for band, points in enumerate(parameters.oscillator.bands):
        print(f"# band {band}: " + "  ".join(f"{vc:.3f} V {f / 1e6:7.1f} MHz" for vc, f in points))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-charge", action="store_true",
                        help="leave out the charge runs through the PFD, so that the pulses carry the DC currents alone")
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked limits, on the schematic "
                                         "netlists and the ring core's extraction")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--save", help="also write the parameter set to this file, with its command as its source")
    args = parser.parse_args()
    if args.corner or args.out:
        if not (args.corner and args.out):
            parser.error("a run outside signoff needs both --corner and --out")
        folder = Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vdd = outside(args.corner, folder)
        corner = args.corner
    else:
        needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise BenchError("not set: " + ", ".join(missing) + " (or give --corner and --out)")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    start = time.time()
    parameters, figures = fit(folder, header, netlist, vdd, corner, not args.without_charge, args.save is not None,
                              args.save is not None)
    if args.save:
        options = f"--corner {corner}" + (" --without-charge" if args.without_charge else "") + f" --save {args.save}"
        source = (f"generated by python3 benches/fit.py {options}, from the block benches on the schematic netlists "
                  "and the extracted ring core")
        if args.without_charge:
            source += "; the charge of the pulses through the PFD was not measured"
        parameters = dataclasses.replace(parameters, source=source)
        parameters.save(args.save)
        print(f"# parameter set written to {args.save}")
    parameters.save(folder / "parameters.json")
    if args.without_charge:
        print("# the charge runs through the PFD were left out, and the pulses carry the DC currents alone")
    print(f"# parameter set written to {folder / 'parameters.json'}")
    report(parameters, figures)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {(time.time() - start) / 60:.2f} minutes")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except FAILURES as error:
        print(f"fit bench: {error}", file=sys.stderr)
        sys.exit(1)
