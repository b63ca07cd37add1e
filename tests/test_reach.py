import re
import shutil
import tomllib
from pathlib import Path

import pytest

import reach
from boltcell import build, rules
from boltcell.cellsource import load

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "tests" / "cases" / "reach"
SCRIPTS = REPORTS / "tcl"
CORPORA = REPORTS / "corpus"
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


@pytest.mark.parametrize("name, problem", [
    ("one_spelling.toml", "must have 2 spellings"),
    ("three_spellings.toml", "must have 2 spellings"),
    ("other_signals.toml", "use different signals"),
    ("unparsed.toml", "spelling 'C\\+\\(A.B'"),
])
def test_bad_spellings(name, problem):
    with pytest.raises(reach.ReachError, match=problem):
        reach.select(reach.read_corpus(CORPORA / name))


@pytest.mark.parametrize("name, problem", [("garbled.toml", "cannot read"), ("absent.toml", "cannot read")])
def test_unreadable_corpus(name, problem):
    with pytest.raises(reach.ReachError, match=problem):
        reach.read_corpus(CORPORA / name)


def test_signal_limit():
    corpus = reach.read_corpus(CORPORA / "limits.toml")
    assert [item.name for item in reach.select(corpus)] == ["four", "stacked_four"]
    assert [item.name for item in reach.select(corpus, 5)] == ["four", "five", "stacked_four"]
    assert reach.select(corpus)[0].spellings == ("(A.B)+(C.D)", "(D.C)+(B.A)")


def test_cell_names(gates):
    cells = reach.cells_of(gates)
    names = [cell.name for cell in cells]
    assert len(cells) == 100
    assert len({name.casefold() for name in names}) == 100
    assert all(re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) for name in names)
    assert names[:4] == ["R_AND2_FULL", "R_AND2_FULL_INV", "R_AND2_AOI", "R_AND2_AOI_INV"]


def test_cases(gates):
    cases = reach.cases_of(gates)
    names = [cell.name for case in cases for cell in case]
    assert len(cases) == 100
    assert len({name.casefold() for name in names}) == 200
    assert [cell.name for cell in cases[0]] == ["R_AND2_FULL", "R_AND2_FULL_S2"]
    assert [cell.expression for cell in cases[0]] == ["A.B", "B.A"]
    assert [case[0] for case in cases] == reach.cells_of(gates)
    assert all((first.gate, first.size, first.shape) == (second.gate, second.size, second.shape)
               for first, second in cases)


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


@pytest.mark.parametrize("gate_name, spelled, function", [
    ("and2_or", "C+(B.A)", "Y = !(C+(B.A))"),
    ("stacked_aoi21", "C+(B.A*2)", "Y = !(C+(B.A))"),
])
def test_second_spelling(gates, defaults, tmp_path, gate_name, spelled, function):
    second = reach.cases_of([gate(gates, gate_name)])[0][1]
    cell = written(tmp_path, second, defaults)
    assert cell.name == f"R_{gate_name.upper()}_FULL_S2"
    assert (cell.function, cell.inputs, cell.stages[0].f) == (function, ("A", "B", "C"), spelled)


def test_every_second_spelling_loads(gates, defaults, tmp_path):
    for cell in reach.cells_of(gates, 1):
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


# TCL OF THE SPELLINGS

def script(name, cell="R_AOI21_FULL_S2"):
    return SCRIPTS / name, cell


FIRST = script("same_1.tcl", "R_AOI21_FULL")


def test_same_script():
    assert reach.compare_tcl(FIRST, script("same_2.tcl")) is None
    assert reach.compare_tcl(script("same_2.tcl"), FIRST) is None


@pytest.mark.parametrize("name, difference", [
    ("layout_2.tcl", "line 2 '# Magic 8.3 layout of R_AOI21_FULL for IHP SG13G2.' against "
                     "line 2 '# Magic 8.3 layout of R_AOI21_FULL_S2 for IHP SG13G2, C+(A.B).'"),
    ("load_2.tcl", "line 5 'load R_AOI21_FULL -silent' against line 5 'load R_AOI21_FULL_S2'"),
    ("box_2.tcl", "line 10 'box 0.110um 0.300um 1.810um 1.040um' against "
                  "line 10 'box 0.110um 0.300um 1.870um 1.040um'"),
    ("extra_2.tcl", "line 12 '' against line 12 'paint ndiff'"),
])
def test_script_difference(name, difference):
    assert reach.compare_tcl(FIRST, script(name)) == difference
    first, _, second = difference.partition(" against ")
    assert reach.compare_tcl(script(name), FIRST) == f"{second} against {first}"


