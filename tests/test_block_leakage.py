import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from peral import bench, block_leakage
from peral.bench import BenchError
from peral.block_leakage import (LeakageError, Instance, block_states, block_sum, instance_state, liberty_sum,
                                 printed, ratio, read_netlist, read_vcd)
from peral.cells import DLHQ_1, INV_1
from peral.liberty import parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "block_leakage_netlist.v"
STATE = CASES / "block_leakage_state.vcd.txt"  # *.vcd is ignored by git
BUILD = ROOT / "build"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
LIBERTY_LIMIT = 0.05
KIT_LIBERTY_LIMIT = 0.10


# HELPERS

def case_state():
    return STATE.read_text()


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def states_of(vcd=None, netlist=None):
    return block_states(read_netlist(netlist or NETLIST.read_text()), read_vcd(vcd or case_state()))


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


def test_unknown_cell_fails():
    text = replaced(NETLIST.read_text(), "peral_inv_1 u_bus0", "sg13g2_inv_1 u_bus0")
    with pytest.raises(LeakageError, match="u_bus0 is a sg13g2_inv_1"):
        read_netlist(text)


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
    extracted = [BUILD / "extracted" / f"{name}.spice"
                 for pair in bench.BENCHES.values() for name in pair]
    need_build(BUILD / "block" / "regfile_routed.v", BUILD / "lib" / f"peral_{corner}.lib",
               *(BUILD / "verilog" / f"{name}.v" for name in block_leakage.KIT_CELLS), *extracted)
    folder = tmp_path_factory.mktemp(f"leakage_{corner}")
    figures = block_leakage.measure(corner, bench.own_header(corner, folder), folder)
    states = block_states(read_netlist((BUILD / "block" / "regfile_routed.v").read_text()),
                          read_vcd((folder / "testbench" / "state.vcd").read_text()))
    return corner, figures, states


def test_block_sum_agrees_with_our_liberty(block_run):
    corner, figures, states = block_run
    library = parse((BUILD / "lib" / f"peral_{corner}.lib").read_text())
    expected = liberty_sum(states, library) / 1000
    assert figures["leakage_nw"] == pytest.approx(expected, rel=LIBERTY_LIMIT)


# The kit's Liberty is within 0.3 % of our runs of the kit cells at ss, and 9 to 11 % above them per
# cell at tt, so only ss is held to the limit.
@pytest.mark.parametrize("block_run", ["ss"], indirect=True)
def test_kit_sum_agrees_with_the_kit_liberty(block_run):
    corner, figures, states = block_run
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    path = path / KIT_LIBERTY[corner]
    need_build(path)
    expected = liberty_sum(states, parse(path.read_text()), block_leakage.KIT_CELLS) / 1000
    assert figures["kit_leakage_nw"] == pytest.approx(expected, rel=KIT_LIBERTY_LIMIT)
