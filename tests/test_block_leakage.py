import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from peral import bench, block_leakage
from peral.bench import BenchError
from peral.block_leakage import (BLOCK_KIT, KIT_CELLS, LeakageError, Instance, block_states, block_sum,
                                 instance_state, kit_mapping, kit_states, liberty_leakage, liberty_sum, printed,
                                 ratio, read_netlist, read_vcd)
from peral.cells import CELLS, DLHQ_1, INV_1
from peral.liberty import parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "block_leakage_netlist.v"
STATE = CASES / "block_leakage_state.vcd.txt"  # *.vcd is ignored by git
SECOND_NETLIST = CASES / "block_leakage_second_netlist.v"
SECOND_STATE = CASES / "block_leakage_second_state.vcd.txt"
KIT_CASE = CASES / "block_leakage_kit.lib"
BUILD = ROOT / "build"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
LIBERTY_LIMIT = 0.05
KIT_LIBERTY_LIMIT = 0.10
KIT_CELL_LIMIT = 0.20
SECOND_RELEASE = ["peral_a222oi_1", "peral_a22oi_1", "peral_buf_4", "peral_cmp_1", "peral_dlclkp_1",
                  "peral_dlhq_1", "peral_inv_1", "peral_inv_4", "peral_tiehl"]


# HELPERS

def case_state():
    return STATE.read_text()


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def states_of(vcd=None, netlist=None):
    return block_states(read_netlist(netlist or NETLIST.read_text()), read_vcd(vcd or case_state()))


def second_states(vcd=None):
    return states_of(vcd or SECOND_STATE.read_text(), SECOND_NETLIST.read_text())


def as_key(state, stored=None):
    return tuple(sorted(state.items())), stored


def off_limit(found, expected, limit):
    """Cells whose share differs from the expected one by more than the limit, relative to it."""
    missing = sorted(set(found) ^ set(expected))
    return missing + [cell for cell in sorted(set(found) & set(expected))
                      if not abs(found[cell] - expected[cell]) <= limit * expected[cell]]


def need_build(*paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        pytest.fail(f"make block writes these first: {', '.join(missing)}")


# VCD READER

def test_dump_gives_every_bit_of_the_dut_scope():
    values = read_vcd(case_state())
    assert values == {"A": "1", "B[1]": "1", "B[0]": "0", "VDD": "z", "VSS": "z", "held.q[0]": "0",
                      "gate_n": "0", "bus[1]": "1", "bus[0]": "0", "Y": "1"}


def test_short_vector_value_is_extended_with_zeros_and_x():
    assert read_vcd(replaced(case_state(), "b10 '", "b1 '"))["bus[1]"] == "0"
    extended = read_vcd(replaced(case_state(), "b10 '", "bx '"))
    assert extended["bus[1]"] == extended["bus[0]"] == "x"


def test_garbled_line_fails():
    with pytest.raises(LeakageError, match="line 26: garbled value change"):
        read_vcd(replaced(case_state(), "0&\n", "?&\n"))


def test_garbled_time_fails():
    with pytest.raises(LeakageError, match="garbled time"):
        read_vcd(replaced(case_state(), "#3000", "#30a0"))


def test_missing_net_fails():
    with pytest.raises(LeakageError, match="no value for gate_n"):
        read_vcd(replaced(case_state(), "0&\n", ""))


def test_a_value_at_a_second_time_point_fails():
    with pytest.raises(LeakageError, match="second time point"):
        read_vcd(case_state() + "1&\n")


def test_value_change_for_an_undeclared_identifier_fails():
    with pytest.raises(LeakageError, match="not declared"):
        read_vcd(replaced(case_state(), "1!\n", "1!\n1*\n"))


def test_dump_without_the_dut_scope_fails():
    with pytest.raises(LeakageError, match="0 scopes named dut"):
        read_vcd(replaced(case_state(), "$scope module dut $end", "$scope module other $end"))


# NETLIST READER

def test_netlist_gives_escaped_names_and_bus_bits():
    instances = {instance.name: instance for instance in read_netlist(NETLIST.read_text())}
    assert list(instances) == ["u_gate.n", "u_latch", "u_bus1", "u_bus0", "u_aoi"]
    assert instances["u_latch"].cell == "peral_dlhq_1"
    assert instances["u_latch"].pins == {"Q": "held.q[0]", "D": "B[1]", "GATE": "gate_n"}
    assert instances["u_aoi"].pins["B1"] == "bus[1]"


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "peral_tap", "peral_fill_1"])
def test_cell_without_a_kit_counterpart_fails(cell):
    text = replaced(NETLIST.read_text(), "peral_inv_1 u_bus0", f"{cell} u_bus0")
    with pytest.raises(LeakageError, match=f"u_bus0 is a {cell}, which has no kit counterpart"):
        read_netlist(text)


