import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import markers  # noqa: E402


def block(path, cell_name):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    resistor = layout.create_cell(cell_name)
    resistor.shapes(layout.layer(*markers.POLYRES)).insert(db.Box(0, 0, 500, 4000))
    resistor.shapes(layout.layer(*markers.GATPOLY)).insert(db.Box(0, -400, 500, 4400))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
    layout.write(str(path))


def boxes(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = next(cell for cell in layout.each_cell() if cell.name != "blk")
    return [shape.box for shape in cell.shapes(layout.layer(*layer)).each()]


def test_rppd_gets_extblock_past_its_heads_and_sides(tmp_path):
    gds, schematic = tmp_path / "blk.gds", tmp_path / "blk.spice"
    block(gds, "rppd_ABC")
    schematic.write_text(".subckt blk a b vss\nXR1 a b vss rppd w=0.5u l=4u m=1 b=0\n.ends\n")
    markers.main(str(gds), str(schematic))
    assert boxes(gds, (111, 0)) == [db.Box(-200, -580, 700, 4580)]
    assert boxes(gds, (7, 0)) == []


def test_resistor_of_the_schematic_missing_from_the_layout_fails(tmp_path):
    gds, schematic = tmp_path / "blk.gds", tmp_path / "blk.spice"
    block(gds, "rppd_ABC")
    schematic.write_text(".subckt blk a b vss\nXR1 a b vss rhigh w=0.5u l=4u m=1 b=0\n.ends\n")
    with pytest.raises(SystemExit, match="rhigh"):
        markers.main(str(gds), str(schematic))


def test_block_without_resistors_passes_unchanged(tmp_path):
    gds, schematic = tmp_path / "blk.gds", tmp_path / "blk.spice"
    block(gds, "other")
    before = gds.read_bytes()
    schematic.write_text(".subckt blk a b vss\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n")
    markers.main(str(gds), str(schematic))
    assert gds.read_bytes() == before
