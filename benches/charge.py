#!/usr/bin/env python3
"""Static phase error from each pump's charge at zero phase error, through the PFD."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.floorplan import loads  # noqa: E402
from measure import charge  # noqa: E402
from measure.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

PERIOD = 1 / 31.25e6
POINTS = (0.35, 0.6, 0.85)
RATIOS = (32, 24)
PUMPS = {"cp_track": "track", "cp_acq": "acq"}
EDGE = 100e-12
FIRST = 4e-9
STEP = 50e-12
SPREAD = 150e-12
FINE = 15e-12
# a later run replaces earlier points this close to its own: each cycle keeps about 5% of the
# charge step from the cycle before, so points of different runs a few ps apart can fall out of order
NEAR = FINE
LIMIT = 2e-9
ROUNDS = 6
# the specification's temperature range; at either end CP_l runs again at the other
TEMPERATURES = (-40.0, 125.0)


class BenchError(RuntimeError):
    pass


def wires():
    """The floorplan's wire loads between the PFD and the pumps, as in the core."""
    names = {"ref_clk": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "up_h": "up_h", "dn_h": "dn_h"}
    return [f"cw{name} {name} 0 {value:g}f" for net, value in loads().items() if (name := names.get(net))]


def clock(first, offsets, vdd):
    """Piecewise-linear clock with a rising edge at first + k * PERIOD + offsets[k]."""
    corners = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = first + k * PERIOD + offset
        fall = rise + PERIOD / 2
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in corners) + ")"


