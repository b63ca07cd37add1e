from pathlib import Path

import pytest

from boltcell import views
from boltcell.views import ViewError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"
PORTS = ["X", "A", "VDD", "VSS"]
LEF = (CASES / "DLYS2_1.lef").read_text()


def check_lef(text, ports=PORTS, width=1920, height=3780):
    views.check_lef(text, "DLYS2_1", ports, width, height, "CoreSite")


# MAGIC SCRIPT
def test_committed_script_is_complete():
    assert views.check_script((ROOT / "mag" / "DLYS2_1.tcl").read_text(), "DLYS2_1") == 1920


@pytest.mark.parametrize("left_off", [96, 5, 1])  # lines cut from the end
def test_script_cut_short_is_refused(left_off):
    lines = (ROOT / "mag" / "DLYS2_1.tcl").read_text().splitlines()
    with pytest.raises(ViewError, match="does not end in its end line"):
        views.check_script("\n".join(lines[:-left_off]) + "\n", "DLYS2_1")


def test_script_of_another_cell_is_refused():
    text = (ROOT / "mag" / "DLYS2_1.tcl").read_text()
    with pytest.raises(ViewError, match="end line"):
        views.check_script(text, "DLYS4_1")


@pytest.mark.parametrize("bbox, problem", [
    ("", "0 FIXED_BBOX lines"),
    ('property FIXED_BBOX "0 0 1.920 3.780"\nproperty FIXED_BBOX "0 0 1.920 3.780"\n', "2 FIXED_BBOX lines"),
    ('property FIXED_BBOX "0.480 0 1.920 3.780"\n', "does not start at 0 0"),
    ('property FIXED_BBOX "0 0 1.92 3.78"\n', "does not start at 0 0"),
])
def test_script_box_must_be_one_and_at_the_origin(bbox, problem):
    text = "drc off\n" + bbox + views.end_line("CELL") + "\n"
    with pytest.raises(ViewError, match=problem):
        views.check_script(text, "CELL")


def test_empty_script_is_refused():
    with pytest.raises(ViewError):
        views.check_script("", "CELL")


# SCHEMATIC
def test_ports_in_schematic_order():
    assert views.subckt_ports((ROOT / "spice" / "DLYS2_1.spice").read_text(), "DLYS2_1") == PORTS


@pytest.mark.parametrize("text", [
    "",
    "* no subcircuit\n",
    ".subckt DLYS4_1 X A VDD VSS\n.ends\n",
    ".subckt DLYS2_1 X A VDD VSS\n.ends\n.subckt DLYS2_1 X A VDD VSS\n.ends\n",
    ".subckt\n",
])
def test_schematic_without_exactly_one_subcircuit_is_refused(text):
    with pytest.raises(ViewError, match="exactly one .subckt DLYS2_1"):
        views.subckt_ports(text, "DLYS2_1")


# LEF
def test_lef_of_the_template_passes():
    check_lef(LEF)


@pytest.mark.parametrize("line", ["SITE CoreSite ;", "SYMMETRY X Y ;", "CLASS CORE ;", "ORIGIN 0.000 0.000 ;"])
def test_lef_without_a_placement_statement_fails(line):
    assert LEF.count(f"  {line}\n") == 1
    with pytest.raises(ViewError, match=f"lacks '{line}'"):
        check_lef(LEF.replace(f"  {line}\n", ""))


def test_lef_of_magic_without_a_site_fails():
    # what a script cut after its ports gave: a block of no site or symmetry
    text = LEF.replace("CLASS CORE ;", "CLASS BLOCK ;").replace("  SYMMETRY X Y ;\n", "").replace("  SITE CoreSite ;\n", "")
    with pytest.raises(ViewError, match="lacks"):
        check_lef(text)


@pytest.mark.parametrize("width, height", [(1915, 3780), (1925, 3780), (1920, 3775), (1920, 3785), (2400, 3780)])
def test_lef_size_must_equal_the_cell(width, height):
    with pytest.raises(ViewError, match="has SIZE 1.920 BY 3.780"):
        check_lef(LEF, width=width, height=height)


def test_lef_without_size_fails():
    with pytest.raises(ViewError, match="0 SIZE statements"):
        check_lef(LEF.replace("  SIZE 1.920 BY 3.780 ;\n", ""))


@pytest.mark.parametrize("first, second", [("A", "X"), ("X", "A")])
def test_lef_names_the_first_missing_port_in_schematic_order(first, second):
    text = LEF.replace("PIN A\n", "PIN A_gone\n").replace("END A\n", "END A_gone\n")
    text = text.replace("PIN X\n", "PIN X_gone\n").replace("END X\n", "END X_gone\n")
    with pytest.raises(ViewError, match=f"no pin {first}$"):
        check_lef(text, ports=[first, second, "VDD", "VSS"])


def test_lef_with_a_pin_the_schematic_lacks_fails():
    with pytest.raises(ViewError, match="pin A that the schematic does not"):
        check_lef(LEF, ports=["X", "VDD", "VSS"])


def test_lef_pin_without_metal1_fails():
    head, tail = LEF.split("  PIN A\n")
    body, rest = tail.split("  END A\n")
    bare = "\n".join(line for line in body.splitlines() if "RECT" not in line) + "\n"
    with pytest.raises(ViewError, match="no Metal1 shape on pin A"):
        check_lef(head + "  PIN A\n" + bare + "  END A\n" + rest)


@pytest.mark.parametrize("text", ["", "garbage\n", LEF.replace("END DLYS2_1\n", ""), LEF.replace("MACRO DLYS2_1", "MACRO DLYS4_1")])
def test_lef_without_a_complete_macro_fails(text):
    with pytest.raises(ViewError, match="no complete MACRO DLYS2_1"):
        check_lef(text)


# FILES
def test_staged_view_appears_only_when_committed(tmp_path):
    target = views.paths(tmp_path, "CELL")["gds"]
    views.stage(target, b"\x00\x02")
    assert not target.exists()
    views.commit(target)
    assert target.read_bytes() == b"\x00\x02"
    assert sorted(path.name for path in target.parent.iterdir()) == ["CELL.gds"]


def test_remove_takes_every_view_and_partial_file_of_one_cell_only(tmp_path):
    for cell in ("CELL", "OTHER"):
        for path in views.paths(tmp_path, cell).values():
            views.stage(path, "x")
            views.commit(path)
    views.stage(views.paths(tmp_path, "CELL")["lef"], "half")
    views.remove(tmp_path, "CELL")
    left = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert left == ["gds/OTHER.gds", "lef/OTHER.lef", "mag/OTHER.tcl", "spice/OTHER.spice"]
