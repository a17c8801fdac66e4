"""Renders drawn blocks' GDS to a small PNG with the kit's layer colours, side by side at one scale.

    render.py OUT.png BLOCK.gds [BLOCK.gds ...]
"""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HEIGHT = 610
GAP_UM = 10.0


def side_by_side(sources):
    """One layout holding each block's top cell, in a row from left to right."""
    joined = db.Layout()
    top = joined.create_cell("blocks")
    x = 0.0
    for source in sources:
        if not Path(source).is_file():
            sys.exit(f"render: no layout at {source}")
        layout = db.Layout()
        layout.read(str(source))
        if len(layout.top_cells()) != 1:
            sys.exit(f"render: {source} has {len(layout.top_cells())} top cells, expected one")
        cell = joined.create_cell(layout.top_cell().name)
        cell.copy_tree(layout.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return joined


def main(target, sources):
    if not PROPERTIES.is_file():
        sys.exit(f"render: no layer properties at {PROPERTIES}")
    joined = side_by_side(sources)
    box = joined.top_cell().dbbox()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, "blocks.gds")
        joined.write(str(path))
        view = lay.LayoutView()
        view.load_layout(str(path), True)
        view.load_layer_props(str(PROPERTIES))
        view.max_hier()
        view.zoom_fit()
        width = max(200, round(HEIGHT * box.width() / box.height()))
        view.save_image(str(target), width, HEIGHT)
    if not Path(target).is_file():
        sys.exit(f"render: {target} was not written")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:])
