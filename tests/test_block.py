from pathlib import Path

import pytest

from boltcell import block, cli
from boltcell.block import BlockError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
REPORT = (CASES / "report.txt").read_text()
STA = (CASES / "sta.txt").read_text()
CELLS = ["DLYS2_1", "DLYS4_1", "PDLY2_1"]


def instances(text=REPORT):
    return block.read_report(text)["instances"]


# INSTANCES
def test_report_reads_areas_and_instances():
    report = block.read_report(REPORT)
    assert report["areas"] == {"die": 11379.92, "core": 4702.92, "cell": 2229.90}
    assert len(report["instances"]) == 6


def test_every_cell_in_rows_of_both_orientations():
    # MY lies in a north row and R180 in a south row
    counts = block.check_instances(instances(), CELLS)
    assert counts == {cell: {"north": 1, "south": 1} for cell in CELLS}


@pytest.mark.parametrize("old, new, problem", [
    ("DLYS2_1 R0", "DLYS2_1 MX", "DLYS2_1 has no instance in a north row"),
    ("PDLY2_1 R180", "PDLY2_1 MY", "PDLY2_1 has no instance in a south row"),
    ("DLYS4_1 MX VDD VSS", "DLYS4_1 R90 VDD VSS", "placed R90, in no row orientation"),
    ("DLYS2_1 R0 VDD VSS", "DLYS2_1 R0 - VSS", "has VDD on no net"),
    ("DLYS2_1 R0 VDD VSS", "DLYS2_1 R0 VDD VDD", "has VSS on VDD"),
    ("PDLY2_1 MY", "PDLY4_1 MY", "PDLY4_1, which is not a cell of the library"),
])
def test_instance_faults_fail(old, new, problem):
    assert old in REPORT
    with pytest.raises(BlockError, match=problem):
        block.check_instances(instances(REPORT.replace(old, new)), CELLS)


def test_one_instance_a_row_orientation_is_enough_and_none_fails():
    lines = [line for line in REPORT.splitlines() if "DLYS4_1 R0" not in line]
    with pytest.raises(BlockError, match="DLYS4_1 has no instance in a north row"):
        block.check_instances(instances("\n".join(lines)), CELLS)


def test_cell_missing_from_the_block_fails():
    lines = [line for line in REPORT.splitlines() if "PDLY2_1" not in line]
    with pytest.raises(BlockError, match="PDLY2_1 has no instance in a north row"):
        block.check_instances(instances("\n".join(lines)), CELLS)


@pytest.mark.parametrize("old, new, problem", [
    ("core_area_um2 4702.92\n", "", "no core area"),
    ("cell_area_um2 2229.90", "cell_area_um2 lots", "area line is not read"),
    ("instance lanes\\[1\\].short_delay DLYS2_1 R0 VDD VSS", "instance lanes\\[1\\].short_delay DLYS2_1 R0",
     "instance line is not read"),
])
def test_garbled_report_fails(old, new, problem):
    assert old in REPORT
    with pytest.raises(BlockError, match=problem):
        block.read_report(REPORT.replace(old, new))


def test_empty_report_fails():
    with pytest.raises(BlockError, match="no die area"):
        block.read_report("")


# SLACK
def test_slack_of_both_corners():
    assert block.read_slack(STA, ["slow", "fast"]) == {"slow": (2.387, 0.480), "fast": (2.889, 0.197)}


@pytest.mark.parametrize("old, new, problem", [
    ("hold_ns 0.197", "hold_ns -0.001", "hold slack at the fast corner is -0.001 ns"),
    ("slow setup_ns 2.387", "slow setup_ns -0.001", "setup slack at the slow corner is -0.001 ns"),
    ("fast setup_ns 2.889 hold_ns 0.197\n", "", "no slack for the fast corner"),
    ("slow setup_ns 2.387 hold_ns 0.480", "slow setup_ns 2.387 hold_ns nan", "slack line is not read"),
])
def test_unmet_or_missing_slack_fails(old, new, problem):
    assert old in STA
    with pytest.raises(BlockError, match=problem):
        block.read_slack(STA.replace(old, new), ["slow", "fast"])


def test_slack_of_zero_is_met():
    text = STA.replace("hold_ns 0.197", "hold_ns 0.000").replace("slow setup_ns 2.387", "slow setup_ns 0.000")
    assert block.read_slack(text, ["slow", "fast"]) == {"slow": (0.0, 0.480), "fast": (2.889, 0.0)}


def test_block_step_fails_with_one_line(tmp_path, capsys):
    code = cli.main(["block", str(CASES / "report.txt"), "--sta", str(tmp_path / "none.log"), "--cells", *CELLS])
    assert code == 1
    assert capsys.readouterr().err.startswith("boltcell: block: cannot read")
