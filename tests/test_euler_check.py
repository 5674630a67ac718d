from itertools import combinations, permutations, product

import pytest

from peral.euler_check import (PlacementError, best_order, best_order_edges, edges_graph, fewest_breaks,
                               fewest_breaks_edges, fewest_breaks_of, network_graph, networks_graphs,
                               reorderings, verify)
from peral.expression import ExpressionError, Input, Parallel, Series, dual, parse, pull_down

OAI212 = "!(A&(D|E) | B&C)"
AOI222 = "!(A1&A2 | B1&B2 | C1&C2)"
FUNCTION_5 = "!(a&(b|c)&(d|e))"
A, B, C, D, E = (Input(name) for name in "ABCDE")


def same(labels):
    return [(label, label) for label in labels]


def handout_graphs():
    nmos = pull_down(OAI212)
    return networks_graphs(nmos, dual(nmos))


def rejected(phrase, *arguments):
    with pytest.raises(PlacementError) as error:
        verify(*arguments)
    assert str(error.value).startswith(phrase), str(error.value)
    return str(error.value)


# GRAPHS

def test_series_chains_children_in_the_given_order():
    graph = network_graph(Series((A, B, C)), "Y", "VSS")
    ends = {label: {net_a, net_b} for net_a, net_b, label in graph.edges(data="label")}
    assert graph.number_of_nodes() == 4 and graph.number_of_edges() == 3
    assert "Y" in ends["A"] and "VSS" in ends["C"]
    assert not ends["B"] & {"Y", "VSS"}
    assert ends["A"] & ends["B"] and ends["B"] & ends["C"]


def test_parallel_children_share_both_nets():
    graph = network_graph(Parallel((A, Series((B, C)))), "VDD", "Y")
    ends = {label: {net_a, net_b} for net_a, net_b, label in graph.edges(data="label")}
    assert ends["A"] == {"VDD", "Y"}
    assert "VDD" in ends["B"] and "Y" in ends["C"]


def test_internal_nets_never_take_a_terminal_name():
    graph = network_graph(Series((A, B, C)), "net1", "net2")
    assert graph.number_of_nodes() == 4


def test_handout_networks_sit_between_their_rails():
    nmos_graph, pmos_graph = handout_graphs()
    assert nmos_graph.degree("Y") == 2 and nmos_graph.degree("VSS") == 3
    assert pmos_graph.degree("VDD") == 2 and pmos_graph.degree("Y") == 2
    assert sorted(label for _, _, label in nmos_graph.edges(data="label")) == list("ABCDE")


def test_reorderings_permute_series_children_only():
    nmos = pull_down(OAI212)
    found = reorderings(nmos)
    assert found[0] == nmos
    assert len(found) == len(set(found)) == 4
    assert len(reorderings(dual(nmos))) == 4
    assert reorderings(Parallel((A, B))) == [Parallel((A, B))]
    assert len(reorderings(Series((A, B, C)))) == 6


def test_a_syntax_tree_is_no_network():
    with pytest.raises(TypeError):
        reorderings(parse(OAI212))
    with pytest.raises(TypeError):
        network_graph(parse(OAI212).child, "Y", "VSS")


# VERIFIER ON THE HANDOUT EXAMPLE

def test_handout_sequence_is_accepted_on_some_reordering():
    nmos = pull_down(OAI212)
    accepted = []
    for nmos_choice, pmos_choice in product(reorderings(nmos), reorderings(dual(nmos))):
        try:
            verify(*networks_graphs(nmos_choice, pmos_choice), same("EDABC"), ())
        except PlacementError:
            continue
        accepted.append((nmos_choice, pmos_choice))

    # E D A B C holds when A and B touch the same rail in NMOS (A-(D|E) with B-C,
    # or (D|E)-A with C-B) and, in PMOS, E touches the net shared with the B|C group
    # ((A|D-E) then (B|C), or (B|C) then (A|E-D)); the trees as written are one of them
    assert (nmos, dual(nmos)) in accepted
    assert len(accepted) == 4


def test_trail_in_nmos_only_needs_its_break():
    graphs = handout_graphs()
    columns = same("DEABC")

    # a trail in NMOS, but in PMOS D E A comes back to VDD, which B|C does not touch
    message = rejected("not a trail in both graphs", *graphs, columns, ())
    assert "PMOS" in message and "NMOS" not in message
    rejected("not a trail in both graphs", *graphs, columns, [1])
    assert verify(*graphs, columns, [3]) is None
    assert verify(*graphs, columns, (2,)) is None


