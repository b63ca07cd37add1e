from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from . import layout
from .euler import Column
from .rules import Rules

ARRANGEMENTS = 8192  # orders and directions of trails looked at at one width, over every cover
DRAWN = 32768  # columns drawn at one width, which leaves a cell of many columns fewer arrangements
COMPETING = 1000  # nm of net span that one pair of pads competing for one site costs


@dataclass(frozen=True)
class Plan:
    cover: object  # euler.Cover whose networks and series orders the trails follow
    trails: tuple  # per trail, its columns left to right as drawn
    span: int  # summed horizontal span of the nets, nm
    competing: int  # neighbouring columns of two signals whose pads cannot sit at one height
    demand: int  # most nets asked to cross one wall
    capacity: int  # what that wall can pass
    number: int  # place in the enumeration, which settles a tie
    wall: object = field(default=None, compare=False)  # the Wall that asks most beyond what it can pass

    @property
    def score(self):
        return self.span + COMPETING * self.competing


@dataclass(frozen=True)
class Wall:
    net: str
    x1: int
    x2: int
    crossing: tuple  # nets with a contact or gate on both sides
    capacity: int


def reverse(trail) -> tuple:
    """A trail drawn right to left."""
    return tuple(Column(column.gate, column.stage, column.ndev, column.pdev,
                        column.nright, column.nleft, column.pright, column.pleft) for column in reversed(trail))


def mirror(trails) -> tuple:
    """An arrangement drawn in the other orientation, its trails in reverse order and each reversed."""
    return tuple(reverse(trail) for trail in reversed(trails))


def arrangements(trails):
    """Every order of the trails, each trail in both directions, less the mirror image of one already given."""
    for order in itertools.permutations(range(len(trails))):
        for flips in itertools.product((False, True), repeat=len(trails)):
            mirror = (order[::-1], tuple(not flip for flip in flips[::-1]))
            if mirror < (order, flips):
                continue
            yield tuple(reverse(trails[index]) if flip else tuple(trails[index]) for index, flip in zip(order, flips))


# CROSSINGS