def test_garbled_instance_fails():
    with pytest.raises(LeakageError, match="netlist line 30: expected ., found ';'"):
        read_netlist(replaced(NETLIST.read_text(), ".B2(bus[0]));", ".B2(bus[0]);"))


def test_unknown_pin_fails():
    with pytest.raises(LeakageError, match="unknown or repeated pin C"):
        read_netlist(replaced(NETLIST.read_text(), ".B2(bus[0])", ".C(bus[0])"))


def test_whole_bus_on_a_pin_fails():
    with pytest.raises(LeakageError, match="whole bus bus"):
        read_netlist(replaced(NETLIST.read_text(), ".B2(bus[0])", ".B2(bus)"))


def test_bit_outside_its_bus_fails():
    with pytest.raises(LeakageError, match=r"bus\[2\] is not a bit"):
        read_netlist(replaced(NETLIST.read_text(), ".B2(bus[0])", ".B2(bus[2])"))


def test_undeclared_net_fails():
    with pytest.raises(LeakageError, match="held.q is not declared"):
        read_netlist(replaced(NETLIST.read_text(), ".A1(\\held.q[0] )", ".A1(\\held.q )"))


def test_unterminated_module_fails():
    with pytest.raises(LeakageError, match="no endmodule"):
        read_netlist(NETLIST.read_text().replace("endmodule", ""))


# STATES

def test_case_states():
    states = states_of()
    assert states["u_latch"] == ("peral_dlhq_1", ((("D", 1), ("GATE", 0)), 0))
    assert states["u_aoi"] == ("peral_a22oi_1", ((("A1", 0), ("A2", 0), ("B1", 1), ("B2", 0)), None))
    assert states["u_gate.n"] == ("peral_inv_1", ((("A", 1),), None))


def test_x_on_a_pin_fails_and_z_on_an_unused_net_does_not():
    with pytest.raises(LeakageError, match=r"pin (Y|B1): net bus\[1\] is x"):
        states_of(replaced(case_state(), "b10 '", "bx0 '"))
    assert read_vcd(case_state())["VDD"] == "z"
    assert len(states_of()) == 5


def test_net_missing_from_the_dump_fails():
    text = replaced(NETLIST.read_text(), "wire gate_n;", "wire gate_n;\n wire spare;")
    text = replaced(text, ".A1(\\held.q[0] )", ".A1(spare)")
    with pytest.raises(LeakageError, match="net spare is not in the dump"):
        states_of(netlist=text)


def latch(d, gate, q):
    return Instance("u_latch", "peral_dlhq_1", {"D": "d", "GATE": "g", "Q": "q"}), {"d": d, "g": gate, "q": q}


@pytest.mark.parametrize("d, q", [("0", "1"), ("1", "0")])
def test_open_latch_with_q_not_d_fails(d, q):
    with pytest.raises(LeakageError, match="GATE is high"):
        instance_state(*latch(d, "1", q))


def test_open_latch_with_q_equal_to_d_is_a_state():
    assert instance_state(*latch("1", "1", "1")) == ({"D": 1, "GATE": 1}, 1)
    assert instance_state(*latch("1", "0", "0")) == ({"D": 1, "GATE": 0}, 0)


def test_gate_output_that_does_not_follow_its_input_fails():
    instance = Instance("u_inv", "peral_inv_1", {"A": "a", "Y": "y"})
    with pytest.raises(LeakageError, match="does not follow"):
        instance_state(instance, {"a": "1", "y": "1"})


def test_constant_pin():
    instance = Instance("u_inv", "peral_inv_1", {"A": "1'b1", "Y": "y"})
    assert instance_state(instance, {"y": "0"}) == ({"A": 1}, None)


def clock_gate(clock, enable, gated):
    instance = Instance("u_gate", "peral_dlclkp_1", {"CLK": "c", "GATE": "e", "GCLK": "g"})
    return instance, {"c": clock, "e": enable, "g": gated}


@pytest.mark.parametrize("enable", ["0", "1"])
def test_clock_gate_with_clk_low_stores_gate(enable):
    assert instance_state(*clock_gate("0", enable, "0")) == ({"CLK": 0, "GATE": int(enable)}, int(enable))


@pytest.mark.parametrize("enable, gated", [("0", "1"), ("1", "0")])
def test_clock_gate_with_clk_high_shows_its_enable_on_gclk(enable, gated):
    assert instance_state(*clock_gate("1", enable, gated)) == ({"CLK": 1, "GATE": int(enable)}, int(gated))


@pytest.mark.parametrize("enable", ["0", "1"])
def test_clock_gate_with_clk_low_and_gclk_high_fails(enable):
    with pytest.raises(LeakageError, match="u_gate: CLK is low and GCLK is high"):
        instance_state(*clock_gate("0", enable, "1"))


