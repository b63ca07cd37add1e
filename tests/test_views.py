from pathlib import Path

import pytest

from boltcell import views
from boltcell.views import ViewError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"
PORTS = ["X", "A", "VDD", "VSS"]
LEF = (CASES / "DLYS2_1.lef").read_text()
SCRIPT = (ROOT / "tests" / "cases" / "build" / "DLYS2_1.tcl").read_text()
SCHEMATIC = (ROOT / "tests" / "cases" / "build" / "DLYS2_1.spice").read_text()
GATES = {"MN0": "A", "MP0": "A", "MN1": "A", "MP1": "A", "MN2": "D1", "MP2": "D1"}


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


# DEVICES OF THE SCRIPT
def test_script_names_the_devices_of_every_column_in_order():
    devices = views.script_devices(SCRIPT, "DLYS2_1")
    assert devices == GATES and list(devices) == ["MN0", "MP0", "MN1", "MP1", "MN2", "MP2"]


def without(text, line):
    assert text.count(line) == 1
    return text.replace(line, "")


@pytest.mark.parametrize("text, problem", [
    (without(SCRIPT, "# DEVICES\n"), "0 DEVICES sections, not one"),
    (SCRIPT.replace("# NWELL\n", "# DEVICES\n# gate A nmos MN9 pmos MP9\n\n# NWELL\n"), "2 DEVICES sections, not one"),
    (SCRIPT.replace("# gate A nmos MN1 pmos MP1\n", "# gate A nmos MN1\n"), "not read: '# gate A nmos MN1'"),
    (SCRIPT.replace("# gate D1 nmos MN2 pmos MP2\n", "# gate D1 nmos MN1 pmos MP2\n"), "places device MN1 twice"),
    (SCRIPT.replace("# DEVICES\n", "# DEVICES\n\n"), "names no device"),
])
def test_garbled_devices_section_is_refused(text, problem):
    with pytest.raises(ViewError, match=problem):
        views.script_devices(text, "DLYS2_1")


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


def test_devices_of_the_schematic_match_the_script():
    assert views.schematic_devices(SCHEMATIC, "DLYS2_1") == GATES
    views.check_devices(GATES, views.schematic_devices(SCHEMATIC, "DLYS2_1"), "DLYS2_1")


@pytest.mark.parametrize("end", [".ends\n\n  \n", ".ENDS\n", ".ends DLYS2_1\n"])
def test_schematic_may_end_in_blank_lines_or_a_named_ends(end):
    assert views.schematic_devices(without(SCHEMATIC, ".ends\n") + end, "DLYS2_1") == GATES


@pytest.mark.parametrize("kept", range(len(SCHEMATIC.splitlines())))  # lines kept from the start
def test_schematic_cut_short_is_refused(kept):
    text = "".join(SCHEMATIC.splitlines(keepends=True)[:kept])
    with pytest.raises(ViewError, match="does not end in .ends, so it is cut short"):
        views.schematic_devices(text, "DLYS2_1")


@pytest.mark.parametrize("text, problem", [
    (SCHEMATIC.replace(".ends\n", "+ m=2\n.ends\n"), "not read: '\\+ m=2'"),
    (SCHEMATIC.replace(".ends\n", ".param w=1\n.ends\n"), "not read: '.param w=1'"),
    (SCHEMATIC.replace(".ends\n", "XMN9 X A VSS\n.ends\n"), "not read: 'XMN9 X A VSS'"),
    ("XMN9 X A VSS VSS sg13_lv_nmos\n" + SCHEMATIC, "not read: 'XMN9"),
    (SCHEMATIC.replace(".ends\n", "XMN0 X A VSS VSS sg13_lv_nmos\n.ends\n"), "has device MN0 twice"),
    (without(SCHEMATIC, ".subckt DLYS2_1 X A VDD VSS\n"), "exactly one .subckt DLYS2_1"),
    (SCHEMATIC.replace(".ends\n", ".ends DLYS4_1\n"), "does not end in .ends"),
    (SCHEMATIC + "* after the end\n", "does not end in .ends"),
    (SCHEMATIC + ".ends\n", "not read: '.ends'"),
])
def test_garbled_schematic_is_refused(text, problem):
    with pytest.raises(ViewError, match=problem):
        views.schematic_devices(text, "DLYS2_1")


@pytest.mark.parametrize("order, first", [(list(GATES), "MN0"), (list(reversed(GATES)), "MN2")])
def test_first_device_missing_from_the_schematic_in_script_order(order, first):
    lines = [line for line in SCHEMATIC.splitlines(keepends=True) if not line.startswith(("XMN0 ", "XMN2 "))]
    schematic = views.schematic_devices("".join(lines), "DLYS2_1")
    with pytest.raises(ViewError, match=f"the schematic of DLYS2_1 lacks device {first} of the Magic script"):
        views.check_devices({device: GATES[device] for device in order}, schematic, "DLYS2_1")


def test_device_on_another_gate_is_refused():
    schematic = views.schematic_devices(SCHEMATIC.replace("XMP2 X D1 ", "XMP2 X A "), "DLYS2_1")
    with pytest.raises(ViewError, match="has device MP2 on gate A, not on D1 as in the Magic script"):
        views.check_devices(GATES, schematic, "DLYS2_1")


def test_device_that_the_script_does_not_place_is_refused():
    script = {device: gate for device, gate in GATES.items() if device != "MP1"}
    with pytest.raises(ViewError, match="has device MP1, which the Magic script does not place"):
        views.check_devices(script, views.schematic_devices(SCHEMATIC, "DLYS2_1"), "DLYS2_1")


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


