import operator
from collections import Counter
from dataclasses import dataclass
from itertools import permutations, product

import networkx as nx

from peral.expression import Input, Parallel, Series, dual, pull_down


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    """One column order reaching the fewest breaks, with the trees it was found on."""
    breaks: int
    nmos_tree: object
    pmos_tree: object
    columns: tuple
    positions: tuple


# GRAPHS

def network_graph(tree, top, bottom):
    """Transistor network between two terminal nets, one edge per device."""
    if top == bottom:
        raise ValueError(f"terminal nets must differ, both are {top!r}")
    graph = nx.MultiGraph()
    graph.add_nodes_from((top, bottom))
    count = 0

    def new_net():
        nonlocal count
        while True:
            count += 1
            name = f"net{count}"
            if name not in (top, bottom):
                return name

    def place(node, upper, lower):
        if isinstance(node, Input):
            graph.add_edge(upper, lower, label=node.name)
        elif isinstance(node, Series):
            nets = [upper] + [new_net() for _ in node.children[1:]] + [lower]
            for child, start, end in zip(node.children, nets, nets[1:]):
                place(child, start, end)
        elif isinstance(node, Parallel):
            for child in node.children:
                place(child, upper, lower)
        else:
            raise TypeError(f"{node!r} is no transistor network node (Series, Parallel or Input)")

    place(tree, top, bottom)
    return graph


def trees(nmos_tree, pmos_tree=None):
    """Both networks, from an expression text when one is given instead of trees."""
    if isinstance(nmos_tree, str):
        nmos_tree = pull_down(nmos_tree)
    if pmos_tree is None:
        pmos_tree = dual(nmos_tree)
    return nmos_tree, pmos_tree


def networks_graphs(nmos_tree, pmos_tree=None):
    nmos_tree, pmos_tree = trees(nmos_tree, pmos_tree)
    return network_graph(nmos_tree, "Y", "VSS"), network_graph(pmos_tree, "VDD", "Y")


def edges_graph(edges):
    graph = nx.MultiGraph()
    for label, net_a, net_b in edges:
        graph.add_edge(net_a, net_b, label=label)
    return graph


def reorderings(tree):
    """Every tree with the children of each series node permuted, the given order first."""
    if isinstance(tree, Input):
        return [tree]
    if not isinstance(tree, (Series, Parallel)):
        raise TypeError(f"{tree!r} is no transistor network node (Series, Parallel or Input)")

    found = {}
    for children in product(*(reorderings(child) for child in tree.children)):
        orders = permutations(children) if isinstance(tree, Series) else [children]
        for order in orders:
            found.setdefault(type(tree)(tuple(order)), None)
    return list(found)


# VERIFIER

def labels_of(graph):
    return Counter(label for _, _, label in graph.edges(data="label"))


def check_breaks(breaks, length):
    if breaks is None or isinstance(breaks, (str, bytes)):
        raise PlacementError(f"bad break position: breaks must be a collection of column indices, not {breaks!r}")
    positions = []
    for position in breaks:
        if isinstance(position, bool):
            raise PlacementError(f"bad break position: {position!r} is no column index")
        try:
            position = operator.index(position)
        except TypeError:
            raise PlacementError(f"bad break position: {position!r} is no column index") from None
        if not 1 <= position < length:
            raise PlacementError(f"bad break position: {position} is outside 1..{length - 1}")
        if position in positions:
            raise PlacementError(f"bad break position: {position} is claimed twice")
        positions.append(position)
    return set(positions)


def check_columns(columns):
    rows = ([], [])
    for index, column in enumerate(columns):
        if isinstance(column, (str, bytes)) or not hasattr(column, "__len__") or len(column) != 2:
            raise PlacementError(f"labels do not cover the graph: column {index} is no (nmos, pmos) pair: {column!r}")
        # An empty column is refused, not taken as a spacer.
        if column[0] is None and column[1] is None:
            raise PlacementError(f"labels do not cover the graph: column {index} has no device in either row")
        rows[0].append(column[0])
        rows[1].append(column[1])
    return rows


