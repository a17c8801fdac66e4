#!/usr/bin/env python3
"""Plots for the datasheet, from the outputs of the vco, loop and logic benches.

    doc/plots.py tuning TUNING_CSV OUT.png
    doc/plots.py lock LOOP_RATIO_FOLDER OUT.png
    doc/plots.py lock_reset TRACE_JSON OUT.png
"""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import lock, sequence, waveform  # noqa: E402

SETTLING_PROBES = ["ref", "fb", "vcp", "vcz", "perr"]
SHADES = {"bias": "#eeeeee", "search": "#fde9c9", "acquire": "#dbe8f6", "track": "#dcf0dc", "locked": "#f4f4f4"}
NAMES = {"acquire": "acquire, CP_h", "track": "track, CP_l"}
ENABLES = [("bias_en", "bias"), ("pre", "precharge"), ("acq_en", "CP_h"), ("trk_en", "CP_l"), ("lock", "lock flag")]
# time shown after the lock flag
AFTER_LOCK_US = 2.0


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
    """The settling runs of one ratio, both senses of the pump bound, from the loop bench's folder."""
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=110)
    for sense in ("up", "dn"):
        time, values = waveform.read_wrdata(source / f"settle_{sense}.txt", SETTLING_PROBES)
        ref = waveform.crossings(time, values["ref"], vdd / 2, "rise")
        fb = waveform.crossings(time, values["fb"], vdd / 2, "rise")
        edges, error = lock.offsets(ref, fb)
        upper.plot(edges * 1e6, error * 1e12, marker=".", markersize=2, linewidth=0.6, label=f"bound {sense}")
        lower.plot(time * 1e6, values["vcp"], label=f"vcp, bound {sense}", linewidth=0.6)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title("Settling run after a 0.5 ns reference step, N = 32, typical corner", fontsize=8)
    upper.legend(fontsize=7)
    upper.grid(linewidth=0.3)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(fontsize=7)
    lower.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def lock_reset(source, target):
    try:
        trace = sequence.load(source)
        locked = sequence.lock_us(trace)
    except sequence.TraceError as error:
        raise SystemExit(f"lock_reset: {error}") from None
    columns = trace.columns
    time = columns["time_us"]
    shown = time <= locked + AFTER_LOCK_US

    figure, (upper, middle, lower) = plt.subplots(3, 1, sharex=True, figsize=(8, 5), dpi=100,
                                                  gridspec_kw={"height_ratios": [3, 2, 2]})
    for axes in (upper, middle, lower):
        for name, start, end in sequence.segments(trace):
            axes.axvspan(start, end, color=SHADES.get(name, "white"), linewidth=0)
        axes.axvline(locked, color="black", linewidth=0.8, linestyle="--")
        axes.grid(linewidth=0.3)

    upper.step(time[shown], columns["f_mhz"][shown], where="post", linewidth=0.9)
    upper.axhline(trace.target_mhz, color="grey", linewidth=0.6, linestyle=":")
    for band, start, end in sequence.trials(trace):
        level = columns["f_mhz"][np.searchsorted(time, end) - 1]
        upper.annotate(f"band {band}", ((start + end) / 2, level), textcoords="offset points", xytext=(0, 3),
                       ha="center", fontsize=6)
    top = upper.get_ylim()[1]
    for name, start, end in sequence.segments(trace):
        if name in SHADES and start < locked + AFTER_LOCK_US:
            upper.text((start + min(end, locked + AFTER_LOCK_US)) / 2, top, NAMES.get(name, name), ha="center",
                       va="bottom", fontsize=7)
    band = int(columns["band"][time == locked][0])
    upper.text(locked, trace.target_mhz, f" lock flag {locked:.2f} µs, band {band}", va="top", fontsize=7)
    upper.set_ylabel("ring frequency (MHz)", fontsize=8)

    middle.plot(time[shown], columns["vcp_v"][shown], label="vcp", linewidth=0.9)
    middle.plot(time[shown], columns["vcz_v"][shown], label="vcz", linewidth=0.9)
    middle.set_ylabel("V", fontsize=8)
    middle.legend(fontsize=7, loc="lower right")

    for row, (name, label) in enumerate(ENABLES):
        level = len(ENABLES) - 1 - row
        lower.step(time[shown], level + 0.7 * columns[name][shown], where="post", linewidth=0.9, color="black")
    lower.set_yticks([len(ENABLES) - 1 - row + 0.35 for row in range(len(ENABLES))],
                     [label for _, label in ENABLES], fontsize=7)
    lower.set_xlabel("time from reset (µs)", fontsize=8)
    lower.set_xlim(0, time[shown][-1])

    detail = trace.source.split(", from ", 1)[1] if ", from " in trace.source else ""
    figure.suptitle(f"Lock from reset at N = {trace.ratio}: model with the logic in cocotb, {trace.corner} fit\n"
                    f"fit {trace.fit}{', from ' + detail if detail else ''}; case {trace.case}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"lock flag {locked:.2f} us after the reset, band {band}")


if __name__ == "__main__":
    commands = {"tuning": tuning, "lock": lock_transient, "lock_reset": lock_reset}
    if len(sys.argv) != 4 or sys.argv[1] not in commands:
        raise SystemExit(__doc__)
    commands[sys.argv[1]](Path(sys.argv[2]), Path(sys.argv[3]))
