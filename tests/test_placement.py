from pathlib import Path

import pytest

from boltcell import build, cellsource, euler, layout, placement, rules
from boltcell.euler import Column
from boltcell.placement import Plan, Wall

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load(ROOT / "rules" / "sg13g2.toml")
CELLS = ROOT / "tests" / "cases" / "cells"


def load(path):
    return cellsource.load(path, build.defaults(TABLE))


def plan(span, competing, number):
    return Plan(None, (), span, competing, 0, 0, number)


def column(gate, left, right):
    return Column(gate, 0, f"MN_{gate}", f"MP_{gate}", left, right, left, right)


def mirror(arrangement):
    return tuple(placement.reverse(trail) for trail in reversed(arrangement))


@pytest.fixture(scope="module")
def dlys2_1():
    cell = load(ROOT / "cells" / "DLYS2_1.toml")
    return cell, euler.least_covers(cell)


@pytest.fixture(scope="module")
def pdly2_1():
    cell = load(ROOT / "cells" / "PDLY2_1.toml")
    return cell, euler.least_covers(cell)


@pytest.fixture(scope="module")
def pdly2_1_plans(pdly2_1):
    cell, covers = pdly2_1
    return placement.plans(TABLE, cell.name, covers)


# RANKING
def test_lower_score_comes_first_in_either_order():
    cheap = plan(3000, 1, 5)
    dear = plan(4001, 0, 2)
    assert (cheap.score, dear.score) == (4000, 4001)
    assert placement.ranked([cheap, dear]) == [cheap, dear]
    assert placement.ranked([dear, cheap]) == [cheap, dear]


def test_equal_scores_keep_the_enumeration_order():
    early = plan(4000, 0, 2)
    late = plan(3000, 1, 3)
    assert early.score == late.score
    assert placement.ranked([early, late]) == [early, late]
    assert placement.ranked([late, early]) == [early, late]


def test_better_order_wins_over_the_first_enumerated(pdly2_1, pdly2_1_plans):
    cell, covers = pdly2_1
    kept, dropped = pdly2_1_plans
    best = kept[0]
    assert [(p.score, p.number) for p in kept] == sorted((p.score, p.number) for p in kept)
    assert best.score == min(p.score for p in kept)

    # kept plans enumerated before the best one all score worse
    earlier = [p for p in kept if p.number < best.number]
    assert earlier
    assert all(p.score > best.score for p in earlier)

    drawn = layout.place(TABLE, best.cover.nets, best.trails, cell.name)
    assert best.span == placement.span(drawn)
    assert best.competing == placement.competing(TABLE, drawn)
    assert len(kept) + len(dropped) == sum(len(list(placement.arrangements(cover.trails))) for cover in covers)


def test_walls_split_kept_and_dropped_plans(pdly2_1_plans):
    kept, dropped = pdly2_1_plans
    assert kept and dropped
    assert all(p.demand <= p.capacity for p in kept)
    assert all(p.demand > p.capacity for p in dropped)

    # dropped plans come least short of their wall first
    order = [(p.demand - p.capacity, p.score, p.number) for p in dropped]
    assert order == sorted(order)
    assert dropped[0].wall.net and len(dropped[0].wall.crossing) == dropped[0].demand


def test_plans_stop_at_their_count(pdly2_1):
    cell, covers = pdly2_1
    for count in (1, 5):
        kept, dropped = placement.plans(TABLE, cell.name, covers, count=count)
        assert len(kept) + len(dropped) == count
        assert all(p.number < count for p in kept)


@pytest.mark.parametrize("count", [0, -1, True, "3"], ids=repr)
def test_plans_refuse_a_bad_count(dlys2_1, count):
    cell, covers = dlys2_1
    with pytest.raises(ValueError):
        placement.plans(TABLE, cell.name, covers, count=count)


# WALL LIMIT
def test_wall_at_capacity_keeps_the_placement_and_one_more_drops_it(dlys2_1, monkeypatch):
    cell, covers = dlys2_1
    full = Wall("N", 500, 500, ("A", "B"), 2)
    over = Wall("N", 500, 500, ("A", "B", "C"), 2)

    monkeypatch.setattr(placement, "walls", lambda rules, drawn: [full])
    kept, dropped = placement.plans(TABLE, cell.name, covers)
    assert (len(kept), len(dropped)) == (1, 0)
    assert (kept[0].demand, kept[0].capacity, kept[0].wall) == (2, 2, full)

    monkeypatch.setattr(placement, "walls", lambda rules, drawn: [over])
    kept, dropped = placement.plans(TABLE, cell.name, covers)
    assert (len(kept), len(dropped)) == (0, 1)
    assert (dropped[0].demand, dropped[0].capacity, dropped[0].wall) == (3, 2, over)


