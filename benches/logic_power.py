#!/usr/bin/env python3
"""Supply power of the synthesised logic on the kit's cells, less the feedback divider.

The divider is carried by the transistor loop already, so the deck runs a second copy of it on
its own supply, fed like the one inside pll_logic, and takes its power off.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from corner import CornerError, corner_header, spiceinit  # noqa: E402

LOGIC = ROOT / "build" / "logic"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REFERENCE_HZ = 31.25e6
BUS_HZ = 100e6
EDGE_S = 100e-12
RAMP_S = 1e-9
RELEASE_S = 2e-9
# The reference domain leaves reset on its second edge and the sequencer enables the bias on the
# third, where the bias wait begins. The whole logic on transistors costs about 4 CPU seconds a
# nanosecond, so those first edges come 8 ns apart, the tap's period at N = 32, and the reference
# runs at its own 32 ns from the third on. The mean is taken over two reference cycles of the wait
# (8 tap cycles at N = 32, 6.4 bus cycles), and the run stops just after them.
REFERENCE_EDGES_S = (3e-9, 11e-9, 19e-9, 51e-9, 83e-9)
START_HIGH_S = 4e-9
WINDOW_S = (20e-9, 84e-9)
STOP_S = 86e-9
# a step limit of 1 ns; the sources' corners are breakpoints, so the edges are still resolved
STEP_S = 1e-9
OUTPUT_LOAD = {"prdata": "4f", "pready": "4f", "lock": "10f", "bias_en": "10f", "pre": "10f", "trk_en": "10f",
               "acq_en": "10f", "nsel": "10f", "band": "10f", "out_en": "10f", "fb_tc": "5f"}
STATES = {(0, 0, 0, 0, 0): "off", (1, 0, 0, 0, 0): "bias", (1, 1, 0, 0, 0): "search",
          (1, 0, 1, 0, 0): "acquire", (1, 0, 0, 1, 0): "track", (1, 0, 0, 1, 1): "locked"}
PROBES = ("bias_en", "pre", "acq_en", "trk_en", "out_en")


class PowerError(RuntimeError):
    pass


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise PowerError(f"no subckt {name} in {path}")


def clock(name, frequency, vdd, delay=0.0):
    """A pulse source behind two kit inverters, so that the pin sees a cell's own edge."""
    period = 1 / frequency
    return [f"v{name} {name}_source 0 pulse(0 {vdd} {delay:.4e} {EDGE_S:.1e} {EDGE_S:.1e} "
            f"{period / 2 - EDGE_S:.4e} {period:.4e})",
            f"x{name}_a {name}_b {name}_source vdrive 0 sg13g2_inv_2",
            f"x{name}_b {name} {name}_b vdrive 0 sg13g2_inv_4"]


def reference(vdd):
    """The reference through drivers as clock() gives it, with its rising edges at
    REFERENCE_EDGES_S: high for START_HIGH_S after each of the two fast edges of the start, and for
    half its period after the others."""
    points = [(0.0, 0.0)]
    for k, edge in enumerate(REFERENCE_EDGES_S):
        high = START_HIGH_S if k < 2 else 0.5 / REFERENCE_HZ
        points += [(edge, 0.0), (edge + EDGE_S, vdd), (edge + high, vdd), (edge + high + EDGE_S, 0.0)]
    return [f"vref_clk ref_clk_source 0 pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")",
            "xref_clk_a ref_clk_b ref_clk_source vdrive 0 sg13g2_inv_2",
            "xref_clk_b ref_clk ref_clk_b vdrive 0 sg13g2_inv_4"]


def step_up(name, vdd, at):
    return [f"v{name} {name}_source 0 pwl(0 0 {at:.4e} 0 {at + EDGE_S:.4e} {vdd})",
            f"x{name}_a {name}_b {name}_source vdrive 0 sg13g2_inv_1",
            f"x{name}_b {name} {name}_b vdrive 0 sg13g2_inv_1"]


