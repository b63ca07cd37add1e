import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from boltcell import cli, views

ROOT = Path(__file__).resolve().parents[1]
PSD_STEP = ROOT / "src" / "boltcell" / "psd.py"
RULES = ROOT / "rules" / "sg13g2.toml"


def gds(path, name="CELL", boundary=(0, 0, 1920, 3780), extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for box in ([boundary] if boundary else []) + list(extra):
        cell.shapes(layout.layer(189, 4)).insert(db.Box(*box))
    cell.shapes(layout.layer(14, 0)).insert(db.Box(300, 2000, 900, 3000))
    layout.write(str(path))
    return path


def psd_step(source, target, name="CELL", width=1920):
    return subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), str(PSD_STEP), str(RULES),
                           str(source), str(target), name, str(width)], capture_output=True, text=True)


# PSD STEP
def test_psd_step_draws_the_two_bands_only(tmp_path):
    done = psd_step(gds(tmp_path / "in.gds"), tmp_path / "out.gds")
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    boxes = sorted((s.box.left, s.box.bottom, s.box.right, s.box.top)
                   for s in layout.cell("CELL").shapes(layout.find_layer(14, 0)).each())
    assert boxes == [(-70, -180, 1990, 180), (-70, 1760, 1990, 3600)]


def test_psd_step_fails_without_a_boundary(tmp_path):
    done = psd_step(gds(tmp_path / "in.gds", boundary=None), tmp_path / "out.gds")
    assert done.returncode != 0 and "prBoundary" in done.stderr + done.stdout
    assert not (tmp_path / "out.gds").exists()


def test_psd_step_fails_on_a_boundary_of_the_wrong_height(tmp_path):
    done = psd_step(gds(tmp_path / "in.gds", boundary=(0, 0, 1920, 3775)), tmp_path / "out.gds")
    assert done.returncode != 0
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("width", [1915, 1925, 2400])
def test_psd_step_fails_on_a_boundary_of_another_width(tmp_path, width):
    done = psd_step(gds(tmp_path / "in.gds"), tmp_path / "out.gds", width=width)
    assert done.returncode != 0 and "prBoundary is" in done.stderr
    assert not (tmp_path / "out.gds").exists()


def test_psd_step_fails_on_a_boundary_of_two_boxes(tmp_path):
    source = gds(tmp_path / "in.gds", boundary=(0, 0, 960, 3780), extra=[(960, 0, 1920, 3000)])
    done = psd_step(source, tmp_path / "out.gds")
    assert done.returncode != 0 and "prBoundary is" in done.stderr


