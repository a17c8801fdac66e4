#!/usr/bin/env python3
"""Tuning bench of the ring oscillator over its eight bands and the control window, and its
fixed-band drift between the extremes of temperature and supply."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import pushing, tuning  # noqa: E402
from measure.waveform import average, crossings, read_wrdata  # noqa: E402

BANDS = range(8)
CONTROL = [0.35, 0.475, 0.6, 0.725, 0.85]
STEP_V = 0.025
SETTLE = 10
CYCLES = 20
STEPS = 50
RAMP = 100
POWERUP = 1000
TARGETS = {"n32": 1000e6, "n24": 750e6}
EXTREMES = [(-40.0, 1.14), (-40.0, 1.26), (125.0, 1.14), (125.0, 1.26)]
DRIFT_TARGETS = [750e6, 1000e6]
# supply pushing over a step of 5% of the nominal supply either side of the corner's own
PUSH_V = 0.06
# a supply step of PUSH_V in 5 ns after the ring has run SETTLE and STEP_BEFORE cycles, followed
# for STEP_AFTER cycles
STEP_RISE = 5e-9
STEP_BEFORE = 20
STEP_AFTER = 150


class BenchError(RuntimeError):
    pass


class Simulator:
    """Writes one deck for each operating point and runs ngspice on it, one at a time."""

    def __init__(self, workdir, header, netlist, vdd, temp=None):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.temp = temp
        self.runs = 0
        self.steps = 0

    def deck(self, name, band, vcp, vcz, period, powerup=False, settle=SETTLE, cycles=CYCLES, load=None,
             supply_step=None):
        step = period / STEPS
        settle = RAMP + POWERUP if powerup else settle
        stop = (settle + cycles + 4) * period
        supply = f"pwl(0 0 {RAMP * period:.6e} {self.vdd:g})" if powerup else f"{self.vdd:g}"
        if supply_step is not None:
            start, delta = supply_step
            supply = f"pwl(0 {self.vdd:g} {start:.6e} {self.vdd:g} {start + STEP_RISE:.6e} {self.vdd + delta:g})"
        bits = [(band >> k) & 1 for k in range(3)]
        lines = [
            f"vco operating point {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'spice' / 'vco.spice'}",
        ]
        # the header's own .temp comes first, and ngspice keeps the last one
        if self.temp is not None:
            lines.append(f".temp {self.temp:g}")
        lines += [
            f"vsup vdd 0 {supply}",
            f"vp vcp 0 {vcp:.6f}",
            f"vz vcz 0 {vcz:.6f}",
        ]
        lines += [f"vb{k} b{k} 0 {supply if bit else 0}" for k, bit in enumerate(bits)]
        lines += [
            "xvco vcp vcz b0 b1 b2 clk vdd 0 vco",
            *(load or ["cl clk 0 15f"]),
        ]
        # a run from the operating point needs a kick to start the ring
        if not powerup:
            lines.append(f".ic v(xvco.outp)=0 v(xvco.outn)={0.6 * self.vdd:g}")
        lines += [
            ".control",
            "set num_threads=1",
            f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
            f"wrdata {name}.txt v(clk) i(vsup) v(vdd)",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def simulate(self, name, band, vcp, vcz, period, powerup=False, settle=SETTLE, cycles=CYCLES, load=None,
                 supply_step=None):
        deck = self.workdir / f"{name}.sp"
        deck.write_text(self.deck(name, band, vcp, vcz, period, powerup, settle, cycles, load, supply_step))
        log = self.workdir / f"{name}.log"
        wave = self.workdir / f"{name}.txt"
        if wave.exists():
            wave.unlink()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        self.runs += 1
        if done.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {log}")
        temps = re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", done.stdout)
        if not temps:
            raise BenchError(f"{name}: no analysis ran, see {log}")
        if self.temp is not None and any(abs(float(t) - self.temp) > 1e-6 for t in temps):
            raise BenchError(f"{name}: ran at {temps[0]} C, not {self.temp} C")
        return read_wrdata(wave, ["clk", "isup", "vdd"])

    def point(self, name, band, vcp, vcz, guess, settle=SETTLE, cycles=CYCLES, load=None):
        """Frequency and supply power at one point, measured over cycles after settle, with clk
        loaded by load's lines (15 fF by default); the step follows the frequency found."""
        period = 1 / guess
        for _ in range(5):
            t, wave = self.simulate(name, band, vcp, vcz, period, settle=settle, cycles=cycles, load=load)
            edges = crossings(t, wave["clk"], self.vdd / 2, "rise")
            try:
                freq = tuning.frequency(t, wave["clk"], self.vdd / 2, settle, cycles)
            except tuning.TuningError:
                if len(edges) >= 3:
                    period = (edges[-1] - edges[0]) / (len(edges) - 1)
                else:
                    period *= 3
                continue
            inside = (t >= edges[settle]) & (t <= edges[settle + cycles])
            if inside.sum() >= 0.9 * STEPS * cycles:
                self.steps += len(t)
                power = -self.vdd * average(t, wave["isup"], edges[settle], edges[settle + cycles])
                return freq, power
            period = 1 / freq
        raise BenchError(f"{name}: no steady oscillation with {STEPS} steps a cycle")

    def powerup(self, name, band, vc, target):
        """Frequency and supply power after a supply ramp from zero, measured at the end of the run.

        The bias loop and the ring start by themselves here, so a bias that does not settle, or
        settles elsewhere than the operating point of the sweep, shows as a frequency off target.
        """
        period = 1 / target
        t, wave = self.simulate(name, band, vc, vc, period, powerup=True)
        edges = crossings(t, wave["clk"], self.vdd / 2, "rise")
        late = edges[edges > (RAMP + POWERUP) * period]
        if len(late) < CYCLES + 1:
            raise BenchError(f"{name}: {len(late)} edges after power-up, {CYCLES + 1} needed")
        freq = tuning.frequency(t, wave["clk"], self.vdd / 2, len(edges) - CYCLES - 1, CYCLES)
        inside = (t >= edges[-CYCLES - 1]) & (t <= edges[-1])
        if inside.sum() < 0.9 * STEPS * CYCLES:
            raise BenchError(f"{name}: fewer than {STEPS} steps a cycle after power-up")
        power = -self.vdd * average(t, wave["isup"], edges[-CYCLES - 1], edges[-1])
        self.steps += len(t)
        return freq, power


    def supply_step(self, name, band, vc, guess, delta, load=None):
        """The ring's response at one point to a supply step of delta volts in 5 ns, with vcp and
        vcz held to ground as the filter's capacitors hold them; STEP_AFTER cycles are kept."""
        period = 1 / guess
        start = (SETTLE + STEP_BEFORE + 0.5) * period
        # room for a ring slowed by up to 20%
        cycles = STEP_BEFORE + round(1.2 * STEP_AFTER)
        t, wave = self.simulate(name, band, vc, vc, period, cycles=cycles, load=load, supply_step=(start, delta))
        found = pushing.step_response(t, wave["clk"], wave["vdd"], start, delta, STEP_BEFORE)
        if len(found.fraction) < STEP_AFTER:
            raise BenchError(f"{name}: {len(found.fraction)} cycles after the supply step, {STEP_AFTER} needed")
        self.steps += len(t)
        return pushing.Response(found.delta_v, found.frequency_hz, found.edges_s[:STEP_AFTER + 1],
                                found.fraction[:STEP_AFTER])


