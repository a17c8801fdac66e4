#!/usr/bin/env python3
"""The closed loop at N = 32 and N = 24 in two runs: the settling run on a behavioural oscillator,
and ten reference cycles with every block on transistors.

Run by signoff as a command bench (SIGNOFF_* set), or by make with --corner and --out. --form
whole runs the whole transistor loop through the settling run's step instead of the ten cycles.
"""

import argparse
import math
import multiprocessing
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import charge  # noqa: E402
from corner import CornerError, cell_netlists, corner_header, spiceinit  # noqa: E402
import fit as blocks  # noqa: E402
import vco as oscillator  # noqa: E402
from measure import lock, spur, tuning, waveform  # noqa: E402
from measure.charge import ChargeError  # noqa: E402
from model import compare, edge, linear, search  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

REFERENCE_HZ = 31.25e6
PERIOD = 1 / REFERENCE_HZ
RATIOS = (32, 24)
CELLS = ("bias_gen", "pfd", "cp_track", "cp_acq", "loop_filter", "vco_vi", "ring_core", "ring_level", "tspc_div2",
         "fb_retime", "out_buf")
TRANSISTOR_FILES = ("spice/vco.spice", "spice/fb_chain.spice", "build/logic/fb_divider.spice", "spice/fb_path.spice")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# starting levels of the ring's outputs as shares of vdd, tried in turn until the whole loop
# finds its operating point
RING_STARTS = ((0.25, 0.42), (0.30, 0.40), (0.15, 0.30))
PROBES = {"ref": "v(ref_clk)", "fb": "v(xpll.fb)", "clk": "v(xpll.clk)", "isup": "i(vsup)", "vcp": "v(xpll.vcp)",
          "vcz": "v(xpll.vcz)", "perr": "v(phase_err)"}

STEP = 0.5e-9
WINDOW = 16
ZERO_CONSTANTS = 5
RESIDUAL_LIMIT = 5e-12
# between reference edges the settling run has nothing faster than the filter to follow
SETTLING_STEP_LIMIT = 4e-9
# the ring's step in the ten cycles is that of the steady reading of the lock points (STEPS in
# benches/vco.py), to which the model's oscillator is set; at 40 or 100 the ring runs 1e-3 off it
STEPS_PER_CYCLE = 50
# ten cycles on transistors: QUIET cycles at the settled offset, then the reference comes PHASE_STEP early
CYCLES = 10
QUIET = 5
PHASE_STEP = 0.5e-9
SENSES = {"up": 1, "dn": -1}
# free runs that look for the first feedback edge, the second when the first finds none
FREE_RUNS = (45e-9, 90e-9)
# the transistor loop's warm-up before its ten cycles, at a coarser step that still keeps the ring going
WARM_UP = 150e-9
WARM_UP_STEP = 100e-12
OFFSET_DEVICE = ("cp_track", "XMnetup")
BOUND_PCT = 20.0


class BenchError(RuntimeError):
    pass


class OperatingPointError(BenchError):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def core(settling, parameters=None):
    """spice/pll.spice, or for the settling run the same core with the oscillator and dividers as
    one behavioural block that drives fb."""
    text = (ROOT / "spice/pll.spice").read_text()
    if not settling:
        return text
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    text, found = re.subn(r"^xvco (vcp vcz band0 band1 band2) clk (vdd vss) vco$", rf"xvco \1 fb \2 vco_fb_model {values}",
                          text, flags=re.M)
    for instance in ("xfb", "xout"):
        text, count = re.subn(rf"^{instance} .*\n", "", text, flags=re.M)
        found += count
    if found != 3:
        raise BenchError("spice/pll.spice does not hold the oscillator, divider and output instances the settling run replaces")
    return text


def clock(first, offsets, vdd):
    """Reference source through the bench's drivers: the middle of each rising edge at first + k
    periods + offsets[k]."""
    return charge.clock(first, offsets, vdd)