def test_worst_wall_decides_in_either_order(dlys2_1, monkeypatch):
    cell, covers = dlys2_1
    loose = Wall("N", 300, 300, ("A",), 3)
    tight = Wall("M", 900, 900, ("A", "B"), 2)
    blocked = Wall("M", 900, 900, ("A", "B", "C"), 2)
    for found in ([loose, tight], [tight, loose]):
        monkeypatch.setattr(placement, "walls", lambda rules, drawn: found)
        kept, dropped = placement.plans(TABLE, cell.name, covers)
        assert (kept[0].wall, len(dropped)) == (tight, 0)
    for found in ([loose, blocked], [blocked, loose]):
        monkeypatch.setattr(placement, "walls", lambda rules, drawn: found)
        kept, dropped = placement.plans(TABLE, cell.name, covers)
        assert (kept, [p.wall for p in dropped]) == ([], [blocked])


def test_worst_wall_among_equals_does_not_depend_on_their_order(dlys2_1, monkeypatch):
    cell, covers = dlys2_1
    left = Wall("N", 300, 300, ("A", "B"), 1)
    right = Wall("M", 900, 900, ("A", "B"), 1)
    picked = []
    for found in ([left, right], [right, left]):
        monkeypatch.setattr(placement, "walls", lambda rules, drawn: found)
        _, dropped = placement.plans(TABLE, cell.name, covers)
        picked.append(dropped[0].wall)
    assert picked[0] == picked[1]


# WALLS
def test_dlys2_1_walls_match_hand_values(dlys2_1):
    # One trail D1 |A| D1_n0 |A| VSS |D1| X, 1920 nm wide. The ends are the only
    # gaps with one signal in both rows: D1 at x 265 and X at x 1655. Nothing
    # lies left of the first or right of the last, so no net crosses either.
    # Capacity of the D1 wall: above, 3000 + 130 up to the rail edge at 3560
    # gives (430 - 180) // 340 = 0, and below, 220 up to 630 - 130 gives 0.
    # Capacity of the X wall: above, 2220 + 130 up to 3150 - 130 under the VDD
    # stack 525 nm away gives (670 - 180) // 340 = 1, and below, 630 + 130 over
    # the VSS stack up to 1290 - 130 gives (400 - 180) // 340 = 0.
    cell, covers = dlys2_1
    drawn = layout.place(TABLE, covers[0].nets, covers[0].trails, cell.name)
    assert [c.gate for c, _, _ in drawn.columns] == ["A", "A", "D1"]
    assert placement.walls(TABLE, drawn) == [Wall("D1", 265, 265, (), 0), Wall("X", 1655, 1655, (), 1)]

    # D1 from its contacts at 265 to its gate at 1400, A over its gates at 550 and 860
    assert placement.span(drawn) == 1135 + 310


def test_walls_count_only_nets_on_both_sides():
    # Positions are picked for the limits, not for a drawable cell. The wall
    # runs from the NMOS contact at 1000 to the PMOS contact at 1040.
    stacks = [
        layout.Stack("VSS", "n", 300, [630], 0),
        layout.Stack("P", "n", 500, [630], 1),
        layout.Stack("W", "n", 1000, [630], 2),
        layout.Stack("W", "p", 1040, [2300], 2),
        layout.Stack("P", "p", 1500, [2700], 3),
        layout.Stack("VSS", "n", 1800, [630], 4),
    ]
    centres = {"Q": (995, 1200), "R": (1000, 1200), "S": (700, 1045), "U": (700, 1040)}
    columns = sorted(((column(gate, "x", "y"), x - 65, x + 65) for gate, xs in centres.items() for x in xs),
                     key=lambda item: item[1])
    drawn = layout.Placement("T", 2400, 5, columns, [], [], stacks, 2000)
    found = placement.walls(TABLE, drawn)
    assert [(wall.net, wall.x1, wall.x2) for wall in found] == [("W", 1000, 1040)]

    # Q and S reach 5 nm past the wall, R and U stop on it, VSS is a rail
    assert found[0].crossing == ("P", "Q", "S")

    # Above, the P stack 460 nm away lifts the floor to 2700 + 130, which
    # leaves (3560 - 2830 - 180) // 340 = 1 track. Below, 220 to 630 - 130
    # leaves none. Q has the first column right of the wall, so its poly can
    # pass under the link.
    assert found[0].capacity == 2


def test_competing_counts_neighbours_of_two_signals_closer_than_two_pads():
    pitch = TABLE["Cnt.a"] + 2 * TABLE["Cnt.d"] + TABLE["Gat.b"]
    centres = [("A", 500), ("B", 500 + pitch), ("C", 495 + 2 * pitch), ("C", 495 + 2 * pitch + 310)]
    columns = [(column(gate, "x", "y"), x - 65, x + 65) for gate, x in centres]
    drawn = layout.Placement("T", 2400, 5, columns, [], [], [], 2000)
    assert pitch == 480
    assert placement.competing(TABLE, drawn) == 1