def test_clock_gate_with_gclk_open_fails():
    instance, values = clock_gate("1", "1", "1")
    del instance.pins["GCLK"]
    with pytest.raises(LeakageError, match="u_gate: pin GCLK is open"):
        instance_state(instance, values)


def test_tie_cell_has_one_state_with_lo_open():
    assert instance_state(Instance("u_tie", "peral_tiehl", {"HI": "h", "LO": None}), {"h": "1"}) == ({}, None)
    assert instance_state(Instance("u_tie", "peral_tiehl", {"HI": None, "LO": "l"}), {"l": "0"}) == ({}, None)


@pytest.mark.parametrize("pin, net, level", [("HI", "h", "0"), ("LO", "l", "1")])
def test_tie_output_off_its_level_fails(pin, net, level):
    instance = Instance("u_tie", "peral_tiehl", {pin: net})
    with pytest.raises(LeakageError, match=f"u_tie: {pin} = {level}, and the cell ties it"):
        instance_state(instance, {net: level})


@pytest.mark.parametrize("d, dn, s, sn", [("1", "1", "0", "1"), ("1", "0", "0", "0")], ids=["D", "S"])
def test_compare_with_a_pair_at_one_level_fails(d, dn, s, sn):
    instance = Instance("u_cmp", "peral_cmp_1", {"D": "d", "DN": "dn", "S": "s", "SN": "sn"})
    with pytest.raises(LeakageError, match="legal only with them apart"):
        instance_state(instance, {"d": d, "dn": dn, "s": s, "sn": sn})


def test_second_case_states():
    states = second_states()
    assert states["u_care"] == ("peral_tiehl", ((), None))
    assert states["u_gate"] == ("peral_dlclkp_1", as_key({"CLK": 0, "GATE": 1}, 1))
    assert states["u_cmp"] == ("peral_cmp_1", as_key({"D": 1, "DN": 0, "S": 0, "SN": 1}))
    assert states["u_mux"] == ("peral_a222oi_1", as_key({"A1": 1, "A2": 0, "B1": 1, "B2": 1, "C1": 0, "C2": 1}))


def test_clock_gate_in_the_dump_with_gclk_high_while_clk_is_low_fails():
    with pytest.raises(LeakageError, match="u_gate: CLK is low and GCLK is high"):
        second_states(replaced(SECOND_STATE.read_text(), "0+\n", "1+\n"))


# KIT NETLIST

def test_mapping_covers_the_block_cells_with_the_kit_cells():
    assert sorted(BLOCK_KIT) == SECOND_RELEASE
    for cell, stand_in in BLOCK_KIT.items():
        for name, _ in stand_in.parts:
            assert name in KIT_CELLS and name in stand_in.words, (cell, name)


def test_kit_cells_have_the_kits_pins():
    cdl = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl"
    cdl = cdl / "sg13g2_stdcell.cdl"
    if not cdl.is_file():
        pytest.fail(f"{cdl}: the kit's netlists are missing")
    ports = {words[1]: sorted(words[2:]) for words in map(str.split, cdl.read_text().splitlines())
             if len(words) > 1 and words[0].upper() == ".SUBCKT"}
    for name, cell in KIT_CELLS.items():
        assert ports.get(name) == sorted(cell.pins), name


def test_every_legal_state_of_every_cell_maps_onto_the_kit_cells():
    # kit_states fails when the kit cells do not give our cell's outputs
    for cell in BLOCK_KIT:
        for state, stored in bench.leakage_states(CELLS[cell]):
            for name, (part, kept) in kit_states(cell, as_key(state, stored)):
                assert (dict(part), kept) in bench.leakage_states(KIT_CELLS[name])


@pytest.mark.parametrize("state, parts", [
    # ab_n = !(0 | 1) = 0, c_n = !(0 & 1) = 1, Y = 0 & 1 = 0
    ({"A1": 1, "A2": 0, "B1": 1, "B2": 1, "C1": 0, "C2": 1},
     [("sg13g2_a22oi_1", {"A1": 1, "A2": 0, "B1": 1, "B2": 1}), ("sg13g2_nand2_1", {"A": 0, "B": 1}),
      ("sg13g2_and2_1", {"A": 0, "B": 1})]),
    # ab_n = 1, c_n = !(1 & 1) = 0, Y = 0
    ({"A1": 0, "A2": 1, "B1": 0, "B2": 0, "C1": 1, "C2": 1},
     [("sg13g2_a22oi_1", {"A1": 0, "A2": 1, "B1": 0, "B2": 0}), ("sg13g2_nand2_1", {"A": 1, "B": 1}),
      ("sg13g2_and2_1", {"A": 1, "B": 0})]),
    # ab_n = 1, c_n = 1, Y = 1
    ({"A1": 1, "A2": 0, "B1": 0, "B2": 1, "C1": 0, "C2": 1},
     [("sg13g2_a22oi_1", {"A1": 1, "A2": 0, "B1": 0, "B2": 1}), ("sg13g2_nand2_1", {"A": 0, "B": 1}),
      ("sg13g2_and2_1", {"A": 1, "B": 1})]),
], ids=["AB on", "C on", "none on"])
def test_composite_gives_each_kit_cell_its_state(state, parts):
    assert kit_states("peral_a222oi_1", as_key(state)) == [(name, as_key(levels)) for name, levels in parts]


