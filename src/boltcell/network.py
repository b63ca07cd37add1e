from dataclasses import dataclass
from functools import lru_cache

import networkx as nx

from .expression import And, Lit, Or, render

VDD = "VDD"
VSS = "VSS"


@dataclass(frozen=True)
class Networks:
    nmos: nx.MultiGraph
    pmos: nx.MultiGraph
    inputs: tuple
    outputs: tuple
    orders: tuple = ()  # per stage, (NMOS orders, PMOS orders), see series_orders


class _Names:
    def __init__(self, out, letter):
        self.prefix = f"{out}_{letter}"
        self.count = 0

    def __call__(self):
        name = f"{self.prefix}{self.count}"
        self.count += 1
        return name


# SERIES ORDERS
# A series group is an And node of the tree in the NMOS network, and an Or node
# in the dual PMOS network (an And node in a mirror one). Its order is the
# sequence of its item indices from the stage output towards the rail, and the
# orders of a network are ((path of the node, order), ...) sorted by path.

def series_groups(tree, kind, path=()):
    """(path, node) of every node of the given kind, paths as item indices from the root."""
    if isinstance(tree, Lit):
        return []
    found = [(path, tree)] if isinstance(tree, kind) else []
    for index, item in enumerate(tree.items):
        found += series_groups(item, kind, path + (index,))
    return found


def _orders_of_group(node):
    """Item orders of one group, the spelled order first, one order for each sequence of distinct items.

    Equal items are one class, and the sequences of classes are stepped through
    in lexicographic order, so a group of n copies of one item gives one order
    and no permutation of its items is ever listed twice.
    """
    texts = [render(item) for item in node.items]
    classes = {}
    spelled = tuple(classes.setdefault(text, len(classes)) for text in texts)
    members = [[index for index, item in enumerate(spelled) if item == number] for number in range(len(classes))]

    def order(sequence):
        taken = [iter(indices) for indices in members]
        return tuple(next(taken[number]) for number in sequence)

    yield order(spelled)
    sequence = sorted(spelled)
    while True:
        if tuple(sequence) != spelled:
            yield order(sequence)
        if not _next_permutation(sequence):
            return


def _next_permutation(sequence):
    """Step a list to its next permutation in lexicographic order, False after the last."""
    pivot = len(sequence) - 2
    while pivot >= 0 and sequence[pivot] >= sequence[pivot + 1]:
        pivot -= 1
    if pivot < 0:
        return False
    swap = len(sequence) - 1
    while sequence[swap] <= sequence[pivot]:
        swap -= 1
    sequence[pivot], sequence[swap] = sequence[swap], sequence[pivot]
    sequence[pivot + 1:] = reversed(sequence[pivot + 1:])
    return True


def _product(makers):
    """itertools.product over fresh iterators from makers, without listing any factor first."""
    if not makers:
        yield ()
        return
    for first in makers[0]():
        for rest in _product(makers[1:]):
            yield (first,) + rest


def _orders_of_network(tree, kind):
    groups = series_groups(tree, kind)
    makers = [lambda node=node: _orders_of_group(node) for _, node in groups]
    for choice in _product(makers):
        yield tuple((path, order) for (path, _), order in zip(groups, choice))


def _stage_orders(stage):
    if stage.pmos == "mirror":
        for nmos in _orders_of_network(stage.tree, And):
            yield (nmos, nmos)
        return
    for nmos in _orders_of_network(stage.tree, And):
        for pmos in _orders_of_network(stage.tree, Or):
            yield (nmos, pmos)


def series_orders(cell):
    """Every choice of series orders of a cell, the spelled orders first.

    The choices are generated one at a time, because a group of twelve items
    alone has 479001600 orders and the search looks at only the first few thousand.
    """
    return _product([lambda stage=stage: _stage_orders(stage) for stage in cell.stages])


def spelled_orders(cell):
    return next(iter(series_orders(cell)))


# CONSTRUCTION

def build(cell, orders=None):
    """NMOS and PMOS networks of a whole cell, one edge a transistor keyed by device id.

    Every edge carries gate, w, l, stage, kind, dual, and drain and source, the
    drain being the terminal nearer the stage output. orders gives the series
    orders of every stage; without it every group keeps its spelled order.
    """
    orders = tuple(orders) if orders is not None else spelled_orders(cell)
    if len(orders) != len(cell.stages):
        raise ValueError(f"cell {cell.name}: {len(orders)} series orders for {len(cell.stages)} stages")
    nmos = nx.MultiGraph()
    pmos = nx.MultiGraph()
    nmos.add_node(VSS)
    pmos.add_node(VDD)
    number = 0
    for index, (stage, order) in enumerate(zip(cell.stages, orders)):
        for gate, ndrain, nsource, pdrain, psource in _stage_devices(stage, *order):
            nid, pid = f"MN{number}", f"MP{number}"
            common = {"gate": gate, "stage": index}
            nmos.add_edge(ndrain, nsource, key=nid, w=stage.wn, l=stage.ln, kind="n", dual=pid,
                          drain=ndrain, source=nsource, **common)
            pmos.add_edge(pdrain, psource, key=pid, w=stage.wp, l=stage.lp, kind="p", dual=nid,
                          drain=pdrain, source=psource, **common)
            number += 1
    return Networks(nmos, pmos, tuple(cell.inputs), tuple(cell.outputs), orders)


