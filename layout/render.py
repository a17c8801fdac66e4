"""Renders the ring core's GDS to a small PNG with the kit's layer colours.

    render.py RING_CORE.gds OUT.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZE = (500, 610)


def main(source, target):
    if not PROPERTIES.is_file():
        sys.exit(f"render: no layer properties at {PROPERTIES}")
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), *SIZE)
    if not Path(target).is_file():
        sys.exit(f"render: {target} was not written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
