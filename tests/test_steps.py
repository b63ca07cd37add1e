import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from boltcell import cli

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