def test_extra_breaks_are_wasteful_not_wrong():
    graphs = handout_graphs()
    assert verify(*graphs, same("EDABC"), {1, 2, 3, 4}) is None


@pytest.mark.parametrize("columns", [same("EDAB"), same("EDABCC"), same("EDABCF"),
                                     same("EDAB") + [("C", "B")], same("EDABC") + [(None, None)],
                                     same("EDAB") + [("C", "C", "C")], same("EDAB") + ["CC"],
                                     same("EDAB") + [("C", None), (None, "C"), ("X", None)]],
                         ids=["missing", "used twice", "unknown", "swapped", "empty column", "triple",
                              "text", "unknown alone"])
def test_labels_must_cover_each_graph_once(columns):
    rejected("labels do not cover the graph", *handout_graphs(), columns, ())


def test_a_row_may_skip_a_column():
    graphs = handout_graphs()
    assert verify(*graphs, same("EDAB") + [("C", None), (None, "C")], ()) is None


@pytest.mark.parametrize("breaks", [[0], [5], [-1], [3, 3], ["3"], [True], [2.0], None],
                         ids=["zero", "past the end", "negative", "repeated", "text", "bool", "float", "none"])
def test_bad_break_positions(breaks):
    rejected("bad break position", *handout_graphs(), same("EDABC"), breaks)


def test_error_is_a_value_error():
    assert issubclass(PlacementError, ValueError)


# VERIFIER WITH REPEATED LABELS

def test_repeated_label_takes_the_edge_that_continues():
    nmos = pull_down("!(A&B | A&C)")
    graphs = networks_graphs(nmos, dual(nmos))

    # the second column must be the A next to B, the third the other one
    assert verify(*graphs, same("BAAC"), ()) is None
    rejected("not a trail in both graphs", *graphs, same("ABAC"), ())
    rejected("labels do not cover the graph", *graphs, same("BAAAC"), ())
    assert verify(*graphs, same("CAAB"), ()) is None

    # the A next to B comes first among the edges, which suits B A A C but not C A A B
    assert fewest_breaks_of(*graphs, same("BAAC"))[0] == fewest_breaks_of(*graphs, same("CAAB"))[0] == 0
    assert fewest_breaks(nmos) == 0


# VERIFIER AGAINST THE BRUTE FORCE

def test_every_order_of_the_handout_agrees():
    nmos_graph, pmos_graph = handout_graphs()
    counts = set()
    for order in permutations("ABCDE"):
        count, positions = fewest_breaks_of(nmos_graph, pmos_graph, same(order))
        counts.add(count)
        assert verify(nmos_graph, pmos_graph, same(order), positions) is None
        for fewer in combinations(range(1, 5), count - 1) if count else ():
            rejected("not a trail in both graphs", nmos_graph, pmos_graph, same(order), fewer)
    assert counts == {0, 1, 2, 3, 4}


# BRUTE FORCE ON FUNCTIONS

def test_handout_example_needs_no_break():
    assert fewest_breaks(pull_down(OAI212), dual(pull_down(OAI212))) == 0
    placement = best_order(OAI212)
    verify(*networks_graphs(placement.nmos_tree, placement.pmos_tree), placement.columns, placement.positions)


def test_aoi222_needs_one_break():
    # NMOS keeps each pair side by side, and a PMOS parallel pair run back to back returns to its
    # first net, so three pairs in a row need one net common to all three series groups: none is
    assert fewest_breaks(AOI222) == 1
    assert fewest_breaks(AOI222, reorder=False) == 1


def test_function_5_needs_reordering():
    # as written an NMOS trail always puts d and e between b and c, while PMOS wants b next to c
    nmos = pull_down(FUNCTION_5)
    assert fewest_breaks(nmos, dual(nmos), reorder=False) == 1
    assert fewest_breaks(nmos, dual(nmos)) == 0


def test_least_is_taken_wherever_it_lies():
    nmos = pull_down(FUNCTION_5)
    pmos = dual(nmos)
    values = [fewest_breaks(nmos_choice, pmos_choice, reorder=False)
              for nmos_choice, pmos_choice in product(reorderings(nmos), reorderings(pmos))]
    assert values[0] == values[-1] == 1 and min(values) == 0

    # least in the middle, then least first
    assert fewest_breaks(nmos, pmos) == 0
    good = Series((Parallel((Input("b"), Input("c"))), Input("a"), Parallel((Input("d"), Input("e")))))
    assert fewest_breaks(good, pmos, reorder=False) == 0
    assert fewest_breaks(good, pmos) == 0