def terminals(drawn) -> dict:
    """Net -> x of every diffusion contact and gate column of the net."""
    found = {}
    for stack in drawn.stacks:
        found.setdefault(stack.net, []).append(stack.x)
    for column, x1, x2 in drawn.columns:
        found.setdefault(column.gate, []).append((x1 + x2) // 2)
    return found


def tracks_between(rules: Rules, low: int, high: int) -> int:
    """Metal1 wires that fit between two Metal1 edges."""
    room = high - low - rules["M1.b"]
    return max(0, room // (rules["M1.a"] + rules["M1.b"]))


def _reach(rules: Rules) -> int:
    """Least distance between two contact stacks that lets a wire jog between them."""
    return 2 * rules["M1.a"] + 2 * rules["M1.b"]


def _near(rules, ordered, at):
    """Stacks of the wall's row that a wire passing the wall must pass at the same height.

    ordered holds the row's stacks by x, and at is the place of the wall's own.
    """
    reach = _reach(rules)
    found = []
    for step in (-1, 1):
        index = at
        while 0 <= index + step < len(ordered) and abs(ordered[index + step].x - ordered[index].x) < reach:
            index += step
            found.append(ordered[index])
    return found


def _capacity(rules: Rules, rows, nstack, pstack) -> int:
    """Metal1 wires that pass above the wall's PMOS contact and below its NMOS contact."""
    reach = rules["Cnt.a"] // 2 + rules["M1.c1"]
    height = rules.t("height")
    rail = rules.t("rail_width") // 2

    low, high = min(pstack.cuts) + reach, height - rail
    for stack in _near(rules, rows["p"], _place_of(rows["p"], pstack)):
        if stack.net == "VDD":
            high = min(high, max(stack.cuts) - reach)
        elif stack.net != pstack.net:
            low = max(low, min(stack.cuts) + reach)
    above = tracks_between(rules, low, high)

    low, high = rail, max(nstack.cuts) - reach
    for stack in _near(rules, rows["n"], _place_of(rows["n"], nstack)):
        if stack.net == "VSS":
            low = max(low, min(stack.cuts) + reach)
        elif stack.net != nstack.net:
            high = min(high, max(stack.cuts) - reach)
    below = tracks_between(rules, low, high)
    return above + below


def _place_of(ordered, stack) -> int:
    return next(index for index, other in enumerate(ordered) if other is stack)


def walls(rules: Rules, drawn) -> list:
    """Every gap whose NMOS and PMOS contacts are one net other than a rail, which its Metal1 link walls off."""
    places = terminals(drawn)
    ordered = {row: sorted((stack for stack in drawn.stacks if stack.row == row), key=lambda stack: stack.x)
               for row in "np"}
    found = []
    by_gap = {}
    for stack in drawn.stacks:
        by_gap.setdefault(stack.gap, {})[stack.row] = stack
    for gap, stacks in sorted(by_gap.items()):
        if "n" not in stacks or "p" not in stacks or stacks["n"].net != stacks["p"].net or stacks["n"].net in layout.RAILS:
            continue
        net = stacks["n"].net
        x1, x2 = sorted((stacks["n"].x, stacks["p"].x))
        crossing = tuple(sorted(other for other, xs in places.items()
                                if other != net and other not in layout.RAILS
                                and min(xs) < x1 and max(xs) > x2))
        capacity = _capacity(rules, ordered, stacks["n"], stacks["p"]) + _poly_passes(rules, drawn, x1, x2, crossing)
        found.append(Wall(net, x1, x2, crossing, capacity))
    return found


def _poly_passes(rules: Rules, drawn, x1, x2, crossing) -> int:
    """Crossing nets whose gate column is next to the wall, so that a poly jog can pass under its link."""
    left = [column for column, _, right in drawn.columns if right <= x1]
    right = [column for column, left_edge, _ in drawn.columns if left_edge >= x2]
    beside = set()
    if left:
        beside.add(left[-1].gate)
    if right:
        beside.add(right[0].gate)
    return len(beside & set(crossing))


# COST

def span(drawn) -> int:
    return sum(max(xs) - min(xs) for net, xs in terminals(drawn).items() if net not in layout.RAILS)


def competing(rules: Rules, drawn) -> int:
    """Neighbouring columns of two signals closer than two pads side by side allow."""
    pitch = rules["Cnt.a"] + 2 * rules["Cnt.d"] + rules["Gat.b"]
    count = 0
    for (first, x1, x2), (second, y1, y2) in zip(drawn.columns, drawn.columns[1:]):
        if first.gate != second.gate and layout.column_centre(rules, y1, y2) - layout.column_centre(rules, x1, x2) < pitch:
            count += 1
    return count


def plans(rules: Rules, name: str, covers, sites: int | None = None, count: int = ARRANGEMENTS):
    """Placements of every cover that no wall stops, best first, and those that a wall stops.

    The stopped ones come least short of the wall's capacity first.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    kept, dropped = [], []
    number = 0
    columns = sum(len(trail) for trail in covers[0].trails) if covers else 0
    count = min(count, max(1, DRAWN // max(columns, 1)))
    for cover in covers:
        for trails in arrangements(cover.trails):
            if number == count:
                break
            drawn = layout.place(rules, cover.nets, trails, name, sites)
            worst = max(walls(rules, drawn), key=lambda wall: (len(wall.crossing) - wall.capacity, -wall.x1),
                        default=None)
            demand = len(worst.crossing) if worst else 0
            capacity = worst.capacity if worst else 0
            plan = Plan(cover, trails, span(drawn), competing(rules, drawn), demand, capacity, number, worst)
            (dropped if demand > capacity else kept).append(plan)
            number += 1
    dropped.sort(key=lambda plan: (plan.demand - plan.capacity, plan.score, plan.number))
    return ranked(kept), dropped


def ranked(found) -> list:
    """Best score first, and in the order of enumeration between equal scores."""
    return sorted(found, key=lambda plan: (plan.score, plan.number))
