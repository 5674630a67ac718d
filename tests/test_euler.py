import tomllib
from pathlib import Path

import pytest

from peral import euler, euler_check
from peral.expression import (ExpressionError, Input, Parallel, Series, dual, evaluate, names, parse,
                              pull_down)

CASES = Path(__file__).parent / "cases"
FUNCTIONS = tomllib.loads((CASES / "euler_functions.toml").read_text())
DEVICES = tomllib.loads((CASES / "euler_devices.toml").read_text())


def checked(placement, nmos_tree, pmos_tree):
    graphs = euler_check.networks_graphs(nmos_tree, pmos_tree)
    euler_check.verify(*graphs, placement.keys(), placement.breaks)
    return placement


# PARSER

@pytest.mark.parametrize("name", FUNCTIONS)
def test_truth_rows(name):
    case = FUNCTIONS[name]
    for ones, y in case["rows"]:
        values = {input_name: input_name in ones.split() for input_name in names(case["expression"])}
        assert evaluate(case["expression"], values) == bool(y), (name, ones)


def test_networks_of_the_handout_example():
    nmos = pull_down("!(A&(D|E) | B&C)")
    assert nmos == Parallel((Series((Input("A"), Parallel((Input("D"), Input("E"))))),
                             Series((Input("B"), Input("C")))))
    assert dual(nmos) == Series((Parallel((Input("A"), Series((Input("D"), Input("E"))))),
                                 Parallel((Input("B"), Input("C")))))


@pytest.mark.parametrize("text", ["", "   ", "!(A&", "!(A&B))", "!(A B)", "!(A&&B)", "!(A+B)", "!()"])
def test_garbled_expression_fails(text):
    with pytest.raises(ExpressionError):
        euler.place_function(text)


@pytest.mark.parametrize("text", ["A&B", "!(A&!B)", "!!A"])
def test_expression_that_is_no_single_gate_fails(text):
    with pytest.raises(ExpressionError):
        euler.place_function(text)


# PLACER AGAINST THE VERIFIER AND THE BRUTE FORCE

def test_handout_example_has_a_common_path():
    placement = euler.place_function(FUNCTIONS["oai212"]["expression"])
    assert placement.breaks == ()
    checked(placement, placement.nmos_tree, placement.pmos_tree)


@pytest.mark.parametrize("reorder", [True, False], ids=["reordered", "as written"])
@pytest.mark.parametrize("name", FUNCTIONS)
def test_placement_is_common_and_least(name, reorder):
    text = FUNCTIONS[name]["expression"]
    nmos = pull_down(text)
    placement = euler.place_function(text, reorder)
    if reorder:
        assert placement.nmos_tree in euler_check.reorderings(nmos)
        assert placement.pmos_tree in euler_check.reorderings(dual(nmos))
    else:
        assert (placement.nmos_tree, placement.pmos_tree) == (nmos, dual(nmos))
    checked(placement, placement.nmos_tree, placement.pmos_tree)
    assert len(placement.breaks) == euler_check.fewest_breaks(nmos, dual(nmos), reorder)


def test_repeated_input():
    text = "!(A&B | A&C)"
    nmos = pull_down(text)
    placement = euler.place_function(text)
    checked(placement, placement.nmos_tree, placement.pmos_tree)
    assert len(placement.breaks) == euler_check.fewest_breaks(nmos, dual(nmos))


@pytest.mark.parametrize("name", DEVICES)
def test_stated_columns(name):
    case = DEVICES[name]
    placement = euler.place_devices(case["nmos"], case["pmos"], case["columns"])
    graphs = (euler_check.edges_graph([(name, a, b) for name, _, a, b in case["nmos"]]),
              euler_check.edges_graph([(name, a, b) for name, _, a, b in case["pmos"]]))
    euler_check.verify(*graphs, placement.keys(), placement.breaks)
    pairs = [tuple(column) for column in case["columns"]]
    fewest = euler_check.fewest_breaks_edges([(n, a, b) for n, _, a, b in case["nmos"]],
                                             [(n, a, b) for n, _, a, b in case["pmos"]], pairs)
    assert len(placement.breaks) == fewest


def test_lone_devices_keep_the_other_row_open():
    # MN1 stands alone, so the PMOS strip runs on past it at net m.
    nmos = [["MN0", "A", "x", "VSS"], ["MN1", "B", "VSS", "y"]]
    pmos = [["MP0", "A", "x", "m"], ["MP1", "C", "m", "VDD"]]
    placement = euler.place_devices(nmos, pmos, [["MN0", "MP0"], ["MN1", None], [None, "MP1"]])
    assert placement.breaks == ()
    graphs = (euler_check.edges_graph([(n, a, b) for n, _, a, b in nmos]),
              euler_check.edges_graph([(n, a, b) for n, _, a, b in pmos]))
    euler_check.verify(*graphs, placement.keys(), placement.breaks)


@pytest.mark.parametrize("start, breaks", [
    (("VSS", "VDD"), ()),
    (("Y", "Y"), ()),
    (("VSS", "Z"), (0,)),
    (("Z", "VDD"), (0,)),
], ids=["rails", "output", "pmos misses", "nmos misses"])
def test_stated_columns_continue_from_where_the_strip_is(start, breaks):
    nmos = [["MN0", "A", "Y", "VSS"]]
    pmos = [["MP0", "A", "Y", "VDD"]]
    placement = euler.place_devices(nmos, pmos, [["MN0", "MP0"]], start)
    assert placement.breaks == breaks
    (nmos_step, pmos_step), = placement.columns
    if not breaks:
        assert (nmos_step.left, pmos_step.left) == start


