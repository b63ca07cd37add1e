import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import accuracy  # noqa: E402
from accuracy import AccuracyError  # noqa: E402
from boltcell import characterise  # noqa: E402
from boltcell.liberty import Table  # noqa: E402

SETTINGS = characterise.settings(ROOT / "rules" / "characterise.toml")
FLAT = Table((0.1, 0.2), (0.001, 0.01), ((0.1, 0.1), (0.1, 0.1)))
MEASURED = {"delay1": 1e-10, "slew1": 2e-11, "delay2": 3e-10, "slew2": 4e-11}


def test_edge_points_of_the_grid():
    points = accuracy.edge_points(SETTINGS)
    # the first and last transition at every load, the others at the least and largest load
    assert sum(len(loads) for loads in points.values()) == 7 + 7 + 5 * 2
    assert points[0] == list(range(7)) and points[3] == [0, 6]


def test_figures_follow_the_sense():
    assert accuracy.figures(MEASURED, "positive_unate") == pytest.approx(
        {"cell_rise": 0.1, "rise_transition": 0.02, "cell_fall": 0.3, "fall_transition": 0.04})
    assert accuracy.figures(MEASURED, "negative_unate") == pytest.approx(
        {"cell_fall": 0.1, "fall_transition": 0.02, "cell_rise": 0.3, "rise_transition": 0.04})


def test_error_is_the_table_against_the_run():
    # the table reads 0.1 ns against a run of 0.0995 ns: 0.5025 % high
    (name, library, value, error), = accuracy.errors({"cell_rise": FLAT}, 0.15, 0.005, {"cell_rise": 0.0995})
    assert (name, library, value) == ("cell_rise", pytest.approx(0.1), 0.0995)
    assert error == pytest.approx(100 * 0.0005 / 0.0995)


def test_missing_table_or_bad_run_fails():
    with pytest.raises(AccuracyError, match="no cell_fall table"):
        accuracy.errors({"cell_rise": FLAT}, 0.15, 0.005, {"cell_fall": 0.1})
    with pytest.raises(AccuracyError, match="simulated as -0.1 ns"):
        accuracy.errors({"cell_rise": FLAT}, 0.15, 0.005, {"cell_rise": -0.1})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_larger_error_either_way_in_either_order(order):
    rows = [("a", "cell_rise", 1.0, 1.0, 0.4), ("b", "cell_fall", 1.0, 1.0, -0.6)]
    assert accuracy.worst([rows[index] for index in order])[0] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(AccuracyError, match="no point"):
        accuracy.worst([])


def test_reference_run_spaces_its_edges_as_the_characteriser_does():
    arc = characterise.Arc("X", "A", "positive_unate", ((),))
    row = characterise.Row("DLYS2_1", ("X", "A", "VDD", "VSS"), characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0),
                           SETTINGS, arc, (), 0.0966, tuple(SETTINGS.loads), Path("n.spice"))
    job = accuracy.reference_run(row, 0.001)
    # twice the 0.161 ns ramp, 2 ns and 40 ns a pF: 2.362 ns between the edges and after the fall
    stop = 0.1 + 3 * (0.322 + 2 + 0.04)
    assert f"tran 0.2p {stop:.6g}n 0 0.2p" in job.deck.splitlines()
    assert job.windows == ((pytest.approx(2.362), pytest.approx(2.362)),)
