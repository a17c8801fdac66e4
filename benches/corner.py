"""Model cards and ngspice set-up of a corner of the locked limits, for runs outside signoff."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CONFIG = ROOT / "signoff/pll.toml"


class CornerError(ValueError):
    pass


def corner_header(name):
    """The header text of a corner, as signoff would give it, and its supply."""
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    corners = {entry["name"]: entry for entry in limits["corner"]}
    if name not in corners:
        raise CornerError(f"no corner {name!r}; there are {', '.join(corners)}")
    corner = corners[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n", float(corner["vdd"])


def spiceinit(folder):
    """A .spiceinit in folder with one thread and the kit's compiled models, and the environment
    that makes ngspice read it."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                          + "".join(f"osdi {osdi / name}\n" for name in OSDI))
    return {"SPICE_USERINIT_DIR": str(Path(folder).resolve())}


def drawn():
    """Extracted netlist of each cell with a layout key in signoff/pll.toml, which signoff simulates
    in its place."""
    with open(CONFIG, "rb") as stream:
        cells = tomllib.load(stream).get("cell", [])
    return {cell["name"]: cell["extracted"] for cell in cells if "layout" in cell and "extracted" in cell}


def cell_netlists(cells):
    """The netlist text of cells: a drawn cell's extraction, the others' schematics."""
    extracted = drawn()
    paths = [ROOT / extracted.get(cell, f"build/xschem/{cell}.spice") for cell in cells]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        raise CornerError(f"no netlist {', '.join(missing)}: run make all")
    return "".join(path.read_text() for path in paths)
