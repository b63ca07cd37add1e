import itertools

import networkx as nx

from boltcell.expression import And, Lit, Or


def series_parallel(tree, top, bottom, series, orders=None, prefix="x", kind="p"):
    """Network of a tree between top and bottom, series for one kind of node and parallel for the other.

    orders maps the path of a series node to its item order from top to bottom.
    Edges are keyed by (leaf path, stack index) and carry gate, kind, drain
    (the end nearer top) and source.
    """
    orders = orders or {}
    graph = nx.MultiGraph()
    count = itertools.count()

    def inner():
        return f"{prefix}{next(count)}"

    def place(node, upper, lower, path):
        if isinstance(node, Lit):
            nodes = [upper] + [inner() for _ in range(node.depth - 1)] + [lower]
            for index, (drain, source) in enumerate(zip(nodes, nodes[1:])):
                graph.add_edge(drain, source, key=(path, index), gate=node.name, kind=kind, drain=drain,
                               source=source)
            return
        if isinstance(node, series):
            order = orders.get(path, range(len(node.items)))
            nodes = [upper] + [inner() for _ in node.items[1:]] + [lower]
            for position, index in enumerate(order):
                place(node.items[index], nodes[position], nodes[position + 1], path + (index,))
        else:
            for index, item in enumerate(node.items):
                place(item, upper, lower, path + (index,))

    place(tree, top, bottom, ())
    return graph


def swap_construction(tree, out="OUT", orders=None):
    """PMOS network by the lecture's first method: series and parallel swapped on the tree."""
    return series_parallel(tree, out, "VDD", Or, orders, f"{out}.q", "p")


def mirror_construction(tree, out="OUT", orders=None):
    """PMOS network with the NMOS topology and the same gates."""
    return series_parallel(tree, out, "VDD", And, orders, f"{out}.m", "p")


def nmos_construction(tree, out="OUT", orders=None):
    return series_parallel(tree, out, "VSS", And, orders, f"{out}.k", "n")


def every_order(tree, kind):
    """Every choice of item orders of the nodes of one kind, as dicts {path: order}."""
    groups = []

    def walk(node, path):
        if isinstance(node, Lit):
            return
        if isinstance(node, kind):
            groups.append((path, len(node.items)))
        for index, item in enumerate(node.items):
            walk(item, path + (index,))

    walk(tree, ())
    choices = [list(itertools.permutations(range(size))) for _, size in groups]
    for choice in itertools.product(*choices):
        yield {path: order for (path, _), order in zip(groups, choice)}
