from dataclasses import dataclass

import networkx as nx

from .expression import And, Lit, Or

VDD = "VDD"
VSS = "VSS"


@dataclass(frozen=True)
class Networks:
    nmos: nx.MultiGraph
    pmos: nx.MultiGraph
    inputs: tuple
    outputs: tuple


class _Names:
    def __init__(self, out, letter):
        self.prefix = f"{out}_{letter}"
        self.count = 0

    def __call__(self):
        name = f"{self.prefix}{self.count}"
        self.count += 1
        return name


def build(cell):
    """NMOS and PMOS networks of a whole cell, one edge a transistor keyed by device id.

    Every edge carries gate, w, l, stage, kind, dual, and drain and source, the
    drain being the terminal nearer the stage output.
    """
    nmos = nx.MultiGraph()
    pmos = nx.MultiGraph()
    nmos.add_node(VSS)
    pmos.add_node(VDD)
    number = 0
    for index, stage in enumerate(cell.stages):
        for gate, ndrain, nsource, pdrain, psource in _stage_devices(stage):
            nid, pid = f"MN{number}", f"MP{number}"
            common = {"gate": gate, "stage": index}
            nmos.add_edge(ndrain, nsource, key=nid, w=stage.wn, l=stage.ln, kind="n", dual=pid,
                          drain=ndrain, source=nsource, **common)
            pmos.add_edge(pdrain, psource, key=pid, w=stage.wp, l=stage.lp, kind="p", dual=nid,
                          drain=pdrain, source=psource, **common)
            number += 1
    return Networks(nmos, pmos, tuple(cell.inputs), tuple(cell.outputs))


def _stage_devices(stage):
    nnames = _Names(stage.out, "n")
    pnames = _Names(stage.out, "p")
    edges = _place(stage.tree, stage.out, VSS, And, nnames)
    duals = _dual([(top, bottom) for _, top, bottom in edges], stage.out, VSS, VDD, pnames)

    # STACKS, THEN FINGERS
    devices = []
    for (literal, top, bottom), (drain, source) in zip(edges, duals):
        nchain = _chain(top, bottom, literal.depth, nnames)
        pchain = _chain(drain, source, literal.depth, pnames)
        for nhalf, phalf in zip(nchain, pchain):
            for _ in range(stage.fingers):
                devices.append((literal.name, *nhalf, *phalf))
    return devices


def _place(tree, top, bottom, series, names):
    """(literal, top, bottom) edges of a series-parallel network, top nearer the stage output."""
    if isinstance(tree, Lit):
        return [(tree, top, bottom)]
    edges = []
    if isinstance(tree, series):
        nodes = [top] + [names() for _ in tree.items[1:]] + [bottom]
        for item, upper, lower in zip(tree.items, nodes, nodes[1:]):
            edges.extend(_place(item, upper, lower, series, names))
    else:
        for item in tree.items:
            edges.extend(_place(item, top, bottom, series, names))
    return edges


def _chain(top, bottom, depth, names):
    nodes = [top] + [names() for _ in range(depth - 1)] + [bottom]
    return list(zip(nodes, nodes[1:]))


# DUAL GRAPH

def _dual(edges, out, rail, supply, names):
    """(drain, source) in the dual network for every (top, bottom) edge."""

    # Every edge, the virtual one included, is split at a middle node so that the
    # graph is simple for check_planarity. Nodes are integers so that no step
    # depends on string hashing.
    ids = {}
    for top, bottom in edges:
        ids.setdefault(top, len(ids))
        ids.setdefault(bottom, len(ids))
    ids.setdefault(out, len(ids))
    ids.setdefault(rail, len(ids))
    graph = nx.Graph()
    graph.add_nodes_from(range(len(ids)))
    middles = []
    for top, bottom in edges + [(out, rail)]:
        middle = len(ids) + len(middles)
        middles.append(middle)
        graph.add_edge(ids[top], middle)
        graph.add_edge(middle, ids[bottom])
    planar, embedding = nx.check_planarity(graph)
    if not planar:
        raise RuntimeError(f"stage {out}: network is not planar")

    # FACES
    face_of = {}
    count = 0
    for node in sorted(embedding.nodes):
        for neighbour in embedding.neighbors_cw_order(node):
            if (node, neighbour) in face_of:
                continue
            marked = set()
            embedding.traverse_face(node, neighbour, mark_half_edges=marked)
            for half in marked:
                face_of[half] = count
            count += 1

    # ORIENTATION
    # Each dual edge runs from the face on one side of its top-to-bottom edge to
    # the face on the other side. The face with no incoming edge is the stage
    # output and the face with no outgoing edge is the supply.
    arcs = [(face_of[(ids[top], middle)], face_of[(middle, ids[top])])
            for (top, _), middle in zip(edges, middles)]
    virtual = {face_of[(ids[out], middles[-1])], face_of[(middles[-1], ids[out])]}
    tails = {tail for tail, _ in arcs}
    heads = {head for _, head in arcs}
    sources = tails - heads
    sinks = heads - tails
    if len(sources) != 1 or len(sinks) != 1 or sources | sinks != virtual:
        raise RuntimeError(f"stage {out}: dual graph has no single source and sink")

    # NAMES
    face_names = {sources.pop(): out, sinks.pop(): supply}
    for arc in arcs:
        for face in arc:
            if face not in face_names:
                face_names[face] = names()
    return [(face_names[tail], face_names[head]) for tail, head in arcs]


def swap_construction(tree, out="OUT"):
    """PMOS network by swapping series and parallel on the tree, between out and VDD."""
    names = _Names(out, "p")
    graph = nx.MultiGraph()
    number = 0
    for literal, top, bottom in _place(tree, out, VDD, Or, names):
        for drain, source in _chain(top, bottom, literal.depth, names):
            graph.add_edge(drain, source, key=f"MP{number}", gate=literal.name, kind="p",
                           drain=drain, source=source)
            number += 1
    return graph


# EVALUATION

def conducts(graph, source, sink, values):
    """Whether the devices that are on join source and sink (NMOS on at 1, PMOS at 0)."""
    if source not in graph or sink not in graph:
        return source == sink
    reached = {source}
    frontier = [source]
    while frontier:
        node = frontier.pop()
        if node == sink:
            return True
        for _, other, data in graph.edges(node, data=True):
            if other in reached:
                continue
            gate = data["gate"]
            if gate not in values:
                raise ValueError(f"no value for gate {gate!r}")
            if bool(values[gate]) == (data["kind"] == "n"):
                reached.add(other)
                frontier.append(other)
    return False


def evaluate(cell, inputs, nets=None):
    """Stage outputs, as 0 or 1, for a dict of input values, found by the networks."""
    nets = nets or build(cell)
    missing = [name for name in cell.inputs if name not in inputs]
    if missing:
        raise ValueError(f"cell {cell.name}: no value for input {missing[0]!r}")
    values = {name: int(bool(inputs[name])) for name in cell.inputs}
    for index, stage in enumerate(cell.stages):
        down = conducts(nets.nmos, stage.out, VSS, values)
        up = conducts(nets.pmos, stage.out, VDD, values)
        if down == up:
            state = "both networks conduct" if up else "neither network conducts"
            raise ValueError(f"cell {cell.name}: stage {index} (out {stage.out}): {state} for {values}")
        values[stage.out] = int(up)
    return {stage.out: values[stage.out] for stage in cell.stages}