def _stage_devices(stage, nmos_orders, pmos_orders):
    nnames = _Names(stage.out, "n")
    pnames = _Names(stage.out, "p")
    nedges = _place(stage.tree, stage.out, VSS, And, nnames, dict(nmos_orders))
    if stage.pmos == "mirror":
        pedges = _place(stage.tree, stage.out, VDD, And, pnames, dict(pmos_orders))
    else:
        arcs, pnames.count = _dual(stage.tree, stage.out)
        pedges = _reorder(stage.tree, arcs, dict(pmos_orders))

    # STACKS, THEN FINGERS
    # Devices are numbered in the spelled order of their literals, whatever the series orders.
    devices = []
    for path in sorted(nedges):
        literal, top, bottom = nedges[path]
        drain, source = pedges[path][-2:]
        nchain = _chain(top, bottom, literal.depth, nnames)
        pchain = _chain(drain, source, literal.depth, pnames)
        for nhalf, phalf in zip(nchain, pchain):
            for _ in range(stage.fingers):
                devices.append((literal.name, *nhalf, *phalf))
    return devices


def _place(tree, top, bottom, series, names, orders, path=()):
    """{path: (literal, top, bottom)} of a series-parallel network, top nearer the stage output."""
    if isinstance(tree, Lit):
        return {path: (tree, top, bottom)}
    edges = {}
    if isinstance(tree, series):
        order = orders.get(path, tuple(range(len(tree.items))))
        nodes = [top] + [names() for _ in tree.items[1:]] + [bottom]
        for index, upper, lower in zip(order, nodes, nodes[1:]):
            edges.update(_place(tree.items[index], upper, lower, series, names, orders, path + (index,)))
    else:
        for index, item in enumerate(tree.items):
            edges.update(_place(item, top, bottom, series, names, orders, path + (index,)))
    return edges


def _chain(top, bottom, depth, names):
    nodes = [top] + [names() for _ in range(depth - 1)] + [bottom]
    return list(zip(nodes, nodes[1:]))


def _leaves(tree, path=()):
    if isinstance(tree, Lit):
        return [path]
    return [leaf for index, item in enumerate(tree.items) for leaf in _leaves(item, path + (index,))]


def _node_at(tree, path):
    for index in path:
        tree = tree.items[index]
    return tree


def _reorder(tree, arcs, orders):
    """PMOS arcs {leaf path: (drain, source)} with the series groups of the dual put in the given orders.

    The dual's own order sets which junction nodes the group has. Each item then
    moves, with every device inside it, to the position that the order gives.
    """
    arcs = dict(arcs)
    for path, order in sorted(orders.items()):
        node = _node_at(tree, path)
        items = []
        for index in range(len(node.items)):
            leaves = _leaves(node.items[index], path + (index,))
            heads = {arcs[leaf][1] for leaf in leaves}
            tails = {arcs[leaf][0] for leaf in leaves}
            (top,) = tails - heads
            (bottom,) = heads - tails
            items.append((leaves, top, bottom))
        bottoms = {bottom for _, _, bottom in items}
        junctions = [next(top for _, top, _ in items if top not in bottoms)]
        while len(junctions) <= len(items):
            junctions.append(next(bottom for _, top, bottom in items if top == junctions[-1]))
        for position, index in enumerate(order):
            leaves, top, bottom = items[index]
            rename = {top: junctions[position], bottom: junctions[position + 1]}
            for leaf in leaves:
                drain, source = arcs[leaf]
                arcs[leaf] = (rename.get(drain, drain), rename.get(source, source))
    return arcs


# DUAL GRAPH

@lru_cache(maxsize=256)
def _dual(tree, out):
    """({leaf path: (drain, source)} of the face dual of a stage's NMOS network, count of inner nodes)."""
    names = _Names(out, "p")
    nedges = _place(tree, out, VSS, And, _Names(out, "n"), {})
    paths = sorted(nedges)
    arcs = _faces([nedges[path][1:] for path in paths], out, VSS, VDD, names)
    return dict(zip(paths, arcs)), names.count


def _faces(edges, out, rail, supply, names):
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
