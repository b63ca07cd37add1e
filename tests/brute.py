import itertools

from boltcell.expression import And, Or
from lecture import every_order, mirror_construction, nmos_construction, swap_construction

MAX_COLUMNS = 6
RAILS = ("VDD", "VSS")


class TooLarge(ValueError):
    pass


# NETWORKS
# Built here from the expression trees by the lecture's first method, never by
# the tool's face dual or its reordering, so that neither is trusted.

def stage_orders(stage):
    for nmos in every_order(stage.tree, And):
        if stage.pmos == "mirror":
            yield nmos, nmos
        else:
            for pmos in every_order(stage.tree, Or):
                yield nmos, pmos


def devices(cell, choice):
    """NMOS and PMOS devices [(stage, gate, end, end)] of a cell under one choice of series orders."""
    nmos, pmos = [], []
    for index, (stage, (norders, porders)) in enumerate(zip(cell.stages, choice)):
        construct = mirror_construction if stage.pmos == "mirror" else swap_construction
        for row, graph in ((nmos, nmos_construction(stage.tree, stage.out, norders)),
                           (pmos, construct(stage.tree, stage.out, porders))):
            for first, second, key in sorted(graph.edges(keys=True), key=lambda edge: edge[2]):
                gate = graph.edges[first, second, key]["gate"]
                row.extend([(index, gate, first, second)] * stage.fingers)
    return nmos, pmos


def contacted(cell, row, other):
    ports = set(cell.inputs) | set(cell.outputs)
    gates = {gate for _, gate, _, _ in row}
    degree = {}
    for _, _, first, second in row:
        degree[first] = degree.get(first, 0) + 1
        degree[second] = degree.get(second, 0) + 1
    others = {net for _, _, first, second in other for net in (first, second)}
    return {net for net, count in degree.items()
            if net in RAILS or net in ports or net in others or net in gates or count != 2}


# ROW
# Every column order by a walk over prefixes, with the cost of each
# orientation of the last column carried along the row, which is the dynamic
# programme over source and drain orientations. A prefix that already costs
# as much as the best row is dropped, since costs only grow along a row.

def best_row(columns, ncontacted, pcontacted, best):
    ways = []
    for (_, _, na, nb), (_, _, pa, pb) in columns:
        ways.append([(nl, nr, pl, pr) for nl, nr in ((na, nb), (nb, na)) for pl, pr in ((pa, pb), (pb, pa))])
    count = len(columns)

    def walk(last, used, costs, placed):
        nonlocal best
        least = min(costs)
        if least >= best:
            return
        if placed == count:
            best = least
            return
        for following in range(count):
            if used >> following & 1:
                continue
            step = []
            for nleft, _, pleft, _ in ways[following]:
                options = []
                for cost, (_, nright, _, pright) in zip(costs, ways[last]):
                    if nright == nleft and pright == pleft:
                        gap = int(nleft in ncontacted or pleft in pcontacted)
                        options.append((cost[0], cost[1] + gap))
                    else:
                        options.append((cost[0] + 1, cost[1] + 2))
                step.append(min(options))
            walk(following, used | 1 << following, step, placed + 1)

    for first in range(count):
        walk(first, 1 << first, [(1, 2)] * 4, 1)
    return best


def pairings(nmos, pmos):
    """Every pairing of NMOS with PMOS devices of the same stage and gate, as lists of columns."""
    groups = {}
    for device in nmos:
        groups.setdefault(device[:2], ([], []))[0].append(device)
    for device in pmos:
        groups.setdefault(device[:2], ([], []))[1].append(device)
    for key, (ndevices, pdevices) in groups.items():
        if len(ndevices) != len(pdevices):
            raise ValueError(f"stage {key[0]} gate {key[1]}: {len(ndevices)} NMOS and {len(pdevices)} PMOS devices")
    choices = [[list(zip(ndevices, order)) for order in itertools.permutations(pdevices)]
               for ndevices, pdevices in groups.values()]
    for choice in itertools.product(*choices):
        yield [column for group in choice for column in group]


def brute_force(cell, max_columns=MAX_COLUMNS):
    """(breaks, contacted gaps) of the best cover over every series order, pairing, column order and orientation."""
    best = (1 << 30, 0)
    for choice in itertools.product(*(list(stage_orders(stage)) for stage in cell.stages)):
        nmos, pmos = devices(cell, choice)
        if len(nmos) > max_columns:
            raise TooLarge(f"{len(nmos)} columns, more than the {max_columns} of the brute force")
        ncontacted = contacted(cell, nmos, pmos)
        pcontacted = contacted(cell, pmos, nmos)
        for columns in pairings(nmos, pmos):
            best = best_row(columns, ncontacted, pcontacted, best)
    trails, gaps = best
    return trails - 1, gaps
