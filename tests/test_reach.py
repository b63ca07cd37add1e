import re
import tomllib
from pathlib import Path

import pytest

import reach
from boltcell import build, rules
from boltcell.cellsource import load

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "tests" / "cases" / "reach"
CELLS = ["R_AND2_FULL", "R_AND2_FULL_INV"]
LEFT_OUT = {"lecture_abc_def", "lecture_one_trail", "AOI221", "AOI222"}


@pytest.fixture(scope="module")
def gates():
    return reach.select(reach.read_corpus())


@pytest.fixture(scope="module")
def defaults():
    return build.defaults(rules.load(ROOT / "rules" / "sg13g2.toml"))


def gate(gates, name):
    return next(item for item in gates if item.name == name)


def written(tmp_path, cell, defaults):
    path = tmp_path / f"{cell.name}.toml"
    path.write_text(reach.source_text(cell))
    return load(path, defaults)


# GATE SELECTION

def test_twenty_five_gates(gates):
    corpus = reach.read_corpus()
    names = [item["name"] for item in corpus["gate"]]
    assert len(gates) == 25
    assert set(names) - {item.name for item in gates} == LEFT_OUT
    assert [item.name for item in gates] == [name for name in names if name not in LEFT_OUT]
    assert gate(gates, "AOI22").expression == "(A.B)+(C.D)"
    assert gate(gates, "majority_mirror").pmos == "mirror"
    assert gate(gates, "majority").pmos == "dual"


def test_bad_corpus():
    with pytest.raises(reach.ReachError, match="no spelling"):
        reach.select({"gate": [{"name": "and2", "spellings": []}]})
    with pytest.raises(reach.ReachError, match="no \\[\\[gate\\]\\]"):
        reach.select({})


def test_only(gates):
    assert [item.name for item in reach.pick(gates, ["aoi22", "and2"])] == ["and2", "AOI22"]
    with pytest.raises(reach.ReachError, match="AOI221"):
        reach.pick(gates, ["AOI22", "AOI221"])


def test_cell_names(gates):
    cells = reach.cells_of(gates)
    names = [cell.name for cell in cells]
    assert len(cells) == 100
    assert len({name.casefold() for name in names}) == 100
    assert all(re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) for name in names)
    assert names[:4] == ["R_AND2_FULL", "R_AND2_FULL_INV", "R_AND2_AOI", "R_AND2_AOI_INV"]


# CELL SOURCES

@pytest.mark.parametrize("size", ["full", "aoi"])
def test_alone(gates, defaults, tmp_path, size):
    cell = written(tmp_path, reach.Cell(f"R_AOI21_{size.upper()}", gate(gates, "AOI21"), size, "alone"), defaults)
    assert (cell.function, cell.inputs, cell.outputs) == ("Y = !((A.B)+C)", ("A", "B", "C"), ("Y",))
    [stage] = cell.stages
    assert (stage.out, stage.f, stage.pmos) == ("Y", "(A.B)+C", "dual")
    expected = (defaults["wn"], defaults["wp"]) if size == "full" else (0.74, 1.12)
    assert (stage.wn, stage.wp) == expected
    assert (stage.ln, stage.lp, stage.fingers) == (defaults["ln"], defaults["lp"], 1)


@pytest.mark.parametrize("size", ["full", "aoi"])
def test_with_inverter(gates, defaults, tmp_path, size):
    name = f"R_MAJORITY_MIRROR_{size.upper()}_INV"
    cell = written(tmp_path, reach.Cell(name, gate(gates, "majority_mirror"), size, "inverter"), defaults)
    assert (cell.function, cell.inputs, cell.outputs) == ("Y = (A.B)+(C.(A+B))", ("A", "B", "C"), ("Y",))
    first, second = cell.stages
    assert (first.out, first.f, first.pmos) == ("N1", "(A.B)+(C.(A+B))", "mirror")
    assert (first.wn, first.wp) == ((defaults["wn"], defaults["wp"]) if size == "full" else (0.74, 1.12))
    assert (second.out, second.f, second.pmos) == ("Y", "N1", "dual")
    assert (second.wn, second.wp, second.fingers) == (defaults["wn"], defaults["wp"], 1)


