from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import cellsource, euler, layout, magic, route, schematic, sizes
from .rules import Rules

GROWTH_SITES = 3
SHIFTS = (0, -40, 40, -80, 80)


@dataclass
class Built:
    cell: object
    nets: object
    cover: object
    placement: object
    routed: object
    tcl: str
    spice: str


def defaults(rules: Rules) -> dict:
    """Sizes of a stage that gives none: the full rows at the least L, one finger."""
    nmos, pmos = rules.nmos_row(), rules.pmos_row()
    return {"wn": (nmos[1] - nmos[0]) / 1000, "wp": (pmos[1] - pmos[0]) / 1000,
            "ln": rules["Gat.a"] / 1000, "lp": rules["Gat.a"] / 1000, "fingers": 1}


def route_order(nets) -> list:
    """Rails, then nets in both rows, then the rest, each group by name."""
    names = set(nets.nmos.nodes) | set(nets.pmos.nodes)
    names |= {data["gate"] for graph in (nets.nmos, nets.pmos) for _, _, data in graph.edges(data=True)}
    both = sorted(n for n in names if n in nets.nmos.nodes and n in nets.pmos.nodes and n not in layout.RAILS)
    rest = sorted(n for n in names if n not in both and n not in layout.RAILS)
    return ["VSS", "VDD"] + both + rest


def build(rules: Rules, source: Path) -> Built:
    source = Path(source)
    cell = cellsource.load(source, defaults(rules))
    sizes.check(rules, cell)
    if cell.name != source.stem:
        raise cellsource.CellSourceError(
            f"{source}: cell {cell.name}: the name differs from the file name {source.name}, "
            "and every view is named by the cell")
    cover = euler.cover(cell)
    nets = cover.nets
    problems = euler.check(nets, cover.trails)
    if problems:
        raise layout.LayoutError(f"{cell.name}: invalid trail cover: {problems[0]}")
    ports = list(cell.outputs) + list(cell.inputs)
    order = route_order(nets)

    least = None
    last_error = None
    for extra in range(GROWTH_SITES + 1):
        for shift in SHIFTS:
            placement = layout.place(rules, nets, cover.trails, cell.name, shift=shift,
                                     sites=(least + extra) if least else None)
            least = least or placement.sites
            if extra and placement.sites != least + extra:
                continue
            try:
                routed = route.route(rules, placement, ports, order)
            except route.RouteError as error:
                last_error = error
                continue
            tcl = magic.write(placement, routed, cell, schematic.source_name(source), rules.t("height"))
            spice = schematic.write(cell, nets)
            return Built(cell, nets, cover, placement, routed, tcl, spice)
    raise layout.LayoutError(f"{cell.name} does not route in {least + GROWTH_SITES} sites: {last_error}")