def test_remove_takes_every_view_it_can_then_raises(tmp_path):
    for path in views.paths(tmp_path, "CELL").values():
        views.stage(path, "x")
        views.commit(path)
    tcl = views.paths(tmp_path, "CELL")["tcl"]
    tcl.unlink()
    tcl.mkdir()
    with pytest.raises(IsADirectoryError):
        views.remove(tmp_path, "CELL")
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


def test_remove_takes_every_view_and_partial_file_of_one_cell_only(tmp_path):
    for cell in ("CELL", "OTHER"):
        for path in views.paths(tmp_path, cell).values():
            views.stage(path, "x")
            views.commit(path)
    views.stage(views.paths(tmp_path, "CELL")["lef"], "half")
    views.remove(tmp_path, "CELL")
    left = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert left == ["gds/OTHER.gds", "lef/OTHER.lef", "mag/OTHER.tcl", "spice/OTHER.spice"]


def test_remove_takes_the_views_made_from_the_layout(tmp_path):
    # the extracted netlist and model of the cell and every Liberty that holds it; the other
    # cell's netlist and model and a Liberty without the cell stay
    made = {"extracted/CELL.spice": "x", "extracted/OTHER.spice": "x", "verilog/CELL.v": "x", "verilog/OTHER.v": "x",
            "lib/bolt_typ_1p20V_25C.lib": "library (bolt) {\n  cell (OTHER) {\n  }\n  cell (CELL) {\n  }\n}\n",
            "lib/bolt_fast_1p32V_m40C.lib": 'library (bolt) {\n  cell ("CELL") {\n  }\n}\n',
            "lib/kit_typ_1p20V_25C.lib": "library (kit) {\n  cell (CELL_1) {\n  }\n}\n"}
    for name, text in made.items():
        views.stage(tmp_path / name, text)
        views.commit(tmp_path / name)
    views.stage(tmp_path / "verilog" / "CELL.v", "half")
    views.remove(tmp_path, "CELL")
    left = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert left == ["extracted/OTHER.spice", "lib/kit_typ_1p20V_25C.lib", "verilog/OTHER.v"]


# PIN ACCESS
TRACKS = (CASES / "TRACKS.lef").read_text()


def access(text, pins, width=1920, margin=240):
    views.check_pin_access(text, "TRACKS", pins, width, 3780, 480, 420, margin)


@pytest.mark.parametrize("cell", ["DLYS2_1", "DLYS4_1", "PDLY2_1"])
def test_committed_pins_hold_two_track_points(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    ports = views.subckt_ports((ROOT / "spice" / f"{cell}.spice").read_text(), cell)
    width = round(float(text.split("SIZE ")[1].split()[0]) * 1000)
    views.check_pin_access(text, cell, [p for p in ports if p not in ("VDD", "VSS")], width, 3780, 480, 420, 240)


def test_track_points_of_a_pin_count_edges_and_each_point_once():
    rects = views.pin_rects(TRACKS, "TRACKS", "X")
    assert views.track_points(rects, 1920, 3780, 480, 420, 240) == [(1440, 1260), (1440, 1680), (1440, 2100)]
    assert views.track_points(views.pin_rects(TRACKS, "TRACKS", "B"), 1920, 3780, 480, 420, 240) == [(960, 840)]
    access(TRACKS, ["X", "A"])


@pytest.mark.parametrize("margin, holds", [(480, True), (485, False)])
def test_track_point_at_the_margin_counts_from_either_side(margin, holds):
    # A sits at x 0.48 from the left side and X at x 1.44, 0.48 from the right side
    for pin in ("A", "X"):
        if holds:
            access(TRACKS, [pin], margin=margin)
        else:
            with pytest.raises(ViewError, match=f"pin {pin} of TRACKS holds 0 track points"):
                access(TRACKS, [pin], margin=margin)


@pytest.mark.parametrize("old, new", [("0.400 2.020 0.560 2.560", "0.400 2.020 0.475 2.560"),
                                      ("0.400 2.020 0.560 2.560", "0.400 2.020 0.560 2.515")])
def test_rect_just_short_of_a_track_point_loses_it(old, new):
    access(TRACKS.replace(old, old.replace("2.560", "2.520")), ["A"])
    with pytest.raises(ViewError, match="pin A of TRACKS holds [01] track points"):
        access(TRACKS.replace(old, new), ["A"])


@pytest.mark.parametrize("pins", [["A", "B"], ["B", "A"]])
def test_pin_with_one_point_fails_in_either_order(pins):
    with pytest.raises(ViewError, match="pin B of TRACKS holds 1 track points"):
        access(TRACKS, pins)


@pytest.mark.parametrize("old, new, problem", [
    ("RECT 0.400 2.020 0.560 2.560 ;", "RECT 0.400 2.020 0.560 ;", "not read"),
    ("RECT 0.400 2.020 0.560 2.560 ;", "POLYGON 0.4 2.0 0.5 2.0 0.5 2.5 ;", "not read"),
    ("      LAYER Metal1 ;\n        RECT 0.400", "        RECT 0.400", "before any LAYER"),
    ("PIN A\n", "PIN A_gone\n", "no pin A"),
    ("END TRACKS\n", "", "no complete MACRO"),
])
def test_garbled_or_missing_pin_fails(old, new, problem):
    assert old in TRACKS
    with pytest.raises(ViewError, match=problem):
        access(TRACKS.replace(old, new), ["A"])


def test_pin_on_metal2_alone_holds_no_point():
    text = TRACKS.replace("      LAYER Metal1 ;\n        RECT 0.400", "      LAYER Metal2 ;\n        RECT 0.400")
    with pytest.raises(ViewError, match="pin A of TRACKS holds 0 track points"):
        access(text, ["A"])