def test_stack_depth(gates, defaults, tmp_path):
    cell = written(tmp_path, reach.Cell("R_STACKED_AOI21_AOI", gate(gates, "stacked_aoi21"), "aoi", "alone"), defaults)
    assert cell.function == "Y = !((A.B)+C)"
    assert cell.stages[0].f == "(A*2.B)+C"


def test_every_source_loads(gates, defaults, tmp_path):
    for cell in reach.cells_of(gates):
        assert written(tmp_path, cell, defaults).name == cell.name


def test_config():
    config = tomllib.loads(reach.config_text(CELLS))
    assert (config["kind"], config["kit"]) == ("cells", "ihp-sg13g2")
    assert config["library"] == {"cells": CELLS, "layout": "build/gds/{cell}.gds",
                                 "schematic": "build/spice/{cell}.spice", "lef": ["build/lef/{cell}.lef"]}


# REPORT READING

def test_report_pass():
    assert reach.read_report(REPORTS / "pass.json", CELLS) == {name: [] for name in CELLS}


def test_report_lvs_fail():
    failures = reach.read_report(REPORTS / "lvs_fail.json", CELLS)
    assert failures["R_AND2_FULL"] == [
        "lvs: R_AND2_FULL: XMN0 is sg13_lv_nmos W=0.5 L=0.13 in the schematic and W=0.96 L=0.13 in the layout"]
    assert failures["R_AND2_FULL_INV"] == []


def test_report_missing_cell():
    failures = reach.read_report(REPORTS / "missing_cell.json", CELLS)
    assert failures["R_AND2_FULL"] == [f"{check}: no item for R_AND2_FULL in report.json" for check in reach.CHECKS]
    assert failures["R_AND2_FULL_INV"] == []
    assert reach.first_failure(failures["R_AND2_FULL"]).endswith("in report.json (also lvs, lef)")


def test_report_run_error():
    failures = reach.read_report(REPORTS / "drc_run_error.json", CELLS)
    for name in CELLS:
        assert failures[name] == [failures[name][0]]
        assert failures[name][0].startswith("drc: run (error): signoff itself failed")


@pytest.mark.parametrize("name, problem", [
    ("garbled.json", "cannot read"),
    ("absent.json", "not found"),
    ("no_lef.json", "no items of the lef check"),
    ("bad_item.json", "unreadable item of the lvs check"),
])
def test_report_unusable(name, problem):
    with pytest.raises(reach.ReportError, match=problem):
        reach.read_report(REPORTS / name, CELLS)


# MESSAGES AND SCORE

def test_builder_message():
    assert reach.builder_message(None, "", "") == f"timed out after {reach.PROCESS_TIMEOUT} s"
    assert reach.builder_message(1, "", "boltcell: R_X does not route in 8 sites: net Y does not route\n") == \
        "R_X does not route in 8 sites: net Y does not route"
    assert reach.builder_message(1, "", "Traceback (most recent call last):\nKeyError: 'Y'\n") == "KeyError: 'Y'"
    assert reach.builder_message(-9, "", "") == "ended by signal 9"


def test_table(gates):
    cells = reach.cells_of(gates[:2])
    lines = reach.table(cells, {"R_AND2_FULL": "tcl: no room"})
    assert [line.split()[-2:] for line in lines[1:]] == [["1", "2"], ["2", "2"], ["2", "2"], ["2", "2"], ["7", "8"]]


def test_missing_tool(monkeypatch, capsys):
    monkeypatch.setattr(reach.shutil, "which", lambda tool: None if tool == "signoff" else "/bin/true")
    assert reach.main(["--only", "and2"]) == 1
    assert capsys.readouterr().err == "reach: signoff is not on PATH\n"


def test_foreign_folder(tmp_path):
    (tmp_path / "notes.txt").write_text("kept\n")
    with pytest.raises(reach.ReachError, match="not a reach folder"):
        reach.prepare(tmp_path)
    assert (tmp_path / "notes.txt").exists()
