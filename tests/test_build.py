import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from boltcell import cli, euler, views
from seeds import outputs_under_hash_seeds
from test_gds import read_built

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "build"
RULES = ROOT / "rules" / "sg13g2.toml"
KINDS = ("tcl", "spice", "gds", "lef")


def copy_project(target):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, target / name)
    for folder in ("cells", "rules", "src"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    (target / "signoff").mkdir()
    shutil.copy2(ROOT / "signoff" / "bolt.limits.toml", target / "signoff")
    (target / "build").mkdir()
    (target / "build" / ".packages").touch()


def make(project, *targets, python=sys.executable, **environment):
    # a make of its own, not a sub-make of the make that may be running pytest, with this
    # interpreter, because the copied project has no .venv of its own. Only DLYS2_1 is made,
    # because it builds in seconds and PDLY2_1 takes about 20 s.
    inherited = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    interpreter = [f"PYTHON={python}"] if python else []
    return subprocess.run(["make", "--no-print-directory", *interpreter, "CELLS=DLYS2_1", *targets],
                          cwd=project, capture_output=True, text=True, env=dict(inherited, **environment))


def boltcell(project, *arguments):
    return subprocess.run([sys.executable, "-m", "boltcell.cli", *arguments], cwd=project, capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=str(project / "src")))


def messages(stderr):
    return [line for line in stderr.splitlines() if line.startswith("boltcell:")]


def left(out, cell):
    return sorted(kind for kind, path in views.paths(out, cell).items() if path.exists())


@pytest.fixture(scope="module")
def built_project(tmp_path_factory):
    """A scratch copy of the project with DLYS2_1 built by make, copied afresh for each test."""
    project = tmp_path_factory.mktemp("built")
    copy_project(project)
    done = make(project, "cells")
    assert done.returncode == 0, done.stderr
    return project


