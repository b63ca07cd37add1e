import os
import re
import sys
from pathlib import Path

import pytest

from boltcell import build, cellsource, characterise, cli, datasheet, liberty, rules
from boltcell.datasheet import Chain, DatasheetError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import test_history  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
TABLE = rules.load(ROOT / "rules" / "sg13g2.toml")
SETTING = characterise.settings(ROOT / "rules" / "characterise.toml")


def libraries():
    return ({corner: liberty.read(ROOT / "lib" / f"bolt_{corner}.lib") for corner in datasheet.CORNERS},
            {corner: liberty.read(KIT / f"sg13g2_stdcell_{corner}.lib") for corner in datasheet.CORNERS})


@pytest.fixture(scope="module")
def sheets():
    ours, kits = libraries()
    found = {}
    for name in ("DLYS2_1", "DLYS4_1", "PDLY2_1"):
        cell = cellsource.load(ROOT / "cells" / f"{name}.toml", build.defaults(TABLE))
        found[name] = datasheet.figures(cell, ours, kits, (ROOT / "lef" / f"{name}.lef").read_text(), SETTING, 0.48)
    return found, ours, kits


def bilinear(table, transition, load):
    # the bilinear sum worked from the four values around the point
    i = max(index for index, value in enumerate(table.index_1[:-1]) if value <= transition)
    j = max(index for index, value in enumerate(table.index_2[:-1]) if value <= load)
    x1, x2, y1, y2 = table.index_1[i], table.index_1[i + 1], table.index_2[j], table.index_2[j + 1]
    u, v = (transition - x1) / (x2 - x1), (load - y1) / (y2 - y1)
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1] + u * (1 - v) * values[i + 1][j]
            + u * v * values[i + 1][j + 1])


# HAND CALCULATIONS
def test_delay_per_area_by_hand(sheets):
    found, ours, _ = sheets
    tables = liberty.arc_tables(ours["typ_1p20V_25C"], "DLYS4_1", "X", "A")
    rise, fall = (bilinear(tables[kind], 0.0966, 0.005) for kind in ("cell_rise", "cell_fall"))
    # 0.0966 ns is a grid point, so the rise is the 1 fF value plus 4/22.4 of the step to 23.4 fF
    row = tables["cell_rise"].values[1]
    assert rise == pytest.approx(row[0] + (row[1] - row[0]) * 4 / 22.4)
    area = 2.88 * 3.78  # six sites of the template's height, um2
    assert found["DLYS4_1"].area == pytest.approx(area)
    assert found["DLYS4_1"].corners[0].per_area == pytest.approx(1000 * min(rise, fall) / area, rel=1e-6)


def test_hold_area_by_hand(sheets):
    found, _, kits = sheets
    # DLYS2_1's shorter edge at typ lies under sd1's 161.2 ps. sd1, sd2 and two buf_1 all take
    # 14.5152 um2, buf_1 alone (7.2576 um2) does not reach it, and of equal areas sd2 is the slowest
    corner = found["DLYS2_1"].corners[0]
    assert 0.150 < corner.worst.shorter < 0.1612
    assert corner.hold.chain.area == pytest.approx(14.5152) and corner.hold.chain.cells == ("sg13g2_dlygate4sd2_1",)
    assert corner.hold.ratio == pytest.approx(7.2576 / 14.5152)
    kit = kits["typ_1p20V_25C"]
    sd2 = liberty.arc_tables(kit, "sg13g2_dlygate4sd2_1", "X", "A")
    assert corner.hold.chain.shorter == pytest.approx(min(bilinear(sd2["cell_rise"], 0.0966, 0.005),
                                                          bilinear(sd2["cell_fall"], 0.0966, 0.005)))


