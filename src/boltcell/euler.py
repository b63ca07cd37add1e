import re
from dataclasses import dataclass, field
from functools import lru_cache

from . import network

RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Column:
    gate: str
    stage: int
    ndev: str
    pdev: str
    nleft: str
    nright: str
    pleft: str
    pright: str


@dataclass
class Cover:
    trails: list = field(default_factory=list)  # lists of Column, left to right
    breaks: int = 0
    contacted_gaps: int = 0  # contacted diffusion gaps, the two ends of every trail included
    exact: bool = True
    expanded: int = 0
    nets: object = field(default=None, compare=False, repr=False)  # the networks that the trails place
    orders: tuple = ()  # series orders of those networks, as network.series_orders gives them
    searched: int = field(default=0, compare=False)  # states of the search and the enumeration of covers
    choices: int = field(default=0, compare=False)  # choices of series orders looked at


def device_order(device):
    match = re.fullmatch(r"(.*?)([0-9]+)", device)
    return (match.group(1), int(match.group(2))) if match else (device, -1)


def _edges(graph):
    """(device, drain, source, data) in device order."""
    edges = []
    for first, second, device, data in graph.edges(keys=True, data=True):
        drain, source = data.get("drain"), data.get("source")
        if {drain, source} != {first, second}:
            drain, source = first, second
        edges.append((device, drain, source, data))
    return sorted(edges, key=lambda edge: device_order(edge[0]))


# CONTACTS

@lru_cache(maxsize=512)
def contacted_nets(nets):
    """Per row, the nets that need a contact wherever they fall between two columns.

    The sets are shared between callers, so they must not be changed.
    """
    ports = set(nets.inputs) | set(nets.outputs)
    gates = {data["gate"] for graph in (nets.nmos, nets.pmos) for _, _, data in graph.edges(data=True)}
    rows = {}
    for row, graph, other in (("n", nets.nmos, nets.pmos), ("p", nets.pmos, nets.nmos)):
        rows[row] = {net for net in graph.nodes
                     if net in RAILS or net in ports or net in other or net in gates or graph.degree(net) != 2}
    return rows


def cost(nets, trails):
    """(breaks, contacted gaps) of a cover, counting both ends of every trail as contacted."""
    rows = contacted_nets(nets)
    contacted = 0
    for trail in trails:
        contacted += 2
        for right in trail[1:]:
            if right.nleft in rows["n"] or right.pleft in rows["p"]:
                contacted += 1
    return max(len(trails) - 1, 0), contacted


# SEARCH

