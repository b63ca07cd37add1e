import itertools
import subprocess
import sys
import tomllib
from pathlib import Path

import networkx as nx
import pytest

from boltcell.cellsource import Cell, Stage, load
from boltcell.euler import LIMIT, check, cover, search
from boltcell.expression import Or, literals, parse, signals, value
from boltcell.network import build, series_orders, spelled_orders
from brute import MAX_COLUMNS, TooLarge, brute_force
from lecture import every_order, swap_construction
from misses import record

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "cells"
CORPUS = tomllib.loads((ROOT / "tests" / "cases" / "corpus.toml").read_text())["gate"]
DEFAULTS = {"wn": 0.96, "wp": 1.23, "ln": 0.13, "lp": 0.13, "fingers": 1}

# The lecture's exercise S = AB + DC + BCD has seven columns. The brute force
# takes it in about 1.3 s, so that one gate is compared at seven.
WIDEST_GATE = 7


def gate_cell(text, inverter=False, pmos="dual"):
    tree = parse(text)
    stages = [Stage("Y", text, tree, 0.5, 0.7, 0.13, 0.13, 1, pmos)]
    if inverter:
        stages.append(Stage("X", "Y", parse("Y"), 0.96, 1.23, 0.13, 0.13, 1))
    return Cell("T", "", tuple(signals(tree)), ("X",) if inverter else ("Y",), tuple(stages), None)


def columns(text):
    return sum(literal.depth for literal in literals(parse(text)))


def corpus_cases():
    for gate in CORPUS:
        for spelling in gate["spellings"]:
            yield gate, spelling, False
            if columns(spelling) + 1 <= MAX_COLUMNS:
                yield gate, spelling, True


def case_name(name, spelling, inverter):
    return f"{name} {spelling}" + (" with output inverter" if inverter else "")


# SERIES ORDERS

def test_orders_of_the_aoi22():
    cell = gate_cell("(A.SN)+(T1.S)")
    choices = list(series_orders(cell))
    assert len(choices) == 8
    assert choices[0] == spelled_orders(cell) == (((((0,), (0, 1)), ((1,), (0, 1))), (((), (0, 1)),)),)


def test_repeated_items_are_one_order():
    assert len(list(series_orders(gate_cell("A.A.B")))) == 3
    assert len(list(series_orders(gate_cell("(A+B).(A+B)")))) == 1 * 2 * 2


def test_mirror_stage_ties_both_orders():
    cell = gate_cell("(A.B)+(C.(A+B))", pmos="mirror")
    choices = list(series_orders(cell))
    assert len(choices) == 4
    assert all(nmos == pmos for ((nmos, pmos),) in choices)


def role(out, rail):
    return lambda node: "out" if node == out else "rail" if node == rail else "inner"


def same_network(first, second, out, rail):
    """Equal as graphs with gate labels on the edges and the two terminals fixed."""
    labelled = []
    for graph in (first, second):
        simple = nx.Graph()
        for node in graph.nodes:
            simple.add_node(node, role=role(out, rail)(node))
        for a, b, data in graph.edges(data=True):
            if simple.has_edge(a, b):
                simple.edges[a, b]["gates"] = tuple(sorted(simple.edges[a, b]["gates"] + (data["gate"],)))
            else:
                simple.add_edge(a, b, gates=(data["gate"],))
        labelled.append(simple)
    return nx.is_isomorphic(*labelled, node_match=lambda x, y: x["role"] == y["role"],
                            edge_match=lambda x, y: x["gates"] == y["gates"])


@pytest.mark.parametrize("text", ["(A.B)+(C.(D+E))", "(A.SN)+(T1.S)", "(A+B+C).D", "((A+B).(C+(D.(E+F))))+(G.H)",
                                  "(A*2+B).C", "A*3.(B+C*2)", "(A.B.C)+(D.(E+F))"])
def test_reordered_dual_is_the_first_method_in_that_order(text):
    tree = parse(text)
    cell = gate_cell(text)
    nmos_spelled = spelled_orders(cell)[0][0]
    for orders in itertools.islice(every_order(tree, Or), 50):
        pmos = tuple(sorted(orders.items()))
        nets = build(cell, ((nmos_spelled, pmos),))
        assert same_network(nets.pmos, swap_construction(tree, "Y", orders), "Y", "VDD"), orders


def test_orders_change_only_where_devices_sit():
    cell = gate_cell("(A.SN)+(T1.S)")
    devices = set()
    for orders in series_orders(cell):
        nets = build(cell, orders)
        for graph in (nets.nmos, nets.pmos):
            devices.add(tuple(sorted((key, data["gate"]) for _, _, key, data in graph.edges(keys=True, data=True))))
        assert nets.orders == orders
    assert len(devices) == 2  # one list of NMOS and one of PMOS devices under every order


def test_wrong_number_of_orders():
    with pytest.raises(ValueError, match="2 series orders for 1 stages"):
        build(gate_cell("A.B"), spelled_orders(gate_cell("A.B")) * 2)