class Points:
    """Frequency and supply power of each point that one simulator has measured, by band and
    control voltages. A point asked for again is taken from its first run."""

    def __init__(self, sim):
        self.sim = sim
        self.measured = {}
        self.repeated = set()

    # a shared point keeps the step of its first guess, and a run made again on another guess
    # would land up to about 5e-4 away in frequency
    def point(self, name, band, vcp, vcz, guess):
        key = (band, round(vcp, 6), round(vcz, 6))
        if key in self.measured:
            self.repeated.add(key)
        else:
            self.measured[key] = self.sim.point(name, band, vcp, vcz, guess)
        return self.measured[key]


def environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in needed}


def sweep(sim):
    """Frequencies of each band at each control voltage, vcp = vcz."""
    curves = {}
    guess = 550e6
    for band in BANDS:
        points = []
        for k, vc in enumerate(CONTROL):
            freq, _ = sim.point(f"s_b{band}_v{k}", band, vc, vc, guess)
            points.append((vc, freq))
            guess = freq
        curves[band] = points
        guess = points[0][1] * 1.1
    return curves


def gains(sim, band, vmid, guess, tag):
    up, _ = sim.point(f"k_{tag}_pu", band, vmid + STEP_V, vmid, guess)
    down, _ = sim.point(f"k_{tag}_pd", band, vmid - STEP_V, vmid, guess)
    z_up, _ = sim.point(f"k_{tag}_zu", band, vmid, vmid + STEP_V, guess)
    z_down, _ = sim.point(f"k_{tag}_zd", band, vmid, vmid - STEP_V, guess)
    k1 = tuning.gain(up, down, STEP_V)
    return k1, tuning.gain(z_up, z_down, STEP_V) / k1


