import dataclasses
import re
from pathlib import Path

import pytest

from boltcell import build, cellsource, characterise, liberty, rules, verilog
from boltcell.liberty import Table

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = characterise.settings(ROOT / "rules" / "characterise.toml")
DEFAULTS = build.defaults(rules.load(ROOT / "rules" / "sg13g2.toml"))
TYP = ROOT / "lib" / "bolt_typ_1p20V_25C.lib"
PATH = re.compile(r"^\s+(?:(ifnone) |if \((!?)(\w+)\) )?\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);"
                  r"  // cell_rise and cell_fall at ([0-9.]+) ns, ([0-9.]+) pF$")


def paths(text):
    found = []
    for line in text.splitlines():
        if "=>" in line:
            match = PATH.match(line)
            assert match, line
            found.append(match.groups())
    return found


# SPECIFY DELAYS AGAINST THE TABLES
@pytest.mark.parametrize("cell", ["DLYS2_1", "DLYS4_1", "PDLY2_1"])
def test_every_specify_delay_is_the_table_entry_it_names(cell):
    library = liberty.read(TYP)
    found = paths((ROOT / "verilog" / f"{cell}.v").read_text())
    assert found
    for default, negated, side, related, output, rise, fall, transition, load in found:
        condition = "" if default or not side else f"{'!' if negated else ''}{side}"
        tables = liberty.arc_tables(library, cell, output, related, condition)
        i = tables["cell_rise"].index_1.index(float(transition))
        j = tables["cell_rise"].index_2.index(float(load))
        assert float(rise) == pytest.approx(tables["cell_rise"].values[i][j], abs=5e-5)
        assert float(fall) == pytest.approx(tables["cell_fall"].values[i][j], abs=5e-5)


def test_pdly2_1_has_a_path_for_each_select_code_and_a_default():
    found = paths((ROOT / "verilog" / "PDLY2_1.v").read_text())
    assert [(default, negated, side) for default, negated, side, *_ in found] == [
        (None, "!", "S"), (None, "", "S"), ("ifnone", None, None)]
    early, late, default = ([float(rise), float(fall)] for *_, rise, fall, _, _ in found)
    assert default == [max(a, b) for a, b in zip(early, late)]
    assert late[0] > early[0] and late[1] > early[1]


def test_rise_and_fall_are_not_swapped():
    # the two edges differ in every table entry that the models name, so a swap would show
    library = liberty.read(TYP)
    for cell in ("DLYS2_1", "DLYS4_1"):
        (*_, rise, fall, _, _), = paths((ROOT / "verilog" / f"{cell}.v").read_text())
        tables = liberty.arc_tables(library, cell, "X", "A")
        i, j = verilog.entry(tables["cell_rise"], SETTINGS)
        assert abs(tables["cell_rise"].values[i][j] - tables["cell_fall"].values[i][j]) > 1e-3
        assert float(rise) == pytest.approx(tables["cell_rise"].values[i][j], abs=5e-5)


# TABLE ENTRY
TABLE = Table((0.0186, 0.0966, 0.3294), (0.001, 0.005, 0.0234), ((0,) * 3,) * 3)


@pytest.mark.parametrize("load, column", [(0.005, 1), (0.0051, 2), (0.0049, 1), (0.0234, 2)])
def test_entry_takes_the_least_load_at_or_above_the_reference(load, column):
    assert verilog.entry(TABLE, dataclasses.replace(SETTINGS, reference_load=load)) == (1, column)


def test_entry_past_the_loads_or_off_the_transitions_fails():
    with pytest.raises(verilog.VerilogError, match="past the table's index_2"):
        verilog.entry(TABLE, dataclasses.replace(SETTINGS, reference_load=0.0235))
    with pytest.raises(verilog.VerilogError, match="not in the table's index_1"):
        verilog.entry(TABLE, dataclasses.replace(SETTINGS, reference_transition=0.1))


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