def test_composite_whose_cells_give_another_function_fails(monkeypatch):
    parts = BLOCK_KIT["peral_a222oi_1"].parts
    wrong = parts[:2] + (("sg13g2_nand2_1", {"A": "ab_n", "B": "c_n", "Y": "Y"}),)
    monkeypatch.setitem(BLOCK_KIT, "peral_a222oi_1", block_leakage.StandIn(wrong, "wrong"))
    with pytest.raises(LeakageError, match="the kit netlist of peral_a222oi_1 gives"):
        kit_states("peral_a222oi_1", as_key({"A1": 1, "A2": 0, "B1": 1, "B2": 1, "C1": 0, "C2": 1}))


def test_composite_with_an_undriven_node_fails(monkeypatch):
    parts = BLOCK_KIT["peral_a222oi_1"].parts
    monkeypatch.setitem(BLOCK_KIT, "peral_a222oi_1", block_leakage.StandIn(parts[::-1], "reversed"))
    with pytest.raises(LeakageError, match="nothing drives ab_n, c_n of sg13g2_and2_1"):
        kit_states("peral_a222oi_1", as_key({"A1": 1, "A2": 0, "B1": 1, "B2": 1, "C1": 0, "C2": 1}))


def test_compare_pins_go_where_the_compare_bench_puts_them():
    assert kit_states("peral_cmp_1", as_key({"D": 1, "DN": 0, "S": 0, "SN": 1})) == \
        [("sg13g2_a22oi_1", as_key({"A1": 1, "A2": 1, "B1": 0, "B2": 0}))]
    assert kit_states("peral_cmp_1", as_key({"D": 0, "DN": 1, "S": 0, "SN": 1})) == \
        [("sg13g2_a22oi_1", as_key({"A1": 0, "A2": 1, "B1": 1, "B2": 0}))]
    ((_, pins),) = BLOCK_KIT["peral_cmp_1"].parts
    kit_pairs = [tuple(pins[pin] for pin in pair) for pair in bench.KIT_DESCRIPTIONS["cmp_1"].pairs]
    assert sorted(map(sorted, kit_pairs)) == sorted(map(sorted, CELLS["peral_cmp_1"].pairs))


def test_clock_gate_and_latch_keep_their_stored_level():
    assert kit_states("peral_dlclkp_1", as_key({"CLK": 1, "GATE": 0}, 1)) == \
        [("sg13g2_lgcp_1", as_key({"CLK": 1, "GATE": 0}, 1))]
    assert kit_states("peral_dlhq_1", as_key({"D": 1, "GATE": 0}, 0)) == [("sg13g2_dlhq_1", as_key({"D": 1, "GATE": 0}, 0))]


def test_tie_cell_stands_as_two_kit_cells():
    assert kit_states("peral_tiehl", ((), None)) == [("sg13g2_tiehi", ((), None)), ("sg13g2_tielo", ((), None))]


def test_mapping_in_words():
    words = dict(kit_mapping())
    assert list(words) == list(BLOCK_KIT)
    assert words["peral_a222oi_1"] == "sg13g2_a22oi_1 and sg13g2_nand2_1 into sg13g2_and2_1"
    assert words["peral_cmp_1"] == "sg13g2_a22oi_1 with D on A1, SN on A2, DN on B1 and S on B2"
    assert words["peral_tiehl"] == "sg13g2_tiehi and sg13g2_tielo"
    assert words["peral_dlclkp_1"] == "sg13g2_lgcp_1"
    assert words["peral_inv_1"] == "sg13g2_inv_1"


# SUMS

def made_up(states, values):
    """Per-state leakages for the case: values in pW for the latch's and the AOI's state, 50 pW for
    each inverter state."""
    table = {}
    for cell, key in states.values():
        table.setdefault(cell, {})[key] = 50.0
    table["peral_dlhq_1"][states["u_latch"][1]] = values[0]
    table["peral_a22oi_1"][states["u_aoi"][1]] = values[1]
    return table


@pytest.mark.parametrize("values, expected", [((100.0, 300.0), 550.0), ((300.0, 100.0), 550.0)],
                         ids=["aoi larger", "latch larger"])
def test_sum_over_instances_in_either_order(values, expected):
    states = states_of()
    total, shares = block_sum(states, made_up(states, values))
    assert total == pytest.approx(expected)
    assert shares == pytest.approx({"peral_inv_1": 150.0, "peral_dlhq_1": values[0], "peral_a22oi_1": values[1]})


