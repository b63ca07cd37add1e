import dataclasses
import itertools
import re
from pathlib import Path

import networkx as nx
import pytest

from boltcell.cellsource import Cell, Stage, load
from boltcell.expression import And, Or, literals, parse, signals, value
from boltcell.network import build, conducts, evaluate, series_orders
from lecture import mirror_construction, swap_construction
from seeds import outputs_under_hash_seeds

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "cells"
SOURCES = [ROOT / "cells" / "PDLY2_1.toml", CELLS / "FA_DUAL.toml", CELLS / "FA_MIRROR.toml"]
DEFAULTS = {"wn": 0.96, "wp": 1.23, "ln": 0.13, "lp": 0.13, "fingers": 1}

LECTURE = [
    "A", "A.B", "A+B", "(A.B)+(C.(D+E))", "A*2", "A*4", "(A.SN)+(T1.S)", "A+B+C+D",
    "(A.B.C)+(D.(E+F))", "(A.B)+(D.C)+(B.C.D)", "(A+B+C).D", "(A.B)+(CI.(A+B))",
    "(A.B.CI)+(CON.(A+B+CI))", "((A+B).(C+(D.(E+F))))+(G.H)", "A*3.(B+C*2)", "(A*2+B).C",
]


REPEATED = [
    "(A.B)+(C.(A+B))", "(A.B.C)+(D.(A+B+C))", "(A.B)+(A.C)", "(A+B).(A+C)", "(A.B)+(A.C)+(B.C)", "A*2",
    "(A*2.B)+C", "A*3.(B+C*2)", "(A*2.B*3)+(C.(A+B))", "(A.B)+(B.C)+(C.A*2)", "((A+B).A)+B", "(A.B)+(D.C)+(B.C.D)",
]


def stage_cell(text, fingers=1, out="S"):
    tree = parse(text)
    stage = Stage(out, text, tree, 0.5, 0.7, 0.13, 0.13, fingers)
    return Cell("T", "", tuple(signals(tree)), (out,), (stage,), None)