class Runs:
    """Decks of the loop at one corner and ratio, and the CPU time and steps of each kind of run."""

    def __init__(self, folder, header, vdd, ratio, band):
        self.folder, self.header, self.vdd, self.ratio, self.band = Path(folder), header, vdd, ratio, band
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.steps = {}
        self.lines = []
        # ngspice keeps every node of every time point in memory unless told which to save; the
        # whole loop reached 4 GB at 4.4 us of its 12 us, so its decks save their probes alone
        self.save_probes = False

    def say(self, line):
        self.lines.append(line)

    def deck(self, name, netlist, settling, parameters, stop, reference, enable_at, vcp, vcz, probes, step_limit,
             ring_start, start_from=None, snapshot=None):
        (self.folder / f"{name}.core.spice").write_text(core(settling, parameters))
        levels = {"bias_en": 1, "rst_n": 1, "pre": 0, "trk_en": None, "acq_en": 0, "nsel": int(self.ratio == 32),
                  "band0": self.band & 1, "band1": self.band >> 1 & 1, "band2": self.band >> 2 & 1, "out_en": 1}
        lines = [f"pll loop, {name}", f".include {self.header}", f".include {netlist}"]
        if settling:
            lines.append(f".include {ROOT / 'spice/behavioural/models.spice'}")
        else:
            lines += [f".include {ROOT / path}" for path in TRANSISTOR_FILES]
            lines.append(f".include {Path(os.environ['PDK_ROOT'], STDCELLS)}")
        lines += [f".include {self.folder / (name + '.core.spice')}", "",
                  "vsup vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", f"vsource refsrc 0 {reference}",
                  "xdrive1 refsrc refmid vdrive 0 drive_inv", "xdrive2 refmid ref_clk vdrive 0 drive_inv"]
        for net, level in levels.items():
            if level is None:
                value = f"pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {{vdd}})" if enable_at is not None else "0"
            else:
                value = "{vdd}" if level else "0"
            lines.append(f"v{net} {net} 0 {value}")
        lines += ["xpll ref_clk clk_out tap phase_err bias_en rst_n pre trk_en acq_en nsel band0 band1 band2 out_en vdd 0 pll_core",
                  "cload clk_out 0 150f"]
        if start_from is not None:
            lines.append(f".include {start_from}")
        else:
            lines.append(f".ic v(xpll.vcp)={vcp:.6f} v(xpll.vcz)={vcz:.6f}")
            if not settling:
                # the ring's balanced operating point would not start by itself
                low, high = ring_start
                lines.append(f".ic v(xpll.xvco.outp)={low * self.vdd:.4g} v(xpll.xvco.outn)={high * self.vdd:.4g}")
        # the PFD starts reset, up and dn low: its latches are bistable, and an operating point or a
        # snapshot that left dn high would pair each feedback edge with the next reference edge
        lines.append(f".ic v(xpll.xpfd.nu)=0 v(xpll.xpfd.nd)=0 v(xpll.xpfd.yu)={self.vdd:.4g} v(xpll.xpfd.yd)={self.vdd:.4g}")
        lines += ["", ".subckt drive_inv a y vdd vss",
                  "xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1", "xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1", ".ends",
                  # KLU runs the whole loop about a tenth faster than the default sparse solver. With CP_l
                  # disabled its buffer's compensation node can leave the operating point singular, and a
                  # 1 Tohm shunt on every node lets source stepping converge, for at most 1.3 pA a node
                  "", ".control", "set num_threads=1", "option klu", "option rshunt=1e12",
                  # ngspice's last resort for the operating point is a transient of 10 us, which on the
                  # oscillating loop runs for hours; without it a failed start fails in seconds and the
                  # next ring start is tried
                  "optran 1 1 1 0 1e-6 0",
                  # the settling run keeps its static phase error within about 1 ps of a run at the
                  # default 1e-3, in 30% less time
                  *(["option reltol=3e-3"] if settling else []),
                  *(["save " + " ".join(PROBES[probe] for probe in probes)] if self.save_probes else []),
                  f"tran {min(step_limit, 1e-9):.4e} {stop:.6e} 0 {step_limit:.4e}",
                  # wrnodev takes the file's name in lower case, so it writes into the run folder by its bare name
                  *([f"wrnodev {Path(snapshot).name}"] if snapshot is not None else []),
                  f"wrdata {self.folder / (name + '.txt')} " + " ".join(PROBES[probe] for probe in probes),
                  ".endc", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, path, probes, kind):
        before = children_cpu()
        log = path.with_suffix(".log")
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        self.cpu[kind] = self.cpu.get(kind, 0.0) + children_cpu() - before
        text = log.read_text(errors="replace")
        if "operating point could not be simulated" in text or "Transient op failed" in text:
            raise OperatingPointError(f"no operating point for {path.name}; see {log}")
        if done.returncode or re.search(r"^Error", text, re.M) or "imestep too small" in text:
            raise BenchError(f"ngspice failed on {path.name}; see {log}")
        if "IC on non-existent node" in text:
            raise BenchError(f"an initial condition of {path.name} names a node that is not in the netlist; see {log}")
        time, values = waveform.read_wrdata(path.with_suffix(".txt"), list(probes))
        self.steps[kind] = self.steps.get(kind, 0) + len(time)
        return time, values

    def warm_up(self, name, netlist, vcp, vcz, step_limit):
        """A run of the transistor loop with the pump off and no reference, which ends in a snapshot
        of every node. Started from its operating point the ring runs about 1e-4 off its steady
        frequency for a hundred nanoseconds while its bias settles, and the snapshot is past that."""
        snapshot = self.folder / f"{name.lower()}_warm.ic"
        for ring in RING_STARTS:
            deck = self.deck(f"{name}_warm", netlist, False, None, WARM_UP, "0", None, vcp, vcz, ["fb", "ref"],
                             WARM_UP_STEP, ring, snapshot=snapshot)
            try:
                time, values = self.simulate(deck, ["fb", "ref"], "transistors")
                break
            except OperatingPointError as error:
                self.say(f"# {error}, with the ring started at {ring[0]} and {ring[1]} of vdd")
        else:
            raise BenchError(f"{name}: no ring start among {RING_STARTS} gives an operating point")
        edges = waveform.crossings(time, values["fb"], self.vdd / 2, "rise")
        if len(edges) < WARM_UP * REFERENCE_HZ - 1.5:
            raise BenchError(f"{name}: {len(edges)} feedback edges in {WARM_UP * 1e9:.0f} ns of warm-up")
        if not snapshot.is_file() or "xpll.xvco.outp" not in snapshot.read_text():
            raise BenchError(f"{name}: the warm-up wrote no snapshot of the ring's nodes to {snapshot}")
        return snapshot

    def run(self, name, netlist, settling, parameters, offsets, vcp, vcz, probes, step_limit, extra=0.0,
            start_from=None):
        """A free run with the pump off finds the first feedback edge and the drivers' delay; the
        reference then puts its edges at that feedback edge less offsets[k] a period apart, and
        the pump is enabled 4 ns after the first pair. Both runs start from the operating point,
        or from the snapshot start_from. Returns the waveforms and the edges."""
        kind = "settling" if settling else "transistors"
        # the probe's reference edge only sets the PFD's up flop, which the pump, still off, ignores
        probe_at = 5e-9
        for length in FREE_RUNS:
            for ring in (RING_STARTS[:1] if settling else RING_STARTS):
                free = self.deck(f"{name}_free", netlist, settling, parameters, length, clock(probe_at, [0.0], self.vdd),
                                 None, vcp, vcz, ["fb", "ref"], step_limit, ring, start_from)
                try:
                    time, values = self.simulate(free, ["fb", "ref"], kind)
                    break
                except OperatingPointError as error:
                    self.say(f"# {error}, with the ring started at {ring[0]} and {ring[1]} of vdd")
            else:
                raise BenchError(f"{name}: no ring start among {RING_STARTS} gives an operating point")
            found = waveform.crossings(time, values["fb"], self.vdd / 2, "rise")
            driver = waveform.crossings(time, values["ref"], self.vdd / 2, "rise")
            if len(driver) != 1:
                raise BenchError(f"{name}: {len(driver)} reference edges in the free run, one was placed")
            delay = driver[0] - probe_at
            # the first feedback edge that leaves the reference a nanosecond after the start
            room = [edge for edge in found if edge - max(offsets) - delay >= 1e-9]
            if room:
                break
        else:
            raise BenchError(f"{name}: no feedback edge in {FREE_RUNS[-1] * 1e9:.0f} ns of free run leaves room for the "
                             f"reference")
        start = room[0]
        pins = start - np.asarray(offsets) + np.arange(len(offsets)) * PERIOD
        stop = pins[-1] + PERIOD / 4 + extra
        source = clock(pins[0] - delay, [pin - pins[0] - k * PERIOD for k, pin in enumerate(pins)], self.vdd)
        deck = self.deck(name, netlist, settling, parameters, stop, source, start + 4e-9, vcp, vcz, probes, step_limit,
                         ring, start_from)
        time, values = self.simulate(deck, probes, kind)
        edges = {probe: waveform.crossings(time, values[probe], self.vdd / 2, "rise") for probe in ("ref", "fb", "clk")
                 if probe in probes}
        edges["ref"] = edges["ref"][edges["ref"] > pins[0] - PERIOD / 2]
        edges["pins"] = pins
        edges["enable"] = start + 4e-9
        return time, values, edges


