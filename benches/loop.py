#!/usr/bin/env python3
"""The closed loop at N = 32 or 24 from a preset band and control voltage, with a 0.5 ns step on the reference.

Run by signoff as a command bench (SIGNOFF_* set), or by make with --corner and --out.

The blocks are fitted first (benches/fit.py), and the loop is preset with the band that the band
search picks on that fit and the control voltage that puts it on the target. The pump row's bound
is added to CP_l in the sense that moves the static phase error further from zero. --form whole
(the default) is the whole transistor loop, which the model then repeats on the same step. --form
two is the two-run form: the settling run has the fitted oscillator and behavioural dividers with
every other block on transistors, and ten reference cycles on transistors alone, started in lock,
show the count and the correction. --models swaps named blocks for their behavioural stand-ins in
spice/behavioural/models.spice.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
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
from model import compare, edge, search  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

REFERENCE_HZ = 31.25e6
PERIOD = 1 / REFERENCE_HZ
RATIOS = (24, 32)
BLOCKS = {
    "bias_gen": (["bias_gen"], []),
    "pfd": (["pfd"], []),
    "cp_track": (["cp_track"], []),
    "cp_acq": (["cp_acq"], []),
    "loop_filter": (["loop_filter"], []),
    "vco": (["vco_vi", "ring_core", "ring_level"], ["spice/vco.spice"]),
    "fb_path": (["tspc_div2", "fb_retime"], ["spice/fb_chain.spice", "build/logic/fb_divider.spice", "spice/fb_path.spice"]),
    "out_buf": (["out_buf"], []),
}
# starting levels of the ring's outputs as shares of vdd, tried in turn until the whole loop
# finds its operating point
RING_STARTS = ((0.25, 0.42), (0.30, 0.40), (0.15, 0.30))
MODEL_BLOCKS = ("bias_gen", "pfd", "cp_track", "cp_acq", "vco", "fb_path", "out_buf")
SETTLING_MODELS = ("vco", "fb_path", "out_buf")
# the behavioural oscillator's own operating point, for runs with --models vco
MODEL_FIT = {32: {"band": 3, "vc": 0.6923, "fc": 1e9, "k1": 650e6, "beta": -0.3},
             24: {"band": 1, "vc": 0.6923, "fc": 750e6, "k1": 650e6, "beta": -0.3}}
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROBES = {"ref": "v(ref_clk)", "fb": "v(xpll.fb)", "clk": "v(xpll.clk)", "isup": "i(vsup)", "vcp": "v(xpll.vcp)",
          "vcz": "v(xpll.vcz)", "perr": "v(phase_err)", "trk": "v(trk_en)", "acq": "v(acq_en)"}


class BenchError(RuntimeError):
    pass


class OperatingPointError(BenchError):
    pass


def core(models, parameters):
    """spice/pll.spice with the named blocks swapped for their behavioural stand-ins."""
    text = (ROOT / "spice/pll.spice").read_text()
    for block in models:
        values = " ".join(f"{name}={value:.6g}" for name, value in parameters.get(block, {}).items())
        text, count = re.subn(rf"^(x\w+ .* ){block}$", rf"\1{block}_model {values}".rstrip(), text, flags=re.M)
        if count != 1:
            raise BenchError(f"spice/pll.spice has {count} instances of {block}, where one was expected")
    return text


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def clock(first, vdd, rise=100e-12):
    """Reference source: rising edges from first on, every reference period, 100 ps edges."""
    return f"pulse(0 {vdd} {first:.6e} {rise:.3e} {rise:.3e} {PERIOD / 2 - rise:.6e} {PERIOD:.6e})"


class Loop:
    def __init__(self, folder, header, netlist, vdd, ratio, band, vc):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.ratio, self.band, self.vc = ratio, band, vc
        self.cpu = 0.0
        self.steps = 0
        self.ring_start = RING_STARTS[0]

    def deck(self, name, models, parameters, stop, ref_first, enable_at, probes, step):
        (self.folder / f"{name}.core.spice").write_text(core(models, parameters))
        levels = {"bias_en": 1, "rst_n": 1, "pre": 0, "trk_en": None, "acq_en": 0, "nsel": int(self.ratio == 32),
                  "band0": self.band & 1, "band1": self.band >> 1 & 1, "band2": self.band >> 2 & 1, "out_en": 1}
        lines = [f"pll loop, {name}", f".include {self.header}", f".include {self.netlist}"]
        for block, (cells, files) in BLOCKS.items():
            if block not in models:
                lines += [f".include {ROOT / path}" for path in files]
        if "fb_path" not in models:
            lines.append(f".include {Path(os.environ['PDK_ROOT'], STDCELLS)}")
        if models:
            lines.append(f".include {ROOT / 'spice/behavioural/models.spice'}")
        lines += [f".include {self.folder / (name + '.core.spice')}", "",
                  "vsup vdd 0 {vdd}", "vdrive vdrive 0 {vdd}",
                  f"vsource refsrc 0 {clock(ref_first, self.vdd)}" if ref_first is not None else "vsource refsrc 0 0",
                  "xdrive1 refsrc refmid vdrive 0 drive_inv", "xdrive2 refmid ref_clk vdrive 0 drive_inv"]
        for net, level in levels.items():
            if level is None:
                value = f"pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {{vdd}})" if enable_at is not None else "0"
            else:
                value = "{vdd}" if level else "0"
            lines.append(f"v{net} {net} 0 {value}")
        lines += ["xpll ref_clk clk_out tap phase_err bias_en rst_n pre trk_en acq_en nsel band0 band1 band2 out_en vdd 0 pll_core",
                  "cload clk_out 0 150f",
                  f".ic v(xpll.vcp)={self.vc:.6f} v(xpll.vcz)={self.vc:.6f}"]
        if "vco" not in models:
            # the ring's balanced operating point would not start by itself
            low, high = self.ring_start
            lines.append(f".ic v(xpll.xvco.outp)={low * self.vdd:.4g} v(xpll.xvco.outn)={high * self.vdd:.4g}")
        if "pfd" not in models:
            # the PFD starts reset, up and dn low: its latches are bistable, and an operating point
            # that left dn high would pair each feedback edge with the next reference edge
            lines.append(f".ic v(xpll.xpfd.nu)=0 v(xpll.xpfd.nd)=0 v(xpll.xpfd.yu)={self.vdd:.4g} "
                         f"v(xpll.xpfd.yd)={self.vdd:.4g}")
        lines += ["", ".subckt drive_inv a y vdd vss",
                  "xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1", "xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1", ".ends",
                  # KLU runs the whole loop about a tenth faster than the default sparse solver. With CP_l
                  # disabled its buffer's compensation node can leave the operating point singular, and a
                  # 1 Tohm shunt on every node lets source stepping converge, for at most 1.3 pA a node
                  "", ".control", "set num_threads=1", "option klu", "option rshunt=1e12",
                  f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                  f"wrdata {self.folder / (name + '.txt')} " + " ".join(PROBES[probe] for probe in probes),
                  ".endc", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, path, probes):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = path.with_suffix(".log")
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        text = log.read_text(errors="replace")
        if "Transient op failed" in text:
            raise OperatingPointError(f"no operating point for {path.name}; see {log}")
        if done.returncode or re.search(r"^Error", text, re.M) or "imestep too small" in text:
            raise BenchError(f"ngspice failed on {path.name}; see {log}")
        if "IC on non-existent node" in text:
            raise BenchError(f"an initial condition of {path.name} names a node that is not in the netlist; see {log}")
        time, values = waveform.read_wrdata(path.with_suffix(".txt"), list(probes))
        self.steps += len(time)
        return time, values

    def step_run(self, name, models, parameters, lead, cycles, probes, step):
        """A free run with the pump off finds the first feedback edge and the driver's delay; then the
        reference leads that edge by lead, and the pump is enabled 4 ns after the first pair."""
        for start in RING_STARTS:
            self.ring_start = start
            free = self.deck(f"{name}_free", models, parameters, 120e-9, 60e-9, None, ["fb", "ref"], step)
            try:
                time, values = self.simulate(free, ["fb", "ref"])
                break
            except OperatingPointError as error:
                print(f"# {error}, with the ring started at {start[0]} and {start[1]} of vdd")
        else:
            raise BenchError(f"{name}: no ring start among {RING_STARTS} gives an operating point")
        first = waveform.crossings(time, values["fb"], self.vdd / 2, "rise")
        driver = waveform.crossings(time, values["ref"], self.vdd / 2, "rise")
        if len(first) < 1 or len(driver) < 1:
            raise BenchError(f"{name}: no feedback or reference edge in 120 ns of free run")
        start = first[0]
        delay = driver[0] - (60e-9 + 50e-12)
        stop = start - lead + cycles * PERIOD + PERIOD / 4
        deck = self.deck(name, models, parameters, stop, start - lead - delay - 50e-12, start + 4e-9, probes, step)
        time, values = self.simulate(deck, probes)
        edges = {probe: waveform.crossings(time, values[probe], self.vdd / 2, "rise") for probe in ("ref", "fb", "clk")}
        edges["ref"] = edges["ref"][edges["ref"] > start - lead - PERIOD / 2]
        edges["enable"] = start + 4e-9
        return time, values, edges


def preset(parameters, ratio):
    """The band that the band search picks at this corner and the control voltage that puts it on
    the target, with K1 and beta there, from the block fit."""
    point = parameters.oscillator.lock[ratio]
    return {"band": point.band, "vc": point.control_v, "fc": point.frequency_hz, "k1": point.k1_hz_per_v,
            "beta": point.beta}


OFFSET_DEVICE = ("cp_track", "XMnetup")
BOUND_PCT = 20.0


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


def bound_sense(folder, header, netlist, vdd, vc, ratio):
    """Sense of the pump bound that moves the static phase error further from zero, from short
    PFD and CP_l transients at the lock point: the error without the bound sets the sense, and a
    run with the net up device 10% wider shows which way that device moves it."""
    text = Path(netlist).read_text()
    folder = Path(folder)
    unbounded, charge_c = charge.zero_error(folder / "nominal", header, netlist, vdd, vc, ratio)
    wider = folder / "wider.spice"
    wider.write_text(scaled(text, 1.1))
    moved, _ = charge.zero_error(folder / "wider", header, wider, vdd, vc, ratio)
    if moved == unbounded:
        raise BenchError("a 10% wider net up device left the static phase error where it was")
    up_moves_away = (moved - unbounded) * (1 if unbounded >= 0 else -1) > 0
    return {"sense": 1 if up_moves_away else -1, "unbounded": unbounded, "charge": charge_c, "wider": moved}


def pump_offset(folder, header, netlist, vdd, vc, ratio, sense):
    """Width factor of CP_l's net up device that adds the pump row's bound to the nominal net
    mismatch in the given sense (+1 for more up current)."""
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


def settling(loop, fit, models, args, step):
    parameters = {"vco": {"fc": fit["fc"], "vc": fit["vc"], "bc": fit["band"], "k1": fit["k1"], "beta": fit["beta"]},
                  "fb_path": {"n": loop.ratio}}
    probes = ["ref", "fb", "clk", "isup", "vcp", "vcz", "perr", "trk", "acq"]
    time, values, edges = loop.step_run("settle", models, parameters, args.step_ps * 1e-12, args.cycles, probes, step)
    result = lock.judge(edges["ref"], edges["fb"], edges["clk"], loop.ratio, step_time=edges["ref"][0])
    window = (edges["ref"][-17], edges["ref"][-1])
    paired, error = lock.offsets(edges["ref"], edges["fb"])
    after = time > edges["enable"] + 1e-9
    changes = sum(len(waveform.crossings(time[after], values[probe][after], loop.vdd / 2, edge))
                  for probe in ("trk", "acq") for edge in ("rise", "fall"))
    return {
        "locked": result.locked, "reason": result.reason,
        "settling_us": result.settling * 1e6,
        "static_phase_ps": abs(result.static_phase) * 1e12,
        "static_phase_signed_ps": result.static_phase * 1e12,
        "step_ps": (error[0] - result.static_phase) * 1e12,
        "spread_ps": result.spread * 1e12,
        "spur_dbc": spur.spur_dbc(edges["clk"], REFERENCE_HZ, *window),
        # the first cycle's pulse may start at power-up, before the pump is enabled
        "phase_err_flags": int((waveform.crossings(time, values["perr"], loop.vdd / 2, "rise") > edges["ref"][1]).sum()),
        "pump_select_changes": changes,
        "static": result.static_phase,
        "errors": error,
        "power_mw": -waveform.average(time, values["isup"], *window) * loop.vdd * 1e3,
    }


def in_lock(loop, static, args, step):
    """Ten reference cycles on transistors alone, started in lock with the reference leading by lead
    more than the settled offset. Every period must hold N cycles, and the error must shrink
    while the combined control rises."""
    lead = static + args.check_ps * 1e-12
    probes = ["ref", "fb", "clk", "isup", "vcp", "vcz"]
    time, values, edges = loop.step_run("transistors", [], {}, lead, 10, probes, step)
    ref = edges["ref"]
    counts = [int(((edges["clk"] >= a) & (edges["clk"] < b)).sum()) for a, b in zip(ref[:-1], ref[1:])]
    paired, error = lock.offsets(ref, edges["fb"])
    if len(paired) < 10:
        raise BenchError(f"transistor run: {len(paired)} feedback edges paired in ten reference cycles")
    control = values["vcp"] + loop.beta * values["vcz"]
    rise = float(np.interp(paired[-1], time, control) - np.interp(paired[0], time, control))
    shrink = (abs(error[-1] - static) < abs(error[0] - static))
    power = -waveform.average(time, values["isup"], ref[1], ref[-1]) * loop.vdd
    return {"counts": counts, "count_ok": all(count == loop.ratio for count in counts), "rise_mv": rise * 1e3,
            "correction_ok": shrink and rise > 0, "first_ps": error[0] * 1e12, "last_ps": error[-1] * 1e12,
            "power_mw": power * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--ratio", type=int, choices=RATIOS, default=32)
    parser.add_argument("--form", choices=("two", "whole"), default="whole")
    parser.add_argument("--models", default="", help="blocks as behavioural stand-ins, with commas between them")
    parser.add_argument("--cycles", type=int, default=56, help="reference cycles after the step")
    parser.add_argument("--step-ps", type=float, default=500)
    parser.add_argument("--check-ps", type=float, default=200, help="error at the start of the transistor run")
    parser.add_argument("--steps-per-cycle", type=int, default=50)
    args = parser.parse_args()

    args.models = [word for word in args.models.split(",") if word]
    if unknown := set(args.models) - set(MODEL_BLOCKS):
        raise BenchError(f"no stand-in for {', '.join(sorted(unknown))}; there are {', '.join(MODEL_BLOCKS)}")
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
        cells = [cell for block, (names, files) in BLOCKS.items() if block not in args.models for cell in names]
        try:
            netlist.write_text(cell_netlists(cells))
        except CornerError as error:
            raise BenchError(str(error)) from None
        os.environ.update(spiceinit(folder))
    step = 1 / (args.ratio * REFERENCE_HZ * args.steps_per_cycle)
    started = children_cpu()

    # block fit for the preset and the model; runs with stand-ins keep their own operating point
    transistors = not args.models
    parameters = None
    if transistors:
        parameters, _ = blocks.fit(folder / "fit", header, netlist, vdd, args.corner)
        parameters.save(folder / "parameters.json")
        fit = preset(parameters, args.ratio)
    else:
        fit = MODEL_FIT[args.ratio]
    print(f"# oscillator at the corner: band {fit['band']} (the search's pick), {fit['vc']:.4f} V for "
          f"{fit['fc'] / 1e6:.2f} MHz, K1 {fit['k1'] / 1e6:.1f} MHz/V, beta {fit['beta']:.3f}")

    # pump bound in the sense of the static error without it
    bound = offset = None
    if "cp_track" not in args.models:
        bound = bound_sense(folder / "sense", header, netlist, vdd, fit["vc"], args.ratio)
        print(f"# static phase error without the bound, PFD and CP_l at {fit['vc']:.3f} V: "
              f"{bound['unbounded'] * 1e12:+.1f} ps ({bound['charge'] * 1e15:+.3f} fC a cycle); with the net up "
              f"device 10% wider {bound['wider'] * 1e12:+.1f} ps, so the bound goes in the "
              f"{'up' if bound['sense'] > 0 else 'down'} sense")
        offsetting = folder / "offset"
        offsetting.mkdir(exist_ok=True)
        offset = pump_offset(offsetting, header, netlist, vdd, fit["vc"], args.ratio, bound["sense"])
        netlist = folder / "cells_offset.spice"
        netlist.write_text(offset["text"])
        print(f"# CP_l net mismatch at {fit['vc']:.3f} V: {offset['nominal']:+.2f}% nominal, {offset['reached']:+.2f}% with "
              f"XMnetup at {offset['factor']:.4f} of its width")

    # the rest of the logic on the kit's cells at 1.0 GHz and typical, where the power row is judged;
    # it runs beside the loop because it takes as long
    logic = None
    if transistors and args.form == "whole" and args.corner == "typical" and args.ratio == 32:
        logic = subprocess.Popen([sys.executable, str(ROOT / "benches/logic_power.py"), "--out", str(folder / "logic"),
                                  "--header", str(header), "--vdd", str(vdd), "--ratio", str(args.ratio)],
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    loop = Loop(folder, header, netlist, vdd, args.ratio, fit["band"], fit["vc"])
    loop.beta = fit["beta"]
    if args.form == "whole" or args.models:
        result = settling(loop, fit, args.models, args, step)
        check = None
    else:
        result = settling(loop, fit, SETTLING_MODELS, args, step)
        check = in_lock(loop, result["static"], args, step)
        print(f"# transistor run: cycles per period {check['counts']}, error {check['first_ps']:.1f} to "
              f"{check['last_ps']:.1f} ps, combined control {check['rise_mv']:+.3f} mV")
    print(f"# settling run: {result['reason']}")
    loop_cpu = loop.cpu

    # the model on the same step, with CP_l measured again on the netlist that carries the bound
    agreement = None
    if parameters is not None and bound is not None and args.form == "whole":
        errors = result["errors"]
        bounded, again = blocks.remeasure(parameters, folder / "remeasure", header, netlist, vdd, args.ratio)
        bounded.save(folder / "parameters_bounded.json")
        tag = f"track_n{args.ratio}"
        print(f"# CP_l with the bound at {fit['vc']:.3f} V: {again[f'{tag}_lock_charge_fc']:+.3f} fC a cycle at zero "
              f"offset, static offset {again[f'{tag}_static_ps']:+.1f} ps, Icp {again[f'{tag}_icp_small_ua']:.2f} uA "
              f"and alpha {again[f'{tag}_alpha_small']:.3f} for small errors, {again[f'{tag}_icp_ua']:.2f} uA and "
              f"{again[f'{tag}_alpha']:.3f} DC")
        model_errors = edge.step(bounded, args.ratio, lead=args.step_ps * 1e-12, cycles=len(errors),
                                 band=fit["band"], control_v=fit["vc"], first_pumped=1)
        agreement = compare.model_error_pct(errors, model_errors, args.step_ps * 1e-12)
        with open(folder / "errors.csv", "w") as table:
            table.write("cycle,transistor_ps,model_ps\n")
            for index, (ours, theirs) in enumerate(zip(errors, model_errors)):
                table.write(f"{index},{ours * 1e12:.3f},{theirs * 1e12:.3f}\n")
        print(f"# model on the same step: static {model_errors[-1] * 1e12:+.1f} ps against "
              f"{result['static_phase_signed_ps']:+.1f} ps on transistors")

    logic_mw = logic_cpu = None
    if logic is not None:
        _, status, usage = os.wait4(logic.pid, 0)
        logic.returncode = os.waitstatus_to_exitcode(status)
        output = logic.stdout.read()
        (folder / "logic_power.log").write_text(output)
        found = re.findall(r"^power_logic_mw = (\S+)$", output, re.M)
        if logic.returncode or len(found) != 1:
            raise BenchError(f"the logic power run failed; see {folder / 'logic_power.log'}")
        logic_mw, logic_cpu = float(found[0]), usage.ru_utime + usage.ru_stime
        print("".join(line + "\n" for line in output.splitlines() if line.startswith("#")), end="")

    locked = result["locked"] and (check is None or (check["count_ok"] and check["correction_ok"]))
    print(f"locked = {int(locked)}")
    print(f"settling_us = {result['settling_us']:.4f}")
    print(f"static_phase_ps = {result['static_phase_ps']:.2f}")
    print(f"static_phase_signed_ps = {result['static_phase_signed_ps']:.2f}")
    print(f"step_ps = {result['step_ps']:.1f}")
    print(f"spread_ps = {result['spread_ps']:.2f}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"phase_err_flags = {result['phase_err_flags']}")
    print(f"pump_select_changes = {result['pump_select_changes']}")
    if bound is not None:
        print(f"bound_sense = {bound['sense']}")
        print(f"unbounded_static_phase_ps = {bound['unbounded'] * 1e12:.2f}")
        print(f"pump_offset_pct = {offset['reached']:.2f}")
        print(f"pump_offset_width_factor = {offset['factor']:.4f}")
    print(f"band = {fit['band']}")
    print(f"vc_v = {fit['vc']:.4f}")
    print(f"k1_mhz_per_v = {fit['k1'] / 1e6:.2f}")
    print(f"beta = {fit['beta']:.4f}")
    if agreement is not None:
        print(f"model_error_pct = {agreement:.2f}")
    if check is not None:
        print(f"count_ok = {int(check['count_ok'])}")
        print(f"correction_ok = {int(check['correction_ok'])}")
        print(f"power_core_mw = {check['power_mw']:.3f}")
    elif transistors:
        print(f"power_core_mw = {result['power_mw']:.3f}")
    if logic_mw is not None:
        print(f"power_logic_mw = {logic_mw:.3f}")
        print(f"power_mw = {result['power_mw'] + logic_mw:.3f}")
    print(f"steps = {loop.steps}")
    print(f"cpu_loop_min = {loop_cpu / 60:.2f}")
    if logic_cpu is not None:
        print(f"cpu_logic_power_min = {logic_cpu / 60:.2f}")
    print(f"cpu_other_min = {(children_cpu() - started - loop_cpu) / 60:.2f}")
    print(f"cpu_min = {(children_cpu() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, oscillator.BenchError, blocks.BenchError, charge.BenchError, 
            tuning.TuningError, search.SearchError, waveform.WaveformError, lock.LockError, spur.SpurError,
            edge.ModelError, compare.CompareError, ParameterError, ChargeError, CornerError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
