"""Adds the resistor marker layers that Magic leaves out of its GDS.

Magic's IHP output style writes no EXTBlock (111/0) over an rhigh or an rppd, and no nSD (7/0) over an
rhigh, so the kit's extraction sees plain poly there. They are drawn as one box over each resistor's
heads and body, 0.18 um past the heads (Rhi.c) and 0.2 um past the sides (the salicide block), as the
kit's resistor cells have them. A block with no resistor passes through unchanged.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
MARKERS = {"rhigh": [(111, 0), (7, 0)], "rppd": [(111, 0)]}
SIDE_UM = 0.2
END_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    side, end = round(SIDE_UM / layout.dbu), round(END_UM / layout.dbu)
    marked = 0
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
    if marked:
        layout.write(path)
    print(f"markers: {marked} resistor cells marked in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
