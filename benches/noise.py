#!/usr/bin/env python3
"""Phase noise and integrated jitter of the locked loop at N = 32 and N = 24: an estimate.

ngspice's devices are silent in transient, so nothing here is a simulated random jitter. The
ring's impulse sensitivity comes from small charge kicks in one noiseless transient at the band
and control voltage that the band search's rule gives at each ratio. `.noise` then gives each
device's noise at the cycle's bias points (the ring's stages, weighted by the sensitivity of
the nodes they drive), of the ring's feed current referred to vcp (the V-to-I stage, its
references and the current legs), and of CP_l with both switches on, weighted by its duty, with
Rz and the filter. Each source is carried through the linear loop of model/linear.py, with the
filter as measured and CP_l's gain for small errors at the lock point, and integrated from
10 kHz to 15.6 MHz. The reference clock, the PFD's own noise, the dividers, the
converter and the output buffer are left out.

Run by signoff as a command bench (SIGNOFF_* set). `noise.py plot CSV PNG` draws the phase
noise by source from the bench's phase_noise.csv.
"""

import csv
import math
import os
import re
import resource
import struct
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fit as blocks  # noqa: E402
import vco as oscillator  # noqa: E402
from measure import tuning, waveform  # noqa: E402
from model import linear, noise, search  # noqa: E402

REFERENCE_HZ = 31.25e6
RATIOS = (32, 24)
LOW, HIGH = 10e3, 15.6e6
STATIC_LIMIT = 200e-12

STAGE_NODES = ("p1", "n1", "p2", "n2", "outp", "outn")
SUPPLY_NODE = "vr"
SETTLE = 30
SPACING = 6
KICKS = 48
SUPPLY_EVERY = 4
STAGE_CHARGE = 2e-15
SUPPLY_CHARGE = 10e-15
KICK_WIDTH = 4e-12
STEPS = 200
HARMONICS = 6
SUPPLY_HARMONICS = 2
POINTS = 48
# the summary count makes ngspice keep each device's own noise
SWEEP = "dec 5 1k 1g 1"
GRID = np.logspace(math.log10(LOW), math.log10(HIGH), 300)
SOURCES = ("ring", "vi", "pump", "filter")
LABELS = {"ring": "ring stages", "vi": "V-to-I, references, legs", "pump": "CP_l, by its duty", "filter": "Rz and filter",
          "total": "total"}


class BenchError(RuntimeError):
    pass


# ngspice