def test_psd_step_gives_one_line_for_a_truncated_gds(tmp_path):
    whole = gds(tmp_path / "whole.gds").read_bytes()
    (tmp_path / "half.gds").write_bytes(whole[:len(whole) // 2])
    done = psd_step(tmp_path / "half.gds", tmp_path / "out.gds")
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1 and "unreadable GDS" in done.stderr
    assert not (tmp_path / "out.gds").exists()


def test_psd_step_fails_on_a_missing_cell(tmp_path):
    done = psd_step(gds(tmp_path / "in.gds"), tmp_path / "out.gds", name="OTHER")
    assert done.returncode != 0


# COMMAND LINE
def test_garbled_cell_source_stops_with_one_message_and_no_view(tmp_path, capsys):
    source = tmp_path / "BAD.toml"
    source.write_text('name = "BAD"\nfunction = "X = A"\ninputs = ["A"]\noutputs = ["X"]\n'
                      '[[stage]]\nout = "X"\nf = "(A"\n')
    status = cli.main(["tcl", str(source), "--rules", str(RULES), "--out", str(tmp_path / "build")])
    assert status == 1
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1 and "BAD" in message and "position" in message
    assert not (tmp_path / "build").exists()


def test_garbled_rule_table_stops_with_one_message_and_no_view(tmp_path, capsys):
    rules = tmp_path / "rules.toml"
    rules.write_text(RULES.read_text().replace('"Gat.b" = { value = 0.18,', '"Gat.b" = { value = 0.183,'))
    status = cli.main(["tcl", str(ROOT / "cells" / "DLYS2_1.toml"), "--rules", str(rules),
                       "--out", str(tmp_path / "build")])
    assert status == 1
    assert "off the 0.005 um grid" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_gds_step_fails_without_its_magic_script(tmp_path, capsys):
    assert cli.main(["gds", "NONE", "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_psd_step_without_the_cell_width_fails(tmp_path):
    source = gds(tmp_path / "in.gds")
    done = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), str(PSD_STEP), str(RULES),
                           str(source), str(tmp_path / "out.gds"), "CELL"], capture_output=True, text=True)
    assert done.returncode != 0 and "usage" in done.stderr
    assert not (tmp_path / "out.gds").exists()


# FILE ERRORS
# Each gives one line and exit 1, and leaves no view of the cell.
CELL = ROOT / "cells" / "DLYS2_1.toml"
SOURCES = ROOT / "tests" / "cases" / "sources"
BUILT = ROOT / "tests" / "cases" / "build"


def refused(capsys, *arguments):
    status = cli.main([str(argument) for argument in arguments])
    message = capsys.readouterr().err
    assert status == 1 and len(message.splitlines()) == 1 and message.startswith("boltcell: ")
    return message.strip()


def stale(out, cell="DLYS2_1"):
    for path in views.paths(out, cell).values():
        views.stage(path, "from an earlier build\n")
        views.commit(path)


def scripted(out):
    """out with the Magic script and schematic of DLYS2_1 from tests/cases/build, and no GDS or LEF."""
    for kind in ("tcl", "spice"):
        target = views.paths(out, "DLYS2_1")[kind]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(BUILT / target.name, target)
    return out


def left(out, cell="DLYS2_1"):
    return sorted(kind for kind, path in views.paths(out, cell).items() if path.is_file())


@pytest.mark.parametrize("step", ["tcl", "gds"])
def test_out_that_is_a_file_is_refused(step, tmp_path, capsys):
    out = tmp_path / "build"
    out.write_text("a file\n")
    target = CELL if step == "tcl" else "DLYS2_1"
    assert refused(capsys, step, target, "--out", out) == f"boltcell: --out {out} is not a folder"
    assert out.read_text() == "a file\n"


@pytest.mark.parametrize("step", ["tcl", "gds"])
def test_out_below_a_file_is_refused(step, tmp_path, capsys):
    (tmp_path / "file").write_text("a file\n")
    out = tmp_path / "file" / "build"
    target = CELL if step == "tcl" else "DLYS2_1"
    message = refused(capsys, step, target, "--out", out)
    assert message == f"boltcell: --out {out} is below {tmp_path / 'file'}, which is not a folder"


def test_out_that_cannot_be_made_is_refused(capsys):
    # root may write a chmod'ed folder, but no one makes a folder in /proc
    out = Path("/proc/boltcell")
    assert not out.exists()
    message = refused(capsys, "tcl", CELL, "--rules", RULES, "--out", out)
    assert message == f"boltcell: cannot write the views of DLYS2_1 in {out} ({out}: No such file or directory)"
    assert not out.exists()


@pytest.mark.parametrize("blocked, reason", [("mag", "Not a directory"), ("mag/DLYS2_1.tcl", "Is a directory")])
def test_tcl_step_that_cannot_remove_an_old_view_is_refused(blocked, reason, tmp_path, capsys):
    stale(tmp_path)
    (tmp_path / "mag" / "DLYS2_1.tcl").unlink()
    if blocked == "mag":
        (tmp_path / "mag").rmdir()
        (tmp_path / "mag").write_text("a file\n")
    else:
        (tmp_path / blocked).mkdir()
    message = refused(capsys, "tcl", CELL, "--rules", RULES, "--out", tmp_path)
    assert message == (f"boltcell: cannot remove the old views of DLYS2_1 in {tmp_path} "
                       f"({tmp_path / 'mag' / 'DLYS2_1.tcl'}: {reason})")
    assert left(tmp_path) == []


@pytest.mark.parametrize("source, rules, problem", [
    (SOURCES, RULES, f"{SOURCES}: cannot read the cell source (Is a directory)"),
    (SOURCES / "no_such_cell.toml", RULES, "cannot read the cell source (No such file or directory)"),
    (Path("/proc/self/mem"), RULES, "/proc/self/mem: cannot read the cell source (Input/output error)"),
    (CELL, Path("/proc/self/mem"), "/proc/self/mem: cannot read the rule table (Input/output error)"),
])
def test_tcl_step_with_an_unreadable_input_is_refused(source, rules, problem, tmp_path, capsys):
    stale(tmp_path, source.stem)
    assert problem in refused(capsys, "tcl", source, "--rules", rules, "--out", tmp_path)
    assert left(tmp_path, source.stem) == []


def test_tcl_step_refuses_a_kit_name_and_keeps_files_of_that_name(tmp_path, capsys):
    stale(tmp_path, "sg13g2_inv_1")
    message = refused(capsys, "tcl", SOURCES / "sg13g2_inv_1.toml", "--rules", RULES, "--out", tmp_path)
    assert "cell sg13g2_inv_1: name 'sg13g2_inv_1' begins with sg13g2_" in message
    assert {path.read_text() for path in views.paths(tmp_path, "sg13g2_inv_1").values()} == {"from an earlier build\n"}


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "SG13G2_Inv_1", "sg13g2_"])
def test_gds_step_refuses_a_kit_name_and_keeps_files_of_that_name(cell, tmp_path, capsys):
    stale(tmp_path, cell)
    message = refused(capsys, "gds", cell, "--rules", RULES, "--out", tmp_path)
    assert message == (f"boltcell: {cell} begins with sg13g2_, the prefix of the kit's cells, "
                       "so it would shadow a kit cell in a block")
    assert left(tmp_path, cell) == sorted(("tcl", "spice", "gds", "lef"))


