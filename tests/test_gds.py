import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from boltcell import rules

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load(ROOT / "rules" / "sg13g2.toml")
with open(ROOT / "signoff" / "bolt.toml", "rb") as handle:
    CELLS = tomllib.load(handle)["library"]["cells"]


def layer_boxes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.each()))


def read_built(name):
    """The built GDS of a cell; a missing one fails the test with the command that makes it."""
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make cells` in {ROOT} to build it", pytrace=False)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None
    assert layout.dbu == 0.001
    return layout, cell


@pytest.mark.parametrize("name", CELLS)
def test_boundary_is_whole_sites_by_the_cell_height(name):
    layout, cell = read_built(name)
    (box,) = layer_boxes(layout, cell, 189, 4)
    assert box[:2] == (0, 0) and box[3] == TABLE.t("height")
    assert box[2] % TABLE.t("site") == 0


@pytest.mark.parametrize("name", CELLS)
def test_psd_is_exactly_the_template_bands(name):
    layout, cell = read_built(name)
    width = layer_boxes(layout, cell, 189, 4)[0][2]
    overhang = TABLE.t("psd_overhang")
    expected = sorted((-overhang, low, width + overhang, high)
                      for low, high in (TABLE.t("psd_tie_band"), TABLE.t("psd_pmos_band")))
    assert layer_boxes(layout, cell, 14, 0) == expected


@pytest.mark.parametrize("name", CELLS)
def test_nwell_is_the_template_rectangle(name):
    layout, cell = read_built(name)
    width = layer_boxes(layout, cell, 189, 4)[0][2]
    well = TABLE.t("nwell_overhang")
    assert layer_boxes(layout, cell, 31, 0) == [(-well, TABLE.t("nwell_bottom"), width + well, TABLE.t("nwell_top"))]


@pytest.mark.parametrize("name", CELLS)
def test_ties_draw_no_buried_layer_or_substrate_cut(name):
    layout, cell = read_built(name)
    assert layer_boxes(layout, cell, 32, 0) == []  # nBuLay
    assert layer_boxes(layout, cell, 40, 0) == []  # SubCut
