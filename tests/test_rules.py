import re
from pathlib import Path

import pytest

from boltcell import cli, rules, views

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "rules" / "sg13g2.toml"
CASES = ROOT / "tests" / "cases" / "rules"


@pytest.fixture
def table_text():
    return TABLE.read_text()


def write(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


def replace_rule(text, name, value):
    pattern = rf'^("{re.escape(name)}" = {{ value = )[^,]+,'
    changed, count = re.subn(pattern, rf"\g<1>{value},", text, flags=re.M)
    assert count == 1
    return changed


def replace_template(text, key, value):
    changed, count = re.subn(rf"^{key} = [^#\n]+", f"{key} = {value}", text, flags=re.M)
    assert count == 1
    return changed


# LOADING
def test_table_loads_in_nanometres():
    table = rules.load(TABLE)
    assert table["Gat.b"] == 180
    assert table["Cnt.a"] == 160
    assert table["M1.d"] == 90000  # nm2
    assert table.t("height") == 3780
    assert table.t("psd_tie_band") == (-180, 180)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not found"):
        rules.load(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not a TOML file"):
        rules.load(write(tmp_path, "[rules\n"))


@pytest.mark.parametrize("name, fragment", [
    ("rule_nan", "rule Gat.b: nan is not a finite number"),
    ("rule_inf", "rule Cnt.a: inf is not a finite number"),
    ("grid_nan", "grid: nan is not a finite number"),
    ("grid_inf", "grid: inf is not a finite number"),
    ("template_nan", "template row_gap: nan is not a finite number"),
    ("template_inf", "template height: inf is not a finite number"),
    ("band_nan", "template psd_pmos_band: nan is not a finite number"),
    ("band_minus_inf", "template psd_tie_band: -inf is not a finite number"),
    ("area_too_large", "rule M1.d: value is too large"),
    ("binary", "not a TOML file (not UTF-8 text: invalid start byte at byte 0)"),
    ("deep_array", "not a TOML file (arrays or tables nest too deeply to read)"),
])
def test_garbled_case_fails_in_one_line(name, fragment):
    path = CASES / f"{name}.toml"
    with pytest.raises(rules.RuleError) as caught:
        rules.load(path)
    assert str(caught.value) == f"{path}: {fragment}"


def test_folder_fails():
    with pytest.raises(rules.RuleError) as caught:
        rules.load(CASES)
    assert str(caught.value) == f"{CASES}: cannot read the rule table (Is a directory)"


def test_missing_rule_fails(tmp_path, table_text):
    text = "\n".join(line for line in table_text.splitlines() if not line.startswith('"Cnt.f"'))
    with pytest.raises(rules.RuleError, match="missing rule Cnt.f"):
        rules.load(write(tmp_path, text))


def test_unknown_rule_fails(tmp_path, table_text):
    text = table_text.replace("\n[template]\n", '\n"Gat.z" = { value = 0.1, cite = "5.8 GatPoly" }\n\n[template]\n')
    with pytest.raises(rules.RuleError, match="unknown rule Gat.z"):
        rules.load(write(tmp_path, text))


def test_unknown_template_key_fails(tmp_path, table_text):
    with pytest.raises(rules.RuleError, match="unknown template key rail_pitch"):
        rules.load(write(tmp_path, table_text + "rail_pitch = 0.48\n"))


def test_missing_template_key_fails(tmp_path, table_text):
    text = "\n".join(line for line in table_text.splitlines() if not line.startswith("row_gap"))
    with pytest.raises(rules.RuleError, match="missing template key row_gap"):
        rules.load(write(tmp_path, text))


def test_rule_without_citation_fails(tmp_path, table_text):
    text = table_text.replace('"Gat.b" = { value = 0.18, cite = "5.8 GatPoly", ', '"Gat.b" = { value = 0.18, ')
    with pytest.raises(rules.RuleError, match="Gat.b cites no section"):
        rules.load(write(tmp_path, text))


@pytest.mark.parametrize("value", ['"0.18"', "true", "[0.18]"])
def test_non_number_fails(tmp_path, table_text, value):
    with pytest.raises(rules.RuleError, match="is not a number"):
        rules.load(write(tmp_path, replace_rule(table_text, "Gat.b", value)))


# LIMITS OF SIGN
@pytest.mark.parametrize("name", rules.RULE_NAMES)
def test_rule_at_zero_and_below_fails(tmp_path, table_text, name):
    for value in ("0.0", "-0.005"):
        path = write(tmp_path, replace_rule(table_text, name, value))
        with pytest.raises(rules.RuleError) as caught:
            rules.load(path)
        assert str(caught.value) == f"{path}: rule {name} must be positive, not {float(value)}"


@pytest.mark.parametrize("name", rules.RULE_NAMES)
def test_rule_at_its_least_positive_value_loads(tmp_path, table_text, name):
    least, nanometres = ("0.000001", 1) if name in rules.AREA_RULES else ("0.005", 5)  # 1 nm2, or one grid step
    assert rules.load(write(tmp_path, replace_rule(table_text, name, least)))[name] == nanometres


def test_rule_that_rounds_to_zero_nanometres_fails(tmp_path, table_text):
    with pytest.raises(rules.RuleError, match="rule Gat.b must be positive, not 1e-07"):
        rules.load(write(tmp_path, replace_rule(table_text, "Gat.b", "1e-07")))


@pytest.mark.parametrize("case, name", [("gat_b_zero", "Gat.b"), ("act_b_zero", "Act.b"), ("cnt_b_zero", "Cnt.b"),
                                        ("cnt_a_zero", "Cnt.a")])
def test_zero_space_or_width_stops_the_tcl_step_with_one_line(case, name, tmp_path, capsys):
    path = CASES / f"{case}.toml"
    code = cli.main(["tcl", str(ROOT / "cells" / "DLYS2_1.toml"), "--rules", str(path), "--out", str(tmp_path)])
    assert code == 1
    assert capsys.readouterr().err == f"boltcell: {path}: rule {name} must be positive, not 0.0\n"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", ["Gat.b", "Act.b", "Cnt.b", "Cnt.a"])
def test_one_grid_step_of_space_or_width_loads(name, tmp_path, table_text):
    assert rules.load(write(tmp_path, replace_rule(table_text, name, "0.005")))[name] == 5


def test_cell_builds_with_one_grid_step_of_gate_space(tmp_path, table_text, capsys):
    # one build stands for the four rules above, because each build takes up to 6 s
    table = write(tmp_path, replace_rule(table_text, "Gat.b", "0.005"))
    source = ROOT / "cells" / "DLYS2_1.toml"
    code = cli.main(["tcl", str(source), "--rules", str(table), "--out", str(tmp_path / "out")])
    assert code == 0, capsys.readouterr().err
    targets = views.paths(tmp_path / "out", "DLYS2_1")
    assert targets["tcl"].is_file() and targets["spice"].is_file()


@pytest.mark.parametrize("key", sorted(rules.POSITIVE))
def test_template_size_at_zero_and_below_fails(tmp_path, table_text, key):
    for value in ("0.0", "-0.005"):
        path = write(tmp_path, replace_template(table_text, key, value))
        with pytest.raises(rules.RuleError) as caught:
            rules.load(path)
        assert str(caught.value) == f"{path}: template {key} must be positive, not {float(value)}"


@pytest.mark.parametrize("key", sorted(rules.POSITIVE - {"height"}))
def test_template_size_of_one_grid_step_loads(tmp_path, table_text, key):
    assert rules.load(write(tmp_path, replace_template(table_text, key, "0.005"))).t(key) == 5


def test_cell_height_of_one_grid_step_fails_on_the_template_rules(tmp_path, table_text):
    # the table's own PMOS pSD band then lies above the cell
    with pytest.raises(rules.RuleError, match="template: the PMOS pSD band is nearer the well tie than pSD.d1"):
        rules.load(write(tmp_path, replace_template(table_text, "height", "0.005")))


NON_NEGATIVE = sorted(set(rules.TEMPLATE_SCALARS) - rules.POSITIVE)


def test_template_keys_that_may_be_zero():
    assert NON_NEGATIVE == ["nwell_bottom", "nwell_overhang", "nwell_top", "pin_margin", "psd_overhang", "row_gap"]


@pytest.mark.parametrize("key", ["nwell_overhang", "pin_margin", "psd_overhang", "row_gap"])
def test_template_key_at_zero_loads(tmp_path, table_text, key):
    assert rules.load(write(tmp_path, replace_template(table_text, key, "0.0"))).t(key) == 0


@pytest.mark.parametrize("key, rule", [("nwell_bottom", "NW.f"), ("nwell_top", "NW.e")])
def test_nwell_edge_at_zero_fails_on_the_template_rules(tmp_path, table_text, key, rule):
    with pytest.raises(rules.RuleError, match=f"template: .* {rule}"):
        rules.load(write(tmp_path, replace_template(table_text, key, "0.0")))


@pytest.mark.parametrize("key", NON_NEGATIVE)
def test_template_key_below_zero_fails(tmp_path, table_text, key):
    path = write(tmp_path, replace_template(table_text, key, "-0.005"))
    with pytest.raises(rules.RuleError) as caught:
        rules.load(path)
    assert str(caught.value) == f"{path}: template {key}: -0.005 is negative"


def test_signed_band_below_zero_loads_and_the_other_band_fails(tmp_path, table_text):
    table = rules.load(write(tmp_path, replace_template(table_text, "psd_tie_band", "[-0.185, 0.18]")))
    assert table.t("psd_tie_band") == (-185, 180)
    with pytest.raises(rules.RuleError, match="template psd_pmos_band: -0.005 is negative"):
        rules.load(write(tmp_path, replace_template(table_text, "psd_pmos_band", "[-0.005, 3.60]")))


def test_track_pitch_of_zero_stops_the_tcl_step_with_one_line(tmp_path, capsys):
    path = CASES / "track_x_zero.toml"
    code = cli.main(["tcl", str(ROOT / "cells" / "DLYS2_1.toml"), "--rules", str(path), "--out", str(tmp_path)])
    assert code == 1
    assert capsys.readouterr().err == f"boltcell: {path}: template track_x must be positive, not 0.0\n"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("value, problem", [("0.0", "grid must be positive, not 0.0"),
                                            ("-0.005", "grid must be positive, not -0.005")])
def test_grid_at_zero_and_below_fails(tmp_path, table_text, value, problem):
    with pytest.raises(rules.RuleError, match=problem):
        rules.load(write(tmp_path, table_text.replace("grid = 0.005", f"grid = {value}")))


def test_grid_of_one_nanometre_loads(tmp_path, table_text):
    assert rules.load(write(tmp_path, table_text.replace("grid = 0.005", "grid = 0.001"))).grid == 1


def test_grid_passes_and_off_grid_fails(tmp_path, table_text):
    assert rules.load(write(tmp_path, replace_rule(table_text, "Gat.b", "0.185")))["Gat.b"] == 185
    with pytest.raises(rules.RuleError, match="off the 0.005 um grid"):
        rules.load(write(tmp_path, replace_rule(table_text, "Gat.b", "0.183")))


def test_finer_than_a_nanometre_fails(tmp_path, table_text):
    with pytest.raises(rules.RuleError, match="finer than 1 nm"):
        rules.load(write(tmp_path, replace_rule(table_text, "Gat.b", "0.1805")))


def test_empty_band_fails(tmp_path, table_text):
    with pytest.raises(rules.RuleError, match="psd_pmos_band is empty"):
        rules.load(write(tmp_path, replace_template(table_text, "psd_pmos_band", "[3.60, 3.60]")))


# TEMPLATE AGAINST THE RULES
def test_well_tie_enclosure_at_and_past_its_limit(tmp_path, table_text):
    rules.load(write(tmp_path, replace_template(table_text, "nwell_top", "4.17")))
    with pytest.raises(rules.RuleError, match="NW.e"):
        rules.load(write(tmp_path, replace_template(table_text, "nwell_top", "4.165")))


def test_substrate_tie_band_at_and_past_its_limit(tmp_path, table_text):
    rules.load(write(tmp_path, replace_template(table_text, "psd_tie_band", "[-0.18, 0.18]")))
    with pytest.raises(rules.RuleError, match="pSD.c1"):
        rules.load(write(tmp_path, replace_template(table_text, "psd_tie_band", "[-0.18, 0.175]")))


# ROW WINDOWS
def test_nmos_row_window_matches_hand_values():
    # bottom: pSD band top 0.18 + pSD.j 0.30; top: NWell 1.75 - NW.d 0.31, under 1.76 - pSD.j 0.30 = 1.46
    assert rules.load(TABLE).nmos_row() == (480, 1440)


def test_pmos_row_window_matches_hand_values():
    # top: pSD band 3.60 - pSD.i 0.30; bottom: NMOS top 1.44 + row gap 0.63, above 1.75 + NW.c 0.31 = 2.06
    assert rules.load(TABLE).pmos_row() == (2070, 3300)


def test_nmos_row_follows_nw_d(tmp_path, table_text):
    table = rules.load(write(tmp_path, replace_rule(table_text, "NW.d", "0.35")))
    assert table.nmos_row() == (480, 1400)


def test_pmos_row_follows_nwell_when_it_binds(tmp_path, table_text):
    table = rules.load(write(tmp_path, replace_template(table_text, "row_gap", "0.5")))
    assert table.pmos_row() == (2060, 3300)
