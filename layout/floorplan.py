"""Floorplan of the PLL's analog core until the assembly is drawn.

Every block is placed as a rectangle, drawn blocks at their drawn size and the others at an estimate.
Each wire between blocks runs from pin to pin as a bend of one horizontal and one vertical leg on the
layers named, and its capacitance per micron comes from the kit's Magic extraction rules (area,
fringe and the sidewall to each neighbour at its spacing). The wire loads of spice/pll.spice are
written from it, and the charge and noise benches take the same loads.

    floorplan.py table        blocks and wires with their lengths and loads
    floorplan.py spice        the wire loads' lines of spice/pll.spice
"""

import sys

# ngspice style of ihp-sg13g2-extract.tech: area aF/um2, fringe aF/um of edge, sidewall aF/um at 1 um
# spacing with its offset in um
LAYERS = {
    "metal2": {"area": 18.180, "fringe": 34.798, "sidewall": 40.981, "offset": -0.033},
    "metal3": {"area": 11.994, "fringe": 31.352, "sidewall": 37.679, "offset": -0.045},
    "metal4": {"area": 8.948, "fringe": 29.083, "sidewall": 49.526, "offset": 0.004},
}
WIDTH_UM = 0.3

# name: x, y of the lower left corner, width, height (um), and where the size comes from
BLOCKS = {
    "pfd": (0.0, 100.0, 55.61, 21.55, "drawn"),
    "cp_track": (57.61, 44.55, 161.4, 111.85, "drawn"),
    "cp_acq": (57.61, 160.0, 108.4, 62.4, "drawn"),
    "loop_filter": (222.0, 44.55, 175.0, 90.0, "estimate: eight 40.2 um MIM plates in two rows"),
    "bias_gen": (60.0, -10.0, 100.0, 50.0, "estimate"),
    "fb_path": (-45.0, 110.0, 40.0, 30.0, "estimate"),
    "out_buf": (-45.0, 145.0, 30.0, 30.0, "estimate"),
    "ring_level": (-70.0, 110.0, 20.0, 20.0, "estimate"),
    "ring_core": (-150.1, 80.0, 75.1, 91.45, "drawn"),
    "vco_vi": (-195.0, 100.0, 40.0, 40.0, "estimate"),
    "logic": (-200.0, -270.0, 258.0, 258.0, "the flow's core of 66,501 um2"),
}

# net: layers of the horizontal and vertical legs, sidewall neighbours and their spacing (um),
# and the pins as (block, x, y) offsets from the block's corner; CP_l's inputs sit level with the
# PFD's outputs, so that the four lines run straight and side by side
WIRES = {
    "ref_clk": ("metal4", "metal3", 2, 0.5, [("logic", 195.0, 258.0), ("pfd", 0.3, 14.05)]),
    "fb": ("metal4", "metal3", 2, 0.5, [("fb_path", 40.0, 15.0), ("pfd", 0.3, 9.05)]),
    "up": ("metal4", "metal3", 2, 0.7, [("pfd", 55.31, 13.05), ("cp_track", 0.1, 68.5)]),
    "upb": ("metal4", "metal3", 2, 0.7, [("pfd", 55.31, 12.05), ("cp_track", 0.1, 67.5)]),
    "dn": ("metal4", "metal3", 2, 0.7, [("pfd", 55.31, 11.05), ("cp_track", 0.1, 66.5)]),
    "dnb": ("metal4", "metal3", 2, 0.7, [("pfd", 55.31, 10.05), ("cp_track", 0.1, 65.5)]),
    "up_h": ("metal4", "metal3", 2, 0.7, [("pfd", 40.21, 21.35), ("cp_acq", 0.3, 35.0)]),
    "dn_h": ("metal4", "metal3", 2, 0.7, [("pfd", 41.21, 21.35), ("cp_acq", 0.3, 34.0)]),
    "clk": ("metal4", "metal3", 2, 0.5, [("ring_level", 20.0, 10.0), ("fb_path", 0.0, 10.0), ("out_buf", 0.0, 15.0)]),
}


