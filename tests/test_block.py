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


@pytest.mark.parametrize("number", [".", "11379.92.5", "11379.", ".92", "-11379.92", "+11379.92", "1e4", "nan",
                                    "inf", "11_379.92", "١١٣٧٩"])
def test_area_that_is_no_decimal_number_fails(number):
    text = REPORT.replace("die_area_um2 11379.92", f"die_area_um2 {number}")
    with pytest.raises(BlockError, match="an area line is not read"):
        block.read_report(text)


def test_area_of_400_digits_fails():
    line = "die_area_um2 " + "9" * 400
    with pytest.raises(BlockError, match=f"a number is out of range: '{line}'"):
        block.read_report(REPORT.replace("die_area_um2 11379.92", line))


@pytest.mark.parametrize("order", ["repeat last", "repeat first"])
def test_area_given_twice_fails(order):
    lines = (CASES / "report_area_twice.txt").read_text().splitlines()
    if order == "repeat first":
        lines.reverse()
    assert lines[0].startswith("die_area_um2") and lines[-1].startswith("die_area_um2") and lines[0] != lines[-1]
    with pytest.raises(BlockError, match="the block report gives the die area twice"):
        block.read_report("\n".join(lines))


def test_instance_listed_twice_fails():
    # the copy in a south row would give the cell a row orientation that the block may lack
    line = "instance lanes\\[1\\].short_delay DLYS2_1 R0 VDD VSS\n"
    assert line in REPORT
    with pytest.raises(BlockError, match=r"lists instance lanes\\\[1\\\]\.short_delay twice"):
        block.read_report(REPORT + line.replace(" R0 ", " MX "))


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


@pytest.mark.parametrize("old, new, problem", [
    ("hold_ns 0.197", "hold_ns -0.000", "hold slack at the fast corner is -0.000 ns"),
    ("slow setup_ns 2.387", "slow setup_ns -0.000", "setup slack at the slow corner is -0.000 ns"),
])
def test_slack_printed_as_minus_zero_fails(old, new, problem):
    with pytest.raises(BlockError, match=problem):
        block.read_slack(STA.replace(old, new), ["slow", "fast"])


@pytest.mark.parametrize("number", [".", "2.387.1", "2.", ".387", "+2.387", "--2.387", "-", "2e0", "nan", "-inf",
                                    "2_387", "٢"])
def test_slack_that_is_no_decimal_number_fails(number):
    text = STA.replace("slow setup_ns 2.387", f"slow setup_ns {number}")
    with pytest.raises(BlockError, match="a slack line is not read"):
        block.read_slack(text, ["slow", "fast"])


@pytest.mark.parametrize("old, new", [("slow setup_ns 2.387", "slow setup_ns " + "9" * 400),
                                      ("hold_ns 0.197", "hold_ns " + "1" * 400 + ".5"),
                                      ("slow setup_ns 2.387", "slow setup_ns -" + "9" * 400)])
def test_slack_of_400_digits_fails(old, new):
    text = STA.replace(old, new)
    line = next(line for line in text.splitlines() if new in line)
    with pytest.raises(BlockError, match=f"a number is out of range: '{line}'"):
        block.read_slack(text, ["slow", "fast"])