def preset(parameters, ratio):
    """The band that the band search picks at this corner and the control voltage that puts it on
    the target, with K1 and beta there, from the block fit."""
    point = parameters.oscillator.lock[ratio]
    return {"band": point.band, "vc": point.control_v, "fc": point.frequency_hz, "k1": point.k1_hz_per_v,
            "beta": point.beta}


def scaled(netlist_text, factor):
    """The cell netlists with the width of the device that sets CP_l's net up current scaled."""
    cell, device = OFFSET_DEVICE
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist_text, re.S | re.M)
    if not body:
        raise BenchError(f"no subckt {cell} in the cell netlists")
    line = re.search(rf"^{device} .* w=([0-9.eE+-]+)(u?)\b", body[0], re.M | re.I)
    if not line:
        raise BenchError(f"no device {device} with a width in {cell}")
    width = float(line[1]) * (1e-6 if line[2] else 1)
    new = line[0].replace(f"w={line[1]}{line[2]}", f"w={width * factor * 1e6:.6g}u", 1)
    return netlist_text[:body.start()] + body[0].replace(line[0], new, 1) + netlist_text[body.end():]


def pump_mismatch(folder, header, netlist_text, vdd, vc, ratio, name):
    """Net mismatch of CP_l at N with both outputs held at vc, UP held in one copy and DN in another."""
    folder = Path(folder).resolve()
    cells = folder / f"{name}.cells.spice"
    cells.write_text(netlist_text)
    nsel = "vdd" if ratio == 32 else "0"
    lines = [f"pump offset {name}", f".include {header}", f".include {cells}", "vsup vdd 0 {vdd}"]
    for side, (up, dn) in {"u": (1, 0), "d": (0, 1)}.items():
        levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}
        lines += [f"v{side}{net} {side}{net} 0 {'{vdd}' if level else '0'}" for net, level in levels.items()]
        lines += [f"xbias{side} vdd {side}mid {side}icpl {side}icph vdd 0 bias_gen",
                  f"xcp{side} {side}up {side}upb {side}dn {side}dnb vdd {nsel} {side}icpl {side}p {side}z vdd 0 cp_track",
                  f"v{side}p {side}p 0 {vc:.6f}", f"v{side}z {side}z 0 {vc:.6f}"]
    lines += [".control", "set num_threads=1", "op",
              "print i(vup) + i(vuz) i(vdp) + i(vdz)", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^i\(v(u|d)p\) \+ i\(v\1z\) = ([-+0-9.eE]+)", done.stdout, re.M)
    if done.returncode or len(found) != 2:
        raise BenchError(f"the pump offset run {name} failed; see {folder / (name + '.log')}")
    up, down = float(found[0][1]), -float(found[1][1])
    if not (up > 0 and down > 0):
        raise BenchError(f"the pump offset run {name} gave net currents {up:.3g} and {down:.3g} A")
    return 100 * (up - down) / ((up + down) / 2)


def pump_offset(folder, header, netlist, vdd, vc, ratio, sense):
    """Width factor of CP_l's net up device that adds the pump row's bound to the nominal net
    mismatch in the given sense (+1 for more up current)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    nominal = pump_mismatch(folder, header, text, vdd, vc, ratio, "offset_nominal")
    target = nominal + sense * BOUND_PCT
    probe = 1.1 if target > nominal else 0.9
    moved = pump_mismatch(folder, header, scaled(text, probe), vdd, vc, ratio, "offset_probe")
    if abs(moved - nominal) < 1:
        raise BenchError(f"a width factor of {probe} moved the pump mismatch by only {moved - nominal:.2f}%")
    points = [(1.0, nominal), (probe, moved)]
    for attempt in range(3):
        (first, low), (second, high) = points[-2:]
        factor = second + (first - second) * (target - high) / (low - high)
        reached = pump_mismatch(folder, header, scaled(text, factor), vdd, vc, ratio, f"offset_sized{attempt}")
        points.append((factor, reached))
        if abs(reached - target) < 0.5:
            break
    if abs(reached - target) > 0.5:
        raise BenchError(f"the sized pump offset gave {reached:.2f}% where {target:.2f}% was sought")
    return {"nominal": nominal, "target": target, "reached": reached, "factor": factor, "text": scaled(text, factor)}


def zero_tau(parameters, ratio):
    """Time constant of the zero of the tracking loop at the lock point, from the fit."""
    return 1 / linear.from_parameters(parameters, ratio).zero()


def settle(runs, netlist, fit, tau, name):
    """The settling run from the preset with the 0.5 ns step, read in its last WINDOW cycles once
    ZERO_CONSTANTS time constants of the zero have passed."""
    cycles = math.ceil(ZERO_CONSTANTS * tau / PERIOD) + WINDOW
    parameters = {"fc": fit["fc"], "vc": fit["vc"], "k1": fit["k1"], "beta": fit["beta"], "n": runs.ratio}
    probes = ["ref", "fb", "vcp", "vcz", "perr"]
    time, values, edges = runs.run(name, netlist, True, parameters, [STEP] * (cycles + 1), fit["vc"], fit["vc"],
                                   probes, SETTLING_STEP_LIMIT)
    return read_settled(time, values, edges, None, runs.ratio, runs.vdd, fit, tau)


def read_settled(time, values, edges, clk, ratio, vdd, fit, tau):
    """Lock, settling, static phase error and its residual step, the spur through the fitted
    gains and the control voltages before the last reference edge."""
    ref = edges["ref"]
    result = lock.judge(ref, edges["fb"], clk, ratio, step_time=ref[0], cycles=WINDOW)
    found = {"locked": result.locked, "reason": result.reason, "cycles": len(ref)}
    if not result.locked:
        return found
    paired, errors = lock.offsets(ref, edges["fb"])
    window = (ref[-WINDOW - 1], ref[-1])
    inside = (time >= window[0]) & (time <= window[1])
    deviation = fit["k1"] * (values["vcp"] - values["vcp"][inside].mean()
                             + fit["beta"] * (values["vcz"] - values["vcz"][inside].mean()))
    before = ref[-1] - 1e-9
    found.update({
        "settling_us": result.settling * 1e6,
        "static": result.static_phase,
        "spread": result.spread,
        "residual": lock.residual(errors, PERIOD, tau, WINDOW),
        "step": errors[0] - result.static_phase,
        "control_spur_dbc": spur.control_spur_dbc(time, deviation, REFERENCE_HZ, *window),
        "phase_err_flags": int((waveform.crossings(time, values["perr"], vdd / 2, "rise") > ref[1]).sum()),
        "vcp": float(np.interp(before, time, values["vcp"])),
        "vcz": float(np.interp(before, time, values["vcz"])),
        "errors": errors,
    })
    if clk is not None:
        found["spur_dbc"] = spur.spur_dbc(clk, REFERENCE_HZ, *window)
        found["power_w"] = -waveform.average(time, values["isup"], *window) * vdd
    return found


def transistor_cycles(runs, netlist, settled, name):
    """Ten reference cycles on transistors from the settled offset and control voltages: QUIET
    cycles at that offset, then a phase step of PHASE_STEP from cycle QUIET on."""
    static = settled["static"]
    offsets = [static] * QUIET + [static + PHASE_STEP] * (CYCLES - QUIET)
    probes = ["ref", "fb", "clk", "isup", "vcp", "vcz"]
    step_limit = 1 / (runs.ratio * REFERENCE_HZ * STEPS_PER_CYCLE)
    snapshot = runs.warm_up(name, netlist, settled["vcp"], settled["vcz"], step_limit)
    time, values, edges = runs.run(name, netlist, False, None, offsets, settled["vcp"], settled["vcz"], probes,
                                   step_limit, start_from=snapshot)
    ref, clk = edges["ref"], edges["clk"]
    if len(ref) != CYCLES:
        raise BenchError(f"{name}: {len(ref)} reference edges at the PFD, {CYCLES} were placed")
    paired, errors = lock.offsets(ref, edges["fb"])
    # ring cycles between feedback edges, which the reference's phase step does not cut
    fb = edges["fb"][edges["fb"] > ref[0] - PERIOD / 2]
    counts = [int(((clk >= a) & (clk < b)).sum()) for a, b in zip(fb[:-1], fb[1:])]
    quiet = (ref[1], ref[QUIET - 1])
    return {"errors": errors, "paired": len(paired), "counts": counts,
            "count_ok": len(counts) >= CYCLES - 1 and all(count == runs.ratio for count in counts),
            "fall_ok": len(errors) == CYCLES and compare.fall(errors, QUIET) > 0,
            "spur_dbc": spur.spur_dbc(clk, REFERENCE_HZ, *quiet),
            "power_w": -waveform.average(time, values["isup"], *quiet) * runs.vdd}


def whole_loop(runs, netlist, fit, tau, name):
    """The whole transistor loop from the preset through the settling run's step and length."""
    cycles = math.ceil(ZERO_CONSTANTS * tau / PERIOD) + WINDOW
    probes = ["ref", "fb", "clk", "isup", "vcp", "vcz", "perr"]
    step_limit = 1 / (runs.ratio * REFERENCE_HZ * STEPS_PER_CYCLE)
    runs.save_probes = True
    time, values, edges = runs.run(name, netlist, False, None, [STEP] * (cycles + 1), fit["vc"], fit["vc"], probes,
                                   step_limit)
    return read_settled(time, values, edges, edges["clk"], runs.ratio, runs.vdd, fit, tau)


def ratio_run(folder, header, netlist, vdd, parameters, ratio, form):
    """Both senses of the pump bound through the settling run, then the worse sense on transistors
    and in the model. Returns the figures of the ratio."""
    fit = preset(parameters, ratio)
    tau = zero_tau(parameters, ratio)
    runs = Runs(folder, header, vdd, ratio, fit["band"])
    runs.say(f"# N = {ratio}: band {fit['band']} (the search's pick), {fit['vc']:.4f} V for {fit['fc'] / 1e6:.2f} MHz, "
          f"K1 {fit['k1'] / 1e6:.1f} MHz/V, beta {fit['beta']:.3f}, zero at {1e-3 / (2 * math.pi * tau):.1f} kHz "
          f"({tau * 1e6:.2f} us)")

    senses = {}
    for sense, sign in SENSES.items():
        offset = pump_offset(folder / f"offset_{sense}", header, netlist, vdd, fit["vc"], ratio, sign)
        bounded = folder / f"cells_{sense}.spice"
        bounded.write_text(offset["text"])
        settled = settle(runs, bounded, fit, tau, f"settle_{sense}")
        settled.update(offset=offset, netlist=bounded)
        senses[sense] = settled
        if not settled["locked"]:
            runs.say(f"# N = {ratio}, settling run, bound {sense}: {settled['reason']}")
            return {"locked": 0}, runs
        runs.say(f"# N = {ratio}, settling run, bound {sense} (CP_l net mismatch {offset['nominal']:+.2f}% nominal, "
              f"{offset['reached']:+.2f}% with XMnetup at {offset['factor']:.4f} of its width): static "
              f"{settled['static'] * 1e12:+.2f} ps, residual step {settled['residual'] * 1e12:+.2f} ps, settled "
              f"{settled['settling_us']:.2f} us after the step, {settled['cycles']} cycles")
        if abs(settled["residual"]) >= RESIDUAL_LIMIT:
            raise BenchError(f"N = {ratio}, bound {sense}: {settled['residual'] * 1e12:+.2f} ps of the step is left in "
                             f"the window, {RESIDUAL_LIMIT * 1e12:g} ps at most is allowed")
    worse = max(senses, key=lambda sense: abs(senses[sense]["static"]))
    chosen = senses[worse]
    runs.say(f"# N = {ratio}: the bound in the {worse} sense gives the larger static phase error")

    figures = {"locked": 1, "static_phase_ps": abs(chosen["static"]) * 1e12, "static_phase_signed_ps": chosen["static"] * 1e12,
               "bound_sense": SENSES[worse], "settling_us": chosen["settling_us"], "step_ps": chosen["step"] * 1e12,
               "control_spur_dbc": chosen["control_spur_dbc"], "phase_err_flags": chosen["phase_err_flags"],
               "band": fit["band"], "vc_v": fit["vc"], "k1_mhz_per_v": fit["k1"] / 1e6, "beta": fit["beta"]}
    for sense, settled in senses.items():
        figures[f"static_phase_{sense}_ps"] = settled["static"] * 1e12
        figures[f"residual_{sense}_ps"] = settled["residual"] * 1e12
        figures[f"pump_offset_{sense}_pct"] = settled["offset"]["reached"]

    if form == "whole":
        whole = whole_loop(runs, chosen["netlist"], fit, tau, "whole")
        if not whole["locked"]:
            runs.say(f"# N = {ratio}, whole loop: {whole['reason']}")
            return {"locked": 0, **{f"settling_{key}": value for key, value in figures.items()}}, runs
        runs.say(f"# N = {ratio}, whole loop: static {whole['static'] * 1e12:+.2f} ps, residual step "
              f"{whole['residual'] * 1e12:+.2f} ps, settled {whole['settling_us']:.2f} us after the step")
        if abs(whole["residual"]) >= RESIDUAL_LIMIT:
            raise BenchError(f"N = {ratio}, whole loop: {whole['residual'] * 1e12:+.2f} ps of the step is left in the window")
        return {"locked": 1, "static_phase_ps": abs(whole["static"]) * 1e12,
                "static_phase_signed_ps": whole["static"] * 1e12, "residual_ps": whole["residual"] * 1e12,
                "settling_us": whole["settling_us"], "spur_dbc": whole["spur_dbc"],
                "power_core_mw": whole["power_w"] * 1e3,
                **{f"settling_{key}": value for key, value in figures.items()}}, runs

    # the model with CP_l measured again on the netlist that carries the bound
    before = children_cpu()
    bounded, again = blocks.remeasure(parameters, folder / "remeasure", header, chosen["netlist"], vdd, ratio)
    bounded.save(folder / f"parameters_{worse}.json")
    runs.cpu["remeasure"] = children_cpu() - before
    runs.say(f"# N = {ratio}, CP_l with the bound at {fit['vc']:.3f} V: {again[f'track_n{ratio}_lock_charge_fc']:+.3f} fC "
          f"a cycle at zero offset, static offset {again[f'track_n{ratio}_static_ps']:+.1f} ps in the model")

    # the settling run's whole step response against the model's on the same step
    settling = chosen["errors"]
    model = edge.step(bounded, ratio, lead=STEP, cycles=len(settling), band=fit["band"], control_v=fit["vc"],
                      first_pumped=1)
    settling_pct = compare.model_error_pct(settling, model, STEP)
    worst = int(np.argmax(np.abs(settling - model)))
    write_sequences(folder / "settling.csv", settling, model)
    runs.say(f"# N = {ratio}, settling run against the model: largest difference "
          f"{(settling[worst] - model[worst]) * 1e12:+.1f} ps in cycle {worst} of {len(settling)}, "
          f"{settling_pct:.2f}% of the {STEP * 1e12:.0f} ps step")

    # ten cycles on transistors, and the model on the same phase step
    cycles = transistor_cycles(runs, chosen["netlist"], chosen, "cycles")
    errors = cycles["errors"]
    if len(errors) != CYCLES:
        raise BenchError(f"N = {ratio}, transistor cycles: {len(errors)} of {CYCLES} feedback edges paired")
    model = edge.step(bounded, ratio, lead=chosen["static"], cycles=CYCLES, band=fit["band"], control_v=chosen["vcp"],
                      vcz=chosen["vcz"], first_pumped=1, leads={QUIET: PHASE_STEP})
    write_sequences(folder / "cycles.csv", errors, model)
    falls = {"transistor": compare.fall(errors, QUIET), "model": compare.fall(model, QUIET)}
    fall_pct = compare.fall_difference_pct(errors, model, QUIET)
    runs.say(f"# N = {ratio}, transistor cycles: ring cycles per period {cycles['counts']}; error " +
          " ".join(f"{value * 1e12:+.1f}" for value in errors) + " ps; model " +
          " ".join(f"{value * 1e12:+.1f}" for value in model) + " ps")
    runs.say(f"# N = {ratio}, fall after the {PHASE_STEP * 1e12:.0f} ps phase step, each run's trend over its "
          f"{QUIET} quiet cycles removed: transistors {falls['transistor'] * 1e12:.1f} ps, model "
          f"{falls['model'] * 1e12:.1f} ps, {fall_pct:.2f}% apart")
    locked = cycles["count_ok"] and cycles["fall_ok"]
    if not locked:
        runs.say(f"# N = {ratio}, transistor cycles: count {'held' if cycles['count_ok'] else 'wrong'}, error "
              f"{'fell' if cycles['fall_ok'] else 'did not fall'} after the phase step")
    figures.update({"locked": int(locked), "spur_dbc": cycles["spur_dbc"], "model_error_pct": max(settling_pct, fall_pct),
                    "settling_error_pct": settling_pct, "fall_error_pct": fall_pct,
                    "fall_ps": falls["transistor"] * 1e12, "model_fall_ps": falls["model"] * 1e12,
                    "count_ok": int(cycles["count_ok"]), "fall_ok": int(cycles["fall_ok"]),
                    "power_core_mw": cycles["power_w"] * 1e3})
    return figures, runs


def write_sequences(path, transistor, model):
    with open(path, "w") as table:
        table.write("cycle,transistor_ps,model_ps\n")
        for index, (ours, theirs) in enumerate(zip(transistor, model)):
            table.write(f"{index},{ours * 1e12:.3f},{theirs * 1e12:.3f}\n")


# which run makes each figure, for the bench's output
MADE_BY = {"settling run": ("static_phase_ps", "static_phase_signed_ps", "bound_sense", "settling_us", "step_ps",
                            "control_spur_dbc", "phase_err_flags", "static_phase_up_ps", "static_phase_dn_ps",
                            "residual_up_ps", "residual_dn_ps"),
           "transistor cycles": ("spur_dbc", "count_ok", "fall_ok", "power_core_mw", "fall_ps"),
           "settling run against the model": ("settling_error_pct",),
           "transistor cycles against the model": ("fall_error_pct", "model_fall_ps"),
           "worse of the two comparisons": ("model_error_pct",),
           "both runs": ("locked",),
           "block fit": ("band", "vc_v", "k1_mhz_per_v", "beta", "pump_offset_up_pct", "pump_offset_dn_pct")}


def one_ratio(work):
    figures, runs = ratio_run(*work)
    return figures, runs.cpu, runs.steps, runs.lines


UNITS = ("ps", "us", "dbc", "pct", "mw", "v")


def named(name, ratio):
    """A figure's printed name: as it is at N = 32, with n24 before its unit at N = 24."""
    if ratio == 32:
        return name
    stem, _, unit = name.rpartition("_")
    if stem and unit in UNITS and not name.endswith("_per_v"):
        return f"{stem}_n{ratio}_{unit}"
    return f"{name}_n{ratio}"


def logic_power(folder, header, vdd):
    return subprocess.Popen([sys.executable, str(ROOT / "benches/logic_power.py"), "--out", str(folder / "logic"),
                             "--header", str(header), "--vdd", str(vdd), "--ratio", "32"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--ratio", type=int, choices=RATIOS, action="append", help="one ratio; both by default")
    parser.add_argument("--form", choices=("two", "whole"), default="two")
    args = parser.parse_args()
    ratios = args.ratio or list(RATIOS)
    if not args.out:
        raise BenchError("give --out, or run under signoff")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if "SIGNOFF_HEADER" in os.environ:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        text, vdd = corner_header(args.corner)
        header = folder / "header.spice"
        header.write_text(text)
        netlist = folder / "cells.spice"
        try:
            netlist.write_text(cell_netlists(CELLS))
        except CornerError as error:
            raise BenchError(str(error)) from None
        os.environ.update(spiceinit(folder))
    started = children_cpu()

    # the logic on the kit's cells at 1.0 GHz and typical, where the power row is judged, beside the loop
    logic = None
    if args.form == "two" and args.corner == "typical" and 32 in ratios:
        logic = logic_power(folder, header, vdd)

    parameters, _ = blocks.fit(folder / "fit", header, netlist, vdd, args.corner)
    cpu = {"fit": children_cpu() - started}
    started_steady = children_cpu()
    parameters = blocks.steady_lock(parameters, folder / "steady", header, netlist, vdd)
    parameters.save(folder / "parameters.json")
    cpu["steady"] = children_cpu() - started_steady

    # the ratios run side by side, each in a process of its own with its own folder
    work = [(folder / f"n{ratio}", header, netlist, vdd, parameters, ratio, args.form) for ratio in ratios]
    with multiprocessing.get_context("fork").Pool(len(work)) as pool:
        done = pool.map(one_ratio, work)
    results = {}
    for ratio, (figures, seconds, steps, lines) in zip(ratios, done):
        print("".join(line + "\n" for line in lines), end="")
        results[ratio] = figures
        cpu.update({f"{kind}_n{ratio}": value for kind, value in seconds.items()})
        figures.update({f"steps_{kind}": count for kind, count in steps.items()})

    logic_mw = None
    if logic is not None:
        _, status, usage = os.wait4(logic.pid, 0)
        logic.returncode = os.waitstatus_to_exitcode(status)
        output = logic.stdout.read()
        (folder / "logic_power.log").write_text(output)
        found = re.findall(r"^power_logic_mw = (\S+)$", output, re.M)
        if logic.returncode or len(found) != 1:
            raise BenchError(f"the logic power run failed; see {folder / 'logic_power.log'}")
        logic_mw = float(found[0])
        cpu["logic_power"] = usage.ru_utime + usage.ru_stime
        print("".join(line + "\n" for line in output.splitlines() if line.startswith("#")), end="")

    if args.form == "two":
        for run, names in MADE_BY.items():
            print(f"# from the {run}: " + ", ".join(names))
    for ratio in ratios:
        for name, value in results[ratio].items():
            print(f"{named(name, ratio)} = {value:.6g}" if isinstance(value, float) else f"{named(name, ratio)} = {value}")
    if args.form == "two" and 32 in ratios and 24 in ratios and all("model_error_pct" in results[n] for n in ratios):
        print(f"# model_error_pct is the larger of N = 32 ({results[32]['model_error_pct']:.2f}%) and N = 24 "
              f"({results[24]['model_error_pct']:.2f}%)")
        print(f"model_error_pct = {max(results[n]['model_error_pct'] for n in ratios):.4g}")
    if logic_mw is not None and "power_core_mw" in results[32]:
        print(f"# power_mw: the analog core and divider in the transistor cycles at N = 32, and the logic's own run")
        print(f"power_logic_mw = {logic_mw:.4g}")
        print(f"power_mw = {results[32]['power_core_mw'] + logic_mw:.4g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_min = {seconds / 60:.2f}")
    print(f"cpu_min = {(children_cpu() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, oscillator.BenchError, blocks.BenchError, charge.BenchError,
            tuning.TuningError, search.SearchError, waveform.WaveformError, lock.LockError, spur.SpurError,
            edge.ModelError, compare.CompareError, ParameterError, ChargeError, CornerError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
