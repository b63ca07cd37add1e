import dataclasses
import functools
import itertools
import tomllib
from collections import deque
from pathlib import Path

import klayout.db as db
import pytest

from boltcell import build, cellsource, euler, expression, layout, placement, route, rules, schematic
from boltcell.cellsource import Cell, Stage
from misses import record
from seeds import outputs_under_hash_seeds

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load(ROOT / "rules" / "sg13g2.toml")
CELLS = ROOT / "tests" / "cases" / "cells"
CASES = ROOT / "tests" / "cases" / "placement"
MOST_INPUTS = 4
SIZES = {"full": None, "aoi": (0.74, 1.12)}  # wn, wp in um
with open(ROOT / "tests" / "cases" / "corpus.toml", "rb") as handle:
    GATES = {gate["name"]: gate for gate in tomllib.load(handle)["gate"]}


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
    found.merge()
    return found


def apart(first, second, space):
    """No overlap and no two edges closer than space, measured as a square."""
    return (first & second).is_empty() and first.separation_check(second, space, False, db.Region.Square).is_empty()


def ports(cell):
    return list(cell.outputs) + list(cell.inputs)


def redraw(built):
    """A fresh drawing of the built plan in the orientation that was routed, so that a routing
    experiment leaves the built stacks alone."""
    for trails in (built.plan.trails, placement.mirror(built.plan.trails)):
        drawn = layout.place(TABLE, built.plan.cover.nets, trails, built.cell.name, built.placement.sites)
        if drawn.columns == built.placement.columns:
            return drawn
    raise AssertionError(f"no orientation of {built.cell.name}'s plan draws its routed placement")


@pytest.fixture(scope="module")
def dlys2_1():
    return build.build(TABLE, ROOT / "cells" / "DLYS2_1.toml")


@pytest.fixture(scope="module")
def pdly2_1():
    return build.build(TABLE, ROOT / "cells" / "PDLY2_1.toml")


# PAD SITES OF THE CORPUS
def corpus_gates():
    cases = []
    for name, gate in GATES.items():
        if len(expression.signals(expression.parse(gate["spellings"][0]))) > MOST_INPUTS:
            continue
        cases += [pytest.param(name, size) for size in SIZES]
    return cases


@functools.lru_cache(maxsize=None)
def corpus_grid(name, size):
    gate = GATES[name]
    text = gate["spellings"][0]
    tree = expression.parse(text)
    sizes = build.defaults(TABLE)
    wn, wp = SIZES[size] or (sizes["wn"], sizes["wp"])
    stage = Stage("Y", text, tree, wn, wp, sizes["ln"], sizes["lp"], 1, gate.get("pmos", "dual"))
    cell = Cell("T", text, tuple(expression.signals(tree)), ("Y",), (stage,), None)
    cover = euler.least_covers(cell, count=1)[0]
    drawn = layout.place(TABLE, cover.nets, cover.trails, cell.name)
    return drawn, route.Grid(TABLE, drawn)


def pad_nodes(grid):
    return [node for node, kind in enumerate(grid.kind) if kind == "v"]


@pytest.mark.parametrize("name, size", corpus_gates())
def test_pad_sites_keep_clear_of_activ_and_other_gates(name, size):
    drawn, grid = corpus_grid(name, size)
    activ = region(layout.activ(drawn))
    columns = [(net, region([box])) for net, box in grid.columns]
    half = TABLE["Cnt.a"] // 2
    assert pad_nodes(grid)
    for node in pad_nodes(grid):
        x, y = grid.point[node]
        poly = region([box for layer, box in grid.boxes[node] if layer == "p"])
        cut = region([layout.Box(x - half, y - half, x + half, y + half)])
        assert apart(poly, activ, TABLE["Gat.d"]), (x, y)
        assert apart(cut, activ, TABLE["Cnt.e"]), (x, y)
        assert (cut.sized(TABLE["Cnt.d"]) - poly).is_empty(), (x, y)

        # a pad on its own column must overlap it, as a pad just short of it leaves a notch
        for net, column in columns:
            if net == grid.owner[node] and not (poly & column).is_empty():
                continue
            assert apart(poly, column, TABLE["Gat.b"]), (x, y, net)


