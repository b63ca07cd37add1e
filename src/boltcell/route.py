from __future__ import annotations

import heapq
import itertools
from collections import defaultdict
from dataclasses import dataclass

from .layout import Box, LayoutError, Pad, Placement, Shape, activ, column_centre, cut_box, pad_box, pad_clear
from .rules import Rules

ROUNDS = 16  # negotiation rounds of one placement
POLY_STEP = 60  # nm between the poly grid lines in the gap between the rows, a resolution and no rule
VIA = 500  # nm of Metal1 that one poly contact costs
POLY = 3  # a nm of poly wire costs as much as this many of Metal1
HISTORY = 300  # cost added to a node for every round in which it was shared
SHARED = 400  # cost of a node that one other net comes too near, times the present factor
PRESENT = 0.5  # first present factor, grown every round
GROWTH = 1.8
VISITS = 4_000_000  # grid nodes that the routes of one cell may visit, over every placement tried

METAL, POLYSILICON, PAD, CONTACT = "m", "p", "v", "c"


class RouteError(LayoutError):
    def __init__(self, net: str, message: str):
        super().__init__(message)
        self.net = net


class RouteLimit(LayoutError):
    pass


@dataclass
class Work:
    """Grid nodes visited by the path searches, shared by every router of one cell."""
    limit: int = VISITS
    visits: int = 0

    def __post_init__(self):
        if isinstance(self.limit, bool) or not isinstance(self.limit, int) or self.limit < 1:
            raise ValueError(f"limit must be a positive integer, not {self.limit!r}")