def test_two_stage_chain_by_hand(sheets):
    _, _, kits = sheets
    kit = kits["typ_1p20V_25C"]
    buf = liberty.arc_tables(kit, "sg13g2_buf_1", "X", "A")
    load = float(kit.one("cell", "sg13g2_buf_1").one("pin", "A").attributes["rise_capacitance"])
    first = bilinear(buf["cell_rise"], 0.0966, load)
    slew = bilinear(buf["rise_transition"], 0.0966, load)
    second = bilinear(buf["cell_rise"], slew, 0.005)
    found = datasheet.chain(kit, ("sg13g2_buf_1", "sg13g2_buf_1"), 0.0966, 0.005)
    assert found.rise == pytest.approx(first + second)
    assert found.area == pytest.approx(2 * 7.2576)


def test_typical_shorter_edge_equals_the_committed_liberty(sheets):
    found, ours, _ = sheets
    for name, sheet in found.items():
        tables = liberty.arc_tables(ours["typ_1p20V_25C"], name, "X", "A")
        expected = min(tables["cell_rise"].at(0.0966, 0.005), tables["cell_fall"].at(0.0966, 0.005))
        assert sheet.corners[0].worst.shorter == pytest.approx(expected)
        text = (ROOT / "doc" / "datasheets" / f"{name}.md").read_text()
        line = next(line for line in text.splitlines() if line.startswith("| shorter edge, ps |")
                    or line.startswith("| shorter edge, S = 1, ps |"))
        assert line.split("|")[2].strip() == f"{1000 * expected:.1f}"


def test_one_delay_against_a_direct_run(sheets, tmp_path):
    # DLYS4_1's rise and fall differ by a fifth at 5 fF, so a swapped edge shows; the grid's
    # interpolation across 1 fF to 23.4 fF reads up to 5 % short of a run there
    found, _, _ = sheets
    measured = test_history.direct_run(tmp_path, 0.005)
    typical = found["DLYS4_1"].corners[0].worst
    assert typical.rise == pytest.approx(measured["rise"], rel=0.06)
    assert typical.fall == pytest.approx(measured["fall"], rel=0.06)
    assert abs(typical.fall - typical.rise) > 0.1 * typical.rise


# PICKS
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_nearest_kit_cell_in_either_order(order):
    delays = {"sd1": 0.161, "sd2": 0.216, "sd3": 0.400}
    names = list(delays)
    given = {names[index]: delays[names[index]] for index in order}
    assert datasheet.nearest(0.200, given) == "sd2"
    assert datasheet.nearest(0.170, given) == "sd1"
    assert datasheet.nearest(0.500, given) == "sd3"


def test_nearest_of_nothing_fails():
    with pytest.raises(DatasheetError, match="no kit cell"):
        datasheet.nearest(0.2, {})


def chain_of(name, area, rise, fall):
    return Chain((name,), area, rise, fall)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_chain_in_either_order(order):
    given = [chain_of("small", 5.0, 0.10, 0.12), chain_of("middle", 10.0, 0.20, 0.19), chain_of("large", 16.0, 0.40, 0.41)]
    candidates = [given[index] for index in order]
    assert datasheet.least_chain(candidates, 0.19).cells == ("middle",)  # the shorter edge just reaches
    assert datasheet.least_chain(candidates, 0.1901).cells == ("large",)  # just past it
    assert datasheet.least_chain(candidates, 0.41) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_areas_take_the_slower_chain(order):
    given = [chain_of("fast", 10.0, 0.20, 0.20), chain_of("slow", 10.0, 0.25, 0.25)]
    assert datasheet.least_chain([given[index] for index in order], 0.15).cells == ("slow",)


def test_hold_area_past_every_chain_gives_a_bound():
    found = datasheet.hold_area(8.0, 0.5, [chain_of("one", 10.0, 0.2, 0.2), chain_of("two", 16.0, 0.4, 0.4)])
    assert found.ratio is None and found.bound == pytest.approx(0.5)
    assert found.text.startswith("under 0.50")
    with pytest.raises(DatasheetError, match="no kit chain"):
        datasheet.hold_area(8.0, 0.5, [])


def test_hold_area_just_over_and_under_one():
    chains = [chain_of("kit", 10.0, 0.3, 0.3)]
    assert datasheet.hold_area(10.01, 0.3, chains).ratio == pytest.approx(1.001)
    assert datasheet.hold_area(9.99, 0.3, chains).ratio == pytest.approx(0.999)


