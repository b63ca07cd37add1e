import os
from pathlib import Path

import pytest

from boltcell import characterise, liberty
from boltcell.liberty import LibertyError, Table

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
SETTINGS = characterise.settings(ROOT / "rules" / "characterise.toml")
CORNERS = characterise.corners(ROOT / "signoff" / "bolt.limits.toml")
SQUARE = Table((1.0, 3.0), (10.0, 20.0), ((1.0, 2.0), (5.0, 10.0)))


# INTERPOLATION
def test_interpolation_at_the_grid_points_gives_the_values():
    assert [SQUARE.at(x, y) for x in (1, 3) for y in (10, 20)] == [1.0, 2.0, 5.0, 10.0]


def test_interpolation_off_the_grid_by_hand():
    # u = (2.5 - 1) / 2 = 0.75, v = (12 - 10) / 10 = 0.2:
    # 0.25 x 0.8 x 1 + 0.25 x 0.2 x 2 + 0.75 x 0.8 x 5 + 0.75 x 0.2 x 10 = 0.2 + 0.1 + 3 + 1.5 = 4.8
    assert SQUARE.at(2.5, 12) == pytest.approx(4.8)


@pytest.mark.parametrize("x, y, expected", [(0.0, 10.0, -1.0), (5.0, 10.0, 9.0), (1.0, 30.0, 3.0), (1.0, 0.0, 0.0)])
def test_extrapolation_is_linear_past_either_end(x, y, expected):
    assert SQUARE.at(x, y) == pytest.approx(expected)


def test_kit_buffer_at_the_reference_point():
    # The kit's sg13g2_buf_1 at typ between loads 0.001 and 0.0234 pF at 0.0966 ns:
    # rise 0.0829743 + (0.004 / 0.0224) x (0.149228 - 0.0829743) = 0.0948053 ns and the fall
    # likewise 0.0955982 ns, whose mean of 95.2 ps is the architecture's figure for the cell.
    kit = liberty.read(KIT / "sg13g2_stdcell_typ_1p20V_25C.lib")
    tables = liberty.arc_tables(kit, "sg13g2_buf_1", "X", "A")
    rise, fall = tables["cell_rise"].at(0.0966, 0.005), tables["cell_fall"].at(0.0966, 0.005)
    assert rise == pytest.approx(0.0948053, abs=1e-7)
    assert fall == pytest.approx(0.0955982, abs=1e-7)
    assert 1000 * (rise + fall) / 2 == pytest.approx(95.2, abs=0.05)


def test_our_table_at_an_off_grid_point_by_hand():
    # DLYS2_1's cell_rise at typ between transitions 0.0966 and 0.174 ns and loads 0.001 and
    # 0.0234 pF, taken at 0.13 ns and 0.01 pF, against the bilinear sum worked from the four values
    found = liberty.arc_tables(liberty.read(ROOT / "lib" / "bolt_typ_1p20V_25C.lib"), "DLYS2_1", "X", "A")["cell_rise"]
    assert found.index_1[1:3] == (0.0966, 0.174) and found.index_2[:2] == (0.001, 0.0234)
    q11, q12, q21, q22 = found.values[1][0], found.values[1][1], found.values[2][0], found.values[2][1]
    u = (0.13 - 0.0966) / (0.174 - 0.0966)
    v = (0.01 - 0.001) / (0.0234 - 0.001)
    assert (round(u, 4), round(v, 4)) == (0.4315, 0.4018)
    hand = q11 + u * (q21 - q11) + v * (q12 - q11) + u * v * (q22 - q21 - q12 + q11)
    assert found.at(0.13, 0.01) == pytest.approx(hand, rel=1e-12)
    assert min(q11, q12, q21, q22) < found.at(0.13, 0.01) < max(q11, q12, q21, q22)


# READING
GOOD = """library (small) {
  time_unit : "1ns";
  cell (C) {
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2");
          values ( \\
            "1, 2", \\
            "3, 4" \\
          );
        }
      }
    }
  }
}
"""


def test_small_library_reads():
    library = liberty.parse(GOOD)
    timing = library.one("cell", "C").one("pin", "X").one("timing")
    assert library.attributes["time_unit"] == "1ns"
    assert liberty.table(timing.one("cell_rise")) == Table((0.1, 0.2), (1.0, 2.0), ((1.0, 2.0), (3.0, 4.0)))


