#!/usr/bin/env python3
"""Fixed-band drift of the oscillator between the extremes of temperature and supply."""

import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import tuning  # noqa: E402
from vco import BANDS, CONTROL, BenchError, Simulator, environment  # noqa: E402

EXTREMES = [(-40.0, 1.14), (-40.0, 1.26), (125.0, 1.14), (125.0, 1.26)]
TARGETS = [750e6, 1000e6]


def label(extreme):
    temp, vdd = extreme
    return f"t{temp:+.0f}_v{vdd * 100:.0f}".replace("+", "p").replace("-", "m")


class Extreme:
    """Frequencies measured at one temperature and supply, cached by band and control voltage."""

    def __init__(self, env, extreme):
        self.temp, self.vdd = extreme
        self.vmid = self.vdd / 2
        self.tag = label(extreme)
        self.sim = Simulator(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], self.vdd, self.temp)
        self.points = {}

    def freq(self, band, vc, guess):
        key = (band, round(vc, 6))
        if key not in self.points:
            name = f"d_{self.tag}_b{band}_v{round(vc * 1000):d}"
            self.points[key] = self.sim.point(name, band, vc, vc, guess)[0]
        return self.points[key]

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


def main():
    env = environment()
    start = time.time()
    extremes = {e: Extreme(env, e) for e in EXTREMES}

    # band choice as the search makes it, both nodes at vmid
    chosen = {}
    for e, x in extremes.items():
        at_vmid = x.at_vmid()
        for target in TARGETS:
            chosen[(target, e)] = tuning.nearest_band(at_vmid, target)

    # keep each band and find the control voltage for the target everywhere
    cases = []
    for (target, a), band in sorted(chosen.items()):
        curve_a = extremes[a].curve(band)
        vc_a = tuning.control_for(curve_a, target, extrapolate=True)
        held = min(max(vc_a, tuning.WINDOW[0]), tuning.WINDOW[1])
        for b in EXTREMES:
            if b == a:
                continue
            curve_b = extremes[b].curve(band)
            vc_b = tuning.control_for(curve_b, target, extrapolate=True)
            drift = 100 * (tuning.at(curve_b, held) / tuning.at(curve_a, held) - 1)
            cases.append((target, a, band, vc_a, b, vc_b, tuning.margin(vc_b), drift))

    worst = min(cases, key=lambda case: case[6])
    widest = max(cases, key=lambda case: abs(case[7]))
    runs = sum(x.sim.runs for x in extremes.values())
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"drift bench: {runs} ngspice runs, {cpu / 60:.2f} CPU minutes, {(time.time() - start) / 60:.2f} minutes")
    print("target MHz, chosen at, band, vc there, kept at, vc there, margin V, drift %")
    for target, a, band, vc_a, b, vc_b, m, drift in cases:
        print(f"{target / 1e6:6.0f}  {label(a):10s} {band}  {vc_a:.3f}  {label(b):10s} {vc_b:.3f}  {m:+.3f}  {drift:+.2f}")
    print(f"least margin: {worst[0] / 1e6:.0f} MHz, band {worst[2]} chosen at {label(worst[1])}, kept at {label(worst[4])}")
    print(f"drift_margin_v = {worst[6]:.4g}")
    print(f"drift_pct = {abs(widest[7]):.4g}")
    print(f"cpu_min = {cpu / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tuning.TuningError, OSError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
