import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def review():
    spec = importlib.util.spec_from_file_location("run_review", ROOT / "benches" / "review" / "run_review.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# KIT LIBERTY INTERPOLATION
def test_bilinear_at_an_off_grid_point_matches_a_hand_calculation(review):
    table = ([0.0, 1.0], [0.0, 2.0], [[10.0, 30.0], [50.0, 90.0]])
    # u = 0.25, v = 0.5: 0.375 * 10 + 0.125 * 50 + 0.375 * 30 + 0.125 * 90 = 32.5
    assert review.bilinear(table, 0.25, 1.0) == pytest.approx(32.5)


def test_bilinear_keeps_slew_and_load_apart(review):
    table = ([0.0, 1.0], [0.0, 1.0], [[0.0, 100.0], [10.0, 110.0]])
    assert review.bilinear(table, 1.0, 0.0) == pytest.approx(10.0)
    assert review.bilinear(table, 0.0, 1.0) == pytest.approx(100.0)


def test_bilinear_refuses_a_point_past_the_table(review):
    table = ([0.0, 1.0], [0.0, 1.0], [[0.0, 1.0], [1.0, 2.0]])
    assert review.bilinear(table, 1.0, 1.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        review.bilinear(table, 1.0001, 0.5)


def test_kit_liberty_reproduces_the_plan_figure_of_buf_1(review):
    text = review.liberty_path().read_text()
    _, tables = review.liberty_cell(text, "sg13g2_buf_1")
    rise = review.bilinear(tables["cell_rise"], 0.0966, 0.005)
    fall = review.bilinear(tables["cell_fall"], 0.0966, 0.005)
    assert (rise + fall) / 2 == pytest.approx(0.0952, abs=0.00005)
    assert rise < fall  # rise 94.8 ps and fall 95.6 ps, as the note tabulates


# FIGURES
def test_missing_and_garbled_figures_fail_the_run(review):
    assert review.need({"a": 1.0}, "a") == 1.0
    assert review.FAILED == []
    assert review.need({}, "b") is None
    assert review.number("1.5e-10") == pytest.approx(1.5e-10)
    assert review.number("nan?") is None
    assert review.number(None) is None
    assert len(review.FAILED) == 3


# SHORTEST INTERVAL
def within_five_percent_or_2ps(base):
    return max(0.05 * base, 2e-12)


def test_shortest_interval_is_where_every_longer_one_holds(review):
    rows = [("0.3n", -10e-12, 150e-12), ("0.4n", -7.4e-12, 150e-12), ("0.5n", -7.6e-12, 150e-12), ("1n", -1e-12, 150e-12)]
    # 5 % of 150 ps is 7.5 ps: 0.4 ns holds alone, but 0.5 ns does not, so the answer is 1 ns
    assert review.shortest(rows, within_five_percent_or_2ps) == "1n"


def test_shortest_interval_just_inside_and_just_past_the_bound(review):
    inside = [("0.4n", -7.5e-12, 150e-12), ("1n", 0.0, 150e-12)]
    past = [("0.4n", -7.51e-12, 150e-12), ("1n", 0.0, 150e-12)]
    assert review.shortest(inside, within_five_percent_or_2ps) == "0.4n"
    assert review.shortest(past, within_five_percent_or_2ps) == "1n"


def test_shortest_interval_counts_slower_and_faster_edges_alike(review):
    faster = [("0.4n", -8e-12, 150e-12), ("1n", 0.0, 150e-12)]
    slower = [("0.4n", 8e-12, 150e-12), ("1n", 0.0, 150e-12)]
    assert review.shortest(faster, within_five_percent_or_2ps) == review.shortest(slower, within_five_percent_or_2ps) == "1n"


def test_filtered_or_missing_edge_is_never_within_the_bound(review):
    rows = [("0.2n", None, 150e-12), ("1n", 0.0, 150e-12)]
    assert review.shortest(rows, within_five_percent_or_2ps) == "1n"
    assert review.shortest([("20n", None, 150e-12)], within_five_percent_or_2ps) is None


def test_second_edge_runs_group_figures_by_interval(review):
    pairs = [("gap", "0.3n"), ("first_fall", "2e-10"), ("fall_rise_pulse", "filtered"),
             ("long_gap", "100n"), ("second_rise", "1.5e-10")]
    runs = review.second_edge_runs(pairs)
    assert runs == [{"gap": "0.3n", "long": False, "first_fall": "2e-10", "fall_rise_pulse": "filtered"},
                    {"gap": "100n", "long": True, "second_rise": "1.5e-10"}]


# HOLD COUNT
def test_hold_takes_the_shorter_edge_in_either_order(review):
    assert review.cells_for_target(150e-12, 200e-12) == (pytest.approx(150.0), 3)
    assert review.cells_for_target(200e-12, 150e-12) == (pytest.approx(150.0), 3)


def test_hold_count_at_and_just_past_a_whole_number(review):
    assert review.cells_for_target(200e-12, 300e-12)[1] == 2
    assert review.cells_for_target(199.9e-12, 300e-12)[1] == 3