class FloorplanError(RuntimeError):
    pass


def per_um(layer, neighbours, spacing):
    """Capacitance of a WIDTH_UM line in fF per um of length."""
    rule = LAYERS[layer]
    if spacing + rule["offset"] <= 0:
        raise FloorplanError(f"a spacing of {spacing} um is below {layer}'s rule")
    attofarads = rule["area"] * WIDTH_UM + 2 * rule["fringe"] + neighbours * rule["sidewall"] / (spacing + rule["offset"])
    return attofarads / 1000


def pin_point(block, dx, dy):
    if block not in BLOCKS:
        raise FloorplanError(f"no block {block} in the floorplan")
    x, y, width, height, _ = BLOCKS[block]
    if not (-width <= dx <= 2 * width and -height <= dy <= 2 * height):
        raise FloorplanError(f"a pin of {block} at ({dx}, {dy}) lies far outside it")
    return x + dx, y + dy


def legs(net):
    """Horizontal and vertical lengths in um: the span of the pins in each direction, which a trunk
    and its branches cover for three or more pins."""
    horizontal, vertical, neighbours, spacing, pins = WIRES[net]
    points = [pin_point(*pin) for pin in pins]
    if len(points) < 2:
        raise FloorplanError(f"{net} has fewer than two pins")
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return max(xs) - min(xs), max(ys) - min(ys)


def load_ff(net):
    horizontal, vertical, neighbours, spacing, _ = WIRES[net]
    across, along = legs(net)
    return across * per_um(horizontal, neighbours, spacing) + along * per_um(vertical, neighbours, spacing)


def overlaps():
    names = list(BLOCKS)
    found = []
    for i, first in enumerate(names):
        ax, ay, aw, ah, _ = BLOCKS[first]
        for second in names[i + 1:]:
            bx, by, bw, bh, _ = BLOCKS[second]
            if ax < bx + bw and bx < ax + aw and ay < by + bh and by < ay + ah:
                found.append((first, second))
    return found


def loads():
    """Wire load of every net between blocks, in fF, rounded to 0.1 fF."""
    if overlaps():
        raise FloorplanError("blocks overlap: " + ", ".join(f"{a} and {b}" for a, b in overlaps()))
    return {net: round(load_ff(net), 1) for net in WIRES}


def spice_lines():
    lines = ["* wire loads between blocks from the floorplan, written by layout/floorplan.py spice"]
    lines += [f"cw{net.replace('_', '')} {net} vss {value:g}f" for net, value in loads().items()]
    return lines


def extent():
    """Width and height of the box around every block, in um."""
    left = min(x for x, _, _, _, _ in BLOCKS.values())
    bottom = min(y for _, y, _, _, _ in BLOCKS.values())
    right = max(x + width for x, _, width, _, _ in BLOCKS.values())
    top = max(y + height for _, y, _, height, _ in BLOCKS.values())
    return right - left, top - bottom


def table():
    rows = [f"{'block':12} {'x':>8} {'y':>8} {'width':>8} {'height':>8}  size"]
    for name, (x, y, width, height, source) in BLOCKS.items():
        rows.append(f"{name:12} {x:8.1f} {y:8.1f} {width:8.1f} {height:8.1f}  {source}")
    width, height = extent()
    blocks = sum(width * height for _, _, width, height, _ in BLOCKS.values())
    rows.append(f"box around the blocks {width:.1f} by {height:.1f} um, {width * height:.0f} um2; blocks {blocks:.0f} um2")
    rows.append("")
    rows.append(f"{'net':8} {'across um':>10} {'along um':>10} {'load fF':>8}")
    for net, value in loads().items():
        across, along = legs(net)
        rows.append(f"{net:8} {across:10.1f} {along:10.1f} {value:8.1f}")
    return rows


def main(argv):
    if argv not in (["table"], ["spice"]):
        sys.exit(__doc__)
    try:
        print("\n".join(table() if argv[0] == "table" else spice_lines()))
    except FloorplanError as error:
        sys.exit(f"floorplan: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