@pytest.mark.parametrize("text, problem", [
    (GOOD[:-3], "ends inside a group"),
    (GOOD + "extra ;", "after the end"),
    (GOOD.replace('"3, 4"', '"3, x"'), "not a list of numbers"),
    (GOOD.replace('"3, 4"', '"3"'), "not 2 rows of 2"),
    (GOOD.replace('index_1 ("0.1, 0.2")', 'index_1 ("0.2, 0.1")'), "rising order"),
    (GOOD.replace('index_2 ("1, 2");\n', ""), "lacks index_1, index_2 or values"),
    (GOOD.replace("cell (C) {", "cell (C) { ="), "unexpected"),
])
def test_garbled_library_fails(text, problem):
    with pytest.raises(LibertyError, match=problem):
        liberty.table(liberty.parse(text).one("cell", "C").one("pin", "X").one("timing").one("cell_rise"))


def test_arc_must_be_there_once():
    library = liberty.parse(GOOD)
    with pytest.raises(LibertyError, match="0 arcs B to X"):
        liberty.arc_tables(library, "C", "X", "B")
    with pytest.raises(LibertyError, match="0 groups cell \\(D\\)"):
        liberty.arc_tables(library, "D", "X", "A")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.read(tmp_path / "none.lib")


# WRITING
def small_cell():
    grid = [[float(10 * i + j) for j in range(7)] for i in range(7)]
    timing = {"related": "A", "sense": "positive_unate", "when": "!S", "sdf_cond": "S == 1'b0", "cell_rise": grid,
              "rise_transition": grid, "cell_fall": grid, "fall_transition": grid}
    row = [0.001 * (index + 1) for index in range(7)]
    return {"name": "C", "footprint": "CDLY", "area": 7.2576, "leakage": 80.0,
            "leakages": [{"when": "!A&!S", "value": 100.0}, {"when": "A&S", "value": 60.0}],
            "inputs": [{"name": "A", "capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019,
                        "max_transition": 2.5074, "powers": []},
                       {"name": "S", "capacitance": 0.003, "rise_capacitance": 0.003, "fall_capacitance": 0.003,
                        "max_transition": 2.5074, "powers": [{"when": "A", "rise_power": row, "fall_power": row[::-1]}]}],
            "output": {"name": "X", "function": "A", "max_capacitance": 0.3, "loads": list(SETTINGS.loads),
                       "timings": [timing], "powers": [{"related": "A", "when": "!S", "rise_power": grid,
                                                         "fall_power": grid}]}}


def test_written_library_reads_back():
    text = liberty.write("bolt_small", CORNERS[1], SETTINGS, [small_cell()], "boltcell lib C")
    library = liberty.parse(text)
    assert library.args == ["bolt_small"]
    assert library.attributes["nom_voltage"] == "1.08" and library.attributes["nom_temperature"] == "125"
    thresholds = {key: library.attributes[key] for key in library.attributes if key.endswith("_pct_rise")}
    assert thresholds == {"input_threshold_pct_rise": "50", "output_threshold_pct_rise": "50",
                          "slew_lower_threshold_pct_rise": "20", "slew_upper_threshold_pct_rise": "80"}
    cell = library.one("cell", "C")
    assert cell.attributes["area"] == "7.2576"
    assert [group.attributes["when"] for group in cell.find("leakage_power")] == ["!A&!S", "A&S"]
    tables = liberty.arc_tables(library, "C", "X", "A", "!S")
    assert tables["cell_fall"].values[3][1] == 31.0
    assert tables["cell_rise"].index_1 == SETTINGS.transitions
    power = cell.one("pin", "S").one("internal_power")
    assert power.attributes["when"] == "A"
    assert power.one("fall_power").complex["values"] == [["0.007, 0.006, 0.005, 0.004, 0.003, 0.002, 0.001"]]
    assert power.one("rise_power").complex["index_1"] == [[", ".join(f"{value:g}" for value in SETTINGS.transitions)]]
    assert cell.attributes["cell_footprint"] == "CDLY"
    timing = cell.one("pin", "X").one("timing")
    assert (timing.attributes["when"], timing.attributes["sdf_cond"]) == ("!S", "S == 1'b0")
    assert text.startswith("/* Generated by boltcell's characteriser (boltcell lib C)")


def test_committed_libraries_hold_every_arc_and_corner():
    for corner in CORNERS:
        library = liberty.read(ROOT / "lib" / f"bolt_{corner.name}.lib")
        assert library.args == [f"bolt_{corner.name}"]
        assert float(library.attributes["nom_voltage"]) == corner.vdd
        assert sorted(cell.args[0] for cell in library.find("cell")) == ["DLYS2_1", "DLYS4_1", "PDLY2_1"]
        for condition in ("S", "!S", ""):
            liberty.arc_tables(library, "PDLY2_1", "X", "A", condition)
