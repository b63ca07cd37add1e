import dataclasses
import itertools
from pathlib import Path

import pytest

from boltcell.cellsource import Cell, Stage, load
from boltcell.euler import Column, Cover, check, cost, cover, search
from boltcell.expression import literals, parse, render, signals
from boltcell.network import Networks, build
from seeds import outputs_under_hash_seeds

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "cells"
SOURCES = [ROOT / "cells" / "PDLY2_1.toml", CELLS / "FA_DUAL.toml", CELLS / "FA_MIRROR.toml"]
DEFAULTS = {"wn": 0.96, "wp": 1.23, "ln": 0.13, "lp": 0.13, "fingers": 1}


def stage_cell(text, fingers=1):
    tree = parse(text)
    stage = Stage("S", text, tree, 0.5, 0.7, 0.13, 0.13, fingers)
    return Cell("T", "", tuple(signals(tree)), ("S",), (stage,), None)


def dlys2_1():
    return build(load(ROOT / "cells" / "DLYS2_1.toml", DEFAULTS))


def rows(trail):
    nmos = [trail[0].nleft]
    pmos = [trail[0].pleft]
    for column in trail:
        nmos += [column.gate, column.nright]
        pmos += [column.gate, column.pright]
    return nmos, pmos


# REFERENCE
# An independent exact cover for small cells: every pairing of same-signal
# devices, then a dynamic programme over sets of placed columns, so every order
# and orientation is covered.

def device_table(graph):
    return {key: (first, second, data["gate"], data["stage"])
            for first, second, key, data in graph.edges(keys=True, data=True)}


def needs_contact(nets):
    ports = set(nets.inputs) | set(nets.outputs)
    gates = {data["gate"] for graph in (nets.nmos, nets.pmos) for _, _, data in graph.edges(data=True)}
    result = []
    for graph, other in ((nets.nmos, nets.pmos), (nets.pmos, nets.nmos)):
        result.append({net for net in graph.nodes if net in ("VDD", "VSS") or net in ports or net in other
                       or net in gates or graph.degree(net) > 2})
    return result


def reference(nets):
    nmos = device_table(nets.nmos)
    pmos = device_table(nets.pmos)
    ncontact, pcontact = needs_contact(nets)
    groups = {}
    for key, (_, _, gate, stage) in sorted(nmos.items()):
        groups.setdefault((stage, gate), ([], []))[0].append(key)
    for key, (_, _, gate, stage) in sorted(pmos.items()):
        groups.setdefault((stage, gate), ([], []))[1].append(key)
    best = None
    choices = [[list(zip(ndevices, order)) for order in itertools.permutations(pdevices)]
               for ndevices, pdevices in groups.values()]
    for pairing in itertools.product(*choices):
        columns = [pair for group in pairing for pair in group]
        placed = []
        for ndevice, pdevice in columns:
            nfirst, nsecond = nmos[ndevice][:2]
            pfirst, psecond = pmos[pdevice][:2]
            placed.append([(nl, nr, pl, pr) for nl, nr in ((nfirst, nsecond), (nsecond, nfirst))
                           for pl, pr in ((pfirst, psecond), (psecond, pfirst))])
        count = len(columns)
        table = {}
        for index in range(count):
            for way in range(4):
                table[(1 << index, index, way)] = (1, 2)
        for used in range(1, 1 << count):
            for last in range(count):
                for way in range(4):
                    here = table.get((used, last, way))
                    if here is None:
                        continue
                    _, nright, _, pright = placed[last][way]
                    for following in range(count):
                        if used >> following & 1:
                            continue
                        for next_way in range(4):
                            nleft, _, pleft, _ = placed[following][next_way]
                            if nleft == nright and pleft == pright:
                                step = (0, int(nleft in ncontact or pleft in pcontact))
                            else:
                                step = (1, 2)
                            total = (here[0] + step[0], here[1] + step[1])
                            key = (used | 1 << following, following, next_way)
                            if key not in table or total < table[key]:
                                table[key] = total
        full = (1 << count) - 1
        for last in range(count):
            for way in range(4):
                trails, contacts = table[(full, last, way)]
                if best is None or (trails - 1, contacts) < best:
                    best = (trails - 1, contacts)
    return best


