import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from boltcell import characterise, liberty, second_edge
from boltcell.cellsource import CellSourceError, load
from boltcell.second_edge import Case, SecondEdgeError, cases, delays, figures, ratio, reference

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "second_edge"
DEFAULTS = {"wn": 0.96, "wp": 1.23, "ln": 0.13, "lp": 0.13, "fingers": 1}
SETTING = characterise.settings(ROOT / "rules" / "characterise.toml")

RISE = Case("DLYS2_1", "A", "X", (), "rise", "rise", 0.55, 1)
FALL = Case("DLYS2_1", "A", "X", (), "fall", "fall", 0.55, 1)
EARLY = Case("PDLY2_1", "A", "X", (("S", 0),), "rise", "rise", 0.45, 1)
LATE = Case("PDLY2_1", "A", "X", (("S", 1),), "rise", "rise", 0.45, 1)


def worst(measured: dict, expected: dict, case_list=(RISE,)) -> float:
    return dict(figures(list(case_list), measured, expected))["error_ratio"]


def small():
    path = CASES / "small.lib"
    return [(path, liberty.read(path))]


def library_cells():
    return second_edge.cells(ROOT, second_edge.library(ROOT)[0])


# CELL SOURCE KEY

def test_every_cell_of_the_library_states_its_interval():
    for cell in library_cells():
        assert cell.interval is not None and cell.interval > 0, cell.name


def test_interval_is_optional_but_the_bench_needs_it(tmp_path):
    text = (ROOT / "cells" / "DLYS2_1.toml").read_text()
    path = tmp_path / "DLYS2_1.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("shortest_interval_ns")))
    cell = load(path, DEFAULTS)
    assert cell.interval is None
    with pytest.raises(SecondEdgeError, match="states no shortest_interval_ns"):
        cases([cell])


@pytest.mark.parametrize("value, read", [("0.55", 0.55), ("1", 1.0), ("10", 10.0), ("10.0001", None), ("0", None),
                                         ("-0.5", None), ("nan", None), ("inf", None), ("1e400", None),
                                         ("true", None), ('"0.55"', None), ("[0.55]", None), ("550", None),
                                         ("1" + "0" * 400, None)])
def test_interval_is_a_positive_number_of_ns_with_a_bound(value, read, tmp_path):
    text = (ROOT / "cells" / "DLYS2_1.toml").read_text()
    path = tmp_path / "DLYS2_1.toml"
    path.write_text("\n".join(f"shortest_interval_ns = {value}" if line.startswith("shortest_interval_ns") else line
                              for line in text.splitlines()) + "\n")
    if read is None:
        with pytest.raises(CellSourceError, match="shortest_interval_ns must be a positive number of ns, at most 10,"):
            load(path, DEFAULTS)
    else:
        assert load(path, DEFAULTS).interval == read


# An interval at least the spacing of the characteriser's edges repeats what the Liberty
# measured, so the row would pass by construction.
def test_every_interval_is_shorter_than_the_characteriser_spacing():
    for path in sorted((ROOT / "cells").glob("*.toml")):
        cell = load(path, DEFAULTS)
        units = characterise.drive_units(cell)
        least = SETTING.probe_window(SETTING.transitions[0], SETTING.loads[0] * units)
        grid = [SETTING.probe_window(transition, load * units)
                for transition in SETTING.transitions for load in SETTING.loads]
        assert least == min(grid)
        assert cell.interval < least, (cell.name, cell.interval, least)


# DECK

def test_committed_deck_is_written_from_the_cells():
    assert (ROOT / second_edge.DECK).read_text() == second_edge.committed_deck(ROOT)


def test_bench_point_is_on_the_characterisation_grid():
    assert second_edge.TRANSITION in SETTING.transitions
    assert second_edge.LOAD in SETTING.loads


def test_deck_runs_both_edges_of_every_cell_and_code():
    found = cases(library_cells())
    assert {case.name for case in found} >= {"dlys2_1_rise", "dlys2_1_fall", "pdly2_1_s0_rise", "pdly2_1_s0_fall",
                                             "pdly2_1_s1_rise", "pdly2_1_s1_fall"}
    text = (ROOT / second_edge.DECK).read_text()
    for case in found:
        start = "{vdd}" if case.input_edge == "rise" else "0"
        assert f"V{case.name} a_{case.name} 0 PWL(0 {start} " in text
        assert f".meas tran {case.name}_delay " in text
    assert "Xpdly2_1_s1_rise x_pdly2_1_s1_rise a_pdly2_1_s1_rise vdd vdd 0 PDLY2_1" in text


# FIGURES

@pytest.mark.parametrize("expected, delay, past", [
    (0.300, 0.315001, True), (0.300, 0.314999, False), (0.300, 0.284999, True), (0.300, 0.285001, False),
    (0.020, 0.022001, True), (0.020, 0.021999, False), (0.020, 0.017999, True), (0.020, 0.018001, False),
])
def test_limit_is_five_percent_or_two_ps(expected, delay, past):
    assert (worst({RISE.name: delay}, {RISE.name: expected}) > 1) == past


def test_both_signs_of_an_error_count_alike():
    assert ratio(0.303, 0.3) == pytest.approx(ratio(0.297, 0.3)) == pytest.approx(0.2)
    assert ratio(0.0205, 0.02) == pytest.approx(ratio(0.0195, 0.02)) == pytest.approx(0.25)


