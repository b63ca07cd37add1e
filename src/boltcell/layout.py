from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache

from .euler import contacted_nets
from .rules import Rules

RAILS = ("VDD", "VSS")


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x1 > self.x2 or self.y1 > self.y2:
            raise ValueError(f"inverted box {self}")

    def touches(self, other: "Box") -> bool:
        return not (other.x1 > self.x2 or other.x2 < self.x1 or other.y1 > self.y2 or other.y2 < self.y1)

    def overlaps(self, other: "Box") -> bool:
        return other.x1 < self.x2 and other.x2 > self.x1 and other.y1 < self.y2 and other.y2 > self.y1

    def separated(self, other: "Box", space: int) -> bool:
        """Apart by at least space along x or along y."""
        return (other.x1 - self.x2 >= space or self.x1 - other.x2 >= space
                or other.y1 - self.y2 >= space or self.y1 - other.y2 >= space)

    def contains(self, other: "Box") -> bool:
        return self.x1 <= other.x1 and self.y1 <= other.y1 and self.x2 >= other.x2 and self.y2 >= other.y2


@dataclass
class Shape:
    layer: str  # Magic type
    box: Box
    net: str | None = None


@dataclass
class Stack:
    """Diffusion contacts of one net in one gap of one row: the cut positions that fit."""
    net: str
    row: str  # "n" or "p"
    x: int  # cut centre
    cuts: list  # cut centre y, bottom to top
    gap: int  # index of the gap over the whole row, ends of trails included
    chosen: list = field(default_factory=list)


@dataclass
class Pad:
    """Poly contact, centred on x and y."""
    net: str
    x: int
    y: int


@dataclass
class Placement:
    name: str
    width: int
    sites: int
    columns: list  # (Column, gate x1, gate x2)
    trails: list  # per trail, (x of Activ start, x of Activ end)
    shapes: list  # fixed shapes: diffusion, poly columns, wells, ties
    stacks: list
    row_length: int


def um(value: float) -> int:
    return round(value * 1000)


# ROW ARITHMETIC

def end_width(rules: Rules, height: int) -> int:
    """Contacted end of a trail in one row."""
    if height >= rules.contact_span():
        return rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]
    return rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.c"] + rules["Gat.d"]


def gap_width(rules: Rules, left: int, right: int) -> int:
    """Contacted gap in one row between devices of heights left and right."""
    span = rules.contact_span()
    stepped = rules["Gat.d"] + rules["Cnt.c"]
    if min(left, right) >= span:
        return 2 * rules["Cnt.f"] + rules["Cnt.a"]
    if max(left, right) >= span:
        return stepped + rules["Cnt.a"] + rules["Cnt.f"]
    return 2 * stepped + rules["Cnt.a"]


def row_length(rules: Rules, nets, trails) -> int:
    """Length of Activ from the first trail's start to the last trail's end, breaks included."""
    total = 0
    for index, trail in enumerate(trails):
        if index:
            total += rules["Act.b"]
        total += _trail_length(rules, nets, trail)
    return total


@lru_cache(maxsize=512)
def _devices(graph) -> dict:
    return {key: data for _, _, key, data in graph.edges(keys=True, data=True)}


def _device(nets, row, device) -> dict:
    found = _devices(nets.nmos if row == "n" else nets.pmos).get(device)
    if found is None:
        raise LayoutError(f"device {device} not in the network")
    return found


def _height(nets, row, device) -> int:
    return um(_device(nets, row, device)["w"])


def _length(nets, row, device) -> int:
    return um(_device(nets, row, device)["l"])


def _gate_length(nets, column) -> int:
    lengths = {_length(nets, "n", column.ndev), _length(nets, "p", column.pdev)}
    if len(lengths) != 1:
        raise LayoutError(f"column {column.gate}: NMOS and PMOS lengths differ, one poly column cannot draw both")
    return lengths.pop()