SMALL = [
    "A", "A.B", "A+B", "A*2", "A*3", "A.B.C", "A+B+C", "(A.B)+C", "(A+B).C", "(A.B)+(C.D)", "(A+B).(C+D)",
    "(A.B)+(C.(D+E))", "(A.B)+(A.C)", "(A+B).(A+C)", "(A*2.B)+C", "(A.B)+(B.C)", "(A.B)+(D.C)+(B.C.D)",
    "(A+B+C).D", "A*2+B", "(A.B.C)+(D.E)", "((A+B).C)+D",
]


@pytest.mark.parametrize("text", SMALL)
def test_search_matches_reference(text):
    nets = build(stage_cell(text))
    cover = search(nets)
    assert cover.exact
    assert check(nets, cover.trails) == []
    assert (cover.breaks, cover.contacted_gaps) == reference(nets)


def expressions(count):
    """Every AND/OR expression over up to count leaves A, B, ... in order."""
    def trees(size, kind):
        if size == 1:
            yield None
            return
        for cut in range(1, size):
            for first in trees(cut, "+" if kind == "." else "."):
                for rest in trees(size - cut, kind):
                    yield (kind, first, rest)

    def text(tree, names):
        if tree is None:
            return next(names)
        joiner, first, rest = tree
        return f"({text(first, names)}{joiner}{text(rest, names)})"

    found = []
    for size in range(1, count + 1):
        for kind in ".+":
            for tree in trees(size, kind):
                item = render(parse(text(tree, iter("ABCD"))))
                if item not in found:
                    found.append(item)
    return found


def corpus_cells():
    cells = []
    for text in expressions(4):
        for variant in sorted({text, text.replace("C", "A"), text.replace("A", "A*2", 1)}):
            columns = sum(literal.depth for literal in literals(parse(variant)))
            if columns <= 3:
                cells.append([("S", variant, 2)])
            cells.append([("S", variant, 1), ("X", "S", 2)])
            cells.append([("AN", "A", 2), ("S", variant.replace("A", "AN"), 1)])
    return cells


def chain_cell(stages):
    outs = {out for out, _, _ in stages}
    inputs = []
    built = []
    for out, text, fingers in stages:
        tree = parse(text)
        inputs += [name for name in signals(tree) if name not in outs and name not in inputs]
        built.append(Stage(out, text, tree, 0.5, 0.7, 0.13, 0.13, fingers))
    return Cell("T", "", tuple(inputs), (stages[-1][0],), tuple(built), None)


def test_search_matches_reference_on_corpus():
    cells = corpus_cells()
    assert len(cells) > 100
    for stages in cells:
        nets = build(chain_cell(stages))
        cover = search(nets)
        assert cover.exact, stages
        assert check(nets, cover.trails) == [], stages
        assert (cover.breaks, cover.contacted_gaps) == reference(nets), stages


def test_fingered_anchor_runs_either_way():
    # The only single trail, VSS -A- Y -A- VSS -Y- Z_n0 -Y- Z, runs through the
    # first finger of Y from source to drain whichever way it is read.
    nets = build(chain_cell([("Y", "A", 2), ("Z", "Y*2", 1)]))
    cover = search(nets)
    assert cover.exact and cover.breaks == 0
    assert (cover.breaks, cover.contacted_gaps) == reference(nets) == (0, 4)


@pytest.mark.parametrize("path", [ROOT / "cells" / "DLYS2_1.toml", CELLS / "DLYS2_2.toml",
                                  ROOT / "cells" / "PDLY2_1.toml"], ids=lambda path: path.stem)
def test_cells_match_reference(path):
    nets = build(load(path, DEFAULTS))
    cover = search(nets)
    assert cover.exact
    assert (cover.breaks, cover.contacted_gaps) == reference(nets)


# REQUIRED CASES

def test_dlys2_1_one_trail():
    nets = dlys2_1()
    cover = search(nets)
    assert isinstance(cover, Cover)
    assert cover.exact
    assert len(cover.trails) == 1 and cover.breaks == 0
    trail = cover.trails[0]
    assert len(trail) == 3
    assert sorted(column.ndev for column in trail) + sorted(column.pdev for column in trail) == [
        "MN0", "MN1", "MN2", "MP0", "MP1", "MP2"]
    assert rows(trail) == (["D1", "A", "D1_n0", "A", "VSS", "D1", "X"],
                           ["D1", "A", "D1_p0", "A", "VDD", "D1", "X"])
    # end, uncontacted stack gap, contacted gap at the shared rail, end
    assert cover.contacted_gaps == 3
    assert check(nets, cover.trails) == []