def vectors(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def shapes(count, top):
    """Every AND/OR tree over count leaves A, B, ... in order, alternating kinds."""
    if count == 1:
        yield None
        return
    for sizes in _compositions(count):
        if len(sizes) < 2:
            continue
        for parts in itertools.product(*(list(shapes(size, And if top is Or else Or)) for size in sizes)):
            yield (top, sizes, parts)


def _compositions(count):
    if count == 0:
        yield ()
        return
    for first in range(1, count + 1):
        for rest in _compositions(count - first):
            yield (first,) + rest


def label(shape, names):
    if shape is None:
        return next(names)
    kind, _, parts = shape
    inner = [label(part, names) for part in parts]
    joiner = "." if kind is And else "+"
    return joiner.join(item if len(item) == 1 else f"({item})" for item in inner)


def corpus(limit):
    texts = []
    for count in range(1, limit + 1):
        for top in (And, Or):
            for shape in shapes(count, top):
                text = label(shape, iter("ABCDEF"))
                if text not in texts:
                    texts.append(text)
    return texts


# COMPLEMENTARITY

@pytest.mark.parametrize("text", LECTURE + ["!(A.B)", "A*2.B*3"])
def test_complementary_both_constructions(text):
    cell = stage_cell(text)
    nets = build(cell)
    tree = cell.stages[0].tree
    swapped = swap_construction(tree, "S")
    for values in vectors(cell.inputs):
        down = conducts(nets.nmos, "S", "VSS", values)
        assert down == value(tree, values)
        assert conducts(nets.pmos, "S", "VDD", values) == (not down), values
        assert conducts(swapped, "S", "VDD", values) == (not down), values


def self_dual(tree, names):
    return all(value(tree, {name: 1 - bit for name, bit in values.items()}) != value(tree, values)
               for values in vectors(names))


def reversed_orders(cell):
    """Every series group in the reverse of its spelled order, in both networks."""
    def flip(orders):
        return tuple((path, tuple(reversed(order))) for path, order in orders)
    return tuple((flip(nmos), flip(pmos)) for nmos, pmos in next(iter(series_orders(cell))))


def complementary(text):
    """Every input vector: NMOS conducts exactly when f holds, each PMOS construction exactly when it does not."""
    cell = stage_cell(text)
    tree = cell.stages[0].tree
    networks = [build(cell).pmos, build(cell, reversed_orders(cell)).pmos, swap_construction(tree, "S")]
    nmos = [build(cell).nmos, build(cell, reversed_orders(cell)).nmos]
    mirrored = self_dual(tree, cell.inputs)
    if mirrored:
        networks.append(mirror_construction(tree, "S"))
        networks.append(build(dataclasses.replace(cell, stages=(dataclasses.replace(cell.stages[0], pmos="mirror"),))).pmos)
    for values in vectors(cell.inputs):
        expected = value(tree, values)
        for graph in nmos:
            assert conducts(graph, "S", "VSS", values) == expected, (text, values)
        for graph in networks:
            assert conducts(graph, "S", "VDD", values) != expected, (text, values)
    return mirrored


def test_complementary_every_shape_up_to_six_leaves():
    texts = corpus(6)
    assert len(texts) > 300
    mirrored = [text for text in texts if complementary(text)]
    assert mirrored == ["A"]  # with distinct inputs only a single literal is self-dual


def test_complementary_repeated_signals_and_stacks():
    mirrored = [text for text in REPEATED if complementary(text)]
    assert mirrored == ["(A.B)+(C.(A+B))", "(A.B.C)+(D.(A+B+C))", "(A.B)+(A.C)+(B.C)", "A*2", "(A*2.B*3)+(C.(A+B))",
                        "(A.B)+(B.C)+(C.A*2)"]


def test_dual_has_one_node_a_face():
    for text in corpus(5) + ["(A.B)+(C.(D+E))", "((A+B).(C+(D.(E+F))))+(G.H)"]:
        nets = build(stage_cell(text))
        edges = nets.nmos.number_of_edges()
        nodes = nets.nmos.number_of_nodes()
        assert nets.pmos.number_of_nodes() == edges + 1 - nodes + 2, text


# STRUCTURE

def test_lecture_example():
    nets = build(stage_cell("(A.B)+(C.(D+E))"))
    assert sorted(nets.nmos.nodes) == ["S", "S_n0", "S_n1", "VSS"]
    assert sorted(nets.pmos.nodes) == ["S", "S_p0", "S_p1", "VDD"]
    pmos = {data["gate"]: {data["drain"], data["source"]} for _, _, data in nets.pmos.edges(data=True)}
    assert pmos["A"] == pmos["B"] == {"S", "S_p0"}
    assert pmos["C"] == {"S_p0", "VDD"}
    assert pmos["D"] | pmos["E"] == {"S_p0", "S_p1", "VDD"}
    assert len(pmos["D"] & pmos["E"]) == 1


def test_dlys2_1_networks():
    cell = load(ROOT / "cells" / "DLYS2_1.toml", DEFAULTS)
    nets = build(cell)
    rows = lambda graph: sorted((key, data["drain"], data["gate"], data["source"], data["w"], data["l"],
                                 data["stage"], data["kind"], data["dual"])
                                for _, _, key, data in graph.edges(keys=True, data=True))
    assert rows(nets.nmos) == [
        ("MN0", "D1", "A", "D1_n0", 0.15, 0.13, 0, "n", "MP0"),
        ("MN1", "D1_n0", "A", "VSS", 0.15, 0.13, 0, "n", "MP1"),
        ("MN2", "X", "D1", "VSS", 0.96, 0.13, 1, "n", "MP2"),
    ]
    assert rows(nets.pmos) == [
        ("MP0", "D1", "A", "D1_p0", 0.45, 0.13, 0, "p", "MN0"),
        ("MP1", "D1_p0", "A", "VDD", 0.45, 0.13, 0, "p", "MN1"),
        ("MP2", "X", "D1", "VDD", 1.23, 0.13, 1, "p", "MN2"),
    ]
    assert (nets.inputs, nets.outputs) == (("A",), ("X",))


@pytest.mark.parametrize("text", LECTURE)
@pytest.mark.parametrize("fingers", [1, 3])
def test_devices_and_dual_links(text, fingers):
    nets = build(stage_cell(text, fingers))
    expected = sum(literal.depth for literal in literals(parse(text))) * fingers
    nmos = {key: data for _, _, key, data in nets.nmos.edges(keys=True, data=True)}
    pmos = {key: data for _, _, key, data in nets.pmos.edges(keys=True, data=True)}
    assert sorted(nmos, key=lambda key: int(key[2:])) == [f"MN{number}" for number in range(expected)]
    assert sorted(pmos, key=lambda key: int(key[2:])) == [f"MP{number}" for number in range(expected)]
    for key, data in nmos.items():
        partner = pmos[data["dual"]]
        assert partner["dual"] == key
        assert (partner["gate"], partner["stage"]) == (data["gate"], data["stage"])
        assert (data["kind"], partner["kind"]) == ("n", "p")
        assert (data["w"], data["l"], partner["w"], partner["l"]) == (0.5, 0.13, 0.7, 0.13)
    for graph, letter, rail in ((nets.nmos, "n", "VSS"), (nets.pmos, "p", "VDD")):
        for node in graph.nodes:
            assert node in ("S", rail) or re.fullmatch(f"S_{letter}[0-9]+", node), node
        numbers = sorted(int(node.split("_")[1][1:]) for node in graph.nodes if node not in ("S", rail))
        assert numbers == list(range(len(numbers)))


@pytest.mark.parametrize("depth", [1, 2, 4])
def test_stack_depth_in_both_networks(depth):
    nets = build(stage_cell(f"A*{depth}"))
    for graph, rail in ((nets.nmos, "VSS"), (nets.pmos, "VDD")):
        assert graph.number_of_edges() == depth
        path = nx.shortest_path(graph, "S", rail)
        assert len(path) == depth + 1
        assert all(graph.degree(node) == 2 for node in path[1:-1])
    for _, _, data in nets.nmos.edges(data=True):
        assert data["gate"] == "A"


def test_stack_depth_after_dual():
    # A parallel pair with one stacked branch keeps the stack in series in the PMOS too.
    nets = build(stage_cell("A*2+B"))
    pmos = nets.pmos
    a_devices = [(data["drain"], data["source"]) for _, _, data in pmos.edges(data=True) if data["gate"] == "A"]
    assert len(a_devices) == 2
    assert a_devices[0][1] == a_devices[1][0]
    assert nx.has_path(pmos, "S", "VDD")
    nmos_a = [data for _, _, data in nets.nmos.edges(data=True) if data["gate"] == "A"]
    assert {data["dual"] for data in nmos_a} == {key for _, _, key, data in pmos.edges(keys=True, data=True)
                                                 if data["gate"] == "A"}


def test_fingers_are_parallel_copies():
    cell = load(CELLS / "DLYS2_2.toml", DEFAULTS)
    nets = build(cell)
    output = [(key, data["drain"], data["source"]) for _, _, key, data in nets.nmos.edges(keys=True, data=True)
              if data["stage"] == 1]
    assert sorted(output) == [("MN2", "X", "VSS"), ("MN3", "X", "VSS")]
    assert nets.nmos.number_of_edges() == nets.pmos.number_of_edges() == 4
    assert nets.pmos.number_of_edges("X", "VDD") == 2


@pytest.mark.parametrize("text", LECTURE)
def test_drain_faces_the_output(text):
    nets = build(stage_cell(text, 2))
    for graph, rail in ((nets.nmos, "VSS"), (nets.pmos, "VDD")):
        directed = nx.MultiDiGraph()
        for _, _, data in graph.edges(data=True):
            directed.add_edge(data["drain"], data["source"])
        assert nx.is_directed_acyclic_graph(directed)
        assert [node for node in directed if directed.in_degree(node) == 0] == ["S"]
        assert [node for node in directed if directed.out_degree(node) == 0] == [rail]


def test_stages_share_rails_and_outputs():
    cell = load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS)
    nets = build(cell)
    for out in ("SN", "D1", "T1", "Z", "X"):
        assert out in nets.nmos and out in nets.pmos
    assert nx.is_connected(nets.nmos) and nx.is_connected(nets.pmos)
    assert "VDD" not in nets.nmos and "VSS" not in nets.pmos
    assert nets.nmos.number_of_edges() == nets.pmos.number_of_edges() == 9
    stages = sorted({data["stage"] for _, _, data in nets.nmos.edges(data=True)})
    assert stages == [0, 1, 2, 3, 4]