def test_least_order_found_first_or_later():
    # Spelled one way the least order comes first, spelled the other way it comes later.
    first = gate_cell("(A.B)+E+(C.D)")
    later = gate_cell("(A.B)+(C.D)+E")
    assert search(build(first)).breaks == 0 and search(build(later)).breaks == 1
    found_first, found_later = cover(first), cover(later)
    assert found_first.orders == spelled_orders(first) and found_first.breaks == 0
    assert found_later.orders != spelled_orders(later) and found_later.breaks == 0


def test_the_issue_cases_agree():
    first = cover(gate_cell("(A.B)+(C.D)+E", True))
    second = cover(gate_cell("(A.B)+E+(C.D)", True))
    assert (first.breaks, first.contacted_gaps) == (second.breaks, second.contacted_gaps)


# CORPUS

def test_corpus_has_every_shape_up_to_four_inputs():
    def shape(tree):
        if not hasattr(tree, "items"):
            return "leaf"
        return type(tree).__name__ + "(" + ",".join(sorted(shape(item) for item in tree.items)) + ")"

    trees = [parse(gate["spellings"][0]) for gate in CORPUS]
    found = {shape(tree) for tree in trees if len(literals(tree)) == len(signals(tree)) <= 4}
    assert len(found) == 2 + 4 + 10


def test_every_gate_has_two_spellings_of_one_function():
    for gate in CORPUS:
        first, second = (parse(text) for text in gate["spellings"])
        assert first != second, gate["name"]
        names = signals(first)
        assert sorted(names) == sorted(signals(second))
        for bits in itertools.product((0, 1), repeat=len(names)):
            values = dict(zip(names, bits))
            assert value(first, values) == value(second, values), gate["name"]


@pytest.mark.parametrize("gate", CORPUS, ids=lambda gate: gate["name"])
def test_both_spellings_cost_the_same(gate):
    for inverter in (False, True):
        costs = set()
        for spelling in gate["spellings"]:
            found = cover(gate_cell(spelling, inverter, gate.get("pmos", "dual")))
            assert found.exact
            assert check(found.nets, found.trails) == []
            costs.add((found.breaks, found.contacted_gaps))
        assert len(costs) == 1, (gate["name"], inverter, costs)


def test_corpus_against_the_brute_force():
    misses = []
    compared = 0
    for gate, spelling, inverter in corpus_cases():
        cell = gate_cell(spelling, inverter, gate.get("pmos", "dual"))
        found = cover(cell)
        assert found.exact
        widest = WIDEST_GATE if not inverter else MAX_COLUMNS
        best = brute_force(cell, widest)
        compared += 1
        if (found.breaks, found.contacted_gaps) != best:
            misses.append(f"{case_name(gate['name'], spelling, inverter)}: search {found.breaks} breaks and "
                          f"{found.contacted_gaps} contacted gaps, brute force {best[0]} and {best[1]}")
    record("brute force", misses)
    assert compared == sum(1 for _ in corpus_cases())


def test_lecture_example_is_one_trail_under_every_spelling():
    for spelling in ("(A.B)+(C.(D+E))", "((E+D).C)+(B.A)", "(C.(E+D))+(B.A)"):
        found = cover(gate_cell(spelling))
        assert found.exact and found.breaks == 0 and len(found.trails) == 1
        assert len(found.trails[0]) == 5


# BRUTE FORCE

def test_brute_force_refuses_more_columns():
    with pytest.raises(TooLarge, match="7 columns, more than the 6"):
        brute_force(gate_cell("(A.B)+(C.D)+(E.F)", True))


def test_brute_force_finds_the_order_that_the_spelling_hides():
    # In the spelled orders the trail search needs a break, and another order needs none.
    cell = gate_cell("(A.B)+(C.D)+E")
    spelled = search(build(cell))
    assert (spelled.breaks, spelled.contacted_gaps) == (1, 7)
    assert brute_force(cell) == (0, 6)
    found = cover(cell)
    assert (found.breaks, found.contacted_gaps) == (0, 6)
    assert found.orders != spelled_orders(cell)


def test_brute_force_on_hand_cases():
    assert brute_force(gate_cell("A")) == (0, 2)
    assert brute_force(gate_cell("A", True)) == (0, 3)
    assert brute_force(gate_cell("(A.B)+(C.D)", True)) == (1, 7)


# MIRROR ADDER

