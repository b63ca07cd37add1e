import re
from pathlib import Path

import pytest

from boltcell import rules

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


def test_zero_passes_and_negative_fails(tmp_path, table_text):
    rules.load(write(tmp_path, replace_rule(table_text, "pSD.d1", "0.0")))
    with pytest.raises(rules.RuleError, match="negative"):
        rules.load(write(tmp_path, replace_rule(table_text, "pSD.d1", "-0.005")))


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