def test_each_instance_counts_once_per_state():
    # The two inverters that see A = 1 share a state, and the one that sees A = 0 has its own.
    states = states_of()
    table = made_up(states, (100.0, 300.0))
    table["peral_inv_1"][((("A", 0),), None)] = 20.0
    table["peral_inv_1"][((("A", 1),), None)] = 70.0
    total, shares = block_sum(states, table)
    assert shares["peral_inv_1"] == pytest.approx(160.0)
    assert total == pytest.approx(560.0)


def test_state_without_a_leakage_fails():
    states = states_of()
    table = made_up(states, (100.0, 300.0))
    del table["peral_dlhq_1"][states["u_latch"][1]]
    with pytest.raises(LeakageError, match="u_latch: no leakage for peral_dlhq_1 in D&!GATE&!Q"):
        block_sum(states, table)


def test_negative_leakage_fails():
    states = states_of()
    with pytest.raises(LeakageError, match="leaks -1"):
        block_sum(states, made_up(states, (-1.0, 300.0)))


def second_kit_table():
    """pW of every kit cell state of the second case: 100 pW for each, 7 and 9 pW for the tie pair."""
    table = {}
    for cell, state in second_states().values():
        for name, part in kit_states(cell, state):
            table.setdefault(name, {})[part] = 100.0
    table["sg13g2_tiehi"][((), None)] = 7.0
    table["sg13g2_tielo"][((), None)] = 9.0
    return table


def test_kit_sum_counts_every_kit_cell_of_an_instance():
    total, shares = block_sum(second_states(), second_kit_table(), kit=True)
    assert shares["peral_a222oi_1"] == pytest.approx(300.0)
    assert shares["peral_tiehl"] == pytest.approx(16.0)
    assert shares["peral_inv_1"] == pytest.approx(200.0)
    assert total == pytest.approx(916.0)


def test_kit_state_without_a_leakage_fails():
    table = second_kit_table()
    del table["sg13g2_nand2_1"]
    with pytest.raises(LeakageError, match="u_mux: no leakage for sg13g2_nand2_1 in !A&B"):
        block_sum(second_states(), table, kit=True)


@pytest.mark.parametrize("ours, kit, expected", [(500.0, 1000.0, 0.5), (1000.0, 500.0, 2.0)])
def test_ratio(ours, kit, expected):
    assert ratio(ours, kit) == pytest.approx(expected)


def test_ratio_against_nothing_fails():
    with pytest.raises(LeakageError, match="kit cells' sum is 0"):
        ratio(500.0, 0.0)


def test_printed_figures_have_six_digits():
    assert printed({"leakage_nw": 5.175466852, "leakage_ratio": 0.449294165}) == \
        "leakage_nw = 5.17547\nleakage_ratio = 0.449294"


# THE RUN, WITHOUT NGSPICE

def test_measure_sums_both_sides_and_writes_the_table(monkeypatch, tmp_path):
    monkeypatch.setattr(block_leakage, "simulate", lambda *_: case_state())
    asked = {}

    def leakage(cell, name, netlist, header, vdd, folder, keys):
        asked[name] = (Path(netlist).name, list(keys))
        scale = 2.0 if name.startswith("sg13g2") else 1.0
        return {key: scale * (10.0 + sum(value for _, value in key[0]) + 5 * (key[1] or 0)) for key in keys}

    monkeypatch.setattr(bench, "leakage", leakage)
    figures = block_leakage.measure("tt", tmp_path / "header.spice", tmp_path,
                                    {"peral_dlhq_1": tmp_path / "signoff.spice"}, netlist=NETLIST)
    # inverters 11 + 11 + 10, latch 11, AOI 11
    assert figures["leakage_nw"] == pytest.approx(0.054)
    assert figures["kit_leakage_nw"] == pytest.approx(0.108)
    assert figures["leakage_ratio"] == pytest.approx(0.5)
    assert asked["peral_dlhq_1"][0] == "signoff.spice"
    assert asked["sg13g2_dlhq_1"][0] == "sg13g2_dlhq_1.spice"
    assert len(asked["peral_inv_1"][1]) == 2
    table = json.loads((tmp_path / "leakage.json").read_text())
    assert table["cells"]["peral_inv_1"] == {"kit": "sg13g2_inv_1", "count": 3, "leakage_nw": 0.032,
                                             "kit_leakage_nw": 0.064}
    assert sum(row["count"] for row in table["states"]) == table["instances"] == 5