def reachable_pads(grid, gate, x1, x2):
    """Pad sites that a gate column reaches through poly free for its own net."""
    start = [node for node, kind in enumerate(grid.kind)
             if kind == "p" and x1 <= grid.point[node][0] <= x2 and grid.owner[node] == gate]
    seen = set(start)
    queue = deque(start)
    found = set()
    while queue:
        node = queue.popleft()
        if grid.kind[node] == "v":
            found.add(node)
        for other, _ in grid.adjacent[node]:
            if other not in seen and grid.kind[other] in ("p", "v") and grid.owner[other] in (None, gate):
                seen.add(other)
                queue.append(other)
    return found


@pytest.mark.parametrize("name, size", corpus_gates())
def test_every_gate_column_reaches_a_pad_site(name, size):
    drawn, grid = corpus_grid(name, size)
    missing = [(column.gate, x1) for column, x1, x2 in drawn.columns if not reachable_pads(grid, column.gate, x1, x2)]
    assert missing == []


# TERMINAL CHOICE
def test_every_stack_and_gate_column_is_a_terminal_group(dlys2_1):
    drawn = redraw(dlys2_1)
    grid = route.Grid(TABLE, drawn)
    router = route.Router(TABLE, drawn, ports(dlys2_1.cell), grid)
    expected = {}
    for number, stack in enumerate(drawn.stacks):
        group = frozenset(node for node, kind in enumerate(grid.kind)
                          if kind == "c" and grid.point[node][2] == number)
        assert group and all(grid.point[node][:2] in [(stack.x, y) for y in stack.cuts] for node in group)
        expected.setdefault(stack.net, []).append(group)
    for column, x1, x2 in drawn.columns:
        group = frozenset(node for node, kind in enumerate(grid.kind)
                          if kind == "p" and grid.point[node][0] == (x1 + x2) // 2 and grid.owner[node] == column.gate)
        assert group
        expected.setdefault(column.gate, []).append(group)

    for net, groups in expected.items():
        rails = 1 if net in layout.RAILS else 0
        assert len(router.terminals[net]) == len(groups) + rails, net
        assert set(groups) <= set(router.terminals[net]), net
    assert set(router.terminals) == set(expected)


def test_routed_pads_sit_on_pad_sites_over_their_own_columns(dlys2_1):
    grid = route.Grid(TABLE, redraw(dlys2_1))
    assert dlys2_1.routed.pads
    for pad in dlys2_1.routed.pads:
        node = grid.index[("v", (pad.x, pad.y))]
        assert grid.owner[node] in (None, pad.net)
        poly = next(box for layer, box in grid.boxes[node] if layer == "p")
        assert any(poly.overlaps(box) for net, box in grid.columns if net == pad.net), pad


def test_every_stack_keeps_a_cut_it_may_take(dlys2_1):
    pitch = TABLE["Cnt.a"] + TABLE["Cnt.b"]
    for stack in dlys2_1.placement.stacks:
        assert set(stack.chosen) & set(stack.cuts), stack
        assert min(stack.cuts) <= min(stack.chosen) and max(stack.chosen) <= max(stack.cuts), stack
        assert all(b - a >= pitch for a, b in zip(stack.chosen, stack.chosen[1:])), stack


def block(grid, pad):
    """Give every pad site that overlaps a chosen pad to a net that is not in the cell."""
    box = layout.pad_box(TABLE, pad.x, pad.y)
    for node in pad_nodes(grid):
        if grid.boxes[node][0][1].overlaps(box):
            grid.owner[node] = "BLOCKED"
    return box


def test_blocked_pad_site_moves_the_pad_to_another_legal_site(dlys2_1):
    chosen = next(pad for pad in dlys2_1.routed.pads if pad.net == "A")
    drawn = redraw(dlys2_1)
    grid = route.Grid(TABLE, drawn)
    blocked = block(grid, chosen)
    router = route.Router(TABLE, drawn, ports(dlys2_1.cell), grid)
    routed = route.draw(router, router.run())

    moved = [pad for pad in routed.pads if pad.net == "A"]
    assert moved
    activ = layout.activ(drawn)
    for pad in moved:
        node = grid.index[("v", (pad.x, pad.y))]
        poly = layout.pad_box(TABLE, pad.x, pad.y)
        assert grid.owner[node] in (None, "A")
        assert not poly.overlaps(blocked)
        assert any(poly.overlaps(box) for net, box in grid.columns if net == "A")
        assert layout.pad_clear(TABLE, activ, pad.x, pad.y)


def test_blocking_every_pad_site_of_a_gate_stops_the_route(dlys2_1):
    # every D1 site lies within one pad height of the chosen one, as the row gap is narrow there
    chosen = next(pad for pad in dlys2_1.routed.pads if pad.net == "D1")
    drawn = redraw(dlys2_1)
    grid = route.Grid(TABLE, drawn)
    block(grid, chosen)
    assert not reachable_pads(grid, "D1", *next((x1, x2) for c, x1, x2 in drawn.columns if c.gate == "D1"))
    with pytest.raises(route.RouteError) as error:
        route.Router(TABLE, drawn, ports(dlys2_1.cell), grid).run()
    assert error.value.net == "D1"


# POLY UNDER METAL1
def test_output_link_crosses_the_gate_poly_of_a_two_finger_inverter():
    """Y's contacts sit between A's two fingers in both rows, and both fingers and A's link between them reach
    from Gat.c below the NMOS row to Gat.c above the PMOS row, where no Metal1 wire fits past the rails. So any
    Metal1 that joins Y's NMOS and PMOS contacts must pass over poly of A."""
    built = build.build(TABLE, CASES / "INV_2F.toml")
    assert [column.gate for trail in built.plan.trails for column in trail] == ["A", "A"]
    poly = region([shape.box for shape in built.placement.shapes if shape.layer == "poly" and shape.net == "A"]
                  + [shape.box for shape in built.routed.poly if shape.net == "A"])
    link = region([shape.box for shape in built.routed.metal if shape.net == "Y"])
    assert not (poly & link).is_empty()
    assert all(shape.net != "Y" for shape in built.routed.poly)


# SCHEMATIC
def devices(spice):
    found = {}
    for line in spice.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, bulk, model = line.split()[:6]
            found[name[1:]] = (drain, gate, source, bulk, model)
    return found


@pytest.mark.parametrize("cell", ["dlys2_1", "pdly2_1"])
def test_schematic_follows_the_columns(cell, request):
    built = request.getfixturevalue(cell)
    found = devices(built.spice)
    columns = [column for trail in built.plan.trails for column in trail]
    assert len(found) == 2 * len(columns)
    for column in columns:
        for device, ends, model in ((column.ndev, {column.nleft, column.nright}, "sg13_lv_nmos"),
                                    (column.pdev, {column.pleft, column.pright}, "sg13_lv_pmos")):
            drain, gate, source, _, written = found[device]
            assert ({drain, source}, gate, written) == (ends, column.gate, model), device


def garble(trails, how):
    trails = [list(trail) for trail in trails]
    first = trails[0][0]
    at, other = next((place, column) for place, column in enumerate(trails[0])
                     if {column.nleft, column.nright} != {first.nleft, first.nright})
    if how == "gate":
        trails[0][0] = dataclasses.replace(first, gate="NOGATE")
    elif how == "dropped":
        del trails[0][0]
    elif how == "swapped nets":
        trails[0][0] = dataclasses.replace(first, nleft=other.nleft, nright=other.nright)
        trails[0][at] = dataclasses.replace(other, nleft=first.nleft, nright=first.nright)
    elif how == "unknown device":
        trails.append([dataclasses.replace(first, ndev="MN99", pdev="MP99")])
    return [trail for trail in trails if trail]


@pytest.mark.parametrize("how, problem", [
    ("gate", r"device MN0 \(D1 A D1_n0\) is placed as D1 NOGATE D1_n0"),
    ("dropped", "device MN0 is in no column"),
    ("swapped nets", r"device MN0 \(D1 A D1_n0\) is placed as D1_n0 A VSS"),
    ("unknown device", "columns place devices the networks lack: MN99, MP99"),
])
def test_schematic_refuses_columns_that_disagree(dlys2_1, how, problem):
    built = dlys2_1
    assert schematic.write(built.cell, built.nets, built.plan.trails) == built.spice
    with pytest.raises(ValueError, match=problem):
        schematic.write(built.cell, built.nets, garble(built.plan.trails, how))


def test_schematic_refuses_a_device_placed_twice(dlys2_1):
    trails = [list(trail) for trail in dlys2_1.plan.trails]
    trails.append([trails[0][0]])
    with pytest.raises(ValueError):
        schematic.write(dlys2_1.cell, dlys2_1.nets, trails)


# A CELL THAT DOES NOT ROUTE
@pytest.mark.parametrize("placements, growth", [(build.PLACEMENTS, build.GROWTH_SITES), (2, 1), (1, 0)])
def test_routes_of_a_cell_are_bounded_by_placements_orientations_and_sites(monkeypatch, placements, growth):
    # a router that always fails, so that the count is the bound and no route ends the loop early
    widths = []
    arrangements = []

    def failing(rules, drawn, ports, *args, **kwargs):
        widths.append(drawn.sites)
        arrangements.append(tuple(column for column, _, _ in drawn.columns))
        raise route.RouteError("Y", "no route, as this test asks")

    monkeypatch.setattr(build.route, "route", failing)
    monkeypatch.setattr(build, "PLACEMENTS", placements)
    monkeypatch.setattr(build, "GROWTH_SITES", growth)
    with pytest.raises(layout.LayoutError, match="AOI21_INV does not route in") as error:
        build.build(TABLE, CASES / "AOI21_INV.toml")
    assert len(set(widths)) == growth + 1
    cell = cellsource.load(CASES / "AOI21_INV.toml", build.defaults(TABLE))
    covers = euler.least_covers(cell)
    kept = [len(placement.plans(TABLE, cell.name, covers, sites)[0]) for sites in sorted(set(widths))]
    assert len(widths) == sum(2 * min(placements, count) for count in kept) <= 2 * placements * (growth + 1)
    assert f"does not route in {max(widths)} sites ({len(widths)} placements routed)" in str(error.value)
    assert "no route, as this test asks" in str(error.value)

    # at each width the best arrangements are routed as enumerated, then mirrored in the same order
    start = 0
    for count in kept:
        tried = min(placements, count)
        drawn, mirrored = arrangements[start:start + tried], arrangements[start + tried:start + 2 * tried]
        for one, other in zip(drawn, mirrored):
            assert [column.gate for column in other] == [column.gate for column in reversed(one)]
        start += 2 * tried


def test_cell_that_routes_is_not_routed_again(monkeypatch):
    calls = []
    real = route.route

    def counting(*args, **kwargs):
        calls.append(1)
        return real(*args, **kwargs)

    monkeypatch.setattr(build.route, "route", counting)
    built = build.build(TABLE, CASES / "INV_2F.toml")
    assert len(calls) == built.work["routes"] >= 1


def test_routes_stop_at_the_count_of_grid_visits():
    work = {}
    with pytest.raises(layout.LayoutError, match="AOI21_INV stopped routing at 6 sites") as error:
        build.build(TABLE, CASES / "AOI21_INV.toml", visits=1000, work=work)
    assert "visited 1000 grid nodes" in str(error.value)
    assert work["visits"] == 1001 and work["routes"] == 1


def test_visits_just_enough_for_a_route_pass():
    work = {}
    build.build(TABLE, CASES / "AOI21_INV.toml", work=work)
    used = work["visits"]
    assert build.build(TABLE, CASES / "AOI21_INV.toml", visits=used).routed
    with pytest.raises(layout.LayoutError, match="stopped routing"):
        build.build(TABLE, CASES / "AOI21_INV.toml", visits=used - 1)


def test_least_row_past_64_sites_stops_after_the_search():
    # 24 parallel devices pass the lower bound of the row (30.71 um), and their cover needs contacted
    # gaps: 0.68 um of ends, 24 gates of 1.07 um and 23 gaps of 0.38 um, with 0.11 um at each side
    with pytest.raises(layout.LayoutError) as error:
        build.build(TABLE, ROOT / "tests" / "cases" / "build" / "LONG_ROW.toml")
    assert str(error.value) == "LONG_ROW: its least row of 35.100 um needs 74 sites, more than the 64-site limit"


def test_single_stage_of_64_sites_builds():
    built = build.build(TABLE, ROOT / "tests" / "cases" / "bench" / "WIDE64.toml")
    assert built.placement.sites == 64


@pytest.mark.parametrize("limit", [0, -5, True, 2.5], ids=repr)
def test_bad_visit_count_is_refused(limit):
    with pytest.raises(ValueError, match="limit must be a positive integer"):
        route.Work(limit)


# RULES OF THE ROUTED PDLY2_1
def by_net(shapes):
    nets = {}
    for shape in shapes:
        nets.setdefault(shape.net, []).append(shape.box)
    return {net: region(boxes) for net, boxes in nets.items()}


def test_pdly2_1_metal1_keeps_m1_b_between_nets(pdly2_1):
    metal = by_net(pdly2_1.routed.metal)
    for (first, one), (second, other) in itertools.combinations(sorted(metal.items()), 2):
        assert apart(one, other, TABLE["M1.b"]), (first, second)


def test_pdly2_1_metal1_pieces_reach_m1_d(pdly2_1):
    for net, metal in by_net(pdly2_1.routed.metal).items():
        for polygon in metal.each():
            assert polygon.area() >= TABLE["M1.d"], (net, str(polygon))


def test_pdly2_1_poly_keeps_gat_b_between_nets(pdly2_1):
    columns = [shape for shape in pdly2_1.placement.shapes if shape.layer == "poly"]
    poly = by_net(pdly2_1.routed.poly + columns)
    for (first, one), (second, other) in itertools.combinations(sorted(poly.items()), 2):
        assert apart(one, other, TABLE["Gat.b"]), (first, second)


# CELLS OF THE TEST CASES
def test_pdly2_1_builds_at_two_breaks_and_fourteen_sites(pdly2_1):
    # 6.48 um of row and 0.11 um at each side (pSD.c 0.18 less the band's 0.07) is 6.70 um, 14 sites
    assert pdly2_1.cover.breaks == 2
    assert pdly2_1.placement.row_length == 6480
    assert pdly2_1.placement.sites == 14

    # the tap select is narrower than the rows, so its gap holds two levels of poly contacts
    tap = [line.split() for line in pdly2_1.spice.splitlines() if line.startswith("XM") and " Z_" in line]
    assert {(fields[0][2], fields[6]) for fields in tap} == {("N", "w=740.00n"), ("P", "w=1120.00n")}


@pytest.mark.parametrize("name", ["FA_DUAL", "FA_MIRROR"])
def test_adders_route_or_are_listed(name):
    try:
        build.build(TABLE, CELLS / f"{name}.toml")
        misses = []
    except layout.LayoutError as error:
        assert f"{name} does not route in" in str(error)
        misses = [str(error)]
    record(f"cells {name}", misses)


# LIMITS OF THE ROUTER
def test_pdly2_1_routes_in_its_rounds_and_not_in_one_less(pdly2_1):
    used = pdly2_1.routed.rounds
    assert used > 1
    assert route.Router(TABLE, redraw(pdly2_1), ports(pdly2_1.cell)).run(used) == used
    with pytest.raises(route.RouteError, match=f"after {used - 1} rounds"):
        route.Router(TABLE, redraw(pdly2_1), ports(pdly2_1.cell)).run(used - 1)


@pytest.mark.parametrize("rounds", [0, -1, True, "16"], ids=repr)
def test_router_refuses_a_bad_round_count(dlys2_1, rounds):
    with pytest.raises(ValueError):
        route.Router(TABLE, redraw(dlys2_1), ports(dlys2_1.cell)).run(rounds)


def test_pad_keeps_cnt_e_from_activ_and_not_5_nm_less():
    # the cut's half (0.08 um) and Cnt.e (0.14 um) put the pad's centre 0.22 um from Activ
    activ = [layout.Box(0, 0, 1000, 1000)]
    assert layout.pad_clear(TABLE, activ, 500, 1220)
    assert not layout.pad_clear(TABLE, activ, 500, 1215)
    assert layout.pad_clear(TABLE, activ, 1220, 500)
    assert not layout.pad_clear(TABLE, activ, 1215, 500)


def test_pads_closer_than_the_cut_pitch_keep_one_cut():
    # cuts 0.16 um wide at Cnt.b 0.18 um: centres 0.34 um apart keep both
    for apart, cuts in ((340, 2), (335, 1)):
        pads = [layout.Pad("A", 1000, 1600), layout.Pad("A", 1000, 1600 + apart)]
        cut_shapes = [layout.Shape("pc", layout.cut_box(TABLE, pad.x, pad.y), "A") for pad in pads]
        metal = []
        kept = route._join_pads(TABLE, pads, metal, cut_shapes)
        assert (len(kept), len(cut_shapes)) == (cuts, cuts)
        assert len(metal) == 2 - cuts


def test_pads_of_two_nets_are_never_joined():
    pads = [layout.Pad("A", 1000, 1600), layout.Pad("B", 1000, 1700)]
    cut_shapes = [layout.Shape("pc", layout.cut_box(TABLE, pad.x, pad.y), pad.net) for pad in pads]
    assert route._join_pads(TABLE, pads, [], cut_shapes) == pads


def small_metal_grid():
    rail = TABLE.t("rail_width") // 2
    height = TABLE.t("height")
    return dataclasses.make_dataclass("Frame", ["width", "rails"])(
        1920, {"VSS": layout.Box(0, -rail, 1920, rail), "VDD": layout.Box(0, height - rail, 1920, height + rail)})


def metal_area(metal, net):
    return region([shape.box for shape in metal if shape.net == net]).area()


def test_metal1_piece_at_m1_d_stays_and_5_nm_less_grows():
    # 0.2 um by 0.45 um is exactly M1.d (0.09 um2); 0.2 um by 0.445 um falls short
    for height, grows in ((450, False), (445, True)):
        metal = [layout.Shape("metal1", layout.Box(800, 1500, 1000, 1500 + height), "A")]
        route._fill_area(TABLE, small_metal_grid(), metal)
        assert (len(metal) > 1) == grows
        assert metal_area(metal, "A") >= TABLE["M1.d"]


def test_piece_whose_growth_overlaps_itself_still_reaches_m1_d():
    # two pad tops joined by a bar, 0.29 um by 0.26 um at most: lengthening the tall pad along x first
    # covers the bar again, so the step is taken once more
    metal = [layout.Shape("metal1", layout.Box(800, 1565, 960, 1825), "C"),
             layout.Shape("metal1", layout.Box(800, 1600, 1055, 1760), "C")]
    for box in ((460, 1300, 620, 2300), (800, 1000, 1300, 1385), (800, 2005, 1300, 2300)):
        metal.append(layout.Shape("metal1", layout.Box(*box), "B"))
    route._fill_area(TABLE, small_metal_grid(), metal)
    assert metal_area(metal, "C") >= TABLE["M1.d"]


def test_grown_piece_leaves_no_notch_with_its_own_net():
    # the short piece may not grow to within M1.b of the other piece of its net, so it grows the other way
    metal = [layout.Shape("metal1", layout.Box(800, 1580, 1100, 1740), "C"),
             layout.Shape("metal1", layout.Box(1400, 1300, 1560, 2300), "C")]
    route._fill_area(TABLE, small_metal_grid(), metal)
    grown = region([shape.box for shape in metal if shape.net == "C"])
    for piece in grown.each():
        assert piece.area() >= TABLE["M1.d"]
    assert grown.space_check(TABLE["M1.b"]).is_empty()


def test_metal1_piece_that_cannot_grow_stops_the_route():
    hemmed = [layout.Shape("metal1", layout.Box(800, 1500, 960, 1760), "A")]
    for box in ((460, 1000, 620, 2300), (1140, 1000, 1300, 2300), (460, 1000, 1300, 1320), (460, 1940, 1300, 2300)):
        hemmed.append(layout.Shape("metal1", layout.Box(*box), "B"))
    with pytest.raises(route.RouteError, match="smaller than M1.d"):
        route._fill_area(TABLE, small_metal_grid(), hemmed)


# ORDER
def test_negotiated_route_does_not_depend_on_the_hash_seed():
    # AOI21 at the AOI sizes with an output inverter takes 14 rounds of negotiation
    script = ("from boltcell import build, rules\n"
              f"table = rules.load({str(ROOT / 'rules' / 'sg13g2.toml')!r})\n"
              f"built = build.build(table, {str(CASES / 'AOI21_INV.toml')!r})\n"
              "print(built.routed.rounds)\n"
              "print(built.tcl)\n")
    outputs = outputs_under_hash_seeds(script)
    assert len(outputs) == 1
    assert int(outputs.pop().splitlines()[0]) > 1