class _Problem:
    def __init__(self, nets):
        self.devices = []  # (kind, device, drain, source, gate, stage)
        for kind, graph in (("n", nets.nmos), ("p", nets.pmos)):
            for device, drain, source, data in _edges(graph):
                self.devices.append((kind, device, drain, source, data["gate"], data["stage"]))
        self.nmos = [index for index, device in enumerate(self.devices) if device[0] == "n"]
        self.pmos = [index for index, device in enumerate(self.devices) if device[0] == "p"]

        # PAIRING GROUPS
        self.group = [(device[5], device[4]) for device in self.devices]
        counts = {}
        for index in self.nmos:
            counts[self.group[index]] = counts.get(self.group[index], 0) + 1
        for index in self.pmos:
            counts[self.group[index]] = counts.get(self.group[index], 0) - 1
        uneven = sorted(group for group, count in counts.items() if count)
        if uneven:
            stage, gate = uneven[0]
            raise ValueError(f"stage {stage}: NMOS and PMOS devices of gate {gate!r} differ in number")
        self.partners = {}
        for index in self.nmos:
            self.partners.setdefault(self.group[index], ([], []))[0].append(index)
        for index in self.pmos:
            self.partners.setdefault(self.group[index], ([], []))[1].append(index)

        # Devices of one kind, gate, stage and pair of nets are interchangeable,
        # so only the first one left of each such class is tried.
        self.twin = [None] * len(self.devices)
        last = {}
        for index, (kind, _, drain, source, gate, stage) in enumerate(self.devices):
            signature = (kind, gate, stage, tuple(sorted((drain, source))))
            self.twin[index] = last.get(signature)
            last[signature] = index
        paired = {twin for twin in self.twin if twin is not None}
        self.alone = [self.twin[index] is None and index not in paired for index in range(len(self.devices))]

        self.adjacent = {"n": {}, "p": {}}
        for index, (kind, _, drain, source, _, _) in enumerate(self.devices):
            self.adjacent[kind].setdefault(drain, []).append((index, source))
            self.adjacent[kind].setdefault(source, []).append((index, drain))
        self.contacted = contacted_nets(nets)
        self.rows = {row: [index for index, device in enumerate(self.devices) if device[0] == row] for row in "np"}
        self.masks = {row: sum(1 << index for index in self.rows[row]) for row in "np"}
        self.bounds = {}

    def usable(self, index, left):
        twin = self.twin[index]
        return left >> index & 1 and (twin is None or not left >> twin & 1)

    # MOVES
    # A state is (NMOS net, PMOS net, devices left, anchor), the nets being None
    # between trails. Trails are taken in the order of their lowest NMOS device,
    # the anchor, which must be placed before the trail may end, and a trail
    # runs through its anchor from drain to source. This drops the orderings and
    # reversals of one cover, which all cost the same. The direction is left
    # free when the anchor has twins, because the twin that comes first along a
    # trail may run either way in both directions of that trail.

    def options(self, state, relaxed=False):
        """(added cost, column or None for a break, next state) for every move from a state.

        relaxed lets a trail end before its anchor, for the fallback once the
        search limit is reached, which must never run into a dead end.
        """
        nnode, pnode, left, anchor = state
        options = []
        if nnode is not None:
            gap = int(nnode in self.contacted["n"] or pnode in self.contacted["p"])
            for nindex, nnext in self.adjacent["n"].get(nnode, ()):
                if not self.usable(nindex, left):
                    continue
                if nindex == anchor and self.alone[nindex] and nnode != self.devices[nindex][2]:
                    continue
                for pindex, pnext in self.adjacent["p"].get(pnode, ()):
                    if self.group[pindex] != self.group[nindex] or not self.usable(pindex, left):
                        continue
                    column = (nindex, pindex, nnode, nnext, pnode, pnext)
                    options.append(((0, gap), column, self.after(nnext, pnext, left, nindex, pindex, anchor)))
            if anchor is None or relaxed:
                options.append(((0, 1), None, (None, None, left, None)))
            return options
        anchor = next(index for index in self.nmos if left >> index & 1)
        for nindex in self.nmos:
            if not self.usable(nindex, left):
                continue
            _, _, ndrain, nsource, _, _ = self.devices[nindex]
            directions = ((ndrain, nsource), (nsource, ndrain))
            if nindex == anchor and self.alone[nindex]:
                directions = directions[:1]
            for pindex in self.partners[self.group[nindex]][1]:
                if not self.usable(pindex, left):
                    continue
                _, _, pdrain, psource, _, _ = self.devices[pindex]
                for nstart, nend in directions:
                    for pstart, pend in ((pdrain, psource), (psource, pdrain)):
                        column = (nindex, pindex, nstart, nend, pstart, pend)
                        options.append(((1, 1), column, self.after(nend, pend, left, nindex, pindex, anchor)))
        return options

    @staticmethod
    def after(nnode, pnode, left, nindex, pindex, anchor):
        left &= ~(1 << nindex) & ~(1 << pindex)
        return (nnode, pnode, left, anchor if anchor is not None and left >> anchor & 1 else None)

    # BOUNDS
    # Each row alone needs, in every connected part of its devices left, one
    # trail for every two odd nets (at least one). An open trail is counted as
    # an extra edge at its end that its continuation starts with. Every trail
    # has two contacted ends, and every pass through a contacted net is a
    # contacted gap, so the degrees of the contacted nets bound the gaps.

    def row_bound(self, row, node, left):
        left &= self.masks[row]
        key = (row, node, left)
        if key in self.bounds:
            return self.bounds[key]
        parent = {}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        degree = {}
        ends = [self.devices[index][2:4] for index in self.rows[row] if left >> index & 1]
        if node is not None:
            ends.append((None, node))
        for first, second in ends:
            for net in (first, second):
                parent.setdefault(net, net)
                degree[net] = degree.get(net, 0) + 1
            parent[root(first)] = root(second)
        odd = {}
        for net, count in degree.items():
            odd[root(net)] = odd.get(root(net), 0) + count % 2
        trails = sum(max(1, count // 2) for count in odd.values())
        passes = sum(count for net, count in degree.items() if net in self.contacted[row])
        self.bounds[key] = (trails, passes)
        return trails, passes

    def bound(self, state):
        nnode, pnode, left, _ = state
        started = int(nnode is not None)
        if not left:
            return (0, started)
        ntrails, npasses = self.row_bound("n", nnode, left)
        ptrails, ppasses = self.row_bound("p", pnode, left)
        trails = max(ntrails, ptrails) - started
        ends = 2 * trails + started
        gaps = max(0, -(-(npasses - ends) // 2), -(-(ppasses - ends) // 2))
        return (trails, ends + gaps)

    def ranked(self, state, relaxed=False):
        """Options as (bound of outcome, order, added cost, column, next state), best bound first."""
        ranked = []
        for order, (added, column, following) in enumerate(self.options(state, relaxed)):
            ranked.append((_add(added, self.bound(following)), order, added, column, following))
        ranked.sort(key=lambda option: option[:2])
        return ranked

    def column(self, choice):
        nindex, pindex, nleft, nright, pleft, pright = choice
        _, ndevice, _, _, gate, stage = self.devices[nindex]
        pdevice = self.devices[pindex][1]
        return Column(gate, stage, ndevice, pdevice, nleft, nright, pleft, pright)


_DEAD = (1 << 60, 0)  # cost of a state from which no valid cover follows
LIMIT = 120000  # expanded states of the search and of the enumeration of covers together
ORDERS = 5040  # choices of series orders looked at, every order of seven items in one group


def _add(first, second):
    return (first[0] + second[0], first[1] + second[1])


def _less(first, second):
    return (first[0] - second[0], first[1] - second[1])


def _check_limit(limit, name="limit"):
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
        raise ValueError(f"{name} must be a positive integer, not {limit!r}")


def search(nets, limit=LIMIT):
    """Fewest common trails, then fewest contacted gaps, for networks whose series orders are fixed.

    limit counts expanded states. Once it is reached, every state not yet
    expanded is finished by always taking its best-ranked option, and the cover
    is returned with exact = False.
    """
    _check_limit(limit)
    problem = _Problem(nets)
    found = _search(problem, _DEAD, limit)
    trails, expanded, exact = found[1:]
    breaks, contacted = cost(nets, trails)
    return Cover(trails, breaks, contacted, exact, expanded, nets, nets.orders)


def _root(problem):
    return (None, None, (1 << len(problem.devices)) - 1, None)


def _choices(cell, orders):
    """(bound, number, networks, problem) of each choice of series orders looked at, best bound first.

    Also whether every choice was looked at. orders caps the count, the
    spelled orders first.
    """
    choices = []
    for number, choice in enumerate(network.series_orders(cell)):
        if number == orders:
            return sorted(choices, key=lambda item: item[:2]), False
        nets = network.build(cell, choice)
        problem = _Problem(nets)
        choices.append((problem.bound(_root(problem)), number, nets, problem))
    return sorted(choices, key=lambda item: item[:2]), True


def cover(cell, limit=LIMIT, orders=ORDERS):
    """The least cover of a cell over every choice of series orders, each order searched as in search.

    Orders are taken in the order of their lower bounds, and an order whose
    bound cannot beat the best cover so far is not searched. limit counts the
    states expanded over all orders, and orders caps the choices of orders
    looked at, the spelled orders first. A cover cut short by either has
    exact = False.
    """
    _check_limit(limit)
    _check_limit(orders, "orders")
    return _least(*_choices(cell, orders), limit)


def _least(choices, exact, limit):
    best = None
    expanded = 0
    for bound, _, nets, problem in choices:
        budget = best[0] if best else _DEAD
        if bound >= budget:
            continue
        if expanded >= limit:
            exact = False
            break
        found = _search(problem, budget, limit - expanded)
        expanded += found[2]
        exact = exact and found[3]
        if found[0] < budget:
            best = (found[0], found[1], nets)
        if not found[3]:
            break
    _, trails, nets = best
    breaks, contacted = cost(nets, trails)
    return Cover(trails, breaks, contacted, exact, expanded, nets, nets.orders)


COVERS = 128  # least covers handed to placement


def least_covers(cell, count=COVERS, limit=LIMIT, orders=ORDERS):
    """The least cover of a cell, then other covers of the same cost, up to count in all.

    Other covers are other groupings of the devices into trails, other paths
    inside a trail, and the same under other series orders. Each grouping is
    listed once, in the search's own order and direction of its trails. limit
    counts the states expanded by the search and the enumeration together, and
    the choices of series orders are built once for both.
    """
    _check_limit(count, "count")
    _check_limit(limit)
    _check_limit(orders, "orders")
    choices, complete = _choices(cell, orders)
    best = _least(choices, complete, limit)
    found = [best]
    if not best.trails:
        best.searched, best.choices = best.expanded, len(choices)
        return found
    target = (len(best.trails), best.contacted_gaps)
    seen = {tuple(map(tuple, best.trails))}
    expanded = best.expanded
    for bound, _, nets, problem in sorted(choices, key=lambda item: item[1]):
        if len(found) == count or expanded >= limit:
            break
        if bound > target:
            continue
        walk = _Walk(problem, target, limit - expanded)
        for trails in walk:
            key = tuple(map(tuple, trails))
            if key in seen:
                continue
            seen.add(key)
            breaks, contacted = cost(nets, trails)
            found.append(Cover(trails, breaks, contacted, best.exact, best.expanded, nets, nets.orders))
            if len(found) == count:
                break
        expanded += walk.expanded
    for found_cover in found:
        found_cover.searched = expanded
        found_cover.choices = len(choices)
    return found


class _Walk:
    """Every cover of exactly the target cost, as lists of trails.

    A depth-first walk that leaves a move whose bound passes what is left of
    the target in either part, and remembers the states that led to no cover
    with what was left at the time.
    """

    def __init__(self, problem, target, limit):
        self.problem = problem
        self.target = target
        self.limit = limit
        self.expanded = 0

    def __iter__(self):
        problem = self.problem
        root = _root(problem)
        dead = set()
        frames = [[root, self.target, problem.ranked(root), 0, False]]  # state, left, options, next, found below
        moves = []
        while frames:
            current = frames[-1]
            state, left, options, position, _ = current
            if position == len(options) or self.expanded >= self.limit:
                if not current[4]:
                    dead.add((state, left))
                frames.pop()
                if frames:
                    moves.pop()
                    frames[-1][4] = frames[-1][4] or current[4]
                continue
            current[3] += 1
            outcome, _, added, move, following = options[position]
            rest = _less(left, added)
            if outcome[0] > left[0] or outcome[1] > left[1] or (following, rest) in dead:
                continue
            if not following[2]:
                if rest == (0, int(following[0] is not None)):
                    current[4] = True
                    yield _trails(problem, moves + [move])
                continue
            self.expanded += 1
            moves.append(move)
            frames.append([following, rest, problem.ranked(following), 0, False])


def _trails(problem, moves):
    trails = [[]]
    for move in moves:
        if move is None:
            trails.append([])
        else:
            trails[-1].append(problem.column(move))
    return [trail for trail in trails if trail]


def _search(problem, budget, limit):
    """(cost, trails, expanded states, exact) of the least cover cheaper than budget, by depth-first search.

    A cover that cannot beat budget gives cost >= budget and no trails. Every
    state is searched for an outcome cheaper than its own budget, which is its
    parent's budget or best so far, less the cost of the step to it. A state
    that finds one keeps its exact cost in memo. A state that does not keeps
    its budget in floor as a lower bound, and is searched again only under a
    larger budget.
    """
    root = _root(problem)
    memo = {}  # state -> (cost, (column, next state) or None)
    floor = {}  # state -> a cost that the state cannot go below
    exact = True

    def finished(state):
        if state in memo:
            return True
        nnode, _, left, _ = state
        if not left:
            memo[state] = ((0, int(nnode is not None)), None)
            return True
        return False

    def frame(state, budget):
        bound = max(problem.bound(state), floor.get(state, (0, 0)))
        return [state, problem.ranked(state), 0, _DEAD, None, bound, budget]

    # An explicit stack, because a long chain of columns would pass the
    # interpreter's recursion limit. An option is skipped when its bound cannot
    # beat the best outcome so far or the budget, and a state is done when its
    # best outcome meets its own bound.
    expanded = 0
    stack = []
    if not finished(root):
        stack.append(frame(root, budget))
        expanded = 1
    while stack:
        current = stack[-1]
        state, options, position, best, choice, bound, ceiling = current
        limit_here = min(best, ceiling)
        if position == len(options) or best <= bound or options[position][0] >= limit_here:
            if best < ceiling:
                memo[state] = (best, choice)
            else:
                floor[state] = max(floor.get(state, (0, 0)), ceiling)
            stack.pop()
            continue
        _, _, added, column, following = options[position]
        child_budget = _less(limit_here, added)
        if finished(following):
            total = _add(added, memo[following][0])
            if total < best:
                current[3], current[4] = total, (column, following)
            current[2] += 1
        elif floor.get(following, (0, 0)) >= child_budget:
            current[2] += 1
        elif expanded >= limit:
            exact = False
            _greedy(problem, following, memo, finished)
        else:
            expanded += 1
            stack.append(frame(following, child_budget))

    if root not in memo:
        return (budget, [], expanded, exact)

    # TRAILS
    trails = []
    trail = []
    state = root
    while memo[state][1] is not None:
        column, state = memo[state][1]
        if column is None:
            trails.append(trail)
            trail = []
        else:
            trail.append(problem.column(column))
    if trail:
        trails.append(trail)
    return (memo[root][0], trails, expanded, exact)


def _greedy(problem, state, memo, finished):
    path = []
    while not finished(state) or memo[state][0] >= _DEAD:
        _, _, added, column, following = problem.ranked(state, relaxed=True)[0]
        path.append((state, added, column, following))
        state = following
    for state, added, column, following in reversed(path):
        memo[state] = (_add(added, memo[following][0]), (column, following))


# CHECK

def check(nets, trails):
    """Problems of a cover, empty when every device is placed once in valid columns."""
    problems = []
    devices = {}
    for kind, graph in (("n", nets.nmos), ("p", nets.pmos)):
        for first, second, device, data in graph.edges(keys=True, data=True):
            devices[(kind, device)] = ({first, second}, data.get("gate"), data.get("stage"))
    seen = {}

    for number, trail in enumerate(trails):
        if not trail:
            problems.append(f"trail {number} is empty")
        for place, column in enumerate(trail):
            where = f"trail {number} column {place}"
            gates = [devices[key][1] for key in (("n", column.ndev), ("p", column.pdev)) if key in devices]
            stages = [devices[key][2] for key in (("n", column.ndev), ("p", column.pdev)) if key in devices]
            if len(gates) == 2 and gates[0] != gates[1]:
                problems.append(f"{where}: {column.ndev} (gate {gates[0]!r}) and {column.pdev} (gate {gates[1]!r}) "
                                "are under one poly column")
            if len(stages) == 2 and stages[0] != stages[1]:
                problems.append(f"{where}: {column.ndev} (stage {stages[0]}) and {column.pdev} (stage {stages[1]}) "
                                "are in different stages")
            for kind, device, ends in (("n", column.ndev, (column.nleft, column.nright)),
                                       ("p", column.pdev, (column.pleft, column.pright))):
                if (kind, device) not in devices:
                    problems.append(f"{where}: {device} is not a device of the {kind.upper()}MOS network")
                    continue
                seen.setdefault((kind, device), []).append(where)
                terminals, gate, stage = devices[(kind, device)]
                if set(ends) != terminals:
                    problems.append(f"{where}: {device} joins {sorted(terminals)}, not {list(ends)}")
                if gate != column.gate:
                    problems.append(f"{where}: {device} has gate {gate!r}, the column {column.gate!r}")
                if stage != column.stage:
                    problems.append(f"{where}: {device} is in stage {stage}, the column in {column.stage}")
            if place:
                previous = trail[place - 1]
                if previous.nright != column.nleft:
                    problems.append(f"{where}: NMOS row breaks between {previous.nright} and {column.nleft}")
                if previous.pright != column.pleft:
                    problems.append(f"{where}: PMOS row breaks between {previous.pright} and {column.pleft}")

    for (kind, device), places in sorted(seen.items()):
        if len(places) > 1:
            problems.append(f"{device} is placed {len(places)} times ({', '.join(places)})")
    for kind, device in sorted(set(devices) - set(seen)):
        problems.append(f"{device} is not placed")
    return problems
