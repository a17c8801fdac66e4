"""Adds the resistor marker layers that Magic leaves out of its GDS.

Magic's IHP output style writes no EXTBlock (111/0) over an rhigh or an rppd, and no nSD (7/0) over an
rhigh, so the kit's extraction sees plain poly there. They are drawn as one box over each resistor's
heads and body, 0.18 um past the heads (Rhi.c) and 0.2 um past the sides (the salicide block), as the
kit's resistor cells have them. Each kind of resistor that the block's schematic holds must be found.

    markers.py BLOCK.gds SCHEMATIC.spice
"""

import re
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
MARKERS = {"rhigh": [(111, 0), (7, 0)], "rppd": [(111, 0)]}
SIDE_UM = 0.2
END_UM = 0.18


def kinds_in(schematic):
    """Resistor kinds that the schematic's devices use."""
    text = open(schematic).read()
    return {kind for kind in MARKERS if re.search(rf"^X\S*\s.*\s{kind}\s", text, re.M | re.I)}


def main(path, schematic):
    expected = kinds_in(schematic)
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    side, end = round(SIDE_UM / layout.dbu), round(END_UM / layout.dbu)
    marked, found = 0, set()
    for cell in layout.each_cell():
        kind = next((kind for kind in MARKERS if cell.name.startswith(kind)), None)
        if kind is None:
            continue
        resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        if db.Region(cell.shapes(body)).is_empty():
            sys.exit(f"markers: {cell.name} has no resistor body")
        box = resistor.bbox().enlarged(side, end)
        for marker in MARKERS[kind]:
            cell.shapes(layout.layer(*marker)).insert(box)
        marked += 1
        found.add(kind)
    if missing := sorted(expected - found):
        sys.exit(f"markers: the schematic holds {', '.join(missing)} and {path} has no such cell")
    if marked:
        layout.write(path)
    print(f"markers: {marked} resistor cells marked in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