class Spice:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.runs = 0

    def run(self, name, body, control):
        lines = [f"noise bench {name}", f".include {self.header}", f".include {self.netlist}",
                 f".include {ROOT / 'spice' / 'vco.spice'}", *body, ".control", "set num_threads=1", *control,
                 ".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                  stderr=subprocess.STDOUT)
        self.runs += 1
        text = log.read_text(errors="replace")
        failed = r"^\s*Error|imestep too small|simulation\(s\) aborted|interrupted due to error"
        if done.returncode or re.search(failed, text, re.M | re.I):
            raise BenchError(f"ngspice failed on {deck.name}; see {log}")
        if "Doing analysis at TEMP" not in text:
            raise BenchError(f"{deck.name}: no analysis ran; see {log}")
        return text


def read_raw(path):
    """Names and values of the one real plot of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:")
    except (KeyError, ValueError):
        raise BenchError(f"{path}: unreadable header") from None
    if "complex" in fields.get("Flags", ""):
        raise BenchError(f"{path}: a complex plot, where a real one was expected")
    names = [header[start + 1 + k].split()[1] for k in range(variables)]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise BenchError(f"{path}: {len(body)} bytes of values, {8 * variables * points} expected")
    values = np.array(struct.unpack(f"<{variables * points}d", body)).reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: a value is not finite")
    return names, values


def device_noise(names, values):
    """Frequency, and for each device its total and flicker output densities squared (V^2/Hz).

    ngspice names a device's total onoise_<letter>.<path>.<element> and lists its parts
    right after it, each as the total's name with _<part> added.
    """
    if not names or names[0] != "frequency":
        raise BenchError("a noise plot must start with its frequency")
    total, flicker = {}, {}
    current = None
    for index, name in enumerate(names[1:], 1):
        if name in ("inoise_spectrum", "onoise_spectrum"):
            continue
        power = values[:, index] ** 2
        if current and name.startswith(current[1] + "_"):
            if name[len(current[1]) + 1:] in ("flicker", "1overf"):
                flicker[current[0]] = flicker.get(current[0], 0) + power
            continue
        match = re.match(r"^onoise_[a-z]\.(.+)\.[^.]+$", name)
        if not match:
            raise BenchError(f"unexpected noise vector {name!r}")
        current = (match[1], name)
        total[match[1]] = total.get(match[1], 0) + power
    if not total:
        raise BenchError("the noise plot names no device; the noise command needs a summary count")
    return values[:, 0], total, {device: flicker.get(device, np.zeros(len(values))) for device in total}


# netlist

def subckt(text, cell):
    found = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise BenchError(f"no subckt {cell} in the cell netlists")
    ports = found[1].split()
    devices = {}
    for line in found[2].splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and "mos" in words[5]:
            devices[words[0].lower()] = words[1:5]
    return ports, devices


def ring_paths():
    """Instance name of the ring in the vco subckt, and the nets on its ports there."""
    text = (ROOT / "spice" / "vco.spice").read_text()
    ring = re.search(r"^(x\S+) (.*) ring_core\s*$", text, re.M | re.I)
    if not ring:
        raise BenchError("spice/vco.spice has no ring_core instance")
    return ring[1].lower(), ring[2].split()


class Ring:
    """Nodes and devices of ring_core, and the names that reach its nodes from a top level."""

    def __init__(self, netlist_text):
        self.ports, self.devices = subckt(netlist_text, "ring_core")
        self.ring, self.connections = ring_paths()
        if len(self.connections) != len(self.ports):
            raise BenchError("the ring_core instance in spice/vco.spice does not match the cell's ports")
        used = {node for terminals in self.devices.values() for node in terminals}
        for node in STAGE_NODES + (SUPPLY_NODE,):
            if node not in used:
                raise BenchError(f"ring_core has no node {node}")
        self.stage = sorted(name for name, (drain, _, source, _) in self.devices.items()
                            if drain in STAGE_NODES or source in STAGE_NODES)
        if not self.stage:
            raise BenchError("ring_core has no stage device")

    def in_vco(self, node):
        """Path of a ring node from a top level holding the vco subckt as xvco."""
        if node in self.ports:
            return f"xvco.{self.connections[self.ports.index(node)]}"
        return f"xvco.{self.ring}.{node}"

    def alone(self, node):
        """Net of a ring node from a top level holding ring_core alone as xrc."""
        return node if node in self.ports else f"xrc.{node}"

    def instance(self, nets):
        return "xrc " + " ".join(nets.get(port, port) for port in self.ports) + " ring_core"


def band_levels(band, vdd):
    return [f"vb{k} b{k} 0 {vdd if band >> k & 1 else 0}" for k in range(3)]


# impulse sensitivity

def kick_plan(period):
    """Kicked node, time and charge of each kick.

    The stage nodes of a symmetric ring sit a sixth of a cycle apart, so the i-th kick on the
    n-th node goes in at i/6 + n/36 of a cycle, which puts the kicks at 36 evenly spread phases
    of each node's own cycle. The supply node repeats every sixth of a cycle and gets its kicks
    at 12 phases across one sixth.
    """
    plan = []
    stage = supply = 0
    for k in range(KICKS):
        if k % SUPPLY_EVERY == SUPPLY_EVERY - 1:
            node, phase, charge = SUPPLY_NODE, supply / 72, SUPPLY_CHARGE
            supply += 1
        else:
            node = STAGE_NODES[stage % len(STAGE_NODES)]
            phase, charge = (stage // len(STAGE_NODES)) / 6 + (stage % len(STAGE_NODES)) / 36, STAGE_CHARGE
            stage += 1
        plan.append((node, (SETTLE + k * SPACING + phase) * period, charge))
    return plan


def pulse(times, charge):
    points = ["0 0"]
    peak = charge / KICK_WIDTH
    for when in times:
        points += [f"{when - KICK_WIDTH:.6e} 0", f"{when:.6e} {peak:.6e}", f"{when + KICK_WIDTH:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def last_rise(rises, when):
    index = np.searchsorted(rises, when) - 1
    if index < 0:
        raise BenchError("a kick or bias point comes before the node's first rising edge")
    return rises[index]


def sensitivity_run(spice, ring, tag, band, vc, target):
    """Edge shifts from charge kicks, after a short run that finds the period at the same time step."""
    common = [f"vsup vdd 0 {spice.vdd:g}", f"vp vcp 0 {vc:.6f}", f"vz vcz 0 {vc:.6f}", *band_levels(band, spice.vdd),
              "xvco vcp vcz b0 b1 b2 clk vdd 0 vco", "cl clk 0 15f",
              f".ic v({ring.in_vco('outp')})=0 v({ring.in_vco('outn')})={0.6 * spice.vdd:g}"]
    step = 1 / (target * STEPS)
    outp, outn = ring.in_vco("outp"), ring.in_vco("outn")
    spice.run(f"period_{tag}", common, [f"tran {step:.6e} {30 / target:.6e} 0 {step:.6e}",
                                         f"wrdata period_{tag}.txt v({outp})-v({outn})"])
    t, wave = waveform.read_wrdata(spice.folder / f"period_{tag}.txt", ["diff"])
    period = 1 / tuning.frequency(t, wave["diff"], 0.0, 10, 15)
    plan = kick_plan(period)
    nodes = STAGE_NODES + (SUPPLY_NODE,)
    body = list(common)
    for node in nodes:
        kicks = [when for kicked, when, _ in plan if kicked == node]
        charge = SUPPLY_CHARGE if node == SUPPLY_NODE else STAGE_CHARGE
        body.append(f"ik{node} 0 {ring.in_vco(node)} {pulse(kicks, charge)}")
    stop = (SETTLE + KICKS * SPACING + 3) * period
    probes = [f"v({ring.in_vco(node)})" for node in nodes]
    probes += [f"v(xvco.{net})" for net in (ring.connections[ring.ports.index("ictl")],
                                            ring.connections[ring.ports.index("iband")])]
    spice.run(f"isf_{tag}", body, [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                                   f"wrdata isf_{tag}.txt " + " ".join(probes)])
    names = list(nodes) + ["ictl", "iband"]
    t, wave = waveform.read_wrdata(spice.folder / f"isf_{tag}.txt", names)
    return analyse_kicks(t, wave, plan, period)


def analyse_kicks(t, wave, plan, period):
    difference = wave["outp"] - wave["outn"]
    rising = waveform.crossings(t, difference, 0.0, "rise")
    falling = waveform.crossings(t, difference, 0.0, "fall")
    start = (SETTLE - 10) * period
    edges = np.concatenate((rising[rising > start], falling[falling > start]))
    kinds = np.concatenate((np.zeros((rising > start).sum(), int), np.ones((falling > start).sum(), int)))
    order = np.argsort(edges)
    kick_times = np.array([when for _, when, _ in plan])
    shifts, measured, residual = noise.kick_shifts(edges[order], kinds[order], kick_times, period)

    # a clean cycle before the first kick sets each node's mid level and the bias points
    first = kick_times[0]
    window = (t > first - 3 * measured) & (t < first - measured)
    rises = {}
    for node in STAGE_NODES + (SUPPLY_NODE,):
        level = (wave[node][window].max() + wave[node][window].min()) / 2
        rises[node] = waveform.crossings(t, wave[node], level, "rise")
    reference = rises["outp"]

    stage, supply = [], []
    for (node, when, charge), shift in zip(plan, shifts):
        gamma = noise.sensitivity([shift], [charge], measured)[0]
        if node == SUPPLY_NODE:
            supply.append((((when - last_rise(reference, when)) / measured * 6) % 1, gamma))
        else:
            stage.append((((when - last_rise(rises[node], when)) / measured) % 1, gamma))
    stage_fit = noise.fourier_fit(*zip(*stage), HARMONICS)
    supply_fit = noise.fourier_fit(*zip(*supply), SUPPLY_HARMONICS)
    spread = np.sqrt(np.mean([(g - noise.fourier_eval(stage_fit, [p])[0]) ** 2 for p, g in stage]))

    begin = last_rise(reference, first - measured)
    times = begin + measured * np.arange(POINTS) / POINTS
    bias = {node: np.interp(times, t, wave[node]) for node in STAGE_NODES + (SUPPLY_NODE,)}
    gammas = {node: np.array([noise.fourier_eval(stage_fit, [((x - last_rise(rises[node], x)) / measured) % 1])[0]
                              for x in times]) for node in STAGE_NODES}
    gammas[SUPPLY_NODE] = np.array([noise.fourier_eval(supply_fit, [((x - last_rise(reference, x)) / measured * 6) % 1])[0]
                                    for x in times])
    means = {name: waveform.average(t, wave[name], begin, begin + measured) for name in wave}
    supply_rms = math.sqrt(np.mean(noise.fourier_eval(supply_fit, np.linspace(0, 1, 200, endpoint=False)) ** 2))
    return {"frequency": 1 / measured, "residual": residual, "stage_fit": stage_fit, "supply_fit": supply_fit,
            "spread": spread, "bias": bias, "gammas": gammas, "means": means, "supply_rms": supply_rms,
            "stage_samples": stage}


# noise runs

def holds(ring, values, nets):
    return [f"vh{node} {nets(node)} 0 dc {values[node]:.6f}" for node in STAGE_NODES + (SUPPLY_NODE,)]


def stage_noise(spice, ring, tag, band, isf):
    """Weighted noise of every stage device at each bias point: flicker amplitudes and white densities."""
    nodes = STAGE_NODES + (SUPPLY_NODE,)
    params = [f".param v{node}=0 g{node}=0" for node in nodes]
    body = [*params, f"vsup vdd 0 {spice.vdd:g}", *band_levels(band, spice.vdd),
            f"vctl ictl 0 dc {isf['means']['ictl']:.6f}", f"vband iband 0 dc {isf['means']['iband']:.6f}",
            ring.instance({"band0": "b0", "band1": "b1", "band2": "b2", "vdd": "vdd", "vss": "0"})]
    body += [f"vh{node} {ring.alone(node)} 0 dc {{v{node}}}" + (" ac 1" if node == SUPPLY_NODE else "")
             for node in nodes]
    body.append("bmeas meas 0 v = " + " + ".join(f"{{g{node}}}*i(vh{node})" for node in nodes))
    control = ["option sparse"]
    for j in range(POINTS):
        control += [f"alterparam v{node}={isf['bias'][node][j]:.6f}" for node in nodes]
        control += [f"alterparam g{node}={isf['gammas'][node][j]:.6e}" for node in nodes]
        control += ["reset", f"noise v(meas) vh{SUPPLY_NODE} {SWEEP}", "setplot noise1",
                    f"write stage_{tag}_{j}.raw all", "destroy all"]
    spice.run(f"stage_{tag}", body, control)

    devices = [f"xrc.{name}" for name in ring.stage]
    flicker, white = [], []
    for j in range(POINTS):
        frequency, total, flick = device_noise(*read_raw(spice.folder / f"stage_{tag}_{j}.raw"))
        missing = [d for d in devices if d not in total]
        if missing:
            raise BenchError(f"stage noise names no {', '.join(missing)}")
        signs = []
        for name in ring.stage:
            drain, _, source, _ = ring.devices[name]
            weight = node_gamma(isf, source, j) - node_gamma(isf, drain, j)
            across = node_bias(isf, drain, j, spice.vdd) - node_bias(isf, source, j, spice.vdd)
            signs.append(np.sign(weight * across))
        flicker.append([s * np.sqrt(flick[d]) for s, d in zip(signs, devices)])
        white.append([max(total[d][-1] - flick[d][-1], 0.0) for d in devices])
    flicker = np.transpose(np.array(flicker), (1, 0, 2))
    white = np.array(white).T
    return frequency, devices, flicker, white


def node_gamma(isf, node, j):
    return isf["gammas"][node][j] if node in isf["gammas"] else 0.0


def node_bias(isf, node, j, vdd):
    if node in isf["bias"]:
        return isf["bias"][node][j]
    if node in ("vss", "0"):
        return 0.0
    if node == "vdd":
        return vdd
    raise BenchError(f"a stage device reaches node {node}, which the bench does not hold")


def feed_noise(spice, ring, tag, band, vc, isf):
    """Noise of the ring's feed current into vr, held at its mean, with the transconductance from vcp."""
    body = [f"vsup vdd 0 {spice.vdd:g}", f"vp vcp 0 dc {vc:.6f} ac 1", f"vz vcz 0 dc {vc:.6f}",
            *band_levels(band, spice.vdd), "xvi vcp vcz ictl iband vdd 0 vco_vi",
            ring.instance({"band0": "b0", "band1": "b1", "band2": "b2", "vdd": "vdd", "vss": "0"})]
    body += holds(ring, isf["means"], ring.alone)
    body.append(f"hmeas meas 0 vh{SUPPLY_NODE} 1")
    spice.run(f"feed_{tag}", body, ["option sparse", f"noise v(meas) vp {SWEEP}", "setplot noise1",
                                    f"write feed_{tag}.raw all"])
    names, values = read_raw(spice.folder / f"feed_{tag}.raw")
    frequency, total, _ = device_noise(names, values)
    gain = values[:, names.index("onoise_spectrum")] / values[:, names.index("inoise_spectrum")]
    stage = {f"xrc.{name}" for name in ring.stage}
    feed = {device: density for device, density in total.items() if device not in stage}
    return frequency, feed, gain


def pump_noise(spice, tag, n, vc, beta):
    """Noise at the oscillator's combined input, vcp + beta vcz, with CP_l's switches held on.

    The filter nodes sit at vc through 1 GH inductors, which hold the operating point and leave
    the filter open above a few hertz.
    """
    levels = {"en": 1, "up": 1, "upb": 0, "dn": 1, "dnb": 0, "trk": 1, "acq": 0, "nsel": int(n == 32), "pre": 0}
    body = [f"vsup vdd 0 {spice.vdd:g}", *[f"v{net} {net} 0 {spice.vdd if level else 0}" for net, level in levels.items()],
            "xbias en vmid ibias_cpl ibias_cph vdd 0 bias_gen",
            "xcpl up upb dn dnb trk nsel ibias_cpl vcp vcz vdd 0 cp_track",
            "xcph up dn acq nsel ibias_cph vcp vcz vdd 0 cp_acq",
            "xfilter vcp vcz pre vmid vdd 0 loop_filter",
            "lholdp vcp holdp 1e9", f"vholdp holdp 0 dc {vc:.6f} ac 1",
            "lholdz vcz holdz 1e9", f"vholdz holdz 0 dc {vc:.6f}",
            f"bcomb comb 0 v = v(vcp) + ({beta:.6f})*v(vcz)"]
    spice.run(f"pump_{tag}", body, ["option sparse", f"noise v(comb) vholdp {SWEEP}", "setplot noise1",
                                    f"write pump_{tag}.raw all"])
    frequency, total, _ = device_noise(*read_raw(spice.folder / f"pump_{tag}.raw"))
    pump = {d: v for d, v in total.items() if d.split(".")[0] in ("xcpl", "xcph", "xbias")}
    filt = {d: v for d, v in total.items() if d.split(".")[0] == "xfilter"}
    if not pump or not filt:
        raise BenchError("the pump run names no pump or no filter device")
    return frequency, pump, filt


def pump_duty(spice, vc):
    """Share of the reference period that CP_l conducts in lock: the PFD's pulse width at zero
    phase error, plus the static phase error's limit."""
    period = 1 / REFERENCE_HZ
    edge = 60e-12
    source = f"pulse(0 {spice.vdd:g} 4n {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})"
    body = [f"vsup vdd 0 {spice.vdd:g}", f"vdrive vdrive 0 {spice.vdd:g}", f"ven en 0 {spice.vdd:g}",
            f"vtrk trk 0 {spice.vdd:g}", "vacq acq 0 0", f"vnsel nsel 0 {spice.vdd:g}",
            f"vrs refsrc 0 {source}", f"vfs fbsrc 0 {source}",
            "xr1 refsrc refmid vdrive 0 drive_inv", "xr2 refmid ref vdrive 0 drive_inv",
            "xf1 fbsrc fbmid vdrive 0 drive_inv", "xf2 fbmid fb vdrive 0 drive_inv",
            "xbias en vmid ibias_cpl ibias_cph vdd 0 bias_gen",
            "xpfd ref fb up upb dn dnb up_h dn_h perr vdd 0 pfd",
            "xcpl up upb dn dnb trk nsel ibias_cpl vcp vcz vdd 0 cp_track",
            "xcph up_h dn_h acq nsel ibias_cph vcp vcz vdd 0 cp_acq",
            f"vp vcp 0 {vc:.6f}", f"vz vcz 0 {vc:.6f}",
            ".subckt drive_inv a y vdd vss", "xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1",
            "xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1", ".ends"]
    stop = 4e-9 + 3.5 * period
    level = spice.vdd / 2
    control = [f"tran 2e-12 {stop:.6e} 0 2e-12"]
    for name in ("up", "dn"):
        control += [f"meas tran {name}_on when v({name})={level:g} rise=3",
                    f"meas tran {name}_off when v({name})={level:g} fall=3"]
    text = spice.run("duty", body, control)
    found = dict(re.findall(r"^(up_on|up_off|dn_on|dn_off)\s*=\s*([-+0-9.eE]+)", text, re.M))
    if len(found) != 4:
        raise BenchError("the PFD run did not give both pulses; see duty.log")
    widths = [float(found[f"{n}_off"]) - float(found[f"{n}_on"]) for n in ("up", "dn")]
    if not all(0 < w < 2e-9 for w in widths):
        raise BenchError(f"PFD pulse widths {widths} at zero phase error are not plausible")
    return widths, (max(widths) + STATIC_LIMIT) / period


# arithmetic on the sources

def group_on_grid(frequency, densities, scale=1.0):
    return {d: noise.resample(frequency, np.maximum(v, 1e-40), GRID) * scale for d, v in densities.items()}


def main():
    env = oscillator.environment()
    started = time.time()
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    ring = Ring(netlist_text)
    spice = Spice(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("not set: SIGNOFF_CORNER")

    # the band and control voltage that the band search's rule picks at each ratio, K1 and beta
    # there, CP_l's gain for small errors at the lock point and the filter, from the bench's own block fit
    try:
        parameters, _ = blocks.fit(folder / "fit", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, corner)
    except blocks.FAILURES as error:
        raise BenchError(f"block fit: {error}") from None
    fit_usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_fit = (fit_usage.ru_utime + fit_usage.ru_stime) / 60
    chosen = {n: {"band": point.band, "vc": point.control_v, "k1": point.k1_hz_per_v, "beta": point.beta}
              for n, point in parameters.oscillator.lock.items()}
    gains = {n: parameters.small_signal("track", n, chosen[n]["vc"]) for n in RATIOS}
    rz, c = parameters.filter.rz_ohm, parameters.filter.c_f
    figures, rows, tops = {}, [], []
    duty_widths, duty = pump_duty(spice, chosen[32]["vc"])
    figures["pump_duty_pct"] = 100 * duty

    for n in RATIOS:
        point = chosen[n]
        tag = f"n{n}"
        target = n * REFERENCE_HZ
        isf = sensitivity_run(spice, ring, tag, point["band"], point["vc"], target)
        carrier = isf["frequency"]

        # ring stages through their impulse sensitivity
        frequency, devices, flicker, white = stage_noise(spice, ring, tag, point["band"], isf)
        ring_phi = noise.ring_phase_noise(frequency, flicker, white)
        sources = {"ring": dict(zip(devices, noise.resample(frequency, np.maximum(ring_phi, 1e-40), GRID)))}

        # feed current referred to vcp; its white part also reaches the phase through the
        # ripple of the supply node's sensitivity, which the gain from vcp leaves out
        frequency, feed, gain = feed_noise(spice, ring, tag, point["band"], point["vc"], isf)
        gm = gain[0]
        excess = max((isf["supply_rms"] / isf["supply_fit"][0]) ** 2 - 1, 0.0)
        vi = {device: (density + excess * density[-1]) / gm ** 2 for device, density in feed.items()}
        sources["vi"] = {d: noise.oscillator_phase_noise(GRID, point["k1"], v)
                         for d, v in group_on_grid(frequency, vi).items()}
        vcp_density = sum(group_on_grid(frequency, {d: v / gm ** 2 for d, v in feed.items()}).values())

        # pump, weighted by its duty, and the filter
        frequency, pump, filt = pump_noise(spice, tag, n, point["vc"], point["beta"])
        sources["pump"] = {d: noise.oscillator_phase_noise(GRID, point["k1"], v)
                           for d, v in group_on_grid(frequency, pump, duty).items()}
        sources["filter"] = {d: noise.oscillator_phase_noise(GRID, point["k1"], v)
                             for d, v in group_on_grid(frequency, filt).items()}

        icp, alpha = gains[n]
        loop = linear.Loop(icp=icp, alpha=alpha, k1=point["k1"], beta=point["beta"], rz=rz, c=c, n=n)
        figures[f"icp_n{n}_ua"], figures[f"alpha_n{n}"] = icp * 1e6, alpha
        figures[f"bw_n{n}_mhz"] = linear.response(loop).bandwidth_hz / 1e6
        shaping = noise.high_pass(loop, GRID)
        closed = {name: sum(group.values()) * shaping for name, group in sources.items()}
        total = sum(closed.values())
        figures[f"jitter_n{n}_ps"] = 1e12 * noise.jitter(GRID, total, carrier, LOW, HIGH)
        for name in SOURCES:
            figures[f"jitter_n{n}_{name}_ps"] = 1e12 * noise.jitter(GRID, closed[name], carrier, LOW, HIGH)
        for label, offset in (("100k", 1e5), ("1m", 1e6)):
            at = lambda density: float(noise.resample(GRID, density, [offset, offset * 1.0001])[0])
            for name in ("ring", "vi"):
                figures[f"l_n{n}_{name}_open_{label}_dbc"] = float(noise.ssb(at(sum(sources[name].values()))))
            for name in SOURCES:
                figures[f"l_n{n}_{name}_{label}_dbc"] = float(noise.ssb(at(closed[name])))
            figures[f"l_n{n}_{label}_dbc"] = float(noise.ssb(at(total)))
            figures[f"vi_n{n}_{label}_nv"] = 1e9 * math.sqrt(at(vcp_density))
        figures[f"k1_n{n}_mhz_per_v"] = point["k1"] / 1e6
        figures[f"beta_n{n}"] = point["beta"]
        figures[f"band_n{n}"] = point["band"]
        figures[f"vc_n{n}_v"] = point["vc"]
        figures[f"f_n{n}_mhz"] = carrier / 1e6
        figures[f"kick_fit_n{n}_fs"] = isf["residual"] * 1e15
        figures[f"isf_spread_n{n}_pct"] = 100 * isf["spread"] / np.max(np.abs(np.array(isf["stage_samples"])[:, 1]))
        figures[f"feed_gain_check_n{n}"] = (isf["supply_fit"][0] / (2 * math.pi)) / (point["k1"] / gm)

        every = [(name, device, noise.jitter(GRID, density * shaping, carrier, LOW, HIGH))
                 for name, group in sources.items() for device, density in group.items()]
        every.sort(key=lambda item: -item[2])
        whole = figures[f"jitter_n{n}_ps"] * 1e-12
        tops.append(f"largest sources at N = {n}: " + ", ".join(
            f"{device} {1e12 * j:.2f} ps ({100 * (j / whole) ** 2:.0f}%)" for _, device, j in every[:8]))
        for k, f in enumerate(GRID):
            rows.append([n, f] + [float(noise.ssb(closed[name][k])) for name in SOURCES] + [float(noise.ssb(total[k]))])

    with open(folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "f_hz"] + list(SOURCES) + ["total"])
        writer.writerows([[row[0], f"{row[1]:.6g}"] + [f"{x:.3f}" for x in row[2:]] for row in rows])

    worst_key, worst_value = noise.worst({n: figures[f"jitter_n{n}_ps"] for n in RATIOS})
    figures["jitter_ps"] = worst_value
    figures["jitter_worst_n"] = worst_key
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu.ru_utime + cpu.ru_stime) / 60
    print("noise bench: an estimate from simulated sensitivities and device noise, not a simulated random jitter")
    print(f"noise bench: {spice.runs} ngspice runs besides its block fit, {cpu:.2f} CPU minutes with the fit's "
          f"{cpu_fit:.2f}, "
          f"{(time.time() - started) / 60:.2f} minutes; PFD pulses {duty_widths[0] * 1e12:.0f} and "
          f"{duty_widths[1] * 1e12:.0f} ps")
    for line in tops:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_fit_min = {cpu_fit:.3g}")
    print(f"cpu_min = {cpu:.3g}")