def _trail_gaps(rules: Rules, nets, trail):
    """Width and contact rows of every gap of a trail, ends included."""
    contacted_rows = contacted_nets(nets)
    gaps = []
    for index in range(len(trail) + 1):
        left = trail[index - 1] if index > 0 else None
        right = trail[index] if index < len(trail) else None
        rows = {}
        for row in ("n", "p"):
            dev_left = getattr(left, f"{row}dev") if left else None
            dev_right = getattr(right, f"{row}dev") if right else None
            node = getattr(left, f"{row}right") if left else getattr(right, f"{row}left")
            h_left = _height(nets, row, dev_left) if left else None
            h_right = _height(nets, row, dev_right) if right else None
            contacted = left is None or right is None or node in contacted_rows[row]
            if not contacted and h_left != h_right:
                raise LayoutError(f"stack gap at {node} joins devices of widths {h_left} and {h_right} nm")
            rows[row] = (node, h_left, h_right, contacted)
        width = rules["Gat.b"]
        for row, (node, h_left, h_right, contacted) in rows.items():
            if not contacted:
                continue
            if left is None or right is None:
                width = max(width, end_width(rules, h_left if left else h_right))
            else:
                width = max(width, gap_width(rules, h_left, h_right))
        gaps.append((width, rows))
    return gaps


def _trail_length(rules: Rules, nets, trail) -> int:
    gaps = _trail_gaps(rules, nets, trail)
    return sum(width for width, _ in gaps) + sum(_gate_length(nets, column) for column in trail)


