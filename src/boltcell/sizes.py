import math

from .cellsource import CellSourceError, _Where
from .expression import literals

MAX_SITES = 64  # widest cell, in sites
MAX_COLUMNS = 24  # gate columns of a cell, stacks and fingers included, which bounds the work of a build


class SizeError(CellSourceError):
    pass


def check(rules, cell) -> None:
    """Stop a cell whose device sizes the rule table cannot draw, before anything is placed."""
    where = _Where(cell.path, SizeError)
    where.cell = cell.name
    limit = MAX_SITES * rules.t("site")
    nmos, pmos = rules.nmos_row(), rules.pmos_row()
    windows = {"wn": (nmos[1] - nmos[0], "the NMOS row window"),
               "wp": (pmos[1] - pmos[0], "the PMOS row window")}

    # SIZES OF EVERY STAGE
    lengths = []
    for index, stage in enumerate(cell.stages):
        where.stage = (index, stage.out)
        for key in ("wn", "wp"):
            value = _value(where, key, getattr(stage, key))
            _at_least(where, key, value, rules["Act.a"], "Act.a")
            window, name = windows[key]
            if value * 1000 > window + 1e-6:
                where.fail(f"{key} {value} um is wider than {name} ({_um(window)} um)")
            _on_grid(where, key, value, rules.grid)
        gates = []
        for key in ("ln", "lp"):
            value = _value(where, key, getattr(stage, key))
            _at_least(where, key, value, rules["Gat.a"], "Gat.a")
            if value * 1000 > limit + 1e-6:
                where.fail(f"{key} {value} um is longer than the {MAX_SITES}-site limit ({_um(limit)} um)")
            gates.append(_on_grid(where, key, value, rules.grid))
        if isinstance(stage.fingers, bool) or not isinstance(stage.fingers, int) or stage.fingers < 1:
            where.fail(f"fingers must be a whole number of at least 1, not {stage.fingers!r}")
        lengths.append(max(gates))

    # ROW LENGTH
    # A lower bound only: every column at Gat.b from the next, one contacted end at each side of a
    # single trail, and half of Act.b at each side for abutment.
    ends = 2 * (rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]) + rules["Act.b"]
    columns = 0
    gate_total = 0
    overflow = None
    for index, stage in enumerate(cell.stages):
        count = sum(literal.depth for literal in literals(stage.tree)) * stage.fingers
        columns += count
        gate_total += count * lengths[index]
        width = ends + gate_total + (columns - 1) * rules["Gat.b"]
        if width > limit and overflow is None:
            overflow = index
    if overflow is not None:
        where.stage = (overflow, cell.stages[overflow].out)
        where.fail(f"its columns take the row past the {MAX_SITES}-site limit ({_um(limit)} um), "
                   f"the cell needs at least {_um(width)} um")

    # COLUMNS
    where.stage = None
    if columns > MAX_COLUMNS:
        where.fail(f"its stages have {columns} gate columns with stacks and fingers, "
                   f"more than the {MAX_COLUMNS} that a cell may have")


def _value(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        where.fail(f"{key} must be a positive size in um, not {value!r}")
    return value


def _at_least(where, key, value, least, rule):
    if value * 1000 < least - 1e-6:
        where.fail(f"{key} {value} um is less than {rule} ({_um(least)} um)")


def _on_grid(where, key, value, grid):
    """Size in nm. A size that cannot be drawn exactly is refused and never rounded."""
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6:
        where.fail(f"{key} {value} um is off the {_um(grid)} um grid (finer than 1 nm)")
    if nm % grid:
        where.fail(f"{key} {value} um is off the {_um(grid)} um grid")
    return nm


def _um(nm):
    return f"{nm / 1000:.3f}"