def plot(source, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = {}
    with open(source) as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["n"]), []).append(row)
    if not curves:
        raise BenchError(f"{source}: no rows")
    figure, panels = plt.subplots(1, len(curves), sharey=True, figsize=(7, 3.2), dpi=110)
    for axes, (n, rows) in zip(np.atleast_1d(panels), sorted(curves.items(), reverse=True)):
        f = np.array([float(r["f_hz"]) for r in rows])
        for name in list(SOURCES) + ["total"]:
            axes.semilogx(f, [float(r[name]) for r in rows], label=LABELS[name],
                          linewidth=1.4 if name == "total" else 0.9, color="black" if name == "total" else None)
        axes.set_title(f"N = {n}, {n * REFERENCE_HZ / 1e6:.0f} MHz", fontsize=9)
        axes.set_xlabel("offset (Hz)")
        axes.grid(linewidth=0.3, which="both")
    np.atleast_1d(panels)[0].set_ylabel("L(f) in lock (dBc/Hz)")
    np.atleast_1d(panels)[0].legend(fontsize=7)
    figure.suptitle("Phase noise by source in lock, extracted ring core, typical corner (estimate)", fontsize=9)
    figure.text(0.99, 0.01, "benches/noise.py plot, from the noise bench's phase_noise.csv", fontsize=6,
                ha="right", color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "plot":
            plot(sys.argv[2], sys.argv[3])
        elif len(sys.argv) == 1:
            main()
        else:
            raise BenchError("usage: noise.py, or noise.py plot CSV PNG")
    except (BenchError, oscillator.BenchError, noise.NoiseError, tuning.TuningError, search.SearchError,
            waveform.WaveformError, OSError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