# A NAND whose pull-down is a series pair and whose pull-ups stand one column apart. Its output
# Z meets both rows at one node only in the placement where the PMOS pair shares VDD between them.
NAND_NMOS = [["MN7", "en", "Z", "n3"], ["MN8", "CLK", "n3", "VSS"]]
NAND_PMOS = [["MP7", "en", "Z", "VDD"], ["MP8", "CLK", "Z", "VDD"]]
NAND_COLUMNS = [["MN8", None], ["MN7", "MP8"], [None, "MP7"]]


def test_misaligned_counts_nodes_with_a_wired_net_in_one_row():
    wired = {"Z", "en"}
    assert euler.misaligned(None, ("Z", "Z"), wired) == 0
    assert euler.misaligned(None, ("Z", "VDD"), wired) == 1
    assert euler.misaligned(None, (None, "Z"), wired) == 1
    assert euler.misaligned(("VSS", "VDD"), ("n3", None), wired) == 0
    assert euler.misaligned(("Z", "VDD"), ("VDD", "Z"), wired) == 2


def test_wired_search_joins_the_nand_output_across_the_rows():
    plain = euler.place_devices(NAND_NMOS, NAND_PMOS, NAND_COLUMNS)
    joined = euler.place_devices(NAND_NMOS, NAND_PMOS, NAND_COLUMNS, wired={"Z", "en", "CLK"})
    assert len(joined.breaks) == len(plain.breaks) == 0
    assert euler.placement_misaligned(plain, {"Z"}) > 0
    assert euler.placement_misaligned(joined, {"Z"}) == 0
    nmos_step, pmos_step = joined.columns[1]
    assert nmos_step.right == pmos_step.right == "Z"


def test_wired_search_never_adds_a_break():
    nmos = [["MN0", "A", "Y", "VSS"], ["MN1", "B", "Z", "VSS"]]
    pmos = [["MP0", "A", "Y", "VDD"], ["MP1", "B", "Z", "VDD2"]]
    plain = euler.place_devices(nmos, pmos, [["MN0", "MP0"], ["MN1", "MP1"]])
    joined = euler.place_devices(nmos, pmos, [["MN0", "MP0"], ["MN1", "MP1"]], wired={"Y", "Z"})
    assert joined.breaks == plain.breaks == (1,)


def test_clock_gate_stages_meet_both_rows_on_every_wired_node():
    from peral import cells

    network = cells.network(cells.DLCLKP_1)
    wired = cells.wired_nets(cells.DLCLKP_1)
    placement = euler.Placement(tuple((euler.Step(euler.Edge(n[0], "", n[1], n[2], n[0]), n[1], n[2]) if n else None,
                                       euler.Step(euler.Edge(p[0], "", p[1], p[2], p[0]), p[1], p[2]) if p else None)
                                      for n, p in ((column.nmos, column.pmos) for column in network.columns)),
                                network.breaks)
    assert euler.placement_misaligned(placement, wired) == 0


def test_network_of_a_syntax_tree_fails():
    with pytest.raises(euler.PlacerError):
        euler.place_networks(parse("A&B | C"), parse("A&B | C"))


def test_inverters_that_cannot_share_need_a_break():
    nmos = [["MN0", "A", "Y", "VSS"], ["MN1", "B", "Z", "VSS"]]
    pmos = [["MP0", "A", "Y", "VDD"], ["MP1", "B", "Z", "VDD2"]]
    placement = euler.place_devices(nmos, pmos, [["MN0", "MP0"], ["MN1", "MP1"]])
    assert placement.breaks == (1,)


@pytest.mark.parametrize("columns", [
    [["MN0", "MP0"]],
    [["MN0", "MP0"], ["MN0", "MP1"]],
    [["MN0", "MP0"], ["MN9", "MP1"]],
    [["MN0", "MP0"], ["MN1", "MP1"], [None, None]],
], ids=["device left out", "device twice", "unknown device", "empty column"])
def test_stated_columns_must_name_every_device_once(columns):
    nmos = [["MN0", "A", "Y", "VSS"], ["MN1", "B", "Y", "VSS"]]
    pmos = [["MP0", "A", "Y", "VDD"], ["MP1", "B", "Y", "VDD"]]
    with pytest.raises(euler.PlacerError):
        euler.place_devices(nmos, pmos, columns)


# LEAST OVER SERIES ORDERS

def fake_search(counts):
    calls = iter(counts)

    def search(nmos, pmos, pairs):
        count = next(calls)
        return euler.Placement((), tuple(range(1, count + 1)))
    return search


@pytest.mark.parametrize("counts, expected", [
    ([2, 1, 3, 2], 1),
    ([3, 2, 1, 2], 1),
    ([1, 2, 2, 3], 1),
    ([2, 2, 2, 2], 2),
])
def test_the_least_break_count_wins(monkeypatch, counts, expected):
    monkeypatch.setattr(euler, "search", fake_search(counts))
    # two series nodes of two children each give four order pairs
    nmos = Series((Input("A"), Input("B")))
    pmos = Series((Input("A"), Input("B")))
    assert len(euler.place_networks(nmos, pmos).breaks) == expected


def test_equal_counts_keep_the_first(monkeypatch):
    monkeypatch.setattr(euler, "search", fake_search([2, 2, 2, 2]))
    nmos = Series((Input("A"), Input("B")))
    placement = euler.place_networks(nmos, Series((Input("A"), Input("B"))))
    assert placement.nmos_tree == nmos