def test_measure_runs_the_tie_cells_on_the_tie_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(block_leakage, "simulate", lambda *_: SECOND_STATE.read_text())
    asked, ties = {}, []

    def leakage(cell, name, netlist, header, vdd, folder, keys):
        asked[name] = list(keys)
        return {key: 100.0 if name.startswith("sg13g2") else 40.0 for key in keys}

    def levels(name, netlist, header, vdd, folder):
        ties.append((name, Path(netlist).name))
        return {"leakage_pw": {"peral_tiehl": 2.0, "sg13g2_tiehi": 7.0, "sg13g2_tielo": 9.0}[name], "hi_pct": 100.0}

    monkeypatch.setattr(bench, "leakage", leakage)
    monkeypatch.setattr(block_leakage.tie_bench, "levels", levels)
    figures = block_leakage.measure("ss", tmp_path / "header.spice", tmp_path, netlist=SECOND_NETLIST)
    assert sorted(ties) == [("peral_tiehl", "peral_tiehl.spice"), ("sg13g2_tiehi", "sg13g2_tiehi.spice"),
                            ("sg13g2_tielo", "sg13g2_tielo.spice")]
    assert sorted(asked) == ["peral_a222oi_1", "peral_buf_4", "peral_cmp_1", "peral_dlclkp_1", "peral_inv_1",
                             "peral_inv_4", "sg13g2_a22oi_1", "sg13g2_and2_1", "sg13g2_buf_4", "sg13g2_inv_1",
                             "sg13g2_inv_4", "sg13g2_lgcp_1", "sg13g2_nand2_1"]
    # the compare's and the mux's AOI22 states share one deck
    assert len(asked["sg13g2_a22oi_1"]) == 2
    # ours: 7 cells at 40 pW and the tie at 2; kit: 9 cells at 100 pW and the tie pair at 16
    assert figures["leakage_nw"] == pytest.approx(0.282)
    assert figures["kit_leakage_nw"] == pytest.approx(0.916)
    table = json.loads((tmp_path / "leakage.json").read_text())
    assert table["cells"]["peral_a222oi_1"] == {"kit": "sg13g2_a22oi_1 and sg13g2_nand2_1 into sg13g2_and2_1",
                                                "count": 1, "leakage_nw": 0.04, "kit_leakage_nw": 0.3}
    assert table["cells"]["peral_tiehl"] == {"kit": "sg13g2_tiehi and sg13g2_tielo", "count": 1,
                                             "leakage_nw": 0.002, "kit_leakage_nw": 0.016}
    rows = {row["cell"]: row for row in table["states"]}
    assert rows["peral_tiehl"]["state"] == "HI&!LO"
    assert rows["peral_dlclkp_1"]["state"] == "!CLK&GATE&!GCLK"
    assert rows["peral_a222oi_1"]["kit_leakage_pw"] == 300.0


# LIBERTY

def kit_case():
    return parse(KIT_CASE.read_text())


def test_liberty_sum_of_the_kit_cells_by_hand():
    total, shares = liberty_sum(second_states(), kit_case(), kit=True)
    # a222oi: a22oi_1 A1*!A2*B1*B2*!Y 70, nand2_1 !A&B 21, and2_1 !A&B 31
    assert shares == pytest.approx({"peral_tiehl": 12.0, "peral_inv_4": 30.0, "peral_dlclkp_1": 300.0,
                                    "peral_inv_1": 24.0, "peral_cmp_1": 60.0, "peral_a222oi_1": 122.0,
                                    "peral_buf_4": 41.0})
    assert total == pytest.approx(589.0)


@pytest.mark.parametrize("name, levels, expected", [
    ("sg13g2_nand2_1", {"A": 1, "B": 1, "Y": 0}, 25.0),
    ("sg13g2_nand2_1", {"A": 1, "B": 0, "Y": 1}, 24.0),
    ("sg13g2_lgcp_1", {"CLK": 0, "GATE": 0, "GCLK": 0}, 350.0),
    ("sg13g2_lgcp_1", {"CLK": 1, "GATE": 0, "GCLK": 0}, 350.0),
    ("sg13g2_lgcp_1", {"CLK": 1, "GATE": 1, "GCLK": 0}, 380.0),
    ("sg13g2_a22oi_1", {"A1": 0, "A2": 1, "B1": 0, "B2": 0, "Y": 1}, 55.0),
    ("sg13g2_tielo", {"L_LO": 0}, 7.0),
], ids=["star", "star with a low pin", "when without CLK", "when without CLK, CLK high", "no when",
        "no when of four", "tie"])
def test_liberty_leakage_of_one_state(name, levels, expected):
    assert liberty_leakage(kit_case(), name, levels) == pytest.approx(expected)


def test_two_whens_that_both_hold_fail():
    text = replaced(KIT_CASE.read_text(), 'when : "CLK&GATE&GCLK";', 'when : "GATE&!GCLK";')
    with pytest.raises(LeakageError, match="2 leakage_power groups of sg13g2_lgcp_1 match"):
        liberty_leakage(parse(text), "sg13g2_lgcp_1", {"CLK": 0, "GATE": 1, "GCLK": 0})