@pytest.fixture
def project(built_project, tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(built_project, copy, symlinks=True)
    return copy


def stale_views(out, cell):
    for path in views.paths(out, cell).values():
        views.stage(path, "from an earlier build\n")
        views.commit(path)


# A KILLED PSD STEP
def test_make_sees_a_complete_build_as_up_to_date(project):
    assert make(project, "-q", "cells").returncode == 0
    assert left(project / "build", "DLYS2_1") == sorted(KINDS)


def test_killed_psd_step_leaves_no_view_and_make_rebuilds(project):
    (project / "build" / "mag" / "DLYS2_1.tcl").touch()
    done = make(project, "cells", PYTHON_EXE=str(CASES / "killed_psd.sh"))
    assert done.returncode != 0
    assert messages(done.stderr) == ["boltcell: pSD step failed for DLYS2_1: ended by signal 9"]
    assert left(project / "build", "DLYS2_1") == []
    assert make(project, "-q", "cells").returncode != 0


# MISSING VIEWS AND SOURCES
LIBRARY = ("build/extracted/DLYS2_1.spice", "build/lib/bolt_typ_1p20V_25C.lib", "build/lib/bolt_slow_1p08V_125C.lib",
           "build/lib/bolt_fast_1p32V_m40C.lib", "build/verilog/DLYS2_1.v")
STEPS = ("-m boltcell.cli tcl ", "-m boltcell.cli gds ", "signoff extract ", "-m boltcell.cli lib ",
         "-m boltcell.cli verilog ")


@pytest.fixture
def characterised(project):
    """The copy with an empty extracted netlist, Liberty and Verilog model, each stamped after its
    inputs, so that make takes the library as built. Only make -q and make -n run on it."""
    newest = max(path.stat().st_mtime_ns for path in project.rglob("*") if path.is_file())
    for step, name in enumerate(LIBRARY, start=1):
        path = project / name
        path.parent.mkdir(exist_ok=True)
        path.touch()
        os.utime(path, ns=(newest + step * 1_000_000,) * 2)
    return project


def steps(stdout):
    return [step.split()[-1] for step in STEPS if step in stdout]


@pytest.mark.parametrize("kind, expected", [
    ("tcl", ["tcl", "gds"]), ("spice", ["tcl", "gds"]), ("gds", ["gds"]), ("lef", ["gds"]),
])
def test_missing_view_is_made_again(project, kind, expected):
    view = views.paths(project / "build", "DLYS2_1")[kind]
    view.unlink()
    done = make(project, "cells")
    assert done.returncode == 0, done.stderr
    assert steps(done.stdout) == expected
    assert view.exists()
    assert make(project, "-q", "cells").returncode == 0


@pytest.mark.parametrize("source", ["cells/DLYS2_1.toml", "rules/sg13g2.toml"])
def test_missing_source_stops_make(project, source):
    (project / source).unlink()
    for arguments in (["cells"], ["-q", "cells"]):
        done = make(project, *arguments)
        assert done.returncode == 2
        assert f"No rule to make target '{source}'" in done.stderr
    assert left(project / "build", "DLYS2_1") == sorted(KINDS)


def test_complete_library_is_up_to_date(characterised):
    done = make(characterised, "-q", "lib")
    assert done.returncode == 0, done.stderr


# make -n writes nothing, so it may leave out the Verilog step that follows a Liberty one
@pytest.mark.parametrize("view, expected", [
    ("build/extracted/DLYS2_1.spice", ["extract", "lib"]),
    ("build/lib/bolt_slow_1p08V_125C.lib", ["lib"]),
    ("build/verilog/DLYS2_1.v", ["verilog"]),
])
def test_missing_library_view_is_made_again(characterised, view, expected):
    (characterised / view).unlink()
    assert make(characterised, "-q", "lib").returncode == 1
    done = make(characterised, "-n", "lib")
    assert done.returncode == 0, done.stderr
    assert steps(done.stdout)[:len(expected)] == expected


@pytest.mark.parametrize("source", ["signoff/bolt.limits.toml", "rules/characterise.toml", "cells/DLYS2_1.toml",
                                    "src/boltcell/verilog.py"])
def test_missing_characteriser_input_stops_make(characterised, source):
    (characterised / source).unlink()
    for arguments in (["-n", "lib"], ["-q", "lib"]):
        done = make(characterised, *arguments)
        assert done.returncode == 2
        assert f"No rule to make target '{source}'" in done.stderr


def test_missing_venv_is_made_again(project):
    done = make(project, "-n", "build/.packages", python=None)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:2] == [
        f"python3.11 -m venv --clear {project / '.venv'}",
        f'{project / ".venv" / "bin" / "python"} -m pip install -q --disable-pip-version-check -e ".[test]"']


# A MAGIC SCRIPT CUT SHORT OR WRONG
@pytest.mark.parametrize("cut", [97, 191])
def test_script_cut_short_is_refused_before_magic(project, cut):
    script = project / "build" / "mag" / "DLYS2_1.tcl"
    script.write_text("".join(script.read_text().splitlines(keepends=True)[:cut]))
    done = boltcell(project, "gds", "DLYS2_1")
    assert done.returncode == 1
    assert messages(done.stderr) == ["boltcell: the Magic script of DLYS2_1 does not end in its end line, "
                                     "so it is cut short or not ours"]
    assert len(done.stderr.splitlines()) == 1
    assert left(project / "build", "DLYS2_1") == []


@pytest.mark.parametrize("lines, problem", [
    (["property LEFsite CoreSite\n"], "the LEF of DLYS2_1 lacks 'SITE CoreSite ;'"),
    (['property LEFsymmetry "X Y"\n'], "the LEF of DLYS2_1 lacks 'SYMMETRY X Y ;'"),
    (["port make 2\n", "port class input\n"], "the LEF of DLYS2_1 has no pin A"),
])
def test_lef_that_magic_writes_is_checked(project, lines, problem):
    script = project / "build" / "mag" / "DLYS2_1.tcl"
    text = script.read_text()
    for line in lines:
        assert text.count(line) == 1
        text = text.replace(line, "")
    script.write_text(text)
    done = boltcell(project, "gds", "DLYS2_1")
    assert done.returncode == 1
    assert messages(done.stderr) == [f"boltcell: {problem}"]
    assert left(project / "build", "DLYS2_1") == []