def cell_sites(rules: Rules, length: int) -> int:
    needed = length + 2 * rules.row_margin()
    site = rules.t("site")
    return -(-needed // site)


# PLACEMENT

def place(rules: Rules, nets, trails, name: str, sites: int | None = None) -> Placement:
    """Columns left to right, diffusion with steps, poly columns, contact stacks, ties and wells.

    Width beyond the least goes to the breaks, where the links of the trail
    ends leave the least room for wires to pass, and a single trail is centred.
    """
    length = row_length(rules, nets, trails)
    least = cell_sites(rules, length)
    sites = max(sites or least, least)
    width = sites * rules.t("site")
    slack = width - 2 * rules.row_margin() - length
    share = _snap(rules, slack // (len(trails) - 1)) if len(trails) > 1 else 0
    x = rules.row_margin() + _snap(rules, (slack - share * max(len(trails) - 1, 0)) // 2)

    nrow, prow = rules.nmos_row(), rules.pmos_row()
    shapes, stacks, columns, spans = [], [], [], []
    gap_index = 0
    for trail_index, trail in enumerate(trails):
        if trail_index:
            x += rules["Act.b"] + share
        start = x
        gaps = _trail_gaps(rules, nets, trail)
        gate_boxes = []
        for index, (gap, rows) in enumerate(gaps):
            left = trail[index - 1] if index > 0 else None
            right = trail[index] if index < len(trail) else None
            gap_x1, gap_x2 = x, x + gap
            for row, (node, h_left, h_right, contacted) in rows.items():
                _draw_gap(rules, shapes, stacks, row, node, gap_x1, gap_x2, h_left, h_right, contacted,
                          nrow if row == "n" else prow, gap_index)
            gap_index += 1
            x = gap_x2
            if right is not None:
                length_right = _gate_length(nets, right)
                gate_boxes.append((right, x, x + length_right))
                for row in ("n", "p"):
                    height = _height(nets, row, getattr(right, f"{row}dev"))
                    shapes.append(Shape("ndiff" if row == "n" else "pdiff",
                                        _row_box(row, nrow, prow, x, x + length_right, height)))
                x += length_right
        columns.extend(gate_boxes)
        spans.append((start, x))

    # POLY COLUMNS
    poly_bottom = nrow[0] - rules["Gat.c"]
    poly_top = prow[1] + rules["Gat.c"]
    for column, x1, x2 in columns:
        shapes.append(Shape("poly", Box(x1, poly_bottom, x2, poly_top), column.gate))

    # TIES, RAILS AND WELLS
    tie = rules.t("tie_height")
    height = rules.t("height")
    shapes.append(Shape("psd", Box(0, -tie // 2, width, tie // 2), "VSS"))
    shapes.append(Shape("nsd", Box(0, height - tie // 2, width, height + tie // 2), "VDD"))
    pitch = rules.t("tie_contact_pitch")
    half_cut = rules["Cnt.a"] // 2
    for centre in range(pitch // 2, width, pitch):
        shapes.append(Shape("psc", Box(centre - half_cut, -half_cut, centre + half_cut, half_cut), "VSS"))
        shapes.append(Shape("nsc", Box(centre - half_cut, height - half_cut, centre + half_cut, height + half_cut), "VDD"))
    well = rules.t("nwell_overhang")
    shapes.append(Shape("nwell", Box(-well, rules.t("nwell_bottom"), width + well, rules.t("nwell_top")), "VDD"))

    return Placement(name, width, sites, columns, spans, shapes, stacks, length)


def column_centre(rules: Rules, x1: int, x2: int) -> int:
    """Centre of a gate column on the grid, half a grid step left of the middle for a column of odd L."""
    return _snap(rules, (x1 + x2) // 2)


def _snap(rules: Rules, value: int) -> int:
    return value - value % rules.grid


def _row_box(row, nrow, prow, x1, x2, height) -> Box:
    if row == "n":
        return Box(x1, nrow[0], x2, nrow[0] + height)
    return Box(x1, prow[1] - height, x2, prow[1])


def _draw_gap(rules, shapes, stacks, row, node, x1, x2, h_left, h_right, contacted, window, gap):
    """Diffusion of one gap in one row, and the contact stack that fits in it."""
    layer = "ndiff" if row == "n" else "pdiff"
    span = rules.contact_span()
    heights = [h for h in (h_left, h_right) if h is not None]
    common = min(heights)
    tall = max(heights)

    def box(a, b, height):
        return _row_box(row, window, window, a, b, height)

    # common strip, then the taller side's extra height kept Gat.d from the shorter poly
    shapes.append(Shape(layer, box(x1, x2, common), node))
    if h_left is not None and h_right is not None and h_left != h_right:
        if h_left > h_right:
            shapes.append(Shape(layer, box(x1, x2 - rules["Gat.d"], h_left), node))
        else:
            shapes.append(Shape(layer, box(x1 + rules["Gat.d"], x2, h_right), node))
    if not contacted:
        return

    # contact column
    half = rules["Cnt.a"] // 2
    if h_left is None or h_right is None:
        height = heights[0]
        if h_left is None:
            centre = x1 + rules["Cnt.c"] + half
        else:
            centre = x2 - rules["Cnt.c"] - half
        if height < span:
            # widened end, Gat.d from the gate
            if h_left is None:
                shapes.append(Shape(layer, box(x1, x2 - rules["Gat.d"], span), node))
            else:
                shapes.append(Shape(layer, box(x1 + rules["Gat.d"], x2, span), node))
            height = span
    else:
        if common >= span:
            centre = (x1 + x2) // 2
            height = common
        elif tall >= span:
            stepped = rules["Gat.d"] + rules["Cnt.c"] + half
            centre = x1 + stepped if h_left < h_right else x2 - stepped
            height = tall
        else:
            centre = (x1 + x2) // 2
            stepped = rules["Gat.d"]
            shapes.append(Shape(layer, box(x1 + stepped, x2 - stepped, span), node))
            height = span
    centre -= centre % rules.grid
    region = box(centre - half, centre + half, height)
    cuts = cut_positions(rules, region.y1 + rules["Cnt.c"], region.y2 - rules["Cnt.c"])
    if not cuts:
        raise LayoutError(f"no contact fits for {node} in the {row} row at x {centre / 1000:.3f}")
    stacks.append(Stack(node, row, centre, cuts, gap))


def cut_positions(rules: Rules, low: int, high: int) -> list:
    """Centres a single cut may take between two Activ edges less their enclosure, both ends included.

    The places are at most a quarter of the cut pitch apart.
    """
    half = rules["Cnt.a"] // 2
    first, last = low + half, high - half
    if last < first:
        return []
    step = (rules["Cnt.a"] + rules["Cnt.b"]) // 4
    count = -(-(last - first) // step)
    positions = {first, last}
    for index in range(1, count):
        value = first + (last - first) * index // count
        positions.add(value - value % rules.grid)
    return sorted(positions)


# POLY CONTACTS

ACTIV = ("ndiff", "pdiff", "psd", "nsd")


def activ(placement) -> list:
    """Every Activ box of a placement: devices, contacted ends and ties."""
    return [shape.box for shape in placement.shapes if shape.layer in ACTIV]


def pad_box(rules: Rules, x: int, y: int) -> Box:
    half = rules["Cnt.a"] // 2 + rules["Cnt.d"]
    return Box(x - half, y - half, x + half, y + half)


def cut_box(rules: Rules, x: int, y: int) -> Box:
    half = rules["Cnt.a"] // 2
    return Box(x - half, y - half, x + half, y + half)


def pad_clear(rules: Rules, boxes, x: int, y: int) -> bool:
    """A poly contact at x, y keeps its poly Gat.d and its cut Cnt.e from every Activ box."""
    pad, cut = pad_box(rules, x, y), cut_box(rules, x, y)
    return all(pad.separated(box, rules["Gat.d"]) and cut.separated(box, rules["Cnt.e"]) for box in boxes)
