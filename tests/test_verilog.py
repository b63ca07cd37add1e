import dataclasses
import re
from pathlib import Path

import pytest

from boltcell import build, cellsource, characterise, liberty, rules, verilog

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = characterise.settings(ROOT / "rules" / "characterise.toml")
DEFAULTS = build.defaults(rules.load(ROOT / "rules" / "sg13g2.toml"))
TYP = ROOT / "lib" / "bolt_typ_1p20V_25C.lib"
PATH = re.compile(r"^\s+(?:(ifnone) |if \((\w+) == 1'b([01])\) )?\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);"
                  r"  // cell_rise and cell_fall at ([0-9.]+) ns, ([0-9.]+) pF$")
CELLS = ["DLYS2_1", "DLYS4_1", "PDLY2_1"]


def paths(text):
    found = []
    for line in text.splitlines():
        if "=>" in line:
            match = PATH.match(line)
            assert match, line
            found.append(match.groups())
    return found


# SPECIFY DELAYS AGAINST THE TABLES
@pytest.mark.parametrize("cell", CELLS)
def test_every_specify_delay_is_the_tables_at_the_reference_point(cell):
    library = liberty.read(TYP)
    found = paths((ROOT / "verilog" / f"{cell}.v").read_text())
    assert found
    for default, side, level, related, output, rise, fall, transition, load in found:
        assert (float(transition), float(load)) == (SETTINGS.reference_transition, SETTINGS.reference_load)
        condition = "" if default or not side else f"{'' if level == '1' else '!'}{side}"
        tables = liberty.arc_tables(library, cell, output, related, condition)
        assert float(rise) == pytest.approx(tables["cell_rise"].at(0.0966, 0.005), abs=5e-6)
        assert float(fall) == pytest.approx(tables["cell_fall"].at(0.0966, 0.005), abs=5e-6)


def test_dlys2_1_specify_delays_by_hand():
    # 0.0966 ns is a grid transition, so the delay at 5 fF lies on the straight line between
    # the entries at 1 fF and 23.4 fF, 4 / 22.4 of the way
    tables = liberty.arc_tables(liberty.read(TYP), "DLYS2_1", "X", "A")
    (*_, rise, fall, _, _), = paths((ROOT / "verilog" / "DLYS2_1.v").read_text())
    for kind, value in (("cell_rise", rise), ("cell_fall", fall)):
        found = tables[kind]
        i = found.index_1.index(0.0966)
        assert found.index_2[:2] == (0.001, 0.0234)
        low, high = found.values[i][0], found.values[i][1]
        hand = low + (0.005 - 0.001) / (0.0234 - 0.001) * (high - low)
        assert 1000 * abs(float(value) - hand) < 0.5
        assert low < float(value) < high


def test_pdly2_1_has_a_path_for_each_select_code_and_a_default():
    found = paths((ROOT / "verilog" / "PDLY2_1.v").read_text())
    assert [(default, side, level) for default, side, level, *_ in found] == [
        (None, "S", "0"), (None, "S", "1"), ("ifnone", None, None)]
    early, late, default = ([float(rise), float(fall)] for *_, rise, fall, _, _ in found)
    assert default == [max(a, b) for a, b in zip(early, late)]
    assert late[0] > early[0] and late[1] > early[1]


def test_rise_and_fall_are_not_swapped():
    # the two edges differ at the reference point, so a swap would show
    library = liberty.read(TYP)
    for cell in ("DLYS2_1", "DLYS4_1"):
        (*_, rise, fall, _, _), = paths((ROOT / "verilog" / f"{cell}.v").read_text())
        tables = liberty.arc_tables(library, cell, "X", "A")
        table_rise, table_fall = tables["cell_rise"].at(0.0966, 0.005), tables["cell_fall"].at(0.0966, 0.005)
        assert abs(table_rise - table_fall) > 1e-4
        assert float(rise) == pytest.approx(table_rise, abs=5e-6)


def test_conditions_take_the_kits_form():
    # when stays a Liberty expression, sdf_cond and the models compare with 1'b0 and 1'b1
    for path in sorted((ROOT / "lib").glob("bolt_*.lib")):
        library = liberty.read(path)
        pin = library.one("cell", "PDLY2_1").one("pin", "X")
        conditions = {timing.attributes.get("when"): timing.attributes.get("sdf_cond") for timing in pin.find("timing")}
        assert conditions == {"!S": "S == 1'b0", "S": "S == 1'b1", None: None}
    for cell in CELLS:
        assert "!S" not in (ROOT / "verilog" / f"{cell}.v").read_text()


def test_reference_load_counts_drive_units():
    assert verilog.reference(SETTINGS, 2) == (0.0966, 0.01)
    assert verilog.reference(dataclasses.replace(SETTINGS, reference_load=0.0234), 1) == (0.0966, 0.0234)


# MODEL TEXT
def test_model_of_dlys2_1():
    cell = cellsource.load(ROOT / "cells" / "DLYS2_1.toml", DEFAULTS)
    text = verilog.write(cell, liberty.read(TYP), SETTINGS, "bolt_typ_1p20V_25C", "cells/DLYS2_1.toml")
    assert text == (ROOT / "verilog" / "DLYS2_1.v").read_text()
    assert "module DLYS2_1 (X, A);" in text and "  assign X = A;" in text


def test_model_without_its_arc_in_the_liberty_fails():
    cell = cellsource.load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS)
    library = liberty.read(TYP)
    pdly = library.one("cell", "PDLY2_1").one("pin", "X")
    pdly.groups = [group for group in pdly.groups if group.attributes.get("when") != "S"]
    with pytest.raises(liberty.LibertyError, match="0 arcs A to X when S"):
        verilog.write(cell, library, SETTINGS, "bolt_typ_1p20V_25C", "cells/PDLY2_1.toml")