def check_cover(row, graph, labels):
    wanted = labels_of(graph)
    given = Counter(label for label in labels if label is not None)
    if given != wanted:
        missing = sorted(map(str, (wanted - given).elements()))
        extra = sorted(map(str, (given - wanted).elements()))
        raise PlacementError(f"labels do not cover the graph: {row} row lacks {missing} and has extra {extra}")


def is_trail(graph, labels, breaks):
    """Whether the row's devices, restarting at each break, use every edge once in trails."""
    edges = [(net_a, net_b, label) for net_a, net_b, label in graph.edges(data="label")]
    devices = [(column, label) for column, label in enumerate(labels) if label is not None]

    # restart points
    fresh = []
    previous = None
    for column, _ in devices:
        fresh.append(previous is None or any(previous < position <= column for position in breaks))
        previous = column

    # search over (position, used edges, end net)
    stack = [(0, 0, None)]
    seen = set()
    while stack:
        state = stack.pop()
        if state in seen:
            continue
        seen.add(state)
        position, used, end = state
        if position == len(devices):
            return used == (1 << len(edges)) - 1
        if fresh[position]:
            end = None
        label = devices[position][1]
        for index, (net_a, net_b, edge_label) in enumerate(edges):
            if edge_label != label or used >> index & 1:
                continue
            for start, finish in ((net_a, net_b), (net_b, net_a)):
                if end is None or start == end:
                    stack.append((position + 1, used | 1 << index, finish))
    return False


def verify(nmos_graph, pmos_graph, columns, breaks=()):
    """None if the columns are trails in both rows between the claimed breaks, else PlacementError."""
    columns = list(columns)
    positions = check_breaks(breaks, len(columns))
    nmos_labels, pmos_labels = check_columns(columns)
    check_cover("NMOS", nmos_graph, nmos_labels)
    check_cover("PMOS", pmos_graph, pmos_labels)

    failed = [row for row, graph, labels in (("NMOS", nmos_graph, nmos_labels), ("PMOS", pmos_graph, pmos_labels))
              if not is_trail(graph, labels, positions)]
    if failed:
        raise PlacementError(f"not a trail in both graphs: the {' and '.join(failed)} row breaks continuity "
                             f"with breaks at {sorted(positions)}")


# BRUTE FORCE

def steps(edge, end):
    """Nets a row can end at after one more column."""
    if edge is None:
        return [end]
    net_a, net_b = edge
    if end is None:
        return [net_b, net_a]
    return [net for start, net in ((net_a, net_b), (net_b, net_a)) if start == end]


def least_breaks(nmos_row, pmos_row):
    """Fewest breaks for a fixed column order with fixed edges, and where they go."""
    states = {(None, None): (0, ())}
    for column, (nmos_edge, pmos_edge) in enumerate(zip(nmos_row, pmos_row)):
        following = {}

        # continue both rows
        for (nmos_end, pmos_end), value in states.items():
            for ends in product(steps(nmos_edge, nmos_end), steps(pmos_edge, pmos_end)):
                if ends not in following or value[0] < following[ends][0]:
                    following[ends] = value

        # break before this column
        # A break restarts both rows, so it follows the cheapest state whatever its ends.
        if column > 0:
            count, positions = min(states.values(), key=lambda value: value[0])
            value = (count + 1, positions + (column,))
            for ends in product(steps(nmos_edge, None), steps(pmos_edge, None)):
                if ends not in following or value[0] < following[ends][0]:
                    following[ends] = value

        states = following

    return min(states.values(), key=lambda value: value[0])


def edges_by_label(graph):
    edges = {}
    for net_a, net_b, label in graph.edges(data="label"):
        edges.setdefault(label, []).append((net_a, net_b))
    return edges