def deck(header, vdd, ratio):
    tap_hz = ratio * REFERENCE_HZ / 8
    logic_ports = subckt_ports(LOGIC / "pll_logic.spice", "pll_logic")
    divider_ports = subckt_ports(LOGIC / "fb_divider.spice", "fb_divider")
    if divider_ports != ["clk", "rst_n", "nsel", "tc", "vdd", "vss"]:
        raise PowerError(f"fb_divider has ports {divider_ports}")

    lines = [f"logic power, N = {ratio}", f".include {header}", f".include {CELLS}",
             f".include {LOGIC / 'pll_logic.spice'}", f".include {LOGIC / 'fb_divider.spice'}",
             f"vlogic vdd_logic 0 pwl(0 0 {RAMP_S:.1e} {vdd})", f"vdivider vdd_divider 0 pwl(0 0 {RAMP_S:.1e} {vdd})",
             f"vdrive vdrive 0 pwl(0 0 {RAMP_S:.1e} {vdd})"]

    # clocks and reset through drivers; phase_err low and the bus idle
    lines += reference(vdd)
    lines += clock("tap", tap_hz, vdd, 1.3e-9)
    lines += clock("pclk", BUS_HZ, vdd, 0.7e-9)
    lines += step_up("rst_n", vdd, RELEASE_S)
    lines += step_up("presetn", vdd, RELEASE_S)
    lines.append("vlow low 0 0")

    nodes = []
    for port in logic_ports[:-2]:
        base = re.sub(r"_\d+$", "", port)
        if port in ("ref_clk", "tap", "pclk", "rst_n", "presetn"):
            nodes.append(port)
        elif base in ("phase_err", "psel", "penable", "pwrite", "paddr", "pwdata"):
            nodes.append("low")
        elif base in OUTPUT_LOAD:
            nodes.append(f"out_{port}")
            lines.append(f"c_{port} out_{port} 0 {OUTPUT_LOAD[base]}")
        else:
            raise PowerError(f"pll_logic port {port} is neither a known input nor a known output")
    lines.append(f"xlogic {' '.join(nodes)} vdd_logic 0 pll_logic")

    # the divider's copy, with nsel at its reset value of 1
    lines += [f"xdivider tap rst_n vdd_divider out_tc vdd_divider 0 fb_divider",
              f"c_tc out_tc 0 {OUTPUT_LOAD['fb_tc']}"]

    start, stop = WINDOW_S
    probes = " ".join(f"v(out_{name})" for name in PROBES)
    # KLU and a reltol of 3e-3 roughly halve the run
    saved = " ".join(["i(vlogic)", "i(vdivider)"] + [f"v(out_{name})" for name in PROBES])
    lines += [".control", "set num_threads=1", "option klu reltol=3e-3", f"save {saved}",
              f"tran {STEP_S:.1e} {STOP_S:.3e}", "rusage totaltime",
              f"meas tran i_logic avg i(vlogic) from={start:.4e} to={stop:.4e}",
              f"meas tran i_divider avg i(vdivider) from={start:.4e} to={stop:.4e}",
              f"print i_logic i_divider",
              f"wrdata state.txt {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_in_window(path, vdd):
    """The sequencer's state from its outputs, which must hold over the window."""
    seen = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 * len(PROBES):
            raise PowerError(f"unexpected line in {path}: {line!r}")
        values = [float(value) for value in fields]
        if WINDOW_S[0] <= values[0] <= WINDOW_S[1]:
            seen.add(tuple(int(level > vdd / 2) for level in values[1::2]))
    if len(seen) != 1:
        raise PowerError(f"the logic changed state inside the window: {sorted(seen)}")
    levels = seen.pop()
    if levels not in STATES:
        raise PowerError(f"no state has {', '.join(PROBES)} = {levels}")
    return STATES[levels]


def power_mw(folder, header, vdd, ratio):
    """Power of pll_logic less fb_divider in mW, and the state it ran in."""
    if ratio not in (24, 32):
        raise PowerError(f"N must be 24 or 32, not {ratio!r}")
    for path in (LOGIC / "pll_logic.spice", LOGIC / "fb_divider.spice", CELLS, Path(header)):
        if not path.exists():
            raise PowerError(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, **spiceinit(folder))
    (folder / "logic_power.sp").write_text(deck(Path(header).resolve(), vdd, ratio))
    done = subprocess.run(["ngspice", "-b", "logic_power.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / "logic_power.log").write_text(log)
    if done.returncode:
        raise PowerError(f"ngspice exited with {done.returncode}, see {folder / 'logic_power.log'}")
    return power_from_log(log, vdd), state_in_window(folder / "state.txt", vdd)


def power_from_log(log, vdd):
    """mW drawn by the logic less its divider's copy, from the two measures of the log."""
    if re.search(r"fail|error", log, re.IGNORECASE):
        raise PowerError("a measure failed or ngspice reported an error")
    currents = {}
    for name in ("i_logic", "i_divider"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise PowerError(f"the log holds {len(found)} values of {name}, not one")
        try:
            currents[name] = float(found[0])
        except ValueError:
            raise PowerError(f"{name} = {found[0]} is not a number") from None
    # a supply's current is negative while it delivers power
    if not (currents["i_logic"] < currents["i_divider"] < 0):
        raise PowerError(f"the supplies' currents make no sense: {currents}")
    return -(currents["i_logic"] - currents["i_divider"]) * vdd * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--corner", default="typical", help="a corner of the locked limits")
    parser.add_argument("--header", help="a header of model cards, in place of --corner")
    parser.add_argument("--vdd", type=float, help="the supply of --header")
    parser.add_argument("--ratio", type=int, default=32)
    args = parser.parse_args(argv)
    if (args.header is None) != (args.vdd is None):
        sys.exit("logic power: give --header and --vdd together")
    try:
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        if args.header:
            header, vdd = Path(args.header), args.vdd
        else:
            text, vdd = corner_header(args.corner)
            header = folder / "header.spice"
            header.write_text(text)
        power, state = power_mw(folder, header, vdd, args.ratio)
    except (PowerError, CornerError, OSError) as error:
        sys.exit(f"logic power: {error}")
    print(f"# logic less fb_divider at N = {args.ratio}, in state {state}")
    print(f"power_logic_mw = {power:.4f}")


if __name__ == "__main__":
    main()