# A SCHEMATIC THAT DIFFERS FROM THE MAGIC SCRIPT
def test_schematic_cut_in_half_stops_make_and_leaves_no_view(project):
    schematic = project / "build" / "spice" / "DLYS2_1.spice"
    lines = schematic.read_text().splitlines(keepends=True)
    schematic.write_text("".join(lines[:len(lines) // 2]))
    done = make(project, "cells")
    assert done.returncode != 0
    assert messages(done.stderr) == ["boltcell: the schematic of DLYS2_1 does not end in .ends, "
                                     "so it is cut short or not ours"]
    assert left(project / "build", "DLYS2_1") == []


@pytest.mark.parametrize("old, new, problem", [
    ("XMN1 D1_n0 A VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1 m=1\n", "",
     "the schematic of DLYS2_1 lacks device MN1 of the Magic script"),
    ("XMP2 X D1 VDD", "XMP2 X A VDD", "the schematic of DLYS2_1 has device MP2 on gate A, not on D1 as in the Magic script"),
])
def test_schematic_without_a_device_of_the_script_is_refused_before_magic(project, old, new, problem):
    schematic = project / "build" / "spice" / "DLYS2_1.spice"
    text = schematic.read_text()
    assert text.count(old) == 1
    schematic.write_text(text.replace(old, new))
    shutil.rmtree(project / "build" / "magic")
    done = boltcell(project, "gds", "DLYS2_1")
    assert done.returncode == 1
    assert done.stderr.splitlines() == [f"boltcell: {problem}"]
    assert left(project / "build", "DLYS2_1") == []
    assert not (project / "build" / "magic").exists()


def test_gds_step_without_a_schematic_fails(project):
    (project / "build" / "spice" / "DLYS2_1.spice").unlink()
    done = boltcell(project, "gds", "DLYS2_1")
    assert done.returncode == 1 and "run the tcl step of DLYS2_1 first" in done.stderr
    assert left(project / "build", "DLYS2_1") == []


def test_gds_step_refuses_a_path_as_cell_name(project):
    done = boltcell(project, "gds", "../DLYS2_1")
    assert done.returncode == 1 and "is not a cell name" in done.stderr
    assert left(project / "build", "DLYS2_1") == sorted(KINDS)


# CELL SOURCES
def test_source_outside_any_project_builds(tmp_path, capsys):
    source = tmp_path / "elsewhere" / "DLYS2_1.toml"
    source.parent.mkdir()
    shutil.copy2(ROOT / "cells" / "DLYS2_1.toml", source)
    assert cli.main(["tcl", str(source), "--rules", str(RULES), "--out", str(tmp_path / "build")]) == 0
    script = (tmp_path / "build" / "mag" / "DLYS2_1.tcl").read_text()
    assert script.startswith("# Generated by boltcell from DLYS2_1.toml;")
    assert left(tmp_path / "build", "DLYS2_1") == ["spice", "tcl"]


def test_name_that_differs_from_the_file_name_overwrites_nothing(tmp_path, capsys):
    out = tmp_path / "build"
    stale_views(out, "DLYS2_1")
    stale_views(out, "OTHER")
    assert cli.main(["tcl", str(CASES / "OTHER.toml"), "--rules", str(RULES), "--out", str(out)]) == 1
    message = capsys.readouterr().err.strip()
    assert message == (f"boltcell: {CASES / 'OTHER.toml'}: cell DLYS2_1: the name differs from the file name "
                       "OTHER.toml, and every view is named by the cell")
    assert left(out, "OTHER") == []
    assert {path.read_text() for path in views.paths(out, "DLYS2_1").values()} == {"from an earlier build\n"}


# SUMMARY LINE
def test_summary_line_says_when_the_cover_is_not_known_to_be_least(tmp_path, capsys, monkeypatch):
    whole = euler.least_covers
    monkeypatch.setattr(euler, "least_covers", lambda cell: whole(cell, limit=1))
    assert cli.main(["tcl", str(ROOT / "cells" / "DLYS2_1.toml"), "--rules", str(RULES),
                     "--out", str(tmp_path)]) == 0
    line = capsys.readouterr().out.strip()
    assert "breaks (search limit reached, so not known to be the least), row " in line


def test_summary_line_of_a_least_cover(tmp_path, capsys):
    assert cli.main(["tcl", str(ROOT / "cells" / "DLYS2_1.toml"), "--rules", str(RULES),
                     "--out", str(tmp_path)]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("DLYS2_1: 1 trails, 0 breaks, row 1.690 um, 4 sites, 7.26 um2, routed in ")


# TEST SET-UP
def test_child_interpreters_import_this_checkout(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHONPATH", raising=False)
    monkeypatch.chdir(tmp_path)
    script = "import boltcell, pathlib; print(pathlib.Path(boltcell.__file__).parent)"
    assert outputs_under_hash_seeds(script) == {f"{ROOT / 'src' / 'boltcell'}\n"}


def test_missing_built_view_names_the_command_that_makes_it():
    with pytest.raises(pytest.fail.Exception, match="run `make cells`"):
        read_built("NOCELL")


# BAD INPUTS THROUGH THE TCL STEP
# Each leaves one line, exit 1 and no view of the cell, although an earlier build left every view.
SOURCES = ROOT / "tests" / "cases" / "sources"
SIZES = ROOT / "tests" / "cases" / "sizes"
BAD_RULES = ROOT / "tests" / "cases" / "rules"

BAD_SOURCES = {
    SIZES / "wn_off_grid.toml": "wn 0.151 um is off the 0.005 um grid",
    SIZES / "wp_tiny.toml": "wp 0.0001 um is less than Act.a (0.150 um)",
    SIZES / "ln_finer_than_nm.toml": "ln 0.1301 um is off the 0.005 um grid",
    SIZES / "ln_short.toml": "ln 0.05 um is less than Gat.a (0.130 um)",
    SIZES / "wn_wide.toml": "wn 1.5 um is wider than the NMOS row window (0.960 um)",
    SIZES / "stack_8_16_fingers.toml": "past the 64-site limit",
    SOURCES / "binary.toml": "not valid TOML (not UTF-8 text",
    SOURCES / "expression_nesting.toml": "parentheses nest deeper than 32 levels",
    SOURCES / "expression_stack.toml": "stack depth 99999999999999999999 is more than the 8 a stage may stack",
    SOURCES / "fingers_1000.toml": "fingers must be at most 16, not 1000",
    SOURCES / "expression_open.toml": "cell BAD: stage 1 (out X): f: position 5 of '(D1.A': expected ')'",
    SOURCES / "mirror_not_self_dual.toml": "cell BAD: stage 0 (out XN): pmos = \"mirror\" needs a self-dual f",
}

BAD_TABLES = {
    BAD_RULES / "rule_nan.toml": "nan is not a finite number",
    BAD_RULES / "grid_inf.toml": "inf is not a finite number",
    BAD_RULES / "binary.toml": "not a TOML file (not UTF-8 text",
    BAD_RULES: "cannot read the rule table (Is a directory)",
}


def tcl_step(source, rules, out):
    return cli.main(["tcl", str(source), "--rules", str(rules), "--out", str(out)])


@pytest.mark.parametrize("source", sorted(BAD_SOURCES), ids=lambda path: path.stem)
def test_bad_source_leaves_one_message_and_no_view(source, tmp_path, capsys):
    stale_views(tmp_path, source.stem)
    assert tcl_step(source, RULES, tmp_path) == 1
    message = capsys.readouterr().err
    assert len(message.splitlines()) == 1 and message.startswith(f"boltcell: {source}: ")
    assert BAD_SOURCES[source] in message
    assert left(tmp_path, source.stem) == []


@pytest.mark.parametrize("table", sorted(BAD_TABLES), ids=lambda path: path.stem)
def test_bad_rule_table_leaves_one_message_and_no_view(table, tmp_path, capsys):
    stale_views(tmp_path, "DLYS2_1")
    assert tcl_step(ROOT / "cells" / "DLYS2_1.toml", table, tmp_path) == 1
    message = capsys.readouterr().err
    assert len(message.splitlines()) == 1 and message.startswith(f"boltcell: {table}: ")
    assert BAD_TABLES[table] in message
    assert left(tmp_path, "DLYS2_1") == []