def odd_net_bound(graph):
    trails = 0
    for part in nx.connected_components(graph):
        odd = sum(1 for net in part if graph.degree(net) % 2)
        trails += max(1, odd // 2)
    return trails - 1


def test_mirror_adder():
    cell = load(CELLS / "FA_MIRROR.toml", DEFAULTS)
    found = cover(cell)
    nets = found.nets
    assert nets.nmos.number_of_edges() + nets.pmos.number_of_edges() == 28
    for index, stage in enumerate(cell.stages):
        nmos = nets.nmos.edge_subgraph([(a, b, key) for a, b, key, data in nets.nmos.edges(keys=True, data=True)
                                        if data["stage"] == index])
        pmos = nets.pmos.edge_subgraph([(a, b, key) for a, b, key, data in nets.pmos.edges(keys=True, data=True)
                                        if data["stage"] == index])
        renamed = nx.relabel_nodes(pmos, {"VDD": "VSS"})
        assert same_network(nmos, renamed, stage.out, "VSS"), stage.out
    odd = sorted(net for net in nets.nmos if nets.nmos.degree(net) % 2)
    # four odd nets under every series order, which ones following the orders of the cover
    assert len(odd) == 4 and {"CO", "S"} < set(odd)
    bound = max(odd_net_bound(nets.nmos), odd_net_bound(nets.pmos))
    assert found.exact and check(nets, found.trails) == []
    misses = []
    if found.breaks != bound:
        misses.append(f"FA_MIRROR: {found.breaks} breaks, the odd nets allow {bound}")
    record("adder", misses)
    assert found.breaks >= bound


def test_dual_adder_is_another_netlist():
    mirror = cover(load(CELLS / "FA_MIRROR.toml", DEFAULTS)).nets
    dual = build(load(CELLS / "FA_DUAL.toml", DEFAULTS))
    carry = lambda nets: nets.pmos.edge_subgraph(
        [(a, b, key) for a, b, key, data in nets.pmos.edges(keys=True, data=True) if data["stage"] == 0])
    assert not same_network(carry(mirror), carry(dual), "CON", "VDD")


# LIMIT

def chain(count):
    """count AOI22 stages in a chain, each with an output inverter."""
    stages = []
    previous = "A"
    for number in range(count):
        tree = parse(f"({previous}.B)+(C.D)")
        stages.append(Stage(f"Y{number}", "", tree, 0.5, 0.7, 0.13, 0.13, 1))
        stages.append(Stage(f"X{number}", "", parse(f"Y{number}"), 0.5, 0.7, 0.13, 0.13, 1))
        previous = f"X{number}"
    return Cell("T", "", ("A", "B", "C", "D"), (previous,), tuple(stages), None)


def test_limit_of_orders_and_states():
    found = cover(chain(2), limit=1)
    assert not found.exact
    assert check(found.nets, found.trails) == []


def test_orders_looked_at_just_past_the_cap():
    cell = load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS)
    assert len(list(series_orders(cell))) == 8
    assert cover(cell, orders=8).exact
    short = cover(cell, orders=7)
    assert not short.exact
    assert check(short.nets, short.trails) == []


def test_a_long_series_group_is_not_listed_before_the_cap():
    # Twelve items in one group have 479001600 orders, so only a lazy enumeration ends.
    found = cover(gate_cell("A.B.C.D.E.F.G.H.I.J.K.L", True), orders=10)
    assert not found.exact and found.breaks == 0
    assert check(found.nets, found.trails) == []


@pytest.mark.parametrize("orders", [0, -1, 1.5, True, "8", None])
def test_bad_cap_of_orders(orders):
    with pytest.raises(ValueError, match="orders must be a positive integer"):
        cover(gate_cell("A.B"), orders=orders)


def test_cover_limit_just_past_what_is_needed():
    cell = load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS)
    needed = cover(cell).expanded
    at_limit = cover(cell, limit=needed)
    short = cover(cell, limit=needed - 1)
    assert at_limit.exact and at_limit.expanded == needed
    assert not short.exact
    assert check(short.nets, short.trails) == []
    assert (short.breaks, short.contacted_gaps) >= (at_limit.breaks, at_limit.contacted_gaps)


def test_a_case_past_the_limit_and_one_below():
    below = cover(chain(2))
    assert below.exact and below.expanded < LIMIT
    past = cover(chain(3))
    assert not past.exact and past.expanded == LIMIT
    assert check(past.nets, past.trails) == []


# SCORE

def test_score_command():
    command = [sys.executable, str(ROOT / "tests" / "score.py"), "--seed", "7", "--count", "12"]
    first = subprocess.run(command, capture_output=True, text=True, check=True).stdout
    second = subprocess.run(command, capture_output=True, text=True, check=True).stdout
    assert first == second
    lines = first.splitlines()
    assert lines[0] == "seed 7, 12 expressions"
    assert any(line.startswith("above the brute force: ") for line in lines)
    assert any(line.startswith("depend on spelling: ") for line in lines)


@pytest.mark.parametrize("arguments", [["--seed", "1", "--count", "0"], ["--seed", "1", "--count", "x"],
                                       ["--count", "3"], ["--seed", "one", "--count", "3"]])
def test_score_command_refuses_bad_arguments(arguments):
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "score.py"), *arguments],
                            capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""
    assert "score.py: error:" in result.stderr