def test_garbled_when_fails():
    text = replaced(KIT_CASE.read_text(), 'when : "A*B";', 'when : "A+B";')
    with pytest.raises(LeakageError, match="the when 'A\\+B' of sg13g2_nand2_1 does not read"):
        liberty_leakage(parse(text), "sg13g2_nand2_1", {"A": 0, "B": 0, "Y": 1})


def test_when_on_a_pin_the_state_lacks_fails():
    with pytest.raises(LeakageError, match="does not read: no value for Y"):
        liberty_leakage(kit_case(), "sg13g2_inv_1", {"A": 1})


def test_cell_missing_from_the_liberty_fails():
    with pytest.raises(LeakageError, match="0 cells named sg13g2_lgcp_1"):
        liberty_leakage(parse(KIT_CASE.read_text().replace("sg13g2_lgcp_1", "nokit_lgcp_1")), "sg13g2_lgcp_1",
                        {"CLK": 0, "GATE": 1, "GCLK": 0})


def test_uncovered_state_without_a_cell_leakage_power_fails():
    text = replaced(KIT_CASE.read_text(), "cell_leakage_power : 380;", "")
    with pytest.raises(LeakageError, match="sg13g2_lgcp_1 cell_leakage_power: no cell_leakage_power"):
        liberty_leakage(parse(text), "sg13g2_lgcp_1", {"CLK": 1, "GATE": 1, "GCLK": 0})
    assert liberty_leakage(parse(text), "sg13g2_lgcp_1", {"CLK": 1, "GATE": 1, "GCLK": 1}) == pytest.approx(400.0)


@pytest.mark.parametrize("found, caught", [
    ({"peral_inv_1": 120.0, "peral_tiehl": 10.0}, []),
    ({"peral_inv_1": 100.0, "peral_tiehl": 20.0}, ["peral_tiehl"]),
    ({"peral_inv_1": 200.0, "peral_tiehl": 5.0}, ["peral_inv_1", "peral_tiehl"]),
    ({"peral_inv_1": 119.9, "peral_tiehl": 8.1}, []),
    ({"peral_inv_1": 120.1, "peral_tiehl": 7.9}, ["peral_inv_1", "peral_tiehl"]),
    ({"peral_inv_1": 100.0}, ["peral_tiehl"]),
], ids=["equal", "tie doubled", "inverter doubled and tie halved", "just inside", "just past", "cell missing"])
def test_per_cell_limit_catches_a_factor_of_two(found, caught):
    # KIT_CELL_LIMIT of 0.2 against 100 and 10 pW
    assert off_limit(found, {"peral_inv_1": 100.0, "peral_tiehl": 10.0}, KIT_CELL_LIMIT) == caught


# TESTBENCH

def test_failing_testbench_stops_the_run(tmp_path):
    # The storage latch of word 2, bit 1 takes bit 2 of the data, so a read-back mismatches.
    rtl = (ROOT / "block" / "regfile" / "regfile.v").read_text()
    rtl = replaced(rtl, "u_bit2_1 (.Q(q2[1]), .D(wdata_l[1])", "u_bit2_1 (.Q(q2[1]), .D(wdata_l[2])")
    netlist = tmp_path / "regfile.v"
    netlist.write_text(rtl)
    with pytest.raises(LeakageError, match="the testbench did not pass"):
        block_leakage.simulate(tmp_path / "run", netlist, ROOT / "verilog")
    assert not (tmp_path / "run" / "state.vcd").exists()


def test_testbench_on_the_rtl_dumps_a_state_that_reads(tmp_path):
    rtl = ROOT / "block" / "regfile" / "regfile.v"
    text = block_leakage.simulate(tmp_path, rtl, ROOT / "verilog")
    instances = read_netlist(rtl.read_text())
    states = block_states(instances, read_vcd(text))
    assert len(states) == len(instances) > 50
    # a quarter period after CLK falls the input latches are open and the storage latches hold
    assert states["u_wdata_l0"][1][0] == (("D", states["u_wdata_l0"][1][1]), ("GATE", 1))
    assert all(dict(key[0])["GATE"] == 0 for name, (_, key) in states.items() if name.startswith("u_bit"))
    assert sorted({cell for cell, _ in states.values()}) == SECOND_RELEASE
    assert all(kit_states(*state) for state in states.values())


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(block_leakage.shutil, "which", lambda tool: None if tool == "vvp" else "/bin/true")
    with pytest.raises(LeakageError, match="vvp is not on PATH"):
        block_leakage.simulate(tmp_path, NETLIST)


# LEAKAGE RUNS OF ONE CELL, WITHOUT NGSPICE

def test_state_that_the_cell_does_not_have_fails(tmp_path):
    with pytest.raises(BenchError, match="not a leakage state"):
        bench.leakage(DLHQ_1, "peral_dlhq_1", tmp_path / "none.spice", tmp_path / "h", 1.2, tmp_path,
                      [({"D": 1, "GATE": 1}, 0)])


