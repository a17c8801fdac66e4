#!/usr/bin/env python3
"""Writes model_typical.json, a typical parameter set typed in from the README and datasheet.

The figures are the schematic's at typical from the CI run of commit b65d2ed, or design values
where the datasheet gives only those. The datasheet has no tuning table, so each band is a
straight line through typed-in figures: band 3 runs 1000 MHz at 0.6923 V with K1 = 660 MHz/V and
beta = -0.301, band 0 starts at 492 MHz and band 7 ends at 1464 MHz, every band's slope grows 10%
a band, and the band frequencies at vmid follow a quadratic through those three anchors.
No N = 24 charge is in the datasheet, so the N = 32 figures stand for both ratios.
Run it from the repository root: python3 tests/cases/model_typical.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.parameters import Parameters  # noqa: E402

CONTROL = (0.35, 0.475, 0.6, 0.725, 0.85)
VMID = 0.6
K1, BETA = 660e6, -0.301


def bands():
    slope = [K1 * (1 + BETA) * (1 + 0.1 * band) / 1.3 for band in range(8)]
    anchors = {0: 492e6 + slope[0] * (VMID - 0.35), 3: 1000e6 - slope[3] * (0.6923 - VMID),
               7: 1464e6 - slope[7] * (0.85 - VMID)}
    # quadratic through the three anchors, in band number
    (b0, f0), (b1, f1), (b2, f2) = anchors.items()

    def at_vmid(b):
        return (f0 * (b - b1) * (b - b2) / ((b0 - b1) * (b0 - b2)) + f1 * (b - b0) * (b - b2) / ((b1 - b0) * (b1 - b2))
                + f2 * (b - b0) * (b - b1) / ((b2 - b0) * (b2 - b1)))
    return [[[v, at_vmid(b) + slope[b] * (v - VMID)] for v in CONTROL] for b in range(8)]


def pump(icp, alpha, charges, leak):
    return {"points": [{"control_v": v, "up_vcp_a": icp, "up_vcz_a": alpha * icp, "dn_vcp_a": icp,
                        "dn_vcz_a": alpha * icp, "charge_c": q} for v, q in zip((0.35, 0.6, 0.85), charges)],
            "leak_a": leak}


def main():
    curves = bands()
    band1 = curves[1]
    vc24 = 0.6 + (750e6 - band1[2][1]) / ((band1[3][1] - band1[2][1]) / 0.125)
    k1_24 = (band1[3][1] - band1[2][1]) / 0.125 / (1 + BETA)
    track_charge = (0.80e-15, 0.09e-15, -0.16e-15)
    data = {
        "source": "typed in from the README and datasheet (schematic, typical, CI run of commit b65d2ed) and the "
                  "plan's design values, bands constructed as straight lines; written by tests/cases/model_typical.py",
        "corner": "typical",
        "vdd_v": 1.2,
        "vmid_v": VMID,
        "reference_hz": 31.25e6,
        "pfd": {"reset_overlap_s": 114e-12, "window_lead_s": 1.43e-9, "window_lag_s": 1.43e-9, "flag_delay_s": 0.0},
        "pumps": {
            "track": {"32": pump(12e-6, 0.8, track_charge, 0.02e-9), "24": pump(9e-6, 0.8, track_charge, 0.02e-9)},
            "acquire": {"32": pump(30e-6, 0.7, (-2.4e-15,) * 3, 0.0), "24": pump(22.5e-6, 0.7, (-2.4e-15,) * 3, 0.0)},
        },
        "filter": {"rz_ohm": 21.9e3, "c_f": 9.75e-12},
        "oscillator": {
            "bands": curves,
            "lock": {"32": {"band": 3, "control_v": 0.6923, "frequency_hz": 1e9, "k1_hz_per_v": K1, "beta": BETA},
                     "24": {"band": 1, "control_v": vc24, "frequency_hz": 750e6, "k1_hz_per_v": k1_24, "beta": BETA}},
        },
        "dividers": {"tap_ratio": 8, "tap_delay_s": 0.0, "retime_delay_s": 225e-12},
    }
    Parameters.from_dict(data).save(Path(__file__).with_suffix(".json"))


if __name__ == "__main__":
    main()