def assignments(edges, labels):
    """Every way to put a row's edges, grouped by label, under the columns carrying their labels."""
    slots = {}
    for column, label in enumerate(labels):
        if label is not None:
            slots.setdefault(label, []).append(column)

    names = list(slots)
    for choice in product(*(permutations(edges[name]) for name in names)):
        row = [None] * len(labels)
        for name, chosen in zip(names, choice):
            for column, edge in zip(slots[name], chosen):
                row[column] = edge
        yield row


def order_breaks(nmos_edges, pmos_edges, columns):
    """Fewest breaks and their positions for one column order, over every choice of edges."""
    nmos_rows = list(assignments(nmos_edges, [column[0] for column in columns]))
    pmos_rows = list(assignments(pmos_edges, [column[1] for column in columns]))
    best = None
    for nmos_row, pmos_row in product(nmos_rows, pmos_rows):
        result = least_breaks(nmos_row, pmos_row)
        if best is None or result[0] < best[0]:
            best = result
    return best


def checked_columns(nmos_graph, pmos_graph, columns):
    columns = list(columns)
    nmos_labels, pmos_labels = check_columns(columns)
    check_cover("NMOS", nmos_graph, nmos_labels)
    check_cover("PMOS", pmos_graph, pmos_labels)
    return [tuple(column) for column in columns]


def fewest_breaks_of(nmos_graph, pmos_graph, columns):
    """Fewest breaks and their positions that make one given column order valid."""
    columns = checked_columns(nmos_graph, pmos_graph, columns)
    return order_breaks(edges_by_label(nmos_graph), edges_by_label(pmos_graph), columns)


def best_placement(nmos_graph, pmos_graph, pairs):
    """Least (breaks, columns, positions) over every order of the given columns."""
    pairs = checked_columns(nmos_graph, pmos_graph, pairs)
    nmos_edges, pmos_edges = edges_by_label(nmos_graph), edges_by_label(pmos_graph)

    best = None
    seen = set()
    for order in permutations(range(len(pairs))):
        columns = tuple(pairs[index] for index in order)
        if columns in seen:
            continue
        seen.add(columns)
        count, positions = order_breaks(nmos_edges, pmos_edges, columns)
        if best is None or count < best[0]:
            best = (count, columns, positions)
    return best


def best_order(nmos_tree, pmos_tree=None, reorder=True):
    """One placement with the fewest breaks over every column order and, if asked, every series order."""
    nmos_tree, pmos_tree = trees(nmos_tree, pmos_tree)
    nmos_choices = reorderings(nmos_tree) if reorder else [nmos_tree]
    pmos_choices = reorderings(pmos_tree) if reorder else [pmos_tree]

    best = None
    for nmos_choice, pmos_choice in product(nmos_choices, pmos_choices):
        nmos_graph, pmos_graph = networks_graphs(nmos_choice, pmos_choice)
        nmos_labels = sorted(labels_of(nmos_graph).elements())
        if nmos_labels != sorted(labels_of(pmos_graph).elements()):
            raise PlacementError(f"labels do not cover the graph: NMOS inputs {nmos_labels} differ from "
                                 f"PMOS inputs {sorted(labels_of(pmos_graph).elements())}")
        count, columns, positions = best_placement(nmos_graph, pmos_graph, [(label, label) for label in nmos_labels])
        if best is None or count < best.breaks:
            best = Placement(count, nmos_choice, pmos_choice, columns, positions)
    return best


def fewest_breaks(nmos_tree, pmos_tree=None, reorder=True):
    return best_order(nmos_tree, pmos_tree, reorder).breaks


def best_order_edges(nmos_edges, pmos_edges, pairs):
    nmos_graph, pmos_graph = edges_graph(nmos_edges), edges_graph(pmos_edges)
    count, columns, positions = best_placement(nmos_graph, pmos_graph, pairs)
    return Placement(count, None, None, columns, positions)


def fewest_breaks_edges(nmos_edges, pmos_edges, pairs):
    return best_order_edges(nmos_edges, pmos_edges, pairs).breaks
