import heapq
import itertools
from dataclasses import dataclass

from peral.expression import Input, Parallel, Series, dual, pull_down


class PlacerError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    name: str        # device
    gate: str
    a: str
    b: str
    key: str         # what a column names it by: the gate, or the device where columns are stated


@dataclass(frozen=True)
class Step:
    edge: Edge
    left: str
    right: str


@dataclass(frozen=True)
class Placement:
    columns: tuple   # (nmos Step or None, pmos Step or None), left to right
    breaks: tuple    # a break stands before each of these columns
    nmos_tree: object = None
    pmos_tree: object = None

    def keys(self):
        return [tuple(step.edge.key if step else None for step in column) for column in self.columns]

    def order(self):
        return [nmos.edge.gate if nmos else pmos.edge.gate for nmos, pmos in self.columns]


# GRAPHS FROM NETWORKS

def network_edges(tree, top, bottom, prefix):
    """Edges of a network between two nets, series children chained from the top."""
    edges = []
    count = itertools.count(1)

    def place(node, upper, lower):
        if isinstance(node, Input):
            index = len(edges)
            edges.append(Edge(f"{prefix}{index}", node.name, upper, lower, node.name))
        elif isinstance(node, Parallel):
            for child in node.children:
                place(child, upper, lower)
        elif isinstance(node, Series):
            nets = [upper] + [f"{prefix.lower()}{next(count)}" for _ in node.children[1:]] + [lower]
            for child, (first, second) in zip(node.children, itertools.pairwise(nets)):
                place(child, first, second)
        else:
            raise PlacerError(f"{node!r} is no transistor network node")

    place(tree, top, bottom)
    return tuple(edges)


def series_orders(tree):
    """Every tree reached by permuting the children of its series nodes."""
    if isinstance(tree, Input):
        yield tree
        return
    if not isinstance(tree, (Series, Parallel)):
        raise PlacerError(f"{tree!r} is no transistor network node")
    choices = [list(series_orders(child)) for child in tree.children]
    for children in itertools.product(*choices):
        if isinstance(tree, Series):
            for order in itertools.permutations(children):
                yield Series(order)
        else:
            yield Parallel(children)


# SEARCH

def misaligned(left, right, wired):
    """Nodes of one column, left where it starts a strip and always right, at which a wired net
    stands in one row only. A row with no device in the column has no node there."""
    count = 0
    for node in (left, right):
        if node is None:
            continue
        nets = {net for net in node if net is not None}
        if any(net in wired for net in nets) and (len(nets) > 1 or None in node):
            count += 1
    return count


def placement_misaligned(placement, wired, start=(None, None)):
    """misaligned() summed over a placement's columns, as search counts it."""
    count = 0
    for index, (step_n, step_p) in enumerate(placement.columns):
        starts = index in placement.breaks or (index == 0 and start == (None, None))
        left = (step_n.left if step_n else None, step_p.left if step_p else None) if starts else None
        right = (step_n.right if step_n else None, step_p.right if step_p else None)
        count += misaligned(left, right, wired)
    return count


def search(nmos, pmos, pairs, start=(None, None), wired=None):
    """Fewest-break column order for given edges and allowed (nmos, pmos) index pairs.

    Where start names the nets that the strip already reaches on its left, a first column
    that does not continue them costs a break before it. Where wired names the nets that need a
    contact, a placement with as few breaks and fewer nodes that hold one of them in one row only
    is preferred, so that a cell of stages can join each such node across the gap."""
    full_n = (1 << len(nmos)) - 1
    full_p = (1 << len(pmos)) - 1
    if not pairs:
        raise PlacerError("no columns to place")

    def ends(edge):
        if edge is None:
            return [None]
        return [(edge.a, edge.b)] if edge.a == edge.b else [(edge.a, edge.b), (edge.b, edge.a)]

    begin = start
    start = (0, 0, *start)
    zero = (0, 0) if wired is not None else 0
    best = {start: zero}
    back = {}
    tie = itertools.count()
    queue = [(zero, next(tie), start)]
    while queue:
        cost, _, state = heapq.heappop(queue)
        if cost > best[state]:
            continue
        used_n, used_p, at_n, at_p = state
        if used_n == full_n and used_p == full_p:
            return unwind(state, back, cost)
        for index_n, index_p in pairs:
            if index_n is not None and used_n >> index_n & 1:
                continue
            if index_p is not None and used_p >> index_p & 1:
                continue
            edge_n = nmos[index_n] if index_n is not None else None
            edge_p = pmos[index_p] if index_p is not None else None
            for way_n in ends(edge_n):
                for way_p in ends(edge_p):
                    joins = (way_n is None or at_n in (None, way_n[0])) and \
                            (way_p is None or at_p in (None, way_p[0]))
                    step = 0 if joins else 1
                    if joins:
                        next_n = way_n[1] if way_n else at_n
                        next_p = way_p[1] if way_p else at_p
                    else:
                        next_n = way_n[1] if way_n else None
                        next_p = way_p[1] if way_p else None
                    following = (used_n | (1 << index_n if index_n is not None else 0),
                                 used_p | (1 << index_p if index_p is not None else 0),
                                 next_n, next_p)
                    if wired is None:
                        reached = cost + step
                        better = reached < best.get(following, reached + 1)
                    else:
                        first = not step and (used_n, used_p) == (0, 0) and begin == (None, None)
                        left = (way_n[0] if way_n else None, way_p[0] if way_p else None) if step or first else None
                        right = (way_n[1] if way_n else None, way_p[1] if way_p else None)
                        reached = (cost[0] + step, cost[1] + misaligned(left, right, wired))
                        better = following not in best or reached < best[following]
                    if better:
                        best[following] = reached
                        back[following] = (state, (edge_n, way_n), (edge_p, way_p), step)
                        heapq.heappush(queue, (reached, next(tie), following))
    raise PlacerError("the pairs cannot cover every device")