def deck(name, header, netlist, vdd, pump, vc, ratio, offsets):
    """Both pumps on the PFD's outputs as in the loop, the measured one enabled, both filter
    nodes held at vc. The first cycle settles the PFD and the pump's idle nodes."""
    enable = {"cp_track": ("{vdd}", "0"), "cp_acq": ("0", "{vdd}")}[pump]
    stop = FIRST + len(offsets) * PERIOD - PERIOD / 8
    lines = [
        f"charge at zero phase error, {name}",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "vdrive vdrive 0 {vdd}",
        f"vref refsrc 0 {clock(FIRST, [0.0] * len(offsets), vdd)}",
        f"vfb fbsrc 0 {clock(FIRST, offsets, vdd)}",
        "xref1 refsrc refmid vdrive 0 drive_inv",
        "xref2 refmid ref vdrive 0 drive_inv",
        "xfb1 fbsrc fbmid vdrive 0 drive_inv",
        "xfb2 fbmid fb vdrive 0 drive_inv",
        f"vtrk trk 0 {enable[0]}",
        f"vacq acq 0 {enable[1]}",
        f"vnsel nsel 0 {'{vdd}' if ratio == 32 else '0'}",
        "xbias vdd vmid ibias_cpl ibias_cph vdd 0 bias_gen",
        "xpfd ref fb up upb dn dnb up_h dn_h phase_err vdd 0 pfd",
        "xcpl up upb dn dnb trk nsel ibias_cpl vcp vcz vdd 0 cp_track",
        "xcph up_h dn_h acq nsel ibias_cph vcp vcz vdd 0 cp_acq",
        "cvmid vmid 0 10f",
        "cerr phase_err 0 5f",
        *wires(),
        f"vcp vcp 0 {vc:.6f}",
        f"vcz vcz 0 {vc:.6f}",
        # the charge tolerance lets the step grow between edges without losing charge
        ".option chgtol=1e-17",
        "",
        ".subckt drive_inv a y vdd vss",
        "xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1",
        "xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1",
        ".ends",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        f"wrdata {name}.txt v(ref) v(fb) i(vcp) i(vcz)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder).resolve()
        self.header, self.netlist, self.vdd = header, netlist, vdd
        self.runs = 0

    def cycles(self, name, pump, vc, ratio, offsets):
        """Charge into vcp and into vcz in each cycle after the first, with the offset measured at the PFD's pins."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck(name, self.header, self.netlist, self.vdd, pump, vc, ratio, [0.0] + list(offsets)))
        wave = self.folder / f"{name}.txt"
        if wave.exists():
            wave.unlink()
        log = path.with_suffix(".log")
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        self.runs += 1
        text = log.read_text(errors="replace")
        if done.returncode or re.search(r"^Error", text, re.M) or "imestep too small" in text:
            raise BenchError(f"ngspice failed on {path.name}; see {log}")
        time, values = read_wrdata(wave, ["ref", "fb", "icp", "icz"])
        ref = crossings(time, values["ref"], self.vdd / 2, "rise")
        fb = crossings(time, values["fb"], self.vdd / 2, "rise")
        if len(ref) != len(offsets) + 1 or len(fb) != len(offsets) + 1:
            raise BenchError(f"{name}: {len(ref)} reference and {len(fb)} feedback edges, {len(offsets) + 1} of each expected")
        found = []
        for k in range(1, len(offsets) + 1):
            start = FIRST + k * PERIOD - PERIOD / 4
            stop = start + PERIOD
            into_vcp = charge.cycle_charge(time, values["icp"], start, stop)
            into_vcz = charge.cycle_charge(time, values["icz"], start, stop)
            found.append((fb[k] - ref[k], into_vcp, into_vcz))
        return found

    def zero_error(self, name, pump, vc, ratio):
        """Feedback offset at the PFD's pins at which the pump's net charge in a cycle is zero, and
        the net charge at zero offset. The first run spans -SPREAD to +SPREAD, and each later run
        puts two cycles FINE either side of the zero found so far."""
        measured = {}
        offsets, skew = [-SPREAD, 0.0, SPREAD], 0.0
        for round_ in range(ROUNDS):
            found = self.cycles(f"{name}_r{round_}", pump, vc, ratio, [offset - skew for offset in offsets])
            if round_ == 0:
                skew = float(np.mean([pins - offset for (pins, _, _), offset in zip(found, offsets)]))
            # a later run replaces points it lands next to, whose difference would be the last cycle's history
            for pins, into_vcp, into_vcz in found:
                for near in [offset for offset in measured if abs(offset - pins) < NEAR]:
                    del measured[near]
                measured[pins] = into_vcp + into_vcz
            points = sorted(measured.items())
            try:
                low, high = charge.bracket(*zip(*points))
            except charge.BracketError:
                # CP_h's charge flattens as it nears zero far from zero offset, and a line through
                # every point then stalls short of the zero; the two points nearest it do not
                guess = charge.estimate(*zip(*sorted(points, key=lambda point: abs(point[1]))[:2]))
                if abs(guess) > LIMIT:
                    raise BenchError(f"{name}: the net charge would cancel at {guess * 1e9:.2f} ns, outside the lock window")
                offsets = [guess - FINE, guess + FINE]
                continue
            zero = charge.zero_offset(*zip(*points))
            if high - low <= 2.5 * FINE:
                q0 = float(np.interp(0.0, [p for p, _ in points], [q for _, q in points]))
                return zero, q0, points
            offsets = [zero - FINE, zero + FINE]
        raise BenchError(f"{name}: no zero of the net charge within {2.5 * FINE * 1e12:.0f} ps after {ROUNDS} runs")


def zero_error(folder, header, netlist, vdd, vc, ratio, pump="cp_track"):
    """Static phase error that the pump's charge at zero phase error leaves in lock (feedback less
    reference at the PFD's pins, in seconds, positive when the feedback lags), and that charge
    (coulombs a reference cycle, into vcp and vcz together), with both filter nodes at vc."""
    bench = Bench(folder, header, netlist, vdd)
    bench.folder.mkdir(parents=True, exist_ok=True)
    offset, q0, _ = bench.zero_error(f"{pump}_n{ratio}_{vc * 1e3:.0f}mv", pump, vc, ratio)
    return offset, q0


def crossed_header(text):
    """The corner's header at the other end of the temperature range, and that temperature, or
    None at a corner inside the range."""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} .temp lines in the corner's header, one expected")
    try:
        temp = float(found[0])
    except ValueError:
        raise BenchError(f"the corner's header sets .temp {found[0]}")
    if temp not in TEMPERATURES:
        return None
    other = TEMPERATURES[1] if temp == TEMPERATURES[0] else TEMPERATURES[0]
    return re.sub(r"^\.temp\s+\S+\s*$", f".temp {other:g}", text, flags=re.M), other


def environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in needed}


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    bench = Bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd)
    figures = {}
    for pump, tag in PUMPS.items():
        errors = {}
        for ratio in RATIOS:
            for vc in POINTS:
                point = f"{tag}_n{ratio}_{vc * 1e3:.0f}"
                offset, q0, points = bench.zero_error(point, pump, vc, ratio)
                print(f"# {point}: " + ", ".join(f"{p * 1e12:+.1f} ps {q * 1e15:+.4f} fC" for p, q in points))
                low, high = charge.bracket(*zip(*points))
                measured = dict(points)
                figures[f"{point}_charge_fc"] = q0 * 1e15
                figures[f"{point}_phase_ps"] = offset * 1e12
                # charge per unit of phase error at the zero, the pump's gain in lock
                figures[f"{point}_gain_ua"] = (measured[high] - measured[low]) / (high - low) * 1e6
                errors[point] = offset * 1e12
        name, value = charge.worst(errors)
        print(f"# {tag}: worst at {name}")
        figures[f"{tag}_static_phase_ps"] = value
    figures["static_phase_ps"] = figures["track_static_phase_ps"]

    # slow transistors at -40 C and fast ones at 125 C, the crossings of the temperature range
    crossed = crossed_header(Path(env["SIGNOFF_HEADER"]).read_text())
    if crossed:
        header = bench.folder / "header_crossed.spice"
        header.write_text(crossed[0])
        other = Bench(bench.folder, header, env["SIGNOFF_NETLIST"], vdd)
        errors = {}
        for ratio in RATIOS:
            for vc in POINTS:
                point = f"crossed_n{ratio}_{vc * 1e3:.0f}"
                offset, q0, points = other.zero_error(point, "cp_track", vc, ratio)
                print(f"# {point}: " + ", ".join(f"{p * 1e12:+.1f} ps {q * 1e15:+.4f} fC" for p, q in points))
                figures[f"{point}_phase_ps"] = offset * 1e12
                errors[point] = offset * 1e12
        name, value = charge.worst(errors)
        print(f"# crossed at {crossed[1]:g} C: worst at {name}")
        figures["crossed_temp_c"] = crossed[1]
        figures["crossed_static_phase_ps"] = value
        bench.runs += other.runs
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# charge bench: {bench.runs} ngspice runs")
    figures["cpu_min"] = (cpu.ru_utime + cpu.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, charge.ChargeError, WaveformError, OSError) as error:
        print(f"charge bench: {error}", file=sys.stderr)
        sys.exit(1)