# TRACKS
def test_tracks_between_counts_whole_wires():
    one = TABLE["M1.b"] + TABLE["M1.a"] + TABLE["M1.b"]
    pitch = TABLE["M1.a"] + TABLE["M1.b"]
    assert one == 520
    assert placement.tracks_between(TABLE, 1000, 1000 + one) == 1
    assert placement.tracks_between(TABLE, 1000, 1000 + one - 5) == 0
    assert placement.tracks_between(TABLE, 1000, 1000 + one + pitch) == 2
    assert placement.tracks_between(TABLE, 1000, 1000 + one + pitch - 5) == 1
    assert placement.tracks_between(TABLE, 1000, 500) == 0


# ARRANGEMENTS
def test_three_trails_give_every_arrangement_once_less_mirrors():
    trails = [
        [column("A", "a0", "a1"), column("B", "a1", "a2")],
        [column("C", "c0", "c1")],
        [column("D", "d0", "d1"), column("E", "d1", "d2")],
    ]
    found = list(placement.arrangements(trails))
    assert len(found) == 24
    assert len(set(found)) == 24
    assert not set(found) & {mirror(arrangement) for arrangement in found}
    assert len(set(found) | {mirror(arrangement) for arrangement in found}) == 48


def test_one_trail_gives_one_arrangement():
    trail = [column("A", "a0", "a1"), column("B", "a1", "a2")]
    assert list(placement.arrangements([trail])) == [tuple([tuple(trail)])]


def test_reverse_swaps_the_ends_of_every_column():
    trail = [column("A", "a0", "a1"), column("B", "a1", "a2")]
    backwards = placement.reverse(trail)
    assert [(c.gate, c.nleft, c.nright, c.pleft, c.pright) for c in backwards] == [
        ("B", "a2", "a1", "a2", "a1"), ("A", "a1", "a0", "a1", "a0")]
    assert placement.reverse(backwards) == tuple(trail)


def test_columns_drawn_at_one_width_bound_the_arrangements(pdly2_1, monkeypatch):
    # PDLY2_1 has 9 columns, so 45 columns drawn give 5 arrangements and 44 give 4
    cell, covers = pdly2_1
    for drawn, count in ((45, 5), (44, 4), (8, 1)):
        monkeypatch.setattr(placement, "DRAWN", drawn)
        kept, dropped = placement.plans(TABLE, cell.name, covers)
        assert len(kept) + len(dropped) == count


def test_mirror_reverses_the_order_and_every_trail():
    trails = ((column("A", "a0", "a1"), column("B", "a1", "a2")), (column("C", "c0", "c1"),))
    flipped = placement.mirror(trails)
    assert [[c.gate for c in trail] for trail in flipped] == [["C"], ["B", "A"]]
    assert placement.mirror(flipped) == trails


# LEAST COVERS
def test_least_covers_share_the_least_cost_and_are_valid(pdly2_1):
    _, covers = pdly2_1
    first = covers[0]
    assert len(covers) > 1
    for cover in covers:
        assert (cover.breaks, cover.contacted_gaps) == (first.breaks, first.contacted_gaps)
        assert euler.cost(cover.nets, cover.trails) == (first.breaks, first.contacted_gaps)
        assert euler.check(cover.nets, cover.trails) == []
    keys = [tuple(tuple(trail) for trail in cover.trails) for cover in covers]
    assert len(set(keys)) == len(keys)


def test_least_covers_group_the_stages_in_more_than_one_way(pdly2_1):
    _, covers = pdly2_1
    groupings = {frozenset(frozenset(c.stage for c in trail) for trail in cover.trails) for cover in covers}
    assert len(groupings) >= 2


def test_least_covers_stop_at_their_count(pdly2_1):
    cell, covers = pdly2_1
    assert euler.least_covers(cell, count=1) == covers[:1]
    assert euler.least_covers(cell, count=2) == covers[:2]


@pytest.mark.parametrize("count", [0, -1, True, "3"], ids=repr)
def test_least_covers_refuse_a_bad_count(pdly2_1, count):
    cell, _ = pdly2_1
    with pytest.raises(ValueError, match="count must be a positive integer"):
        euler.least_covers(cell, count=count)


def test_least_covers_stop_at_the_state_limit(pdly2_1):
    # the search and the enumeration after it share one count of states
    cell, covers = pdly2_1
    least = euler.cover(cell)
    assert least.exact and not euler.cover(cell, limit=least.expanded - 1).exact
    assert euler.least_covers(cell, limit=least.expanded) == covers[:1]
    short = euler.least_covers(cell, limit=least.expanded + 50)
    assert short[0] == covers[0]
    assert 1 < len(short) < len(covers)
    assert short[0].searched <= least.expanded + 50 < covers[0].searched
    assert all((c.breaks, c.contacted_gaps) == (covers[0].breaks, covers[0].contacted_gaps) for c in short)
    assert all(not euler.check(c.nets, c.trails) for c in short)


@pytest.mark.parametrize("limit", [0, True, "300"], ids=repr)
def test_least_covers_refuse_a_bad_limit(pdly2_1, limit):
    cell, _ = pdly2_1
    with pytest.raises(ValueError, match="limit must be a positive integer"):
        euler.least_covers(cell, limit=limit)