def unwind(state, back, cost):
    columns = []
    restarts = []
    while state in back:
        state, (edge_n, way_n), (edge_p, way_p), step = back[state]
        columns.append((Step(edge_n, *way_n) if edge_n else None,
                        Step(edge_p, *way_p) if edge_p else None))
        restarts.append(step)
    columns.reverse()
    restarts.reverse()
    breaks = tuple(index for index, step in enumerate(restarts) if step)
    assert len(breaks) == (cost[0] if isinstance(cost, tuple) else cost)
    return Placement(tuple(columns), breaks)


def same_gate_pairs(nmos, pmos):
    return [(i, j) for i, edge_n in enumerate(nmos) for j, edge_p in enumerate(pmos)
            if edge_n.gate == edge_p.gate]


def place_networks(nmos_tree, pmos_tree, reorder=True, output="Y"):
    """Best placement over the series orders of both networks."""
    best = None
    nmos_choices = series_orders(nmos_tree) if reorder else [nmos_tree]
    for nmos_order in nmos_choices:
        pmos_choices = series_orders(pmos_tree) if reorder else [pmos_tree]
        for pmos_order in pmos_choices:
            nmos = network_edges(nmos_order, output, "VSS", "N")
            pmos = network_edges(pmos_order, "VDD", output, "P")
            placement = search(nmos, pmos, same_gate_pairs(nmos, pmos))
            if best is None or len(placement.breaks) < len(best.breaks):
                best = Placement(placement.columns, placement.breaks, nmos_order, pmos_order)
            if not best.breaks:
                return best
    return best


def fingered(tree, count):
    """A network with each transistor split into count parallel fingers."""
    if isinstance(tree, Input):
        return Parallel((tree,) * count)
    return type(tree)(tuple(fingered(child, count) for child in tree.children))


def place_function(text, reorder=True, output="Y", fingers=1):
    nmos_tree = pull_down(text)
    pmos_tree = dual(nmos_tree)
    if fingers > 1:
        nmos_tree, pmos_tree = fingered(nmos_tree, fingers), fingered(pmos_tree, fingers)
    return place_networks(nmos_tree, pmos_tree, reorder, output)


def place_devices(nmos, pmos, columns, start=(None, None), wired=None):
    """Placement of stated columns: (nmos device, pmos device) names, either may be None."""
    edges_n = tuple(Edge(name, gate, a, b, name) for name, gate, a, b in nmos)
    edges_p = tuple(Edge(name, gate, a, b, name) for name, gate, a, b in pmos)
    index_n = {edge.name: i for i, edge in enumerate(edges_n)}
    index_p = {edge.name: i for i, edge in enumerate(edges_p)}
    pairs = []
    for name_n, name_p in columns:
        if name_n is None and name_p is None:
            raise PlacerError("a column holds no device")
        if name_n is not None and name_n not in index_n:
            raise PlacerError(f"no NMOS device {name_n}")
        if name_p is not None and name_p not in index_p:
            raise PlacerError(f"no PMOS device {name_p}")
        pairs.append((index_n.get(name_n), index_p.get(name_p)))
    stated_n = [i for i, _ in pairs if i is not None]
    stated_p = [j for _, j in pairs if j is not None]
    if sorted(stated_n) != list(range(len(edges_n))) or sorted(stated_p) != list(range(len(edges_p))):
        raise PlacerError("the columns must name every device exactly once")
    return search(edges_n, edges_p, pairs, start, wired)