def test_lecture_example_one_trail():
    nets = build(stage_cell("(A.B)+(C.(D+E))"))
    cover = search(nets)
    assert cover.exact
    assert len(cover.trails) == 1 and cover.breaks == 0
    assert len(cover.trails[0]) == 5
    assert check(nets, cover.trails) == []


def test_pairing_beyond_the_dual():
    # The two halves of A*2 must swap partners to share diffusion with C.
    nets = build(stage_cell("(A*2.B)+C"))
    cover = search(nets)
    assert cover.breaks == 0
    duals = {key: data["dual"] for _, _, key, data in nets.nmos.edges(keys=True, data=True)}
    pairs = [(column.ndev, column.pdev) for trail in cover.trails for column in trail]
    assert any(duals[ndevice] != pdevice for ndevice, pdevice in pairs)
    assert check(nets, cover.trails) == []


def test_pdly2_1_needs_breaks():
    nets = build(load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS))
    odd = [net for net in nets.nmos.nodes if nets.nmos.degree(net) % 2]
    assert sorted(odd) == ["D1", "SN", "T1", "X"]
    cover = search(nets)
    assert cover.exact
    assert cover.breaks >= 1
    assert cover.breaks == 2
    assert check(nets, cover.trails) == []


def test_dual_adder():
    # The conventional adder: its carry and sum stages take the face dual, not the mirror.
    found = cover(load(CELLS / "FA_DUAL.toml", DEFAULTS))
    assert found.exact
    assert check(found.nets, found.trails) == []
    assert sum(len(trail) for trail in found.trails) == 14
    odd = sorted(net for net in found.nets.nmos if found.nets.nmos.degree(net) % 2)
    assert len(odd) == 4 and {"CO", "S", "VSS"} < set(odd)
    assert [net for net in odd if net.startswith("CON_n")]  # one inner net of the carry stage
    assert found.breaks == 1


def test_pdly2_1_over_every_series_order():
    found = cover(load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS))
    assert found.exact and found.breaks == 2
    assert check(found.nets, found.trails) == []


# LIMIT

def test_limit_of_one_is_not_exact():
    nets = dlys2_1()
    cover = search(nets, limit=1)
    assert not cover.exact
    assert cover.expanded == 1
    assert check(nets, cover.trails) == []


def test_limit_just_past_what_is_needed():
    nets = build(load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS))
    needed = search(nets).expanded
    assert needed > 1
    at_limit = search(nets, limit=needed)
    short = search(nets, limit=needed - 1)
    assert at_limit.exact and at_limit.expanded == needed
    assert not short.exact and short.expanded == needed - 1
    assert check(nets, short.trails) == []
    assert (short.breaks, short.contacted_gaps) >= (at_limit.breaks, at_limit.contacted_gaps)


@pytest.mark.parametrize("path", [ROOT / "cells" / "PDLY2_1.toml", CELLS / "FA_DUAL.toml", CELLS / "AOI_BANG.toml"],
                         ids=lambda path: path.stem)
@pytest.mark.parametrize("limit", [1, 2, 5, 17])
def test_fallback_is_valid(path, limit):
    nets = build(load(path, DEFAULTS))
    cover = search(nets, limit=limit)
    assert check(nets, cover.trails) == []
    assert cover.expanded <= limit
    assert (cover.breaks, cover.contacted_gaps) == cost(nets, cover.trails)


@pytest.mark.parametrize("limit", [0, -1, 1.5, True, "10", None])
def test_bad_limit(limit):
    with pytest.raises(ValueError, match="limit"):
        search(dlys2_1(), limit=limit)


# DETERMINISM

def test_same_cover_twice():
    nets = build(load(CELLS / "FA_DUAL.toml", DEFAULTS))
    assert search(nets) == search(nets)


def test_same_cover_under_other_hash_seeds():
    script = (
        "from boltcell.cellsource import load\n"
        "from boltcell.network import build\n"
        "from boltcell.euler import cover, search\n"
        "defaults = dict(wn=0.96, wp=1.23, ln=0.13, lp=0.13, fingers=1)\n"
        f"for path in {[str(path) for path in SOURCES]!r}:\n"
        f"    cell = load(path, defaults)\n"
        "    nets = build(cell)\n"
        "    print(search(nets))\n"
        "    print(search(nets, limit=3))\n"
        "    if not path.endswith('FA_DUAL.toml'):\n"
        "        print(cover(cell))\n"
        "        print(cover(cell, limit=3))\n"
    )
    assert len(outputs_under_hash_seeds(script, ("0", "7", "4242"))) == 1