def test_step_takes_the_smaller_edge():
    early = datasheet.Arc(0.10, 0.12, 0, 0)
    late = datasheet.Arc(0.30, 0.20, 0, 0)
    corner = datasheet.Corner("typ", {"!S": early, "S": late}, late, 0, {}, 0, {}, None)
    assert datasheet.step(corner, ["!S", "S"]) == pytest.approx(0.08)
    with pytest.raises(DatasheetError, match="two codes"):
        datasheet.step(corner, ["S"])


# THE STEP
def step_run(tmp_path, cell="DLYS2_1", **paths):
    arguments = ["datasheet", cell, "--out", str(tmp_path / "out")]
    for key, value in paths.items():
        arguments += [f"--{key}", str(value)]
    return cli.main(arguments)


def one_message(capsys):
    err = capsys.readouterr().err
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("boltcell: "), err
    return lines[0]


def test_pdf_is_exactly_one_page(tmp_path):
    assert step_run(tmp_path, "PDLY2_1") == 0
    assert datasheet.page_count(tmp_path / "out" / "PDLY2_1.pdf") == 1
    text = (tmp_path / "out" / "PDLY2_1.md").read_text()
    assert text == (ROOT / "doc" / "datasheets" / "PDLY2_1.md").read_text()


def test_page_count_sees_two_pages(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.backends.backend_pdf import PdfPages

    with PdfPages(tmp_path / "two.pdf") as document:
        for _ in range(2):
            figure = pyplot.figure()
            document.savefig(figure)
            pyplot.close(figure)
    assert datasheet.page_count(tmp_path / "two.pdf") == 2


def garbled(folder, name, text):
    folder.mkdir(exist_ok=True)
    (folder / name).write_text(text)
    return folder


@pytest.mark.parametrize("kind, problem", [
    ("lib_missing", "cannot read"),
    ("lib_garbled", "unreadable\\|ends inside\\|is not a group"),
    ("lib_without_cell", "has 0 groups cell \\(DLYS2_1\\)"),
    ("lef_missing", "cannot read"),
    ("lef_garbled", "SIZE"),
    ("gds_missing", "cannot read the GDS"),
    ("kit_missing", "cannot read"),
])
def test_missing_or_garbled_input_ends_in_one_message(kind, problem, tmp_path, capsys):
    lib, lef, gds, kit = ROOT / "lib", ROOT / "lef", ROOT / "build" / "gds", KIT
    if kind == "lib_missing":
        lib = tmp_path / "nothing"
    elif kind == "lib_garbled":
        lib = tmp_path / "lib"
        for corner in datasheet.CORNERS:
            garbled(lib, f"bolt_{corner}.lib", (ROOT / "lib" / f"bolt_{corner}.lib").read_text()[:5000])
    elif kind == "lib_without_cell":
        lib = tmp_path / "lib"
        for corner in datasheet.CORNERS:
            garbled(lib, f"bolt_{corner}.lib", f"library (bolt_{corner}) {{\n}}\n")
    elif kind == "lef_missing":
        lef = tmp_path / "nothing"
    elif kind == "lef_garbled":
        lef = garbled(tmp_path / "lef", "DLYS2_1.lef", "MACRO DLYS2_1\nEND DLYS2_1\n")
    elif kind == "gds_missing":
        gds = tmp_path / "nothing"
    else:
        kit = tmp_path / "nokit"
    assert step_run(tmp_path, lib=lib, lef=lef, gds=gds, kit=kit) == 1
    message = one_message(capsys)
    assert re.search(problem.replace("\\|", "|"), message), message
    assert not (tmp_path / "out" / "DLYS2_1.md").exists() and not (tmp_path / "out" / "DLYS2_1.pdf").exists()


def test_bad_cell_name_ends_in_one_message(tmp_path, capsys):
    assert step_run(tmp_path, "../DLYS2_1") == 1
    assert "is not a cell name" in one_message(capsys)
