from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import cellsource, euler, layout, magic, placement, route, schematic, sizes
from .rules import Rules

GROWTH_SITES = 2  # sites added one at a time to a cell that does not route
PLACEMENTS = 8  # placements routed at one width, best first, each in both orientations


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
    work: dict = field(default_factory=dict)


def defaults(rules: Rules) -> dict:
    """Sizes of a stage that gives none: the full rows at the least L, one finger."""
    nmos, pmos = rules.nmos_row(), rules.pmos_row()
    return {"wn": (nmos[1] - nmos[0]) / 1000, "wp": (pmos[1] - pmos[0]) / 1000,
            "ln": rules["Gat.a"] / 1000, "lp": rules["Gat.a"] / 1000, "fingers": 1}


def build(rules: Rules, source: Path, visits: int = route.VISITS, work: dict | None = None) -> Built:
    """Cover, placement and routes of one cell source, with the counts of its work in work.

    work, when given, is filled in as the build goes, so that a caller reads
    the counts of a build that stops too.
    """
    source = Path(source)
    work = {} if work is None else work
    work.update({"states": 0, "choices": 0, "covers": 0, "arrangements": 0, "routes": 0, "visits": 0})
    cell = cellsource.load(source, defaults(rules))
    sizes.check(rules, cell)
    if cell.name != source.stem:
        raise cellsource.CellSourceError(
            f"{source}: cell {cell.name}: the name differs from the file name {source.name}, "
            "and every view is named by the cell")
    covers = euler.least_covers(cell)
    work.update({"states": covers[0].searched, "choices": covers[0].choices, "covers": len(covers)})
    for cover in covers:
        problems = euler.check(cover.nets, cover.trails)
        if problems:
            raise layout.LayoutError(f"{cell.name}: invalid trail cover: {problems[0]}")
    ports = list(cell.outputs) + list(cell.inputs)

    try:
        row = layout.row_length(rules, covers[0].nets, covers[0].trails)
    except layout.LayoutError as error:
        raise layout.LayoutError(f"{cell.name}: {error}") from None
    least = layout.cell_sites(rules, row)
    if least > sizes.MAX_SITES:
        raise layout.LayoutError(f"{cell.name}: its least row of {row / 1000:.3f} um needs {least} sites, "
                                 f"more than the {sizes.MAX_SITES}-site limit")
    widest = min(least + GROWTH_SITES, sizes.MAX_SITES)
    routing = route.Work(visits)
    last_error = None
    for sites in range(least, widest + 1):
        plans, dropped = placement.plans(rules, cell.name, covers, sites)
        work["arrangements"] += len(plans) + len(dropped)
        # the best placements as enumerated first, then their mirror images
        tries = [(plan, plan.trails) for plan in plans[:PLACEMENTS]]
        tries += [(plan, placement.mirror(plan.trails)) for plan in plans[:PLACEMENTS]
                  if placement.mirror(plan.trails) != plan.trails]
        for plan, trails in tries:
            drawn = layout.place(rules, plan.cover.nets, trails, cell.name, sites)
            work["routes"] += 1
            try:
                routed = route.route(rules, drawn, ports, work=routing)
            except route.RouteError as error:
                last_error = error
                continue
            except route.RouteLimit as error:
                raise layout.LayoutError(f"{cell.name} stopped routing at {sites} sites "
                                         f"({work['routes']} placements routed): {error}") from None
            finally:
                work["visits"] = routing.visits
            tcl = magic.write(drawn, routed, cell, schematic.source_name(source), rules.t("height"))
            spice = schematic.write(cell, plan.cover.nets, trails)
            return Built(cell, plan.cover.nets, plan.cover, plan, drawn, routed, tcl, spice, work)
        if not plans and last_error is None:
            wall = dropped[0].wall
            last_error = (f"every one of its {len(dropped)} placements asks more nets to cross a trail than it can "
                          f"pass, the nearest {len(wall.crossing)} nets ({', '.join(wall.crossing)}) across the link "
                          f"of {wall.net} at x {wall.x1 / 1000:.3f} um, which passes {wall.capacity}")
    raise layout.LayoutError(f"{cell.name} does not route in {widest} sites "
                             f"({work['routes']} placements routed): {last_error}")