def header_temperature(text):
    """The temperature that the corner's header sets with its one .temp line."""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} .temp lines in the corner's header, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the corner's header sets .temp {found[0]}") from None


def label(extreme):
    temp, vdd = extreme
    return f"t{temp:+.0f}_v{vdd * 100:.0f}".replace("+", "p").replace("-", "m")


class Extreme:
    """Frequencies at one temperature and supply, by band and control voltage."""

    def __init__(self, extreme, points):
        self.temp, self.vdd = extreme
        self.vmid = self.vdd / 2
        self.tag = label(extreme)
        self.points = points

    def freq(self, band, vc, guess):
        name = f"d_{self.tag}_b{band}_v{round(vc * 1000):d}"
        return self.points.point(name, band, vc, vc, guess)[0]

    def at_vmid(self):
        found = {}
        guess = 550e6
        for band in BANDS:
            found[band] = self.freq(band, self.vmid, guess)
            guess = found[band] * 1.1
        return found

    def curve(self, band):
        guess = self.freq(band, self.vmid, 1e9)
        return [(vc, self.freq(band, vc, guess)) for vc in sorted(set(CONTROL) | {self.vmid})]


def extremes_at(corner, temp, vdd, simulator):
    """An Extreme for each of EXTREMES. The one at the corner's own temperature and supply takes the
    corner's points, and each other one the points of simulator(temp, vdd). A deck on the header's
    own .temp and one with the same .temp added give the same waveform to the byte."""
    found = {}
    for extreme in EXTREMES:
        if abs(extreme[0] - temp) < 1e-9 and abs(extreme[1] - vdd) < 1e-9:
            found[extreme] = Extreme(extreme, corner)
        else:
            found[extreme] = Extreme(extreme, Points(simulator(*extreme)))
    return found


def drift(extremes):
    """Each band that the search picks at one extreme for each target, kept at every other extreme.
    A case is (target, chosen at, band, vc there, kept at, vc there, margin in V, drift in %), with
    the drift in frequency at the first extreme's control voltage, held inside the window."""
    chosen = {}
    for extreme, x in extremes.items():
        at_vmid = x.at_vmid()
        for target in DRIFT_TARGETS:
            chosen[(target, extreme)] = tuning.nearest_band(at_vmid, target)

    cases = []
    for (target, a), band in sorted(chosen.items()):
        curve_a = extremes[a].curve(band)
        vc_a = tuning.control_for(curve_a, target, extrapolate=True)
        held = min(max(vc_a, tuning.WINDOW[0]), tuning.WINDOW[1])
        for b in extremes:
            if b == a:
                continue
            curve_b = extremes[b].curve(band)
            vc_b = tuning.control_for(curve_b, target, extrapolate=True)
            change = 100 * (tuning.at(curve_b, held) / tuning.at(curve_a, held) - 1)
            cases.append((target, a, band, vc_a, b, vc_b, tuning.margin(vc_b), change))
    return cases


def least_margin(cases):
    if not cases:
        raise BenchError("no drift cases")
    return min(cases, key=lambda case: case[6])


def widest_drift(cases):
    if not cases:
        raise BenchError("no drift cases")
    return max(cases, key=lambda case: abs(case[7]))