def test_adder_has_28_transistors():
    nets = build(load(CELLS / "FA_DUAL.toml", DEFAULTS))
    assert nets.nmos.number_of_edges() + nets.pmos.number_of_edges() == 28


def test_same_result_under_other_hash_seeds():
    script = (
        "from boltcell.cellsource import load\n"
        "from boltcell.network import build\n"
        "defaults = dict(wn=0.96, wp=1.23, ln=0.13, lp=0.13, fingers=1)\n"
        f"for path in {[str(path) for path in SOURCES]!r}:\n"
        f"    nets = build(load(path, defaults))\n"
        "    for graph in (nets.nmos, nets.pmos):\n"
        "        print(sorted((key, sorted(data.items())) for _, _, key, data in graph.edges(keys=True, data=True)))\n"
    )
    assert len(outputs_under_hash_seeds(script, ("0", "1", "12345"))) == 1


# EVALUATION

def function_values(function, values):
    """Values of a function line such as 'CO = (A.B)+C; S = A^B' (. and, + or, ^ xor, ! not)."""
    results = {}
    for assignment in function.split(";"):
        name, text = (part.strip() for part in assignment.split("="))
        tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[.+^!()]", text)
        position = 0

        def peek():
            return tokens[position] if position < len(tokens) else None

        def take():
            nonlocal position
            position += 1
            return tokens[position - 1]

        def unary():
            token = take()
            if token == "!":
                return not unary()
            if token == "(":
                result = disjunction()
                assert take() == ")"
                return result
            return bool(values[token])

        def conjunction():
            result = unary()
            while peek() == ".":
                take()
                result = unary() and result
            return result

        def exclusive():
            result = conjunction()
            while peek() == "^":
                take()
                result = result != conjunction()
            return result

        def disjunction():
            result = exclusive()
            while peek() == "+":
                take()
                result = exclusive() or result
            return result

        results[name] = int(disjunction())
        assert position == len(tokens), function
    return results


