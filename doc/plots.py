#!/usr/bin/env python3
"""Plots for the datasheet, from the outputs of the vco and loop benches.

    doc/plots.py tuning TUNING_CSV OUT.png
    doc/plots.py lock STEP_TXT OUT.png
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import lock, waveform  # noqa: E402

PROBES = ["ref", "fb", "clk", "isup", "vcp", "vcz", "perr", "trk", "acq"]


def tuning(source, target):
    curves = {}
    with open(source) as table:
        for row in csv.DictReader(table):
            curves.setdefault(int(row["band"]), []).append((float(row["vc"]), float(row["f_mhz"])))
    if not curves:
        raise SystemExit(f"{source}: no tuning points")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band, points in sorted(curves.items()):
        vc, frequency = zip(*sorted(points))
        axes.plot(vc, frequency, marker="o", markersize=3, label=f"band {band}")
    for line in (750, 1000):
        axes.axhline(line, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vcp = vcz (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Oscillator tuning, extracted ring core, typical corner", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def lock_transient(source, target, vdd=1.2):
    time, values = waveform.read_wrdata(source, PROBES)
    ref = waveform.crossings(time, values["ref"], vdd / 2, "rise")
    fb = waveform.crossings(time, values["fb"], vdd / 2, "rise")
    edges, error = lock.offsets(ref, fb)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=110)
    upper.plot(edges * 1e6, error * 1e12, marker=".", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title("Lock transient after a 0.5 ns reference step, extracted ring core, typical corner", fontsize=8)
    upper.grid(linewidth=0.3)
    lower.plot(time * 1e6, values["vcp"], label="vcp", linewidth=0.6)
    lower.plot(time * 1e6, values["vcz"], label="vcz", linewidth=0.6)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(fontsize=7)
    lower.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("tuning", "lock"):
        raise SystemExit(__doc__)
    {"tuning": tuning, "lock": lock_transient}[sys.argv[1]](Path(sys.argv[2]), Path(sys.argv[3]))