def test_no_state_asked_for_fails(tmp_path):
    with pytest.raises(BenchError, match="no leakage state was asked for"):
        bench.leakage(DLHQ_1, "peral_dlhq_1", tmp_path / "none.spice", tmp_path / "h", 1.2, tmp_path, [])


def test_output_away_from_its_state_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt peral_inv_1 Y A VDD VSS\n.ends\n")
    # a tenth of the supply is the limit: 121 mV below the rail fails, 119 mV passes
    values = {"b0_supply": -1e-10, "b0_input_a": 0.0, "b0_output": 1.079}
    monkeypatch.setattr(bench, "run", lambda *_: values)
    with pytest.raises(BenchError, match="output at 1.08 V, not 1.2 V"):
        bench.leakage(INV_1, "peral_inv_1", netlist, tmp_path / "h", 1.2, tmp_path, [({"A": 0}, None)])
    values["b0_output"] = 1.081
    assert bench.leakage(INV_1, "peral_inv_1", netlist, tmp_path / "h", 1.2, tmp_path,
                         [({"A": 0}, None), ({"A": 0}, None)]) == {((("A", 0),), None): pytest.approx(120.0)}


# COMMAND LINE

def run_main(environment, *arguments):
    return subprocess.run([sys.executable, "-m", "peral.block_leakage", *arguments], cwd=ROOT,
                          env=dict(os.environ, **environment), capture_output=True, text=True, timeout=60)


def test_signoff_netlist_without_its_cell_fails(tmp_path):
    result = run_main({"SIGNOFF_CORNER": "tt", "SIGNOFF_NETLIST": str(tmp_path / "x.spice")}, "--out",
                      str(tmp_path))
    assert result.returncode != 0 and "=" not in result.stdout
    assert "--cell must name" in result.stderr


def test_unknown_corner_fails(tmp_path):
    result = run_main({"SIGNOFF_CORNER": "ff"}, "--out", str(tmp_path))
    assert result.returncode != 0 and "not one of" in result.stderr


def test_corner_conditions_that_differ_fail(tmp_path):
    result = run_main({"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.2"}, "--out", str(tmp_path))
    assert result.returncode != 0 and "SIGNOFF_VDD is 1.2" in result.stderr


# AGAINST THE LIBERTY FILES, WITH NGSPICE

@pytest.fixture(scope="module", params=["tt", "ss"])
def block_run(request, tmp_path_factory):
    corner = request.param
    names = list(BLOCK_KIT) + list(KIT_CELLS)
    need_build(BUILD / "block" / "regfile_routed.v", BUILD / "lib" / f"peral_{corner}.lib",
               *(BUILD / "verilog" / f"{name}.v" for name in BLOCK_KIT),
               *(BUILD / "extracted" / f"{name}.spice" for name in names))
    folder = tmp_path_factory.mktemp(f"leakage_{corner}")
    figures = block_leakage.measure(corner, bench.own_header(corner, folder), folder)
    states = block_states(read_netlist((BUILD / "block" / "regfile_routed.v").read_text()),
                          read_vcd((folder / "testbench" / "state.vcd").read_text()))
    table = json.loads((folder / "leakage.json").read_text())
    return corner, figures, states, table


def every_cell(states):
    found = sorted({cell for cell, _ in states.values()})
    if found != SECOND_RELEASE:
        pytest.fail(f"build/block/regfile_routed.v holds {', '.join(found)}, not every cell of the second release")


def test_block_sum_agrees_with_our_liberty(block_run):
    corner, figures, states, table = block_run
    every_cell(states)
    total, shares = liberty_sum(states, parse((BUILD / "lib" / f"peral_{corner}.lib").read_text()))
    assert figures["leakage_nw"] == pytest.approx(total / 1000, rel=LIBERTY_LIMIT)
    found = {cell: row["leakage_nw"] * 1000 for cell, row in table["cells"].items()}
    assert off_limit(found, shares, LIBERTY_LIMIT) == []


# At ss the kit's Liberty is within 4 % of our runs of the kit cells for every cell but the tie pair,
# which it puts 12 % above them, and at tt it is 7 to 16 % above them. Each cell is held to 20 % at
# both corners, which still catches a factor of 2, and the sum to 10 %.
def test_kit_sum_agrees_with_the_kit_liberty(block_run):
    corner, figures, states, table = block_run
    every_cell(states)
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    path = path / KIT_LIBERTY[corner]
    need_build(path)
    total, shares = liberty_sum(states, parse(path.read_text()), kit=True)
    assert figures["kit_leakage_nw"] == pytest.approx(total / 1000, rel=KIT_LIBERTY_LIMIT)
    found = {cell: row["kit_leakage_nw"] * 1000 for cell, row in table["cells"].items()}
    assert off_limit(found, shares, KIT_CELL_LIMIT) == []