def main():
    env = environment()
    start = time.time()
    vdd = float(env["SIGNOFF_VDD"])
    vmid = vdd / 2
    sim = Simulator(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd)
    corner = Points(sim)

    curves = sweep(corner)
    tuning.write_tuning_csv(Path(env["SIGNOFF_DIR"]) / "tuning.csv", curves)
    f_low, f_high, overlap = tuning.coverage(curves)
    figures = {"f_low_mhz": f_low / 1e6, "f_high_mhz": f_high / 1e6, "overlap_min_pct": overlap}

    chosen = {}
    for tag, target in TARGETS.items():
        band = tuning.holding_band(curves, target, vmid)
        vc = tuning.control_for(curves[band], target)
        k1, beta = gains(corner, band, vmid, tuning.at(curves[band], vmid), tag)
        chosen[tag] = (band, vc)
        figures[f"k1_{tag}_mhz_per_v"] = k1 / 1e6
        figures[f"beta_{tag}"] = beta
        figures[f"band_{tag}"] = band
        figures[f"vc_{tag}_v"] = vc

    # supply pushing at each lock point
    pushed = {delta: Simulator(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd + delta)
              for delta in (-PUSH_V, PUSH_V)}
    for tag, (band, vc) in chosen.items():
        guess = TARGETS[tag]
        points = [(vdd, corner.point(f"p_{tag}_v0", band, vc, vc, guess)[0])]
        for delta, other in pushed.items():
            points.append((vdd + delta, other.point(f"p_{tag}_v{'m' if delta < 0 else 'p'}", band, vc, vc, guess)[0]))
        worst, slopes = pushing.static(points)
        figures[f"pushing_{tag}_mhz_per_v"] = worst / 1e6
        print(f"pushing at {tag}, band {band}, {vc:.3f} V: " + ", ".join(
            f"{f / 1e6:.2f} MHz at {v:.2f} V" for v, f in sorted(points)) + " (" + ", ".join(
            f"{slope / 1e6:+.1f}" for slope in slopes) + " MHz/V)")
    figures["pushing_mhz_per_v"] = max(figures["pushing_n32_mhz_per_v"], figures["pushing_n24_mhz_per_v"])

    band, vc = chosen["n32"]
    freq, power = sim.powerup("power_n32", band, vc, TARGETS["n32"])
    if abs(freq / TARGETS["n32"] - 1) > 0.01:
        raise BenchError(f"after power-up the oscillator runs at {freq / 1e6:.1f} MHz, not 1000 MHz")
    figures["f_power_mhz"] = freq / 1e6
    figures["power_vco_mw"] = power * 1e3
    tuning_runs = sim.runs
    tuning_points = set(corner.measured)
    tuning_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # drift, with the corner's points where the corner is one of the extremes
    temp = header_temperature(Path(env["SIGNOFF_HEADER"]).read_text())
    extremes = extremes_at(corner, temp, vdd, lambda t, v: Simulator(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"],
                                                                       env["SIGNOFF_NETLIST"], v, t))
    cases = drift(extremes)
    worst = least_margin(cases)
    widest = widest_drift(cases)
    figures["drift_margin_v"] = worst[6]
    figures["drift_pct"] = abs(widest[7])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    sims = [sim, *pushed.values()] + [x.points.sim for x in extremes.values() if x.points is not corner]
    runs = sum(s.runs for s in sims)
    print(f"vco bench: {runs} ngspice runs, {sum(s.steps for s in sims)} time points, {cpu / 60:.2f} CPU minutes, "
          f"{(time.time() - start) / 60:.2f} minutes")
    print(f"tuning and pushing: {tuning_runs + sum(s.runs for s in pushed.values())} ngspice runs, {tuning_cpu / 60:.2f} CPU minutes")
    print(f"drift: {runs - tuning_runs} ngspice runs and {len(corner.repeated & tuning_points)} points of the tuning, "
          f"{(cpu - tuning_cpu) / 60:.2f} CPU minutes")
    for band in BANDS:
        print(f"band {band}: " + "  ".join(f"{vc:.3f} V {f / 1e6:7.1f} MHz" for vc, f in curves[band]))
    print("target MHz, chosen at, band, vc there, kept at, vc there, margin V, drift %")
    for target, a, band, vc_a, b, vc_b, m, change in cases:
        print(f"{target / 1e6:6.0f}  {label(a):10s} {band}  {vc_a:.3f}  {label(b):10s} {vc_b:.3f}  {m:+.3f}  {change:+.2f}")
    print(f"least margin: {worst[0] / 1e6:.0f} MHz, band {worst[2]} chosen at {label(worst[1])}, kept at {label(worst[4])}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {cpu / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tuning.TuningError, pushing.PushingError, OSError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
