import os
import shutil
import subprocess
from pathlib import Path

import pytest

from boltcell import block

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "cases" / "hold" / "buffers.tcl"
HOLD_CELLS = {"DLYS2_1": "DLYS2", "DLYS4_1": "DLYS4"}


def report_buffers(**environment):
    # the kit's fast Liberty and ours, with the LEF that the resizer needs to count a buffer
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH, so the resizer's buffers cannot be read")
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), BOLT_ROOT=str(ROOT), **environment)
    try:
        run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                             text=True, timeout=60, env=environment)
    except subprocess.TimeoutExpired:
        pytest.fail("openroad did not finish report_buffers within 60 s")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return block.read_buffers(run.stdout)


def test_hold_cells_are_buffers_with_their_footprints(capsys):
    report = report_buffers()
    for cell, footprint in HOLD_CELLS.items():
        assert report["buffers"].get(cell) == footprint
        assert report["filtered"].get(cell) == footprint
    assert "PDLY2_1" not in report["buffers"] and "PDLY2_1" not in report["filtered"]
    with capsys.disabled():
        print(f"\nhold choice at the fast corner (report_buffers -filtered): {report['hold']}")


def test_dont_use_takes_the_hold_cells_out_of_the_buffers():
    # what DONT_USE_CELLS does to a hold cell at every OpenROAD step of ORFS
    report = report_buffers(BOLT_DONT_USE=" ".join(HOLD_CELLS))
    for cell in HOLD_CELLS:
        assert cell not in report["buffers"] and cell not in report["filtered"]
    assert "sg13g2_dlygate4sd3_1" in report["buffers"]
