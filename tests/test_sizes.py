from pathlib import Path

import pytest

from boltcell import cellsource, rules, sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizes"
TABLE = rules.load(ROOT / "rules" / "sg13g2.toml")
DEFAULTS = {"wn": 0.96, "wp": 1.23, "ln": 0.13, "lp": 0.13, "fingers": 1}


def check(path):
    sizes.check(TABLE, cellsource.load(path, DEFAULTS))


def refusal(name):
    path = CASES / f"{name}.toml"
    with pytest.raises(sizes.SizeError) as caught:
        check(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: cell ")
    assert "\n" not in message
    return message


# LIMITS OF THE TABLE
def test_limits_follow_the_table():
    assert TABLE.grid == 5
    assert TABLE["Act.a"] == 150 and TABLE["Gat.a"] == 130
    assert TABLE.nmos_row()[1] - TABLE.nmos_row()[0] == 960
    assert TABLE.pmos_row()[1] - TABLE.pmos_row()[0] == 1230
    assert sizes.MAX_SITES * TABLE.t("site") == 30720


def test_size_error_is_a_cell_source_error():
    assert issubclass(sizes.SizeError, cellsource.CellSourceError)


# EACH LIMIT, JUST INSIDE AND JUST PAST
@pytest.mark.parametrize("name", [
    "wn_at_act_a", "wn_at_nmos_row", "wp_at_pmos_row", "ln_at_gat_a",
    "inverter_16_fingers", "row_at_limit", "columns_at_limit",
])
def test_just_inside_passes(name):
    check(CASES / f"{name}.toml")


@pytest.mark.parametrize("name, fragment", [
    ("wn_under_act_a", "cell WN_UNDER_ACT_A: stage 0 (out Y): wn 0.145 um is less than Act.a (0.150 um)"),
    ("wn_over_nmos_row", "stage 0 (out Y): wn 0.965 um is wider than the NMOS row window (0.960 um)"),
    ("wp_over_pmos_row", "stage 0 (out Y): wp 1.235 um is wider than the PMOS row window (1.230 um)"),
    ("ln_under_gat_a", "stage 0 (out Y): ln 0.125 um is less than Gat.a (0.130 um)"),
    ("wn_off_grid", "stage 0 (out Y): wn 0.151 um is off the 0.005 um grid"),
    ("wp_tiny", "stage 0 (out Y): wp 0.0001 um is less than Act.a (0.150 um)"),
    ("ln_finer_than_nm", "stage 0 (out Y): ln 0.1301 um is off the 0.005 um grid (finer than 1 nm)"),
    ("ln_short", "stage 0 (out Y): ln 0.05 um is less than Gat.a (0.130 um)"),
    ("wn_wide", "stage 0 (out Y): wn 1.5 um is wider than the NMOS row window (0.960 um)"),
    ("lp_longer_than_cell", "stage 0 (out Y): lp 40.0 um is longer than the 64-site limit (30.720 um)"),
])
def test_size_past_its_limit_fails(name, fragment):
    assert fragment in refusal(name)


# ROW LENGTH
def test_eight_deep_stack_of_sixteen_fingers_overflows():
    # 128 columns of 0.13 um at Gat.b, two contacted ends and Act.b: 40.39 um
    message = refusal("stack_8_16_fingers")
    assert message.endswith(
        "cell STACK_8_16_FINGERS: stage 0 (out X): its columns take the row past the 64-site limit (30.720 um), "
        "the cell needs at least 40.390 um")


@pytest.mark.parametrize("name", ["row_over_limit_ln", "row_over_limit_lp"])
def test_row_just_past_the_limit_fails_on_the_longer_gate(name):
    # 5 nm more on each of the nine 0.95 um columns that end the row at exactly 64 sites
    assert refusal(name).endswith("stage 1 (out X): its columns take the row past the 64-site limit (30.720 um), "
                                  "the cell needs at least 30.765 um")


@pytest.mark.parametrize("name, stage", [
    ("overflow_middle", "stage 1 (out D2)"),  # 96 columns first, then one more crosses the limit
    ("overflow_last", "stage 2 (out X)"),  # the same stages in reverse
])
def test_overflow_names_the_stage_that_crosses_the_limit(name, stage):
    message = refusal(name)
    assert f": {stage}: its columns take the row past" in message
    assert message.endswith("the cell needs at least 31.090 um")


# COLUMNS
def test_one_column_past_the_limit_fails():
    # 16 columns of an eight-deep stack, 8 of a two-deep one and an inverter
    assert refusal("columns_over_limit").endswith(
        "cell COLUMNS_OVER_LIMIT: its stages have 25 gate columns with stacks and fingers, "
        "more than the 24 that a cell may have")


@pytest.mark.parametrize("name, columns", [("AND90", 90), ("OR45_AND2", 90), ("INV40", 40)])
def test_worst_sources_past_the_column_limit_are_refused(name, columns):
    path = ROOT / "tests" / "cases" / "bench" / f"{name}.toml"
    with pytest.raises(sizes.SizeError) as caught:
        check(path)
    assert str(caught.value) == (f"{path}: cell {name}: its stages have {columns} gate columns with stacks and "
                                 "fingers, more than the 24 that a cell may have")


def test_row_limit_is_checked_before_the_column_limit():
    assert "its columns take the row past" in refusal("stack_8_16_fingers")


# ORDER OF SIZE FAULTS
@pytest.mark.parametrize("name, fragment", [
    ("first_under_act_a", "stage 0 (out D1): wn 0.145 um is less than Act.a"),
    ("first_over_nmos_row", "stage 0 (out D1): wn 1.5 um is wider than the NMOS row window"),
])
def test_first_bad_stage_is_named(name, fragment):
    assert fragment in refusal(name)


# CELLS OF THE PROJECT
LIBRARY = sorted((ROOT / "cells").glob("*.toml"))


def test_library_is_there():
    assert [path.stem for path in LIBRARY] == ["DLYS2_1", "DLYS4_1", "PDLY2_1"]


@pytest.mark.parametrize("path", LIBRARY + [
    ROOT / "tests" / "cases" / "cells" / f"{name}.toml" for name in ("AOI_BANG", "DLYS2_2", "FA_DUAL", "FA_MIRROR")])
def test_project_cells_pass(path):
    check(path)


def test_small_cell_fails():
    path = ROOT / "tests" / "cases" / "cells" / "SMALL.toml"
    with pytest.raises(sizes.SizeError, match=r"cell SMALL: stage 0 \(out D1\): wn 0.005 um is less than Act.a"):
        check(path)