@pytest.mark.parametrize("path", [ROOT / "cells" / "DLYS2_1.toml"] + sorted(CELLS.glob("*.toml")),
                         ids=lambda path: path.stem)
def test_cell_does_its_function(path):
    cell = load(path, DEFAULTS)
    nets = build(cell)
    for values in vectors(cell.inputs):
        outputs = evaluate(cell, values, nets)
        expected = function_values(cell.function, values)
        assert {name: outputs[name] for name in cell.outputs} == expected, values


def test_evaluate_dlys2_1():
    cell = load(ROOT / "cells" / "DLYS2_1.toml", DEFAULTS)
    assert evaluate(cell, {"A": 0}) == {"D1": 1, "X": 0}
    assert evaluate(cell, {"A": True}) == {"D1": 0, "X": 1}


def test_evaluate_needs_every_input():
    cell = load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS)
    with pytest.raises(ValueError, match="no value for input 'S'"):
        evaluate(cell, {"A": 1})


def test_evaluate_finds_contention():
    cell = stage_cell("A.B")
    nets = build(cell)
    nets.pmos.remove_edge("S", "VDD", key="MP1")
    with pytest.raises(ValueError, match="neither network conducts"):
        evaluate(cell, {"A": 1, "B": 0}, nets)
    nets.pmos.add_edge("S", "VDD", key="MP9", gate="A", kind="n")
    with pytest.raises(ValueError, match="both networks conduct"):
        evaluate(cell, {"A": 1, "B": 1}, nets)


def test_conducts():
    nets = build(stage_cell("A.B"))
    assert conducts(nets.nmos, "S", "VSS", {"A": 1, "B": 1})
    assert not conducts(nets.nmos, "S", "VSS", {"A": 1, "B": 0})
    assert conducts(nets.nmos, "S", "S", {})
    assert not conducts(nets.nmos, "S", "VDD", {"A": 1, "B": 1})
    with pytest.raises(ValueError, match="no value for gate 'A'"):
        conducts(nets.nmos, "S", "VSS", {"B": 1})


def test_swap_construction_matches_counts():
    for text in LECTURE:
        tree = parse(text)
        swapped = swap_construction(tree, "S")
        nets = build(stage_cell(text))
        gates = lambda graph: sorted(data["gate"] for _, _, data in graph.edges(data=True))
        assert gates(swapped) == gates(nets.pmos)
        assert swapped.number_of_nodes() == nets.pmos.number_of_nodes(), text