# CHECK

def good_cover():
    nets = dlys2_1()
    return nets, search(nets).trails


def test_check_accepts_cross_pairing():
    nets = build(stage_cell("A*2"))
    trail = [Column("A", 0, "MN0", "MP1", "S", "S_n0", "VDD", "S_p0"),
             Column("A", 0, "MN1", "MP0", "S_n0", "VSS", "S_p0", "S")]
    assert check(nets, [trail]) == []


def test_check_device_twice():
    nets, trails = good_cover()
    trails = [trails[0], [trails[0][2]]]
    problems = check(nets, trails)
    assert any("MN2 is placed 2 times" in problem for problem in problems)
    assert any("MP2 is placed 2 times" in problem for problem in problems)


def test_check_device_missing():
    nets, trails = good_cover()
    problems = check(nets, [trails[0][:2]])
    assert problems == ["MN2 is not placed", "MP2 is not placed"]


def test_check_nmos_row_broken():
    nets, trails = good_cover()
    trail = trails[0]
    trail[2] = dataclasses.replace(trail[2], nleft="X", nright="VSS")
    problems = check(nets, [trail])
    assert problems == ["trail 0 column 2: NMOS row breaks between VSS and X"]


def test_check_pmos_row_broken():
    nets, trails = good_cover()
    trail = trails[0]
    trail[2] = dataclasses.replace(trail[2], pleft="X", pright="VDD")
    problems = check(nets, [trail])
    assert problems == ["trail 0 column 2: PMOS row breaks between VDD and X"]


def test_check_gates_differ():
    nets, trails = good_cover()
    first, second, third = trails[0]
    trail = [dataclasses.replace(first, pdev="MP2"), second, dataclasses.replace(third, pdev="MP0")]
    problems = check(nets, [trail])
    assert any("MN0 (gate 'A') and MP2 (gate 'D1') are under one poly column" in problem for problem in problems)
    assert any("MN2 (gate 'D1') and MP0 (gate 'A')" in problem for problem in problems)


def test_check_stages_differ():
    nets = build(load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS))
    trails = search(nets).trails
    for trail in trails:
        for place, column in enumerate(trail):
            if column.gate == "A" and column.stage == 1:
                other = next(key for _, _, key, data in nets.pmos.edges(keys=True, data=True)
                             if data["gate"] == "A" and data["stage"] == 3)
                trail[place] = dataclasses.replace(column, pdev=other)
                problems = check(nets, trails)
                assert any("are in different stages" in problem for problem in problems)
                return
    pytest.fail("no column of gate A in stage 1")


def test_check_wrong_endpoints_and_unknown_device():
    nets, trails = good_cover()
    trail = trails[0]
    trail[0] = dataclasses.replace(trail[0], nleft="VSS")
    problems = check(nets, [trail])
    assert "trail 0 column 0: MN0 joins ['D1', 'D1_n0'], not ['VSS', 'D1_n0']" in problems
    trail[0] = dataclasses.replace(trail[0], nleft="D1", ndev="MN7")
    problems = check(nets, [trail])
    assert "trail 0 column 0: MN7 is not a device of the NMOS network" in problems
    assert "MN0 is not placed" in problems


def test_check_column_gate_field():
    nets, trails = good_cover()
    trail = trails[0]
    trail[1] = dataclasses.replace(trail[1], gate="B", stage=1)
    problems = check(nets, [trail])
    assert "trail 0 column 1: MN1 has gate 'A', the column 'B'" in problems
    assert "trail 0 column 1: MP1 is in stage 0, the column in 1" in problems


def test_check_empty_trail():
    nets, trails = good_cover()
    assert check(nets, trails + [[]]) == ["trail 1 is empty"]


def test_no_devices():
    nets = Networks(build(stage_cell("A")).nmos.subgraph([]).copy(), build(stage_cell("A")).pmos.subgraph([]).copy(),
                    (), ())
    cover = search(nets)
    assert (cover.trails, cover.breaks, cover.contacted_gaps, cover.exact) == ([], 0, 0, True)
