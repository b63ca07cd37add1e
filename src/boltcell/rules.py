from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

RULE_NAMES = (
    "NW.c", "NW.d", "NW.e", "NW.f",
    "Act.a", "Act.b",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "pSD.c", "pSD.c1", "pSD.d1", "pSD.i", "pSD.j",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c1", "M1.d",
)
RULE_KEYS = {"value", "cite", "what", "unit"}
AREA_RULES = {"M1.d"}

TEMPLATE_SCALARS = (
    "height", "site", "rail_width", "tie_height", "tie_contact_pitch",
    "nwell_bottom", "nwell_top", "nwell_overhang", "psd_overhang",
    "row_gap", "track_x", "track_y", "pin_margin",
)
TEMPLATE_BANDS = ("psd_tie_band", "psd_pmos_band")
SIGNED = {"psd_tie_band"}
# Sizes and pitches. The other scalars (positions, overhangs, the row gap and the pin margin) may be zero.
POSITIVE = {"height", "site", "rail_width", "tie_height", "tie_contact_pitch", "track_x", "track_y"}


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    path: str
    grid: int
    values: dict  # rule name -> nm (area rules in nm2)
    template: dict  # key -> nm, or (low, high) in nm

    def __getitem__(self, name: str) -> int:
        return self.values[name]

    def t(self, key: str):
        return self.template[key]

    # ROW WINDOWS
    def nmos_row(self) -> tuple[int, int]:
        """NMOS Activ window: pSD.j from both pSD bands, NW.d below NWell."""
        bottom = self.template["psd_tie_band"][1] + self["pSD.j"]
        top = min(self.template["psd_pmos_band"][0] - self["pSD.j"],
                  self.template["nwell_bottom"] - self["NW.d"])
        return bottom, top

    def pmos_row(self) -> tuple[int, int]:
        """PMOS Activ window: pSD.i inside the band, NW.c inside NWell, the row gap above the NMOS row."""
        bottom = max(self.template["psd_pmos_band"][0] + self["pSD.i"],
                     self.template["nwell_bottom"] + self["NW.c"],
                     self.nmos_row()[1] + self.template["row_gap"])
        top = min(self.template["psd_pmos_band"][1] - self["pSD.i"],
                  self.template["nwell_top"] - self["NW.c"])
        return bottom, top

    def row_margin(self) -> int:
        """Activ to each side of the cell: half of Act.b, and pSD.c inside the pSD band's overhang."""
        return max(self["Act.b"] // 2, self["pSD.c"] - self.template["psd_overhang"])

    # COLUMN ARITHMETIC
    def contact_span(self) -> int:
        """Least Activ across a contact."""
        return self["Cnt.a"] + 2 * self["Cnt.c"]


def _number(where: str, value, grid_nm: int | None, area: bool = False, signed: bool = False,
            positive: bool = False) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{where}: {value!r} is not a number")
    if isinstance(value, float) and not math.isfinite(value):
        raise RuleError(f"{where}: {value} is not a finite number")
    if positive and value <= 0:
        raise RuleError(f"{where} must be positive, not {value}")
    if value < 0 and not signed:
        raise RuleError(f"{where}: {value} is negative")
    scale = 1e6 if area else 1e3
    try:
        scaled = value * scale
    except OverflowError:
        scaled = math.inf
    if not math.isfinite(scaled):
        raise RuleError(f"{where}: value is too large")
    nm = round(scaled)
    if abs(nm - scaled) > 1e-6 * scale:
        raise RuleError(f"{where}: {value} is finer than 1 nm")
    if positive and nm <= 0:
        raise RuleError(f"{where} must be positive, not {value}")
    if grid_nm and not area and nm % grid_nm:
        raise RuleError(f"{where}: {value} is off the {grid_nm / 1000:g} um grid")
    return nm


def load(path: str | Path) -> Rules:
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table not found") from None
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise RuleError(f"{path}: not a TOML file (not UTF-8 text: {error.reason} at byte {error.start})") from None
    except RecursionError:
        raise RuleError(f"{path}: not a TOML file (arrays or tables nest too deeply to read)") from None
    except ValueError as error:
        raise RuleError(f"{path}: not a TOML file ({error})") from None

    unknown = set(data) - {"grid", "rules", "template"}
    if unknown:
        raise RuleError(f"{path}: unknown key {sorted(unknown)[0]}")
    for key in ("grid", "rules", "template"):
        if key not in data:
            raise RuleError(f"{path}: missing key {key}")
    grid = _number(f"{path}: grid", data["grid"], None, positive=True)

    # RULES
    rules = data["rules"]
    if not isinstance(rules, dict):
        raise RuleError(f"{path}: [rules] is not a table")
    for name in rules:
        if name not in RULE_NAMES:
            raise RuleError(f"{path}: unknown rule {name}")
    values = {}
    for name in RULE_NAMES:
        if name not in rules:
            raise RuleError(f"{path}: missing rule {name}")
        entry = rules[name]
        if not isinstance(entry, dict) or "value" not in entry:
            raise RuleError(f"{path}: rule {name} has no value")
        extra = set(entry) - RULE_KEYS
        if extra:
            raise RuleError(f"{path}: rule {name} has unknown key {sorted(extra)[0]}")
        if not isinstance(entry.get("cite", ""), str) or not entry.get("cite"):
            raise RuleError(f"{path}: rule {name} cites no section")
        values[name] = _number(f"{path}: rule {name}", entry["value"], grid, area=name in AREA_RULES, positive=True)

    # TEMPLATE
    template_in = data["template"]
    if not isinstance(template_in, dict):
        raise RuleError(f"{path}: [template] is not a table")
    known = set(TEMPLATE_SCALARS) | set(TEMPLATE_BANDS)
    for key in template_in:
        if key not in known:
            raise RuleError(f"{path}: unknown template key {key}")
    template = {}
    for key in TEMPLATE_SCALARS:
        if key not in template_in:
            raise RuleError(f"{path}: missing template key {key}")
        template[key] = _number(f"{path}: template {key}", template_in[key], grid, positive=key in POSITIVE)
    for key in TEMPLATE_BANDS:
        if key not in template_in:
            raise RuleError(f"{path}: missing template key {key}")
        band = template_in[key]
        if not isinstance(band, list) or len(band) != 2:
            raise RuleError(f"{path}: template {key} must be [low, high]")
        low, high = (_number(f"{path}: template {key}", v, grid, signed=key in SIGNED) for v in band)
        if low >= high:
            raise RuleError(f"{path}: template {key} is empty")
        template[key] = (low, high)

    result = Rules(str(path), grid, values, template)
    _check_template(result)
    return result


def _check_template(rules: Rules) -> None:
    """The template must itself keep the well and implant rules that the ties depend on."""
    t = rules.template
    height, tie = t["height"], t["tie_height"]
    problems = []
    if t["nwell_top"] - (height + tie // 2) < rules["NW.e"]:
        problems.append("NWell encloses the well tie by less than NW.e")
    if t["nwell_bottom"] - tie // 2 < rules["NW.f"]:
        problems.append("NWell is nearer the substrate tie than NW.f")
    if t["psd_tie_band"][1] - tie // 2 < rules["pSD.c1"]:
        problems.append("the tie's pSD band encloses its Activ by less than pSD.c1")
    if (height - tie // 2) - t["psd_pmos_band"][1] < rules["pSD.d1"]:
        problems.append("the PMOS pSD band is nearer the well tie than pSD.d1")
    nmos, pmos = rules.nmos_row(), rules.pmos_row()
    if nmos[1] - nmos[0] < rules["Act.a"] or pmos[1] - pmos[0] < rules["Act.a"]:
        problems.append("a row window is narrower than Act.a")
    if problems:
        raise RuleError(f"{rules.path}: template: {problems[0]}")