@pytest.mark.parametrize("order", [(RISE, FALL), (FALL, RISE)])
def test_worst_case_is_taken_in_either_order(order):
    measured = {RISE.name: 0.2 * (1 + 0.05 * 0.3), FALL.name: 0.2 * (1 - 0.05 * 0.7)}
    expected = {RISE.name: 0.2, FALL.name: 0.2}
    found = dict(figures(list(order), measured, expected))
    assert found["dlys2_1_rise_ratio"] == pytest.approx(0.3)
    assert found["dlys2_1_fall_ratio"] == pytest.approx(0.7)
    assert found["error_ratio"] == pytest.approx(0.7)
    assert found["dlys2_1_fall_delay_ps"] == pytest.approx(193.0)
    assert found["dlys2_1_fall_liberty_ps"] == pytest.approx(200.0)


def test_no_case_is_no_pass():
    with pytest.raises(SecondEdgeError, match="no case"):
        figures([], {}, {})


# MEASURES

def test_measures_are_read_in_ns():
    found = delays((CASES / "run_log.txt").read_text(), [RISE, FALL, EARLY])
    assert found == pytest.approx({"dlys2_1_rise": 0.2116, "dlys2_1_fall": 0.201507, "pdly2_1_s0_rise": 0.159703})


def test_missing_measure_fails():
    with pytest.raises(SecondEdgeError, match="^measure pdly2_1_s1_rise_delay was not printed$"):
        delays((CASES / "run_log.txt").read_text(), [RISE, LATE])


def test_failed_measure_fails():
    text = "\n".join(line for line in (CASES / "run_log.txt").read_text().splitlines() if not line.startswith("dlys2_1_rise"))
    text += "\n .meas tran dlys2_1_rise_delay trig v(a_dlys2_1_rise) val=0.6 rise=1 failed!\n"
    with pytest.raises(SecondEdgeError, match="measure dlys2_1_rise_delay failed, so DLYS2_1 made no second rise"):
        delays(text, [RISE])


@pytest.mark.parametrize("garbled, problem", [("2.116.0e-10", "is not a number: '2.116.0e-10'"),
                                              ("nan", "is nan, not a delay"), ("0.000000e+00", "not a delay"),
                                              ("-2.116000e-10", "not a delay")])
def test_garbled_measure_fails(garbled, problem):
    text = (CASES / "run_log.txt").read_text().replace("2.116000e-10", garbled)
    with pytest.raises(SecondEdgeError, match=problem):
        delays(text, [RISE])


# LIBERTY

def test_liberty_value_is_the_grid_point():
    groups = small()
    assert [reference(groups, case) for case in (RISE, FALL, EARLY)] == [0.2, 0.3, 0.16]


@pytest.mark.parametrize("case, problem", [
    (Case("HOLD1_1", "A", "X", (), "rise", "rise", 0.5, 1), "0 files hold cell HOLD1_1, not one"),
    (LATE, "no cell_rise of PDLY2_1 A to X when S: 0 timing groups, not one"),
    (Case("PDLY2_1", "A", "X", (("S", 0),), "fall", "fall", 0.45, 1),
     "no cell_fall of PDLY2_1 A to X when !S: .* 0 groups cell_fall, not one"),
    (Case("DLYS4_1", "A", "X", (), "rise", "rise", 1.25, 1), "no grid point at 0.0966 ns .* would be interpolated"),
    (Case("DLYS2_1", "A", "X", (), "rise", "rise", 0.55, 2), "no grid point at 0.0966 ns and 0.0468 pF"),
])
def test_missing_liberty_value_fails(case, problem):
    with pytest.raises(SecondEdgeError, match=problem):
        reference(small(), case)


def test_missing_liberty_file_fails(tmp_path):
    for folder in ("cells", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "bolt.toml").write_text(
        '[library]\ncells = ["DLYS2_1"]\n\n[[corner]]\nname = "typ_1p20V_25C"\nlib = ["lib/bolt_typ_1p20V_25C.lib"]\n')
    shutil.copy(CASES / "run_log.txt", tmp_path / "run.log")
    with pytest.raises(SecondEdgeError, match="cannot read .*lib/bolt_typ_1p20V_25C.lib"):
        second_edge.post(tmp_path, "typ_1p20V_25C", tmp_path)
    with pytest.raises(SecondEdgeError, match="corner 'slow_1p08V_125C' is not in"):
        second_edge.post(tmp_path, "slow_1p08V_125C", tmp_path)


# POST SCRIPT

def test_post_judges_every_case_against_the_committed_liberty(tmp_path):
    names, corners = second_edge.library(ROOT)
    corner = "typ_1p20V_25C"
    groups = [(path, liberty.read(path)) for path in corners[corner]]
    found = cases(library_cells())
    log = [f"{case.name}_delay = {1.01 * reference(groups, case) * 1e-9:.9e} targ= 1e-09 trig= 1e-09" for case in found]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    figures_found = dict(second_edge.post(ROOT, corner, tmp_path))
    assert len(figures_found) == 3 * len(found) + 1
    for case in found:
        assert figures_found[f"{case.name}_ratio"] == pytest.approx(0.2, rel=1e-6), case.name
    assert figures_found["error_ratio"] == pytest.approx(0.2, rel=1e-6)


def test_post_script_fails_with_one_line(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "second_edge.py"), "post"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("second_edge: cannot read ")
    assert "run.log" in done.stderr