def test_script_lines():
    lines = reach.script_lines(*script("same_2.tcl"))
    assert lines[0] == (2, "# Magic 8.3 layout of R_AOI21_FULL_S2 for IHP SG13G2.",
                        "# Magic 8.3 layout of {cell} for IHP SG13G2.")
    assert len(lines) == len((SCRIPTS / "same_2.tcl").read_text().splitlines()) - 1
    assert lines[-1][2] == 'puts stdout "boltcell: end of {cell}"'


@pytest.mark.parametrize("name, problem", [
    ("garbled_2.tcl", "cannot read"),
    ("absent_2.tcl", "not found"),
    ("truncated_2.tcl", "does not end in the end line of R_AOI21_FULL_S2"),
    ("other_2.tcl", "does not load R_AOI21_FULL_S2"),
])
def test_unusable_script(name, problem):
    with pytest.raises(reach.TclError, match=problem):
        reach.compare_tcl(FIRST, script(name))
    with pytest.raises(reach.TclError, match=problem):
        reach.compare_tcl(script(name), FIRST)


def test_wrong_name():
    with pytest.raises(reach.TclError, match="does not load R_AOI21_FULL_S3"):
        reach.compare_tcl(FIRST, script("same_2.tcl", "R_AOI21_FULL_S3"))


def test_compare_case(gates, tmp_path):
    case = reach.cases_of([gate(gates, "AOI21")])[0]
    scripts = tmp_path / "build" / "mag"
    scripts.mkdir(parents=True)
    with pytest.raises(reach.TclError, match="no spelling wrote its Tcl"):
        reach.compare_case(tmp_path, case)
    shutil.copy(SCRIPTS / "same_2.tcl", scripts / "R_AOI21_FULL_S2.tcl")
    assert reach.compare_case(tmp_path, case) == "only spelling 2 wrote its Tcl"
    shutil.copy(SCRIPTS / "same_1.tcl", scripts / "R_AOI21_FULL.tcl")
    assert reach.compare_case(tmp_path, case) is None
    (scripts / "R_AOI21_FULL_S2.tcl").unlink()
    assert reach.compare_case(tmp_path, case) == "only spelling 1 wrote its Tcl"


def test_result(gates):
    first, second = reach.cases_of([gate(gates, "AOI21")])[0]
    misses = {"R_AOI21_FULL": "lvs: R_AOI21_FULL: XMN0 differs",
              "R_AOI21_FULL_S2": "lvs: R_AOI21_FULL_S2: XMN0 differs"}
    assert reach.result(first, misses) == reach.result(second, misses) == "lvs: {cell}: XMN0 differs"
    assert reach.result(first, {"R_AOI21_FULL": "tcl: R_AOI21_FULL_S2 does not route"}) == \
        "tcl: R_AOI21_FULL_S2 does not route"
    assert reach.result(first, {}) == "pass"
    assert reach.spelled(second) == "R_AOI21_FULL_S2 (spelling 2, C+(A.B))"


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


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_too_few_jobs(jobs):
    with pytest.raises(SystemExit):
        reach.main(["--jobs", jobs])


def test_one_job(monkeypatch):
    taken = []
    monkeypatch.setattr(reach, "score", lambda arguments: taken.append(arguments.jobs) or 0)
    assert reach.main(["--jobs", "1"]) == 0
    assert taken == [1]


def test_signoff_cores(monkeypatch, tmp_path):
    commands = []
    monkeypatch.setattr(reach, "run", lambda command, *rest: commands.append(command) or (2, "", "bad config\n"))
    reach.prepare(tmp_path)
    with pytest.raises(reach.ReachError, match="exited 2: bad config"):
        reach.signoff(tmp_path, ["R_AND2_FULL"], 3)
    assert commands == [["signoff", "run", "reach.toml", "-j", "3", "--only", "drc,lvs,lef"]]
