from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import cellsource, euler, layout, magic, placement, route, schematic, sizes
from .rules import Rules

GROWTH_SITES = 2  # sites added one at a time to a cell that does not route
PLACEMENTS = 8  # placements routed at one width, best first


@dataclass
class Built:
    cell: object
    nets: object
    cover: object
    plan: object
    placement: object
    routed: object
    tcl: str
    spice: str


def defaults(rules: Rules) -> dict:
    """Sizes of a stage that gives none: the full rows at the least L, one finger."""
    nmos, pmos = rules.nmos_row(), rules.pmos_row()
    return {"wn": (nmos[1] - nmos[0]) / 1000, "wp": (pmos[1] - pmos[0]) / 1000,
            "ln": rules["Gat.a"] / 1000, "lp": rules["Gat.a"] / 1000, "fingers": 1}


def build(rules: Rules, source: Path) -> Built:
    source = Path(source)
    cell = cellsource.load(source, defaults(rules))
    sizes.check(rules, cell)
    if cell.name != source.stem:
        raise cellsource.CellSourceError(
            f"{source}: cell {cell.name}: the name differs from the file name {source.name}, "
            "and every view is named by the cell")
    covers = euler.least_covers(cell)
    for cover in covers:
        problems = euler.check(cover.nets, cover.trails)
        if problems:
            raise layout.LayoutError(f"{cell.name}: invalid trail cover: {problems[0]}")
    ports = list(cell.outputs) + list(cell.inputs)

    try:
        least = layout.cell_sites(rules, layout.row_length(rules, covers[0].nets, covers[0].trails))
    except layout.LayoutError as error:
        raise layout.LayoutError(f"{cell.name}: {error}") from None
    tried = 0
    last_error = None
    for sites in range(least, least + GROWTH_SITES + 1):
        plans, dropped = placement.plans(rules, cell.name, covers, sites)
        for plan in plans[:PLACEMENTS]:
            drawn = layout.place(rules, plan.cover.nets, plan.trails, cell.name, sites)
            tried += 1
            try:
                routed = route.route(rules, drawn, ports)
            except route.RouteError as error:
                last_error = error
                continue
            tcl = magic.write(drawn, routed, cell, schematic.source_name(source), rules.t("height"))
            spice = schematic.write(cell, plan.cover.nets, plan.trails)
            return Built(cell, plan.cover.nets, plan.cover, plan, drawn, routed, tcl, spice)
        if not plans and last_error is None:
            wall = dropped[0].wall
            last_error = (f"every one of its {len(dropped)} placements asks more nets to cross a trail than it can "
                          f"pass, the nearest {len(wall.crossing)} nets ({', '.join(wall.crossing)}) across the link "
                          f"of {wall.net} at x {wall.x1 / 1000:.3f} um, which passes {wall.capacity}")
    raise layout.LayoutError(f"{cell.name} does not route in {least + GROWTH_SITES} sites "
                             f"({tried} placements routed): {last_error}")