def test_gds_step_takes_a_name_near_the_kit_prefix(tmp_path, capsys):
    message = refused(capsys, "gds", "sg13g2inv_1", "--rules", RULES, "--out", tmp_path)
    assert message.endswith("not found: run the tcl step of sg13g2inv_1 first")


def test_gds_step_with_a_folder_for_its_script_is_refused(tmp_path, capsys):
    script = scripted(tmp_path) / "mag" / "DLYS2_1.tcl"
    script.unlink()
    script.mkdir()
    assert refused(capsys, "gds", "DLYS2_1", "--rules", RULES, "--out", tmp_path) == f"boltcell: {script} is not a file"
    assert left(tmp_path) == []


def test_gds_step_with_an_unreadable_schematic_is_refused(tmp_path, capsys):
    schematic = scripted(tmp_path) / "spice" / "DLYS2_1.spice"
    schematic.unlink()
    schematic.symlink_to("/proc/self/mem")
    message = refused(capsys, "gds", "DLYS2_1", "--rules", RULES, "--out", tmp_path)
    assert message == f"boltcell: cannot read {schematic} (Input/output error)"
    assert left(tmp_path) == [] and not schematic.is_symlink()


def test_gds_step_with_an_unreadable_rule_table_is_refused(tmp_path, capsys):
    message = refused(capsys, "gds", "DLYS2_1", "--rules", "/proc/self/mem", "--out", scripted(tmp_path))
    assert message == "boltcell: /proc/self/mem: cannot read the rule table (Input/output error)"
    assert left(tmp_path) == []


@pytest.mark.parametrize("blocked, path, reason", [
    ("gds", "gds/DLYS2_1.gds", "Not a directory"),
    ("gds/DLYS2_1.gds/", "gds/DLYS2_1.gds", "Is a directory"),
    ("lef", "lef/DLYS2_1.lef", "Not a directory"),
])
def test_gds_step_that_cannot_place_its_views_is_refused(blocked, path, reason, tmp_path, capsys):
    scripted(tmp_path)
    if blocked.endswith("/"):
        (tmp_path / blocked).mkdir(parents=True)
    else:
        (tmp_path / blocked).write_text("a file\n")
    message = refused(capsys, "gds", "DLYS2_1", "--rules", RULES, "--out", tmp_path)
    assert message == f"boltcell: cannot build the GDS of DLYS2_1 ({tmp_path / path}: {reason})"
    assert left(tmp_path) == []


def test_gds_step_that_cannot_make_its_magic_folder_is_refused(tmp_path, capsys):
    (scripted(tmp_path) / "magic").write_text("a file\n")
    message = refused(capsys, "gds", "DLYS2_1", "--rules", RULES, "--out", tmp_path)
    assert message == (f"boltcell: cannot build the GDS of DLYS2_1 "
                       f"({tmp_path.resolve() / 'magic' / 'DLYS2_1'}: Not a directory)")
    assert left(tmp_path) == []


# LIBERTY THAT A REFUSED CELL TAKES
def test_refused_cell_takes_only_the_liberty_that_holds_it(tmp_path, capsys):
    # a kit Liberty beside ours in --out/lib never holds our cell, so it stays
    library = tmp_path / "lib"
    library.mkdir()
    (library / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text("library (sg13g2_stdcell) {\n  cell (sg13g2_buf_1) {\n  }\n}\n")
    (library / "other_typ_1p20V_25C.lib").write_text("library (other) {\n  cell (DLYS2_10) {\n  }\n}\n")
    (library / "bolt_typ_1p20V_25C.lib").write_text("library (bolt) {\n  cell (DLYS2_1) {\n  }\n}\n")
    (library / "bolt_fast_1p32V_m40C.lib").write_text('library (bolt) {\n  cell ("DLYS2_1") {\n  }\n}\n')
    script = scripted(tmp_path) / "mag" / "DLYS2_1.tcl"
    script.write_text("garbled\n")
    refused(capsys, "gds", "DLYS2_1", "--rules", RULES, "--out", tmp_path)
    assert sorted(path.name for path in library.iterdir()) == ["other_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"]
