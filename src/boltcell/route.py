from __future__ import annotations

import itertools
from dataclasses import dataclass

import networkx as nx

from .layout import Box, LayoutError, Placement, Shape
from .rules import Rules

BEND = 400  # nm of wire that one bend costs


class RouteError(LayoutError):
    def __init__(self, net: str, message: str):
        super().__init__(message)
        self.net = net


@dataclass
class Terminal:
    net: str
    shapes: list  # Box on Metal1


@dataclass
class Routed:
    metal: list  # Shape on metal1
    cuts: list  # Shape of contacts: ndc, pdc, pc
    pins: dict  # net -> list of track points inside the net's Metal1
    attempts: int


class Router:
    def __init__(self, rules: Rules, placement: Placement, ports: list):
        self.rules = rules
        self.placement = placement
        self.ports = ports
        self.half = rules["M1.a"] // 2
        self.space = rules["M1.b"]
        self.width = placement.width
        edge = self.space // 2 + self.half
        self.xmin, self.xmax = edge, self.width - edge

    # FIXED METAL
    def _fixed(self):
        rules, height = self.rules, self.rules.t("height")
        rail = rules.t("rail_width") // 2
        metal = [Shape("metal1", Box(0, -rail, self.width, rail), "VSS"),
                 Shape("metal1", Box(0, height - rail, self.width, height + rail), "VDD")]
        terminals = {}
        half, cap = rules["Cnt.a"] // 2, rules["M1.c1"]
        for stack in self.placement.stacks:
            y = stack.chosen[0]
            box = Box(stack.x - half, y - half - cap, stack.x + half, y + half + cap)
            metal.append(Shape("metal1", box, stack.net))
            terminals.setdefault(stack.net, []).append(Terminal(stack.net, [box]))
        for pad in self.placement.pads:
            box = Box(pad.x - half, pad.y - half - cap, pad.x + half, pad.y + half + cap)
            metal.append(Shape("metal1", box, pad.net))
            terminals.setdefault(pad.net, []).append(Terminal(pad.net, [box]))
        for net, box in (("VSS", metal[0].box), ("VDD", metal[1].box)):
            if net in terminals:
                terminals[net].insert(0, Terminal(net, [box]))
        return metal, terminals

    def track_points(self):
        rules = self.rules
        margin = rules.t("pin_margin")
        xs = range(rules.t("track_x"), self.width, rules.t("track_x"))
        ys = range(rules.t("track_y"), rules.t("height"), rules.t("track_y"))
        return [(x, y) for x in xs for y in ys
                if margin <= x <= self.width - margin and margin <= y <= rules.t("height") - margin]

    # GRID
    def _coordinates(self, obstacles, own, extra):
        reach = self.space + self.half
        xs, ys = {self.xmin, self.xmax}, set()
        for box in obstacles:
            xs.update((box.x1 - reach, box.x2 + reach))
            ys.update((box.y1 - reach, box.y2 + reach))
        for box in own:
            xs.update(((box.x1 + box.x2) // 2, box.x1 + self.half, box.x2 - self.half))
            ys.update(((box.y1 + box.y2) // 2, box.y1 + self.half, box.y2 - self.half))
        for x, y in extra:
            xs.add(x)
            ys.add(y)
        height = self.rules.t("height")
        xs = sorted(x for x in xs if self.xmin <= x <= self.xmax)
        ys = sorted(y for y in ys if -height <= y <= 2 * height)
        return xs, ys

    def _clear(self, box, obstacles):
        return all(box.separated(other, self.space) for other in obstacles)

    def _wire(self, a, b):
        h = self.half
        return Box(min(a[0], b[0]) - h, min(a[1], b[1]) - h, max(a[0], b[0]) + h, max(a[1], b[1]) + h)

    def _graph(self, obstacles, own, extra):
        xs, ys = self._coordinates(obstacles, own, extra)
        graph = nx.Graph()
        free = {(x, y) for x in xs for y in ys if self._clear(self._wire((x, y), (x, y)), obstacles)}
        for point in free:
            graph.add_edge((point, "h"), (point, "v"), weight=BEND)
        for y in ys:
            row = [x for x in xs if (x, y) in free]
            for a, b in zip(row, row[1:]):
                if self._clear(self._wire((a, y), (b, y)), obstacles):
                    graph.add_edge(((a, y), "h"), ((b, y), "h"), weight=b - a)
        for x in xs:
            column = [y for y in ys if (x, y) in free]
            for a, b in zip(column, column[1:]):
                if self._clear(self._wire((x, a), (x, b)), obstacles):
                    graph.add_edge(((x, a), "v"), ((x, b), "v"), weight=b - a)
        return graph, free

    def _inside(self, point, boxes):
        square = self._wire(point, point)
        return any(box.contains(square) for box in boxes)

    def _connect(self, graph, free, sources, targets):
        """Shortest path from points inside the source shapes to points inside the target shapes."""
        start = [p for p in free if self._inside(p, sources)]
        goal = [p for p in free if self._inside(p, targets)]
        if not start or not goal:
            return None
        graph.add_node("source")
        graph.add_node("sink")
        for point in start:
            for layer in ("h", "v"):
                if (point, layer) in graph:
                    graph.add_edge("source", (point, layer), weight=0)
        for point in goal:
            for layer in ("h", "v"):
                if (point, layer) in graph:
                    graph.add_edge((point, layer), "sink", weight=0)
        try:
            path = nx.shortest_path(graph, "source", "sink", weight="weight")
        except nx.NetworkXNoPath:
            return None
        finally:
            graph.remove_node("source")
            graph.remove_node("sink")
        points = [node[0] for node in path[1:-1]]
        boxes = []
        for a, b in zip(points, points[1:]):
            if a != b:
                boxes.append(self._wire(a, b))
        if not boxes:
            boxes.append(self._wire(points[0], points[0]))
        return boxes

    # ONE NET
    def route_net(self, net, terminals, metal):
        obstacles = [shape.box for shape in metal if shape.net != net]
        own = [shape.box for shape in metal if shape.net == net]
        tracks = self.track_points() if net in self.ports else []
        graph, free = self._graph(obstacles, own, tracks)
        tree = list(terminals[0].shapes)
        wires = []
        for terminal in terminals[1:]:
            if any(box.overlaps(other) for box in terminal.shapes for other in tree):
                tree.extend(terminal.shapes)
                continue
            path = self._connect(graph, free, tree, terminal.shapes)
            if path is None:
                raise RouteError(net, f"net {net} does not route")
            wires.extend(path)
            tree.extend(path)
            tree.extend(terminal.shapes)
        if net in self.ports:
            while len(self.pin_points(tree)) < 2:
                targets = [point for point in tracks if point in free and point not in self.pin_points(tree)]
                path = self._connect(graph, free, tree, [self._wire(p, p) for p in targets])
                if path is None:
                    raise RouteError(net, f"pin {net} reaches fewer than two track points")
                wires.extend(path)
                tree.extend(path)
        return wires

    def pin_points(self, boxes):
        return [point for point in self.track_points()
                if any(box.x1 < point[0] < box.x2 and box.y1 < point[1] < box.y2 for box in boxes)]

    # WHOLE CELL
    def run(self, order, attempts=24):
        order = list(order)
        for attempt in range(1, attempts + 1):
            metal, terminals = self._fixed()
            failed = None
            for net in order:
                if net not in terminals or (len(terminals[net]) < 2 and net not in self.ports):
                    continue
                try:
                    wires = self.route_net(net, terminals[net], metal)
                except RouteError as error:
                    failed = error
                    break
                metal.extend(Shape("metal1", box, net) for box in merge(wires))
            if failed is None:
                self._extend_stacks(metal)
                self._fill_notches(metal)
                metal = [Shape("metal1", box, net) for net in sorted({s.net for s in metal})
                         for box in merge([s.box for s in metal if s.net == net])]
                pins = {net: self.pin_points([s.box for s in metal if s.net == net]) for net in self.ports}
                return Routed(metal, self._cuts(), pins, attempt)
            order.remove(failed.net)
            order.insert(0, failed.net)
        raise failed

    def _fill_notches(self, metal):
        """Bridge two pieces of one net that face each other closer than M1.b, which would leave a notch."""
        for _ in range(len(metal) ** 2):
            bridge = None
            for a, b in itertools.combinations(metal, 2):
                if a.net != b.net or a.box.touches(b.box) or a.box.separated(b.box, self.space):
                    continue
                left, right = sorted((a.box, b.box), key=lambda box: box.x1)
                low, high = sorted((a.box, b.box), key=lambda box: box.y1)
                if left.x2 < right.x1 and max(a.box.y1, b.box.y1) < min(a.box.y2, b.box.y2):
                    bridge = Box(left.x2, max(a.box.y1, b.box.y1), right.x1, min(a.box.y2, b.box.y2))
                elif low.y2 < high.y1 and max(a.box.x1, b.box.x1) < min(a.box.x2, b.box.x2):
                    bridge = Box(max(a.box.x1, b.box.x1), low.y2, min(a.box.x2, b.box.x2), high.y1)
                else:
                    continue
                if any(s.net == a.net and s.box.contains(bridge) for s in metal):
                    bridge = None
                    continue
                others = [s.box for s in metal if s.net != a.net]
                if not self._clear(bridge, others):
                    raise RouteError(a.net, f"net {a.net} leaves a notch that cannot be filled")
                metal.append(Shape("metal1", bridge, a.net))
                break
            if bridge is None:
                return

    def _extend_stacks(self, metal):
        """Add every further diffusion contact whose Metal1 joins the net's own without coming near another."""
        half, cap = self.rules["Cnt.a"] // 2, self.rules["M1.c1"]
        for stack in self.placement.stacks:
            first = stack.chosen[0]
            for direction in (1, -1):
                for y in sorted((c for c in stack.cuts if (c - first) * direction > 0), key=lambda c: abs(c - first)):
                    low, high = min(first, y), max(first, y)
                    box = Box(stack.x - half, low - half - cap, stack.x + half, high + half + cap)
                    others = [s.box for s in metal if s.net != stack.net]
                    if not self._clear(box, others):
                        break
                    metal.append(Shape("metal1", box, stack.net))
                    stack.chosen.append(y)

    def _cuts(self):
        half = self.rules["Cnt.a"] // 2
        cuts = []
        for stack in self.placement.stacks:
            layer = "ndc" if stack.row == "n" else "pdc"
            for y in sorted(set(stack.chosen)):
                cuts.append(Shape(layer, Box(stack.x - half, y - half, stack.x + half, y + half), stack.net))
        for pad in self.placement.pads:
            cuts.append(Shape("pc", Box(pad.x - half, pad.y - half, pad.x + half, pad.y + half), pad.net))
        return cuts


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


def choose_first_cuts(rules: Rules, placement: Placement) -> None:
    """One contact a stack to route with: next to the rail for VDD and VSS, next to the pad row otherwise."""
    middle = (rules.nmos_row()[1] + rules.pmos_row()[0]) // 2
    for stack in placement.stacks:
        if stack.net == "VSS":
            key = lambda y: y
        elif stack.net == "VDD":
            key = lambda y: -y
        else:
            key = lambda y: abs(y - middle)
        stack.cuts.sort(key=key)
        stack.chosen = [stack.cuts[0]]


def route(rules: Rules, placement: Placement, ports: list, order: list, attempts: int = 24) -> Routed:
    choose_first_cuts(rules, placement)
    router = Router(rules, placement, ports)
    return router.run(order, attempts)