def test_block_step_with_a_slack_of_400_digits_ends_with_one_line(tmp_path, capsys):
    sta = tmp_path / "sta.log"
    sta.write_text(STA.replace("slow setup_ns 2.387", "slow setup_ns " + "9" * 400))
    assert cli.main(["block", str(CASES / "report.txt"), "--sta", str(sta), "--cells", *CELLS]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("boltcell: block: a number is out of range: 'slow setup_ns 999")
    assert captured.err.count("\n") == 1 and captured.out == ""


@pytest.mark.parametrize("order", ["unmet first", "unmet last"])
def test_corner_given_twice_fails(order):
    lines = (CASES / "sta_corner_twice.txt").read_text().splitlines()
    if order == "unmet last":
        lines.reverse()
    assert lines[0].startswith("fast") and lines[-1].startswith("fast") and lines[0] != lines[-1]
    with pytest.raises(BlockError, match="OpenSTA gave slack for the fast corner twice"):
        block.read_slack("\n".join(lines), ["slow", "fast"])


@pytest.mark.parametrize("report, sta, message", [
    ("report.txt", "sta_no_number.txt", "a slack line is not read: 'slow setup_ns . hold_ns 0'"),
    ("report_two_points.txt", "sta.txt", "an area line is not read: 'die_area_um2 11379.92.5'"),
    ("report.txt", "sta_corner_twice.txt", "OpenSTA gave slack for the fast corner twice"),
    ("report_area_twice.txt", "sta.txt", "the block report gives the die area twice"),
])
def test_bad_case_ends_the_block_step_with_one_line(report, sta, message, capsys):
    code = cli.main(["block", str(CASES / report), "--sta", str(CASES / sta), "--cells", *CELLS])
    assert code == 1
    captured = capsys.readouterr()
    assert captured.err == f"boltcell: block: {message}\n"
    assert captured.out == ""


def test_block_step_passes_on_the_report_and_log(capsys):
    assert cli.main(["block", str(CASES / "report.txt"), "--sta", str(CASES / "sta.txt"), "--cells", *CELLS]) == 0
    assert "fast: setup slack 2.889 ns, hold slack 0.197 ns" in capsys.readouterr().out


def test_block_step_fails_with_one_line(tmp_path, capsys):
    code = cli.main(["block", str(CASES / "report.txt"), "--sta", str(tmp_path / "none.log"), "--cells", *CELLS])
    assert code == 1
    assert capsys.readouterr().err.startswith("boltcell: block: cannot read")


# SYNTHESISED NETLIST
RTL = (CASES / "rtl.v").read_text()
NETLIST = (CASES / "netlist.v").read_text()
SYNTH_LOG = (CASES / "synth_log.txt").read_text()
EXTRA = "  DLYS2_1 \\extra_delay  (\n    .A(\\launch[0] ),\n    .X(\\short_d[0] )\n  );\nendmodule"
LONG_DELAY = "  DLYS4_1 \\lanes[1].long_delay  (\n    .A(\\short_d[1] ),\n    .X(\\long_d[1] )\n  );\n"


def compare(netlist=NETLIST, rtl=RTL):
    return block.compare_netlists(block.read_netlist(rtl, CELLS), block.read_netlist(netlist, CELLS), CELLS)


def test_netlist_with_the_instances_of_the_rtl_passes():
    assert block.read_netlist(NETLIST, CELLS)["instances"]["lanes[1].tap_delay"] == "PDLY2_1"
    assert compare() == {"DLYS2_1": 2, "DLYS4_1": 2, "PDLY2_1": 2}


def test_one_extra_instance_fails():
    assert NETLIST.count("endmodule") == 1
    with pytest.raises(BlockError, match=r"has DLYS2_1 extra_delay, which the RTL does not instantiate"):
        compare(NETLIST.replace("endmodule", EXTRA))


def test_one_instance_fewer_fails():
    assert LONG_DELAY in NETLIST
    with pytest.raises(BlockError, match=r"lacks DLYS4_1 lanes\[1\].long_delay, which the RTL instantiates"):
        compare(NETLIST.replace(LONG_DELAY, ""))


def test_instance_of_another_cell_fails_both_ways():
    netlist = NETLIST.replace("DLYS4_1 \\lanes[1].long_delay", "DLYS2_1 \\lanes[1].long_delay")
    with pytest.raises(BlockError, match=r"has DLYS2_1 lanes\[1\].long_delay, .* and lacks DLYS4_1 lanes\[1\]"):
        compare(netlist)


@pytest.mark.parametrize("count, listed", [
    (3, "extra_0, DLYS2_1 extra_1, DLYS2_1 extra_2, which"),
    (4, "extra_0, DLYS2_1 extra_1, DLYS2_1 extra_2 and 1 more, which"),
])
def test_three_extra_instances_are_named_and_more_are_counted(count, listed):
    extra = "".join(EXTRA.replace("extra_delay", f"extra_{index}").removesuffix("endmodule") for index in range(count))
    with pytest.raises(BlockError, match=f"has DLYS2_1 {listed} the RTL"):
        compare(NETLIST.replace("endmodule", extra + "endmodule"))


@pytest.mark.parametrize("old, new, problem", [
    ("endmodule\n", "", "0 endmodule lines"),
    ("endmodule\n", "endmodule\nmodule other(a);\nendmodule\n", "2 module and 2 endmodule lines"),
    ("module pair(", "module (", "a module line is not read"),
    ("DLYS2_1 \\lanes[1].short_delay  (", "DLYS2_1 (", "an instance line is not read"),
    ("DLYS4_1 \\lanes[1].long_delay ", "DLYS4_1 \\lanes[0].long_delay ", r"lanes\[0\].long_delay is declared twice"),
])
def test_garbled_netlist_fails(old, new, problem):
    assert old in NETLIST
    with pytest.raises(BlockError, match=problem):
        compare(NETLIST.replace(old, new))


def test_empty_netlist_fails():
    with pytest.raises(BlockError, match="0 module and 0 endmodule lines"):
        compare("")


def test_netlist_of_another_module_fails():
    with pytest.raises(BlockError, match="the netlist is of module other, the RTL of pair"):
        compare(NETLIST.replace("module pair(", "module other("))


def test_rtl_without_our_cells_fails():
    rtl = "\n".join(line for line in RTL.splitlines() if not line.lstrip().startswith(tuple(CELLS)))
    with pytest.raises(BlockError, match="the RTL of pair instantiates none of DLYS2_1"):
        compare(rtl, rtl)


# ABC DONT USE
def test_abc_ran_with_every_cell_dont_use():
    patterns = block.read_abc_dont_use(SYNTH_LOG)
    assert patterns[0] == "PDLY2_1" and patterns[-2:] == ["DLYS2_1", "DLYS4_1"]
    block.check_kept_off(patterns, CELLS)


def test_abc_without_a_hold_cell_fails():
    patterns = block.read_abc_dont_use(SYNTH_LOG.replace(" -dont_use DLYS4_1", ""))
    with pytest.raises(BlockError, match="abc ran without -dont_use for DLYS4_1,"):
        block.check_kept_off(patterns, CELLS)


def test_abc_dont_use_takes_globs():
    log = SYNTH_LOG.replace("-dont_use DLYS2_1 -dont_use DLYS4_1", "-dont_use DLYS?_*")
    block.check_kept_off(block.read_abc_dont_use(log), CELLS)
    with pytest.raises(BlockError, match="without -dont_use for DLYS2_1, so"):
        block.check_kept_off(block.read_abc_dont_use(log.replace("DLYS?_*", "DLYS4_*")), CELLS)


@pytest.mark.parametrize("log, problem", [
    ("", "0 abc commands"),
    (SYNTH_LOG.replace("abc -script", "abc_new -script"), "0 abc commands"),
    (SYNTH_LOG + SYNTH_LOG, "2 abc commands"),
    (SYNTH_LOG.replace(" -constr objects/ihp-sg13g2/pair/base/abc.constr -D 4000", " -dont_use"), "ends in -dont_use"),
])
def test_missing_or_garbled_synthesis_log_fails(log, problem):
    with pytest.raises(BlockError, match=problem):
        block.read_abc_dont_use(log)


def test_netlist_step(tmp_path, capsys):
    log = tmp_path / "synth.log"
    log.write_text(SYNTH_LOG)
    arguments = ["netlist", str(CASES / "rtl.v"), str(CASES / "netlist.v"), "--synth-log", str(log), "--cells", *CELLS]
    assert cli.main(arguments) == 0
    assert "netlist: DLYS2_1 2, DLYS4_1 2, PDLY2_1 2, as the RTL instantiates" in capsys.readouterr().out
    log.write_text(SYNTH_LOG.replace(" -dont_use DLYS2_1", ""))
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("boltcell: netlist: abc ran without -dont_use for DLYS2_1") and error.count("\n") == 1


def test_netlist_step_without_a_netlist_fails(tmp_path, capsys):
    code = cli.main(["netlist", str(CASES / "rtl.v"), str(tmp_path / "1_2_yosys.v"), "--synth-log",
                     str(CASES / "synth_log.txt"), "--cells", *CELLS])
    assert code == 1
    error = capsys.readouterr().err
    assert error.startswith("boltcell: netlist: cannot read") and error.count("\n") == 1


# RESIZER BUFFERS
BUFFERS = (CASES / "buffers.txt").read_text()
DLYS4_ROW = "DLYS4_1                                    2394.7 8.7e-12 1.9e-10 3780 DLYS4   -\n"
PDLY_ROW = "PDLY2_1                                    2400.0 8.7e-12 1.9e-10 3780 tapsel2 -\n"


def test_buffers_and_hold_choice_are_read():
    report = block.read_buffers(BUFFERS)
    assert len(report["buffers"]) == len(report["filtered"]) == 10
    assert report["filtered"]["DLYS2_1"] == "DLYS2"
    assert report["hold"] == "sg13g2_dlygate4sd3_1"
    assert block.check_buffers(report, ["DLYS2_1", "DLYS4_1"], ["PDLY2_1"]) == {"DLYS2_1": "DLYS2", "DLYS4_1": "DLYS4"}


def test_hold_cell_missing_from_either_table_fails():
    first, second = BUFFERS.index(DLYS4_ROW), BUFFERS.rindex(DLYS4_ROW)
    assert first < second
    for index, count, title in ((first, "that", "buffer report"), (second, "after", "filtered buffer report")):
        text = BUFFERS[:index] + BUFFERS[index + len(DLYS4_ROW):]
        text = text.replace(f"There are 10 buffers {count}", f"There are 9 buffers {count}")
        with pytest.raises(BlockError, match=f"DLYS4_1 is not in the resizer's {title}"):
            block.check_buffers(block.read_buffers(text), ["DLYS2_1", "DLYS4_1"], ["PDLY2_1"])


def test_pdly_listed_as_a_buffer_fails():
    text = BUFFERS.replace(DLYS4_ROW, DLYS4_ROW + PDLY_ROW).replace("There are 10 buffers", "There are 11 buffers")
    with pytest.raises(BlockError, match="PDLY2_1 is listed as a buffer"):
        block.check_buffers(block.read_buffers(text), ["DLYS2_1", "DLYS4_1"], ["PDLY2_1"])


@pytest.mark.parametrize("old, new, problem", [
    (DLYS4_ROW, "", "the Buffer Report lists 9 buffers where it counts 10"),
    ("2375.2 5.3e-12", "lots 5.3e-12", "a row of the Buffer Report is not read"),
    ("DLYS2   -\n", "DLYS2\n", "a row of the Buffer Report is not read"),
    ("There are 10 buffers after", "Some buffers after", "the Filtered Buffer Report gives no count"),
    ("Filtered Buffer Report:", "Filtered Report:", "0 'Filtered Buffer Report' sections"),
    ("sg13g2_dlygate4sd3_1 is the buffer chosen", "- is the buffer chosen", "chose no buffer for hold fixing"),
    ("sg13g2_dlygate4sd3_1 is the buffer chosen", "sg13g2_dlygate4sd3_1 is chosen", "0 hold buffer choices"),
])
def test_garbled_buffer_report_fails(old, new, problem):
    assert old in BUFFERS
    with pytest.raises(BlockError, match=problem):
        block.read_buffers(BUFFERS.replace(old, new, 1))


@pytest.mark.parametrize("number", ["2375.2.1", "nan", "inf", "-2375.2", "2_375.2", "2375.", ".2", "٢٣٧٥"])
def test_buffer_row_with_no_decimal_number_fails(number):
    with pytest.raises(BlockError, match="a row of the Buffer Report is not read"):
        block.read_buffers(BUFFERS.replace("2375.2 5.3e-12", f"{number} 5.3e-12", 1))


@pytest.mark.parametrize("old, new", [("5.3e-12", "nan"), ("5.3e-12", "5.3e"), ("1.6e-10", "1.6e-1.0"),
                                      ("3780 DLYS2", "3780.0 DLYS2"), ("3780 DLYS2", "-3780 DLYS2"),
                                      ("3780 DLYS2", "3_780 DLYS2")])
def test_buffer_row_with_a_garbled_field_fails(old, new):
    row = BUFFERS.index("DLYS2_1 ")
    text = BUFFERS[:row] + BUFFERS[row:].replace(old, new, 1)
    with pytest.raises(BlockError, match="a row of the Buffer Report is not read"):
        block.read_buffers(text)


def test_buffer_row_with_a_field_of_400_digits_fails():
    row = "DLYS2_1                                    2375.2 5.3e-12 1.6e-10 3780 DLYS2   -"
    with pytest.raises(BlockError, match=f"a number is out of range: '{row.replace('2375.2', '9' * 400)}'"):
        block.read_buffers(BUFFERS.replace("2375.2 5.3e-12", "9" * 400 + " 5.3e-12", 1))


def test_buffer_count_of_5000_digits_fails():
    with pytest.raises(BlockError, match="the Buffer Report lists 10 buffers where it counts 1000"):
        block.read_buffers(BUFFERS.replace("There are 10 buffers that", "There are 1" + "0" * 5000 + " buffers that"))


def test_leakage_of_zero_as_printed_is_read():
    text = BUFFERS.replace("5.3e-12 1.6e-10", "5.3e-12 0.0e+00", 1)
    assert block.read_buffers(text)["buffers"]["DLYS2_1"] == "DLYS2"


def test_buffer_listed_twice_fails():
    row = "DLYS2_1                                    2375.2 5.3e-12 1.6e-10 3780 DLYS2   -\n"
    text = BUFFERS.replace(row, row + row, 1).replace("There are 10 buffers that", "There are 11 buffers that")
    with pytest.raises(BlockError, match="the Buffer Report lists DLYS2_1 twice"):
        block.read_buffers(text)


def test_empty_or_doubled_buffer_report_fails():
    with pytest.raises(BlockError, match="0 'Buffer Report' sections"):
        block.read_buffers("")
    with pytest.raises(BlockError, match="2 'Buffer Report' sections"):
        block.read_buffers(BUFFERS + BUFFERS)


def test_hold_step(tmp_path, capsys):
    arguments = ["hold", str(CASES / "buffers.txt"), "--buffers", "DLYS2_1", "DLYS4_1", "--not-buffers", "PDLY2_1"]
    assert cli.main(arguments) == 0
    assert "hold: sg13g2_dlygate4sd3_1 is the buffer chosen for hold fixing" in capsys.readouterr().out
    arguments[1] = str(tmp_path / "4_1_cts.log")
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("boltcell: hold: cannot read") and error.count("\n") == 1