@dataclass
class Routed:
    metal: list  # Shape on metal1
    poly: list  # Shape on poly: pads and jogs, the gate columns not included
    cuts: list  # Shape of contacts: ndc, pdc, pc
    pins: dict  # net -> track points inside the net's Metal1
    pads: list  # Pad
    rounds: int


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _spread(values, low, high, step, grid):
    """Sorted values between low and high, with lines added wherever two are further apart than step."""
    values = sorted({v for v in values if low <= v <= high} | {low, high})
    filled = []
    for a, b in zip(values, values[1:]):
        filled.append(a)
        count = -(-(b - a) // step)
        for index in range(1, count):
            filled.append(_grid_round(a + (b - a) * index // count, grid))
    filled.append(values[-1])
    return sorted(set(filled))


def _grid_round(value, grid):
    return value - value % grid


# GRID

class Grid:
    """Metal1, poly, poly contact and diffusion contact nodes of one placement, with their conflicts."""

    def __init__(self, rules: Rules, placement: Placement):
        self.rules = rules
        self.placement = placement
        self.width = placement.width
        height = rules.t("height")
        rail = rules.t("rail_width") // 2
        self.rails = {"VSS": Box(0, -rail, self.width, rail), "VDD": Box(0, height - rail, self.width, height + rail)}
        self.activ = activ(placement)
        self.activ_bins = defaultdict(list)
        for box in self.activ:
            for column in range(box.x1 // self.BIN, box.x2 // self.BIN + 1):
                self.activ_bins[column].append(box)
        nrow, prow = rules.nmos_row(), rules.pmos_row()
        bottom, top = nrow[0] - rules["Gat.c"], prow[1] + rules["Gat.c"]  # as layout.place draws the columns
        self.columns = [(column.gate, Box(x1, bottom, x2, top)) for column, x1, x2 in placement.columns]
        self.space = {METAL: rules["M1.b"], POLYSILICON: rules["Gat.b"]}
        self.metal_half = rules["M1.a"] // 2
        self.poly_half = rules["Gat.a"] // 2
        self.cap = rules["M1.c1"]

        self.kind, self.point, self.boxes, self.owner, self.rail = [], [], [], [], []
        self.adjacent = []
        self.index = {}
        self.stack_nodes = defaultdict(list)  # stack number -> contact nodes
        self._poly(rules)
        self._metal(rules, height, rail)
        self._pads(rules)
        self._contacts()
        self._bins()

    def _add(self, kind, point, boxes, owner):
        number = len(self.kind)
        self.kind.append(kind)
        self.point.append(point)
        self.boxes.append(boxes)
        self.owner.append(owner)
        self.rail.append(None)
        self.adjacent.append([])
        self.index[(kind, point)] = number
        return number

    def _link(self, a, b, cost):
        self.adjacent[a].append((b, cost))
        self.adjacent[b].append((a, cost))

    def _fixed_owner(self, layer, box, fixed):
        """The one net whose fixed shapes this box comes too near, None for no net, False for two or more."""
        owners = {net for net, other in fixed if not box.separated(other, self.space[layer])}
        if len(owners) > 1:
            return False
        return owners.pop() if owners else None

    # METAL1
    def _metal(self, rules, height, rail):
        half = self.metal_half
        edge = rules["M1.b"] // 2 + half
        placement = self.placement
        xs = {stack.x for stack in placement.stacks}
        xs |= {column_centre(rules, x1, x2) for _, x1, x2 in placement.columns}
        xs |= set(range(rules.t("track_x"), self.width, rules.t("track_x")))
        ys = {y for stack in placement.stacks for y in stack.cuts}
        ys |= set(range(rules.t("track_y"), height, rules.t("track_y")))
        # every place where a poly contact fits, so that it has Metal1 above it
        for (kind, (x, y)) in list(self.index):
            if kind == POLYSILICON and self._pad_fits(rules, x, y):
                xs.add(x)
                ys.add(y)
        fill = (rules["M1.a"] + rules["M1.b"]) // 2  # half the Metal1 pitch between grid lines at most
        self.metal_xs = _spread(xs, edge, self.width - edge, fill, rules.grid)
        self.metal_ys = _spread(ys, rail + half, height - rail - half, fill, rules.grid)
        fixed = list(self.rails.items())
        for y in self.metal_ys:
            for x in self.metal_xs:
                box = Box(x - half, y - half, x + half, y + half)
                owner = self._fixed_owner(METAL, box, fixed)
                if owner is False:
                    continue
                node = self._add(METAL, (x, y), ((METAL, box),), owner)
                if owner is not None and box.touches(self.rails[owner]):
                    self.rail[node] = owner
        self._lines(METAL, self.metal_xs, self.metal_ys, 1, lambda a, b: True)

    def _lines(self, kind, xs, ys, factor, clear):
        """Wires between neighbouring nodes of one layer along x and along y."""
        index = self.index
        for y in ys:
            for a, b in zip(xs, xs[1:]):
                if (kind, (a, y)) in index and (kind, (b, y)) in index and clear((a, y), (b, y)):
                    self._link(index[(kind, (a, y))], index[(kind, (b, y))], factor * (b - a))
        for x in xs:
            for a, b in zip(ys, ys[1:]):
                if (kind, (x, a)) in index and (kind, (x, b)) in index and clear((x, a), (x, b)):
                    self._link(index[(kind, (x, a))], index[(kind, (x, b))], factor * (b - a))

    # POLY
    def _poly(self, rules):
        half = self.poly_half
        reach = rules["Gat.a"] + rules["Gat.b"] + rules["Cnt.d"] + rules["Cnt.a"] // 2 + half  # column to a pad beside it
        centres = sorted(column_centre(rules, box.x1, box.x2) for _, box in self.columns)
        xs = set(centres)
        # pads off the centre that still overlap their own column, for columns at the stack pitch
        pad = rules["Cnt.a"] // 2 + rules["Cnt.d"]
        for centre in centres:
            for offset in (pad - half, pad, pad + half - rules.grid):
                xs.update((_grid_round(centre - offset, rules.grid), _grid_round(centre + offset, rules.grid)))
        edge = rules["Gat.b"] // 2 + rules["Cnt.a"] // 2 + rules["Cnt.d"]
        bounds = [edge] + centres + [self.width - edge]
        for left, right in zip(bounds, bounds[1:]):
            # pads beside a column, and poly wires across wide field
            for x in (left + reach, right - reach, (left + right) // 2):
                if left < x < right:
                    xs.add(_grid_round(x, rules.grid))
        nrow, prow = rules.nmos_row(), rules.pmos_row()
        low, high = nrow[0] + rules["Gat.d"] + half, prow[1] - rules["Gat.d"] - half
        ys = set(range(low - low % rules.grid, high, POLY_STEP))
        # the edges of every pad window, so that a narrow window keeps a line
        pad = rules["Cnt.a"] // 2 + rules["Cnt.e"]
        for box in self.activ:
            ys.update((box.y1 - pad, box.y2 + pad))
        self.poly_xs = sorted(x for x in xs if edge <= x <= self.width - edge)
        self.poly_ys = sorted(y for y in ys if low <= y <= high)
        fixed = [(net, box) for net, box in self.columns]
        for y in self.poly_ys:
            for x in self.poly_xs:
                box = Box(x - half, y - half, x + half, y + half)
                if not self._off_activ(box, rules["Gat.d"]):
                    continue
                owner = self._fixed_owner(POLYSILICON, box, fixed)
                if owner is False:
                    continue
                self._add(POLYSILICON, (x, y), ((POLYSILICON, box),), owner)

        def clear(a, b):
            wire = Box(min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)
            return self._off_activ(wire, rules["Gat.d"])

        self._lines(POLYSILICON, self.poly_xs, self.poly_ys, POLY, clear)

    def _off_activ(self, box, space):
        return all(box.separated(other, space) for other in self._activ_near(box, space))

    def _activ_near(self, box, space):
        """Activ boxes that reach within space of the box along x, each once."""
        found = {}
        for column in range((box.x1 - space) // self.BIN, (box.x2 + space) // self.BIN + 1):
            for other in self.activ_bins.get(column, ()):
                found[id(other)] = other
        return found.values()

    # POLY CONTACTS
    def _pads(self, rules):
        fixed = [(net, box) for net, box in self.columns]
        half, cap = self.metal_half, self.cap
        for (kind, (x, y)), node in list(self.index.items()):
            if kind != POLYSILICON or (METAL, (x, y)) not in self.index:
                continue
            if not self._pad_fits(rules, x, y):
                continue
            pad = pad_box(rules, x, y)
            owner = self._fixed_owner(POLYSILICON, pad, fixed)
            metal = self.index[(METAL, (x, y))]
            if owner is False or (owner and self.owner[metal] not in (None, owner)):
                continue
            owner = owner or self.owner[metal]
            boxes = ((POLYSILICON, pad), (METAL, Box(x - half, y - half - cap, x + half, y + half + cap)))
            number = self._add(PAD, (x, y), boxes, owner)
            self._link(number, node, VIA // 2)
            self._link(number, metal, VIA // 2)

    def _pad_fits(self, rules, x, y):
        reach = rules["Cnt.a"] // 2 + rules["Cnt.d"] + max(rules["Gat.d"], rules["Cnt.e"])
        if not pad_clear(rules, self._activ_near(Box(x, y, x, y), reach), x, y):
            return False
        # a pad that stops short of a column leaves a poly notch with its own and is too near another
        pad = pad_box(rules, x, y)
        return all(pad.overlaps(box) or pad.separated(box, rules["Gat.b"]) for _, box in self.columns)

    # DIFFUSION CONTACTS
    def _contacts(self):
        half, cap = self.metal_half, self.cap
        for number, stack in enumerate(self.placement.stacks):
            for y in stack.cuts:
                metal = self.index.get((METAL, (stack.x, y)))
                if metal is None or self.owner[metal] not in (None, stack.net):
                    continue
                box = Box(stack.x - half, y - half - cap, stack.x + half, y + half + cap)
                node = self._add(CONTACT, (stack.x, y, number), ((METAL, box),), stack.net)
                self._link(node, metal, 0)
                self.stack_nodes[number].append(node)

    # CONFLICTS
    BIN = 400  # nm, side of the squares that nodes are sorted into for the conflict search

    def _bins(self):
        self.bins = defaultdict(list)
        for node, boxes in enumerate(self.boxes):
            for layer, box in boxes:
                for bx in range(box.x1 // self.BIN, box.x2 // self.BIN + 1):
                    for by in range(box.y1 // self.BIN, box.y2 // self.BIN + 1):
                        self.bins[(layer, bx, by)].append((node, box.x1, box.y1, box.x2, box.y2))
        self._conflicts = {}

    def conflicts(self, node):
        """Nodes whose shapes come too near this node's own on some layer, other nets' nodes only."""
        found = self._conflicts.get(node)
        if found is not None:
            return found
        owner = self.owner
        mine = owner[node]
        near = set()
        for layer, box in self.boxes[node]:
            space = self.space[layer]
            x1, y1, x2, y2 = box.x1, box.y1, box.x2, box.y2
            seen = set()
            for bx in range((x1 - space) // self.BIN, (x2 + space) // self.BIN + 1):
                for by in range((y1 - space) // self.BIN, (y2 + space) // self.BIN + 1):
                    for other, u1, v1, u2, v2 in self.bins.get((layer, bx, by), ()):
                        if other in seen or other == node or (mine is not None and owner[other] == mine):
                            continue
                        seen.add(other)
                        if u1 - x2 < space and x1 - u2 < space and v1 - y2 < space and y1 - v2 < space:
                            near.add(other)
        found = tuple(sorted(near))
        self._conflicts[node] = found
        return found


# NEGOTIATED ROUTING

class Router:
    def __init__(self, rules: Rules, placement: Placement, ports: list, grid: Grid | None = None,
                 work: Work | None = None):
        self.rules = rules
        self.work = work or Work()
        self.placement = placement
        self.ports = list(ports)
        self.grid = grid or Grid(rules, placement)
        self.tracks = self._tracks()
        self.terminals = self._terminals()
        self.history = [0] * len(self.grid.kind)
        self.users = [dict() for _ in self.grid.kind]  # node -> {net: count of its nodes that conflict}
        self.routes = {}
        self.present = PRESENT

    def _tracks(self):
        rules, grid = self.rules, self.grid
        margin = rules.t("pin_margin")
        found = set()
        for node, kind in enumerate(grid.kind):
            if kind != METAL:
                continue
            x, y = grid.point[node]
            if (x % rules.t("track_x") == 0 and y % rules.t("track_y") == 0
                    and margin <= x <= grid.width - margin and margin <= y <= rules.t("height") - margin):
                found.add(node)
        return found

    def _terminals(self):
        """Per net, the groups of nodes that must be joined: one group per stack, gate column or rail."""
        grid = self.grid
        terminals = defaultdict(list)
        for number, stack in enumerate(self.placement.stacks):
            nodes = grid.stack_nodes.get(number)
            if not nodes:
                raise RouteError(stack.net, f"no cut of the {stack.row} stack of {stack.net} at x "
                                            f"{_um(stack.x)} can reach Metal1")
            terminals[stack.net].append(frozenset(nodes))
        for column, x1, x2 in self.placement.columns:
            centre = column_centre(self.rules, x1, x2)
            nodes = [node for node, kind in enumerate(grid.kind)
                     if kind == POLYSILICON and grid.point[node][0] == centre and grid.owner[node] == column.gate]
            if not nodes:
                raise RouteError(column.gate, f"the gate column of {column.gate} at x {_um(centre)} has no room "
                                              "for poly between the rows")
            terminals[column.gate].append(frozenset(nodes))
        for net in ("VSS", "VDD"):
            if net in terminals:
                rail = frozenset(node for node, owner in enumerate(grid.rail) if owner == net)
                terminals[net].insert(0, rail)
        return terminals

    def nets(self):
        names = [net for net in self.terminals if len(self.terminals[net]) > 1 or net in self.ports]
        names += [net for net in self.ports if net not in self.terminals]
        return sorted(set(names), key=lambda net: (-len(self.terminals.get(net, ())), net))

    # OCCUPANCY
    def _occupy(self, net, nodes, sign):
        for node in nodes:
            for other in (node,) + self.grid.conflicts(node):
                users = self.users[other]
                count = users.get(net, 0) + sign
                if count:
                    users[net] = count
                else:
                    users.pop(net, None)

    def _others(self, node, net):
        users = self.users[node]
        return len(users) - (net in users)

    def shared(self, net):
        return [node for node in self.routes.get(net, ()) if self._others(node, net)]

    # ONE NET
    def _search(self, net, sources, targets):
        """Cheapest path from any source node to any target node, as a list of nodes, or None."""
        grid = self.grid
        owner = grid.owner
        distance = {}
        previous = {}
        heap = []
        for node in sources:
            distance[node] = 0
            heap.append((0, node))
        heapq.heapify(heap)
        done = set()
        work = self.work
        while heap:
            cost, node = heapq.heappop(heap)
            if node in done:
                continue
            done.add(node)
            work.visits += 1
            if work.visits > work.limit:
                raise RouteLimit(f"the routes visited {work.limit} grid nodes, the most that one cell may take")
            if node in targets:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path[::-1]
            for following, step in grid.adjacent[node]:
                if following in done or owner[following] not in (None, net):
                    continue
                others = self._others(following, net)
                total = cost + step + self.history[following] + SHARED * self.present * others
                if total < distance.get(following, float("inf")):
                    distance[following] = total
                    previous[following] = node
                    heapq.heappush(heap, (total, following))
        return None

    def route_net(self, net):
        """Nodes of one net's tree: from its first group, the cheapest path to the nearest group left, and so on.

        A path may start anywhere on a gate column or a rail that the tree
        has reached, but only at a cut of a stack that the tree uses, so that
        no Metal1 of the net hangs on the diffusion alone.
        """
        groups = list(self.terminals.get(net, ()))
        if not groups:
            raise RouteError(net, f"net {net} has no contact or gate in the cell")
        kind = self.grid.kind
        reach = set(groups[0])
        used = set()
        left = [set(group) for group in groups[1:]]
        while left:
            path = self._search(net, reach, set().union(*left))
            if path is None:
                x, y = self.grid.point[min(min(group) for group in left)][:2]
                raise RouteError(net, f"net {net} finds no path to its contact or gate at x {_um(x)} y {_um(y)}")
            if not used:
                reach = {node for node in reach if kind[node] != CONTACT}
            used.update(path)
            reach.update(path)
            for group in left:
                if path[-1] in group:
                    left.remove(group)
                    reach.update(node for node in group if kind[node] != CONTACT)
                    break
        if net in self.ports:
            while len(used & self.tracks) < 2:
                metal = {node for node in used if kind[node] != POLYSILICON}
                path = self._search(net, metal or reach, self.tracks - used)
                if path is None:
                    raise RouteError(net, f"pin {net} reaches fewer than two track points")
                used.update(path)
                reach.update(path)
        return used

    # WHOLE CELL
    def run(self, rounds=ROUNDS):
        if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 1:
            raise ValueError(f"rounds must be a positive integer, not {rounds!r}")
        nets = self.nets()
        pending = list(nets)
        for number in range(1, rounds + 1):
            for net in pending:
                if net in self.routes:
                    self._occupy(net, self.routes[net], -1)
                self.routes[net] = self.route_net(net)
                self._occupy(net, self.routes[net], 1)
            pending = [net for net in nets if self.shared(net)]
            if not pending:
                return number
            for net in pending:
                for node in self.shared(net):
                    self.history[node] += HISTORY
            self.present *= GROWTH
        net = [net for net in nets if self.shared(net)][0]
        x, y = self.grid.point[self.shared(net)[0]][:2]
        raise RouteError(net, f"net {net} still comes too near another net at x {_um(x)} y {_um(y)} "
                              f"after {rounds} rounds")


# SHAPES

def draw(router: Router, rounds: int) -> Routed:
    """Wires, pads and contacts of the routes, with notches filled and extra cuts added."""
    rules, grid = router.rules, router.grid
    metal, poly, cuts, pads = [], [], [], []
    for net, nodes in sorted(router.routes.items()):
        for node in sorted(nodes):
            kind, point = grid.kind[node], grid.point[node]
            for layer, box in grid.boxes[node]:
                (metal if layer == METAL else poly).append(Shape("metal1" if layer == METAL else "poly", box, net))
            if kind == PAD:
                cuts.append(Shape("pc", cut_box(rules, *point), net))
                pads.append(Pad(net, *point))
            if kind == CONTACT:
                stack = router.placement.stacks[point[2]]
                stack.chosen.append(point[1])
            for other, _ in grid.adjacent[node]:
                if other > node and other in nodes and grid.kind[other] == kind and kind in (METAL, POLYSILICON):
                    half = grid.metal_half if kind == METAL else grid.poly_half
                    a, b = grid.point[node], grid.point[other]
                    wire = Box(min(a[0], b[0]) - half, min(a[1], b[1]) - half,
                               max(a[0], b[0]) + half, max(a[1], b[1]) + half)
                    (metal if kind == METAL else poly).append(Shape("metal1" if kind == METAL else "poly", wire, net))
    for net, box in grid.rails.items():
        metal.append(Shape("metal1", box, net))

    pads = _join_pads(rules, pads, metal, cuts)
    _settle_cuts(rules, router.placement, metal)
    fixed_poly = [Shape("poly", box, net) for net, box in grid.columns]
    _fill_notches(metal, rules["M1.b"], "metal1")
    _fill_notches(poly + fixed_poly, rules["Gat.b"], "poly", keep=poly)
    metal = [Shape("metal1", box, net) for net in sorted({s.net for s in metal})
             for box in merge([s.box for s in metal if s.net == net])]
    poly = [Shape("poly", box, net) for net in sorted({s.net for s in poly})
            for box in merge([s.box for s in poly if s.net == net])]
    half = rules["Cnt.a"] // 2
    for stack in router.placement.stacks:
        layer = "ndc" if stack.row == "n" else "pdc"
        for y in sorted(set(stack.chosen)):
            cuts.append(Shape(layer, Box(stack.x - half, y - half, stack.x + half, y + half), stack.net))
    _fill_area(rules, grid, metal)
    metal = [Shape("metal1", box, net) for net in sorted({s.net for s in metal})
             for box in merge([s.box for s in metal if s.net == net])]
    pins = {net: pin_points(rules, grid.width, [s.box for s in metal if s.net == net]) for net in router.ports}
    return Routed(metal, poly, cuts, pins, sorted(pads, key=lambda pad: (pad.x, pad.y)), rounds)


def track_points(rules: Rules, width: int):
    margin = rules.t("pin_margin")
    xs = range(rules.t("track_x"), width, rules.t("track_x"))
    ys = range(rules.t("track_y"), rules.t("height"), rules.t("track_y"))
    return [(x, y) for x in xs for y in ys
            if margin <= x <= width - margin and margin <= y <= rules.t("height") - margin]


def pin_points(rules: Rules, width: int, boxes):
    return [point for point in track_points(rules, width)
            if any(box.x1 < point[0] < box.x2 and box.y1 < point[1] < box.y2 for box in boxes)]


def _join_pads(rules, pads, metal, cuts):
    """Pads of one net whose cuts come closer than Cnt.b keep one cut, and a bar joins their Metal1."""
    pitch = rules["Cnt.a"] + rules["Cnt.b"]
    half, cap = rules["Cnt.a"] // 2, rules["M1.c1"]
    kept = []
    for pad in sorted(pads, key=lambda pad: (pad.net, pad.x, pad.y)):
        near = [other for other in kept if other.net == pad.net
                and abs(other.x - pad.x) < pitch and abs(other.y - pad.y) < pitch]
        if not near:
            kept.append(pad)
            continue
        other = near[0]
        bar = Box(min(pad.x, other.x) - half, min(pad.y, other.y) - half - cap,
                  max(pad.x, other.x) + half, max(pad.y, other.y) + half + cap)
        if not all(bar.separated(shape.box, rules["M1.b"]) for shape in metal if shape.net != pad.net):
            raise RouteError(pad.net, f"two poly contacts of {pad.net} at x {_um(pad.x)} y {_um(pad.y)} "
                                      "are too near to keep both cuts")
        metal.append(Shape("metal1", bar, pad.net))
        cuts[:] = [cut for cut in cuts if not (cut.layer == "pc" and cut.net == pad.net
                                               and cut.box == cut_box(rules, pad.x, pad.y))]
    return kept


def _fill_area(rules, grid, metal):
    """Grow every piece of Metal1 smaller than M1.d along its longest box until it is large enough.

    A grown piece keeps M1.b from other nets, and from its own net's other
    pieces unless it joins them, so growing never leaves a notch.
    """
    space, least = rules["M1.b"], rules["M1.d"]
    low_x, high_x = space // 2, grid.width - space // 2
    for net in sorted({shape.net for shape in metal} - set(grid.rails)):
        others = [shape.box for shape in metal if shape.net != net]
        pieces = _pieces(merge([shape.box for shape in metal if shape.net == net]))
        for index, piece in enumerate(pieces):
            area = _area(piece)
            if area >= least:
                continue
            own = [box for number, other in enumerate(pieces) if number != index for box in other]
            grown = None
            for box in sorted(piece, key=lambda box: -max(box.x2 - box.x1, box.y2 - box.y1)):
                width, height = box.x2 - box.x1, box.y2 - box.y1
                for axis in (("y", "x") if height >= width else ("x", "y")):
                    across = width if axis == "y" else height
                    for side in (1, -1):
                        grown = _grow(rules, piece, box, axis, side, across, least, area,
                                      lambda candidate: (low_x <= candidate.x1 and candidate.x2 <= high_x
                                                         and all(candidate.separated(other, space) for other in others)
                                                         and all(candidate.separated(other, space)
                                                                 or _share_edge(candidate, other) for other in own)))
                        if grown:
                            break
                    if grown:
                        break
                if grown:
                    break
            if grown is None:
                box = piece[0]
                raise RouteError(net, f"a piece of Metal1 of {net} at x {_um(box.x1)} y {_um(box.y1)} is smaller "
                                      "than M1.d and cannot grow")
            piece.append(grown)
            metal.append(Shape("metal1", grown, net))


def _grow(rules, piece, box, axis, side, across, least, area, clear):
    """The box lengthened on one side until the piece reaches least, or None when it meets something first.

    The step is taken again while the new part overlaps the rest of the piece.
    """
    extra = 0
    for _ in range(8):
        extra += -(-(least - area) // across)
        extra += -extra % rules.grid
        if axis == "y":
            candidate = Box(box.x1, box.y1 - extra, box.x2, box.y2) if side < 0 else Box(box.x1, box.y1, box.x2, box.y2 + extra)
        else:
            candidate = Box(box.x1 - extra, box.y1, box.x2, box.y2) if side < 0 else Box(box.x1, box.y1, box.x2 + extra, box.y2)
        if not clear(candidate):
            return None
        area = _area(piece + [candidate])
        if area >= least:
            return candidate
    return None


def _pieces(boxes):
    """Boxes grouped into the pieces that they form.

    Two boxes that meet at a corner alone stay apart, because the layout
    tools see two polygons there, each of which must reach M1.d.
    """
    pieces = []
    for box in boxes:
        joined = [piece for piece in pieces if any(_share_edge(box, other) for other in piece)]
        merged = [box] + [other for piece in joined for other in piece]
        pieces = [piece for piece in pieces if piece not in joined] + [merged]
    return pieces


def _share_edge(first, second) -> bool:
    across = min(first.x2, second.x2) - max(first.x1, second.x1)
    along = min(first.y2, second.y2) - max(first.y1, second.y1)
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def _area(piece):
    """Area of a union of boxes, by cutting it into vertical strips."""
    xs = sorted({x for box in piece for x in (box.x1, box.x2)})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((box.y1, box.y2) for box in piece if box.x1 <= left and box.x2 >= right)
        covered, top = 0, None
        for y1, y2 in spans:
            if top is None or y1 > top:
                covered += y2 - y1
                top = y2
            elif y2 > top:
                covered += y2 - top
                top = y2
        total += covered * (right - left)
    return total


def _settle_cuts(rules, placement, metal):
    """Cuts of every stack at Cnt.b from each other, then every further cut whose Metal1 keeps M1.b from other nets.

    Two cuts that the routes put closer than the cut pitch keep the lower
    one, and a bar joins their Metal1, because no other wire fits between them.
    """
    half, cap, space = rules["Cnt.a"] // 2, rules["M1.c1"], rules["M1.b"]
    pitch = rules["Cnt.a"] + rules["Cnt.b"]
    for stack in placement.stacks:
        if not stack.chosen:
            continue
        chosen = sorted(set(stack.chosen))
        kept = [chosen[0]]
        for y in chosen[1:]:
            if y - kept[-1] < pitch:
                metal.append(Shape("metal1", Box(stack.x - half, kept[-1] - half - cap, stack.x + half, y + half + cap),
                                   stack.net))
            else:
                kept.append(y)
        low, high = min(stack.cuts), max(stack.cuts)
        for direction in (1, -1):
            y = max(kept) if direction > 0 else min(kept)
            while low <= y + direction * pitch <= high:
                following = y + direction * pitch
                box = Box(stack.x - half, min(y, following) - half - cap, stack.x + half, max(y, following) + half + cap)
                if not all(box.separated(s.box, space) for s in metal if s.net != stack.net):
                    break
                metal.append(Shape("metal1", box, stack.net))
                kept.append(following)
                y = following
        stack.chosen = sorted(kept)


def _fill_notches(shapes, space, layer, keep=None):
    """Bridge two pieces of one net that face each other closer than space, which would leave a notch.

    keep, when given, is the list that takes the bridges, and shapes holds
    every shape to keep clear of, fixed ones included.
    """
    keep = shapes if keep is None else keep
    nets = sorted({shape.net for shape in keep})
    for net in nets:
        own = merge([shape.box for shape in shapes if shape.net == net])
        others = [shape.box for shape in shapes if shape.net != net]
        for _ in range(4 * len(own) + 16):
            bridge = None
            for a, b in itertools.combinations(own, 2):
                if a.touches(b) or a.separated(b, space):
                    continue
                left, right = sorted((a, b), key=lambda box: box.x1)
                low, high = sorted((a, b), key=lambda box: box.y1)
                if left.x2 < right.x1 and max(a.y1, b.y1) < min(a.y2, b.y2):
                    bridge = Box(left.x2, max(a.y1, b.y1), right.x1, min(a.y2, b.y2))
                elif low.y2 < high.y1 and max(a.x1, b.x1) < min(a.x2, b.x2):
                    bridge = Box(max(a.x1, b.x1), low.y2, min(a.x2, b.x2), high.y1)
                else:
                    continue
                if any(box.contains(bridge) for box in own):
                    bridge = None
                    continue
                if not all(bridge.separated(box, space) for box in others):
                    raise RouteError(net, f"net {net} leaves a {layer} notch at x {_um(bridge.x1)} "
                                          f"y {_um(bridge.y1)} that cannot be filled")
                break
            if bridge is None:
                break
            own.append(bridge)
            keep.append(Shape(layer, bridge, net))
        else:
            raise RouteError(net, f"the {layer} notches of net {net} do not settle")


def merge(boxes: list) -> list:
    """Collinear and contained wire pieces of one net joined into as few boxes as they allow."""
    boxes = sorted(set(boxes), key=lambda b: (b.x1, b.y1, b.x2, b.y2))
    changed = True
    while changed:
        changed = False
        for a, b in itertools.combinations(boxes, 2):
            joined = None
            if a.contains(b):
                joined = a
            elif b.contains(a):
                joined = b
            elif a.x1 == b.x1 and a.x2 == b.x2 and a.y1 <= b.y2 and b.y1 <= a.y2:
                joined = Box(a.x1, min(a.y1, b.y1), a.x2, max(a.y2, b.y2))
            elif a.y1 == b.y1 and a.y2 == b.y2 and a.x1 <= b.x2 and b.x1 <= a.x2:
                joined = Box(min(a.x1, b.x1), a.y1, max(a.x2, b.x2), a.y2)
            if joined is not None:
                boxes.remove(a)
                boxes.remove(b)
                boxes.append(joined)
                changed = True
                break
    return sorted(boxes, key=lambda b: (b.x1, b.y1, b.x2, b.y2))


def route(rules: Rules, placement: Placement, ports: list, rounds: int = ROUNDS, work: Work | None = None) -> Routed:
    for stack in placement.stacks:
        stack.chosen = []
    router = Router(rules, placement, ports, work=work)
    used = router.run(rounds)
    return draw(router, used)