def test_best_order_reaches_its_count():
    for text in (AOI222, FUNCTION_5):
        placement = best_order(text, reorder=False)
        graphs = networks_graphs(placement.nmos_tree, placement.pmos_tree)
        assert len(placement.positions) == placement.breaks == 1
        verify(*graphs, placement.columns, placement.positions)
        rejected("not a trail in both graphs", *graphs, placement.columns, ())


@pytest.mark.parametrize("text", ["!(A&", "!(A&B))", "!()", "A&B", "!(A&!B)"])
def test_garbled_expression_ends_in_the_parser_error(text):
    with pytest.raises(ExpressionError):
        fewest_breaks(text)
    with pytest.raises(ExpressionError):
        networks_graphs(text)


def test_unrelated_trees_are_refused():
    with pytest.raises(PlacementError, match="^labels do not cover the graph"):
        fewest_breaks(Series((A, B)), Parallel((A, C)))


# BRUTE FORCE ON DEVICES

def test_two_stage_buffer_shares_both_strips():
    nmos = [("MN0", "n1", "VSS"), ("MN1", "X", "VSS")]
    pmos = [("MP0", "n1", "VDD"), ("MP1", "X", "VDD")]
    assert fewest_breaks_edges(nmos, pmos, [("MN0", "MP0"), ("MN1", "MP1")]) == 0


def test_inverters_on_separate_rails_need_one_break():
    # the second inverter sits on switched rails VSSX and VDDX, so neither strip can run on;
    # one break restarts both rows at once
    nmos = [("MN0", "Y1", "VSS"), ("MN1", "Y2", "VSSX")]
    pmos = [("MP0", "Y1", "VDD"), ("MP1", "Y2", "VDDX")]
    assert fewest_breaks_edges(nmos, pmos, [("MN0", "MP0"), ("MN1", "MP1")]) == 1


def test_breaks_needed_in_different_rows_add_up():
    # NMOS splits {0, 1} from {2} and PMOS splits {0} from {1, 2}: only three single columns fit both
    nmos = [("MN0", "Y0", "VSS"), ("MN1", "Y1", "VSS"), ("MN2", "Y2", "VSSX")]
    pmos = [("MP0", "Y0", "VDDX"), ("MP1", "Y1", "VDD"), ("MP2", "Y2", "VDD")]
    pairs = [("MN0", "MP0"), ("MN1", "MP1"), ("MN2", "MP2")]
    assert fewest_breaks_edges(nmos, pmos, pairs) == 2


def test_least_column_order_is_found_between_worse_ends():
    # the given order and its reverse, first and last of the permutations, both need a break
    nmos = [("MN0", "a", "b"), ("MN1", "c", "d"), ("MN2", "b", "c")]
    pmos = [("MP0", "VDD", "Y"), ("MP1", "VDD", "Y"), ("MP2", "VDD", "Y")]
    pairs = [("MN0", "MP0"), ("MN1", "MP1"), ("MN2", "MP2")]
    graphs = edges_graph(nmos), edges_graph(pmos)
    assert fewest_breaks_of(*graphs, pairs)[0] == fewest_breaks_of(*graphs, pairs[::-1])[0] == 1

    placement = best_order_edges(nmos, pmos, pairs)
    assert placement.breaks == 0
    assert placement.columns in (tuple(pairs[index] for index in (0, 2, 1)), tuple(pairs[index] for index in (1, 2, 0)))
    verify(*graphs, placement.columns, ())


def test_device_only_in_one_row():
    nmos = [("MN0", "a", "VSS"), ("MN1", "a", "b")]
    pmos = [("MP0", "VDD", "Y")]
    pairs = [("MN0", "MP0"), ("MN1", None)]
    assert fewest_breaks_edges(nmos, pmos, pairs) == 0
    assert verify(edges_graph(nmos), edges_graph(pmos), [("MN0", None), (None, "MP0"), ("MN1", None)]) is None


def test_columns_must_cover_the_devices():
    nmos = [("MN0", "Y", "VSS")]
    pmos = [("MP0", "Y", "VDD")]
    with pytest.raises(PlacementError, match="^labels do not cover the graph"):
        fewest_breaks_edges(nmos, pmos, [("MN0", None)])
