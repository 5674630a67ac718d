import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from peral import characterise, liberty, pulldown
from peral.cells import CELLS, Cell
from peral.liberty import LibertyError, parse
from peral.simulation import CAPACITANCE_POINT, CORNERS, LOADS, SLEW_HIGH, SLEW_LOW, SLEWS, CharacteriseError
from peral.verilog import POINT, VerilogError
from spice_runs import ngspice

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "build" / "char"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
ROM = CELLS["peral_rom4_5"]
VDD = CORNERS["tt"]["vdd"]
LIGHT = CAPACITANCE_POINT[0] * len(LOADS) + CAPACITANCE_POINT[1]
NETLIST = """* peral_rom4_5, written for a test
.subckt peral_rom4_5 BL0 BL2 WL VDD VSS
X0 VSS WL BL0 VSS sg13_lv_nmos w=0.15u l=0.13u
X1 BL2 WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends peral_rom4_5
"""


# HELPERS

def characterised(corner="tt"):
    return json.loads((CHAR / corner / f"{ROM.name}.json").read_text())


def simulated(deck, folder):
    """Every 'name = value' figure of our own run of a deck."""
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", ngspice(deck, folder),
                                                             re.MULTILINE)}


def header(corner="tt"):
    settings = CORNERS[corner]
    return [f"* {ROM.name} test at {corner}", f".lib cornerMOSlv.lib {settings['section']}",
            f".temp {settings['temp']}", f".include {EXTRACTED / f'{ROM.name}.spice'}",
            f"vvdd VDD 0 {settings['vdd']}", "vvss VSS 0 0"]


def netlist(tmp_path):
    path = tmp_path / f"{ROM.name}.spice"
    path.write_text(NETLIST)
    return str(path)


def fake_run(values):
    def run(deck, folder):
        return dict(values)
    return run


def fall_values(start=VDD, released=0.0, slew=1e-10):
    values = {}
    for index in range(len(SLEWS) * len(LOADS)):
        tag = f"r{index}"
        values.update({f"{tag}_start": start, f"{tag}_delay": 5e-11, f"{tag}_slew": slew,
                       f"{tag}_released": released})
        for edge, sign in (("rise", -1), ("fall", 1)):
            values.update({f"{tag}_supply_{edge}": 1e-16, f"{tag}_static_{edge}": 0.0,
                           f"{tag}_input_{edge}": sign * 1e-15})
    return values


def release_values(on=-3e-5, off=0.0):
    values = {}
    for index in range(len(SLEWS)):
        values.update({f"r{index}_on": on, f"r{index}_off": off, f"r{index}_delay": 1e-12,
                       f"r{index}_slew": 5e-11})
    return values


# DESCRIPTIONS

def test_enable_is_the_one_input_of_every_pull_down():
    assert pulldown.enable_of(ROM) == "WL"


@pytest.mark.parametrize("cell", [
    Cell(name="peral_pd_test", outputs=("BL0", "BL1"), inputs=("WL",), pulldowns={"BL0": "WL"}),
    Cell(name="peral_pd_test", outputs=("BL0",), inputs=("WL", "R0"), pulldowns={"BL0": "WL"}),
    Cell(name="peral_pd_test", outputs=("BL0", "BL1"), inputs=("WL", "R0"), pulldowns={"BL0": "WL", "BL1": "R0"}),
    Cell(name="peral_pd_test", outputs=("BL0",), inputs=("WL",)),
], ids=["output not pulled", "second input", "two enables", "no pull-down"])
def test_other_pull_down_cells_are_refused(cell):
    with pytest.raises(CharacteriseError):
        pulldown.enable_of(cell)


def test_lines_are_held_high_only_while_the_stack_is_off():
    assert pulldown.held_lines(ROM, {"WL": 0}) == {"BL0": 1, "BL2": 1}
    assert pulldown.held_lines(ROM, {"WL": 1}) == {"BL0": 0, "BL2": 0}


def test_fall_deck_precharges_every_line_and_loads_one():
    deck = pulldown.fall_deck(ROM, ["BL0", "BL2", "WL", "VDD", "VSS"], "x.spice", "ss", "BL2", [(0, 0)])
    assert ".ic v(BL0)=1.08 v(BL2)=1.08" in deck
    assert "cload BL2 0 {load}" in deck and "cload BL0" not in deck
    assert "trig v(WL) val=0.54 rise=1 targ v(BL2) val=0.54 fall=1" in deck


# GARBLED AND MISSING RESULTS

@pytest.mark.parametrize("start, released, works", [
    (0.9 * VDD, 0.1 * VDD, True),
    (0.9 * VDD - 1e-3, 0.0, False),
    (VDD, 0.1 * VDD + 1e-3, False),
], ids=["at both limits", "not precharged", "line rose when released"])
def test_fall_task_limits(start, released, works, tmp_path, monkeypatch):
    monkeypatch.setattr(pulldown, "run", fake_run(fall_values(start, released)))
    task = (ROM.name, "tt", netlist(tmp_path), "BL0", str(tmp_path / "fall"))
    if works:
        table = pulldown.fall_task(task)["table"]
        assert len(table) == len(SLEWS) * len(LOADS)
        assert table[0]["charge_rise"] == pytest.approx(1e-15) and table[0]["charge_fall"] == pytest.approx(1e-15)
        assert table[0]["energy_rise"] == pytest.approx(-VDD * 1e-16 * 1e12)
    else:
        with pytest.raises(CharacteriseError):
            pulldown.fall_task(task)


@pytest.mark.parametrize("spoil", [
    lambda values: values.pop("r5_slew"),
    lambda values: values.update(r3_delay=float("nan")),
    lambda values: values.update(r2_slew=0.0),
    lambda values: values.update(r0_input_rise=1e-15),
], ids=["missing slew", "nan delay", "zero slew", "input charge of the wrong sign"])
def test_spoiled_fall_results_fail(spoil, tmp_path, monkeypatch):
    values = fall_values()
    spoil(values)
    monkeypatch.setattr(pulldown, "run", fake_run(values))
    with pytest.raises(CharacteriseError):
        pulldown.fall_task((ROM.name, "tt", netlist(tmp_path), "BL0", str(tmp_path / "fall")))


@pytest.mark.parametrize("off, works", [(-2.999e-6, True), (-3.001e-6, False), (3.001e-6, False)],
                         ids=["just let go", "a tenth left", "a tenth the other way"])
def test_release_needs_the_current_below_a_tenth(off, works, tmp_path, monkeypatch):
    monkeypatch.setattr(pulldown, "run", fake_run(release_values(off=off)))
    task = (ROM.name, "tt", netlist(tmp_path), "BL0", str(tmp_path / "release"))
    if works:
        assert len(pulldown.release_task(task)["table"]) == len(SLEWS)
    else:
        with pytest.raises(CharacteriseError):
            pulldown.release_task(task)


def test_release_without_a_result_fails(tmp_path, monkeypatch):
    values = release_values()
    del values["r6_delay"]
    monkeypatch.setattr(pulldown, "run", fake_run(values))
    with pytest.raises(CharacteriseError, match="r6_delay"):
        pulldown.release_task((ROM.name, "tt", netlist(tmp_path), "BL0", str(tmp_path / "release")))


@pytest.mark.parametrize("values", [{"r0_charge_rise": -3e-16, "r0_charge_fall": 3e-16, "r0_enable": 0.1},
                                    {"r0_charge_rise": 3e-16, "r0_charge_fall": 3e-16, "r0_enable": 0.0},
                                    {"r0_charge_rise": -3e-16, "r0_enable": 0.0}],
                         ids=["enable moved", "charge of the wrong sign", "missing fall"])
def test_spoiled_capacitance_results_fail(values, tmp_path, monkeypatch):
    monkeypatch.setattr(pulldown, "run", fake_run(values))
    with pytest.raises(CharacteriseError):
        pulldown.capacitance_task((ROM.name, "tt", netlist(tmp_path), "BL0", str(tmp_path / "capacitance")))


def test_unreadable_ngspice_result_fails(tmp_path, monkeypatch):
    # ngspice stands in as a script that prints a garbled figure
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho 'r0_power = 1.2.3'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{os.environ['PATH']}")
    with pytest.raises(CharacteriseError, match="unreadable"):
        pulldown.leakage_task((ROM.name, "tt", netlist(tmp_path), str(tmp_path / "leakage")))


def test_missing_netlist_fails(tmp_path):
    for task in (pulldown.fall_task, pulldown.release_task, pulldown.capacitance_task):
        with pytest.raises(CharacteriseError, match="no extracted netlist"):
            task((ROM.name, "tt", str(tmp_path / "none.spice"), "BL0", str(tmp_path / "run")))
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.characterise([ROM.name], ["tt"], 1, extracted=tmp_path, out=tmp_path / "char")


# COMBINING

def found(corner="tt", charges=(1.1e-15, 1.3e-15)):
    outcomes = {}
    for output, charge in zip(ROM.outputs, charges):
        table = [{"delay_fall": 0.1, "slew_fall": 0.2, "energy_rise": -2e-4, "energy_fall": 2.4e-4,
                  "charge_rise": charge, "charge_fall": charge / 2} for _ in range(len(SLEWS) * len(LOADS))]
        outcomes[f"fall_{output}"] = {"output": output, "table": table}
        outcomes[f"release_{output}"] = {"output": output,
                                         "table": [{"delay_rise": 0.001 * i, "slew_rise": 0.05 + i}
                                                   for i in range(len(SLEWS))]}
        outcomes[f"capacitance_{output}"] = {"output": output, "rise_capacitance": 2.7e-4,
                                             "fall_capacitance": 2.6e-4}
    outcomes["leakage"] = [{"state": {"WL": 0}, "lines": {"BL0": 1, "BL2": 1}, "power": 7.3},
                           {"state": {"WL": 1}, "lines": {"BL0": 0, "BL2": 0}, "power": 2.2}]
    return outcomes


def test_combined_enable_capacitance_is_the_mean_charge_over_swing():
    data = pulldown.combine(ROM, "tt", found())
    assert data["pins"]["WL"]["rise_capacitance"] == pytest.approx(1.2e-15 / VDD * 1e12)
    assert data["pins"]["WL"]["fall_capacitance"] == pytest.approx(0.6e-15 / VDD * 1e12)
    assert data["pins"]["BL2"] == {"rise_capacitance": 2.7e-4, "fall_capacitance": 2.6e-4}


def test_combined_energy_is_shared_by_the_outputs():
    data = pulldown.combine(ROM, "tt", found())
    assert sum(data["arcs"][output][LIGHT]["energy_fall"] for output in ROM.outputs) == pytest.approx(-2e-4)
    assert [point["energy_fall"] for point in data["passive"]["WL"]] == pytest.approx([2.4e-4] * len(SLEWS))


def test_combined_release_is_the_same_at_every_load():
    releases = pulldown.combine(ROM, "tt", found())["releases"]["BL0"]
    assert len(releases) == len(SLEWS) * len(LOADS)
    assert releases[3 * len(LOADS)] == releases[4 * len(LOADS) - 1] == {"delay_rise": 0.003, "slew_rise": 3.05}


@pytest.mark.parametrize("key", ["fall_BL2", "release_BL0", "capacitance_BL2", "leakage"])
def test_combine_without_a_task_fails(key):
    outcomes = found()
    del outcomes[key]
    with pytest.raises(CharacteriseError):
        pulldown.combine(ROM, "tt", outcomes)


# LIBERTY

def subgroups(group, name):
    return [child for child in group["groups"] if child["name"] == name]


def pin_group(cell, name):
    found_pin, = [pin for pin in subgroups(cell, "pin") if pin["args"] == [name]]
    return found_pin


def arc_group(pin, kind):
    found_arc, = [group for group in subgroups(pin, "timing") if group["attributes"]["timing_type"] == kind]
    return found_arc


def values(group, kind):
    table, = subgroups(group, kind)
    rows, = subgroups(table, "values")
    return [[float(value) for value in row.split(",")] for row in rows["args"]]


def written(data):
    text = liberty.library("tt", [data], {ROM.name: LEF / f"{ROM.name}.lef"})
    found_cell, = subgroups(parse(text), "cell")
    return found_cell


def test_liberty_outputs_are_three_state_zeros_with_capacitance():
    data = characterised()
    cell = written(data)
    for output in ROM.outputs:
        pin = pin_group(cell, output)["attributes"]
        assert pin["direction"] == "output"
        assert pin["function"] == "0" and pin["three_state"] == "!WL"
        measured = data["pins"][output]
        assert float(pin["capacitance"]) == pytest.approx(
            (measured["rise_capacitance"] + measured["fall_capacitance"]) / 2, rel=1e-5)
        assert 1e-5 < float(pin["capacitance"]) < 1e-3


def test_liberty_arcs_enable_a_fall_and_disable_to_z():
    data = characterised()
    pin = pin_group(written(data), "BL0")
    enable = arc_group(pin, "three_state_enable")
    assert enable["attributes"]["timing_sense"] == "positive_unate"
    assert {group["name"] for group in enable["groups"]} == {"cell_fall", "fall_transition"}
    assert values(enable, "cell_fall")[2][3] == pytest.approx(data["arcs"]["BL0"][2 * len(LOADS) + 3]["delay_fall"],
                                                               rel=1e-5)
    disable = arc_group(pin, "three_state_disable")
    assert disable["attributes"]["timing_sense"] == "negative_unate"
    assert {group["name"] for group in disable["groups"]} == {"cell_rise", "rise_transition"}
    assert values(disable, "rise_transition")[4] == pytest.approx([data["releases"]["BL0"][4 * len(LOADS)]
                                                                   ["slew_rise"]] * len(LOADS), rel=1e-5)


def test_liberty_leakage_has_both_enable_states():
    cell = written(characterised())
    states = {group["attributes"]["when"]: float(group["attributes"]["value"])
              for group in subgroups(cell, "leakage_power")}
    assert set(states) == {"!WL", "WL"}
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(sum(states.values()) / 2, rel=1e-5)


@pytest.mark.parametrize("spoil, message", [
    (lambda data: data.pop("releases"), "no releases"),
    (lambda data: data["leakage"].pop(), "leakage states"),
    (lambda data: data["leakage"][0].update(state={"R0": 1}), "leakage states"),
    (lambda data: data["leakage"][1].update(power=0.0), "not positive"),
    (lambda data: data.update(pulldowns={"BL0": "WL"}), "pull-downs"),
    (lambda data: data["pins"]["BL2"].update(fall_capacitance=0.0), "capacitance"),
    (lambda data: data["arcs"]["BL2"].pop(), "points"),
], ids=["no release", "one state", "other input", "zero leakage", "pull-downs", "zero capacitance",
        "short table"])
def test_spoiled_data_fails_the_liberty(spoil, message):
    data = characterised()
    spoil(data)
    with pytest.raises(LibertyError, match=message):
        written(data)


# VERILOG

def library():
    return parse(liberty.library("tt", [characterised()], {ROM.name: LEF / f"{ROM.name}.lef"}))


def test_verilog_drives_zero_enabled_by_the_word_line():
    text = pulldown.verilog_module(ROM, library())
    assert "  bufif1 (BL0, 1'b0, WL);" in text and "  bufif1 (BL2, 1'b0, WL);" in text
    data = characterised()
    point = POINT[0] * len(LOADS) + POINT[1]
    release, fall = re.search(r"\(WL => BL2\) = \(([^,]+), ([^)]+)\);", text).groups()
    assert float(release) == pytest.approx(data["releases"]["BL2"][point]["delay_rise"], abs=0.51e-4)
    assert float(fall) == pytest.approx(data["arcs"]["BL2"][point]["delay_fall"], abs=0.51e-4)


def test_verilog_refuses_a_liberty_without_the_disable_arc():
    spoilt = library()
    cell, = subgroups(spoilt, "cell")
    pin = pin_group(cell, "BL0")
    pin["groups"].remove(arc_group(pin, "three_state_disable"))
    with pytest.raises(VerilogError, match="three_state_disable"):
        pulldown.verilog_module(ROM, spoilt)


def test_verilog_refuses_another_three_state():
    spoilt = library()
    cell, = subgroups(spoilt, "cell")
    pin_group(cell, "BL2")["attributes"]["three_state"] = "WL"
    with pytest.raises(VerilogError, match="three_state"):
        pulldown.verilog_module(ROM, spoilt)


BENCH = """`timescale 1ns/1ps
module bench;
  reg WL;
  wire BL0, BL2;
  peral_rom4_5 dut (.BL0(BL0), .BL2(BL2), .WL(WL));
  initial begin
    WL = 0;
    #1 $display("off %b", BL0);
    WL = 1;
    #{early} $display("early %b", BL0);
    #{late} $display("on %b", BL0);
    WL = 0;
    #1 $display("released %b", BL0);
    $finish;
  end
endmodule
"""


def test_verilog_output_falls_after_the_enable_delay_and_floats_when_released(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed for this test"
    text = pulldown.verilog_module(ROM, library())
    release, fall = (float(value) for value in re.search(r"\(WL => BL0\) = \(([^,]+), ([^)]+)\);", text).groups())
    (tmp_path / "cell.v").write_text(text)
    (tmp_path / "bench.v").write_text(BENCH.format(early=f"{fall - 0.005:.3f}", late="0.010"))
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                    str(tmp_path / "cell.v")], check=True, capture_output=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert re.findall(r"^(\w+) (\w)$", result.stdout, re.MULTILINE) == [
        ("off", "z"), ("early", "z"), ("on", "0"), ("released", "z")]
    assert fall > 0.005 and release < 1


# AGAINST A SECOND SIMULATION OR A HAND CALCULATION

def test_line_capacitance_with_word_line_low_against_a_constant_current(tmp_path):
    # 1 uA charges BL0 from 0 V to the supply with WL low, so its mean C over the swing is I t / V
    current = 1e-6
    deck = header() + ["vwl WL 0 0", "vbl2 BL2 0 0", f"ibl 0 BL0 dc {current}",
                       f"xcell BL0 BL2 WL VDD VSS {ROM.name}", ".ic v(BL0)=0",
                       ".control", "set num_threads=1", "tran 1p 2n",
                       f"meas tran climb when v(BL0)={VDD} rise=1", "quit", ".endc", ".end"]
    climb = simulated("\n".join(deck) + "\n", tmp_path)["climb"]
    capacitance = current * climb / VDD * 1e12
    pin = characterised()["pins"]["BL0"]
    assert (pin["rise_capacitance"] + pin["fall_capacitance"]) / 2 == pytest.approx(capacitance, rel=0.05)


def coupling(first, second):
    """The extracted capacitance between two nets of the ROM cell, in pF."""
    total = 0.0
    for one, other, value in re.findall(r"^C\S+\s+(\S+)\s+(\S+)\s+(\S+)", (EXTRACTED / f"{ROM.name}.spice").read_text(),
                                        re.MULTILINE):
        if {one, other} == {first, second}:
            total += float(value) * 1e12
    return total


def test_energy_is_the_coupling_to_vdd():
    # Only the wiring couples the cell to VDD. When WL rises, VDD takes back the charge of its
    # coupling to WL and gives the charge of its coupling to each falling line; when WL falls,
    # the lines stay low and VDD gives WL's charge again.
    data = characterised()
    word = coupling("WL", "VDD")
    lines = sum(coupling(output, "VDD") for output in ROM.outputs)
    assert word > 0.05e-3 and lines > 0
    rise = sum(data["arcs"][output][LIGHT]["energy_fall"] for output in ROM.outputs)
    assert rise == pytest.approx(VDD * VDD * (lines - word), rel=0.05)
    assert data["passive"]["WL"][CAPACITANCE_POINT[0]]["energy_fall"] == pytest.approx(VDD * VDD * word, rel=0.05)


def test_leakage_with_the_lines_precharged_against_lines_on_vdd(tmp_path):
    # the lines share the VDD source here, so one current holds the whole cell
    deck = header("ss") + ["vwl WL 0 0", f"xcell VDD VDD WL VDD VSS {ROM.name}", ".control",
                           "set num_threads=1", "op", f"let standby = -{CORNERS['ss']['vdd']} * i(vvdd)",
                           "print standby", "quit", ".endc", ".end"]
    standby = simulated("\n".join(deck) + "\n", tmp_path)["standby"] * 1e12
    state, = [state for state in characterised("ss")["leakage"] if state["state"] == {"WL": 0}]
    assert standby > 1.0
    assert state["power"] == pytest.approx(standby, rel=0.02)


def test_release_against_a_quasi_static_sweep(tmp_path):
    # The slowest ramp is nearly quasi-static, so the pull-down lets go where a DC sweep of WL brings
    # its current, with BL0 held as in the release runs, to a tenth of the on current. The 5 ps
    # allowed covers the displacement current through WL's overlap with BL0, which the sweep lacks.
    hold = pulldown.HOLD_LEVEL * VDD
    deck = header() + ["vwl WL 0 0", f"vbl BL0 0 {hold}", "vbl2 BL2 0 0", f"xcell BL0 BL2 WL VDD VSS {ROM.name}",
                       ".control", "set num_threads=1", f"dc vwl 0 {VDD} 0.0005", "let drawn = -i(vbl)",
                       "wrdata sweep.txt drawn", "quit", ".endc", ".end"]
    simulated("\n".join(deck) + "\n", tmp_path)
    sweep = [[float(value) for value in line.split()[:2]] for line in (tmp_path / "sweep.txt").read_text().splitlines()]
    on = sweep[-1][1]

    def level(share):
        for (low, below), (high, above) in zip(sweep, sweep[1:]):
            if below < share * on <= above:
                return low + (high - low) * (share * on - below) / (above - below)
        raise AssertionError(f"the sweep never reaches {share} of the on current")

    full = SLEWS[-1] / (SLEW_HIGH - SLEW_LOW)
    rate = VDD / full                         # V/ns as WL falls
    data = characterised()["releases"]["BL0"][-1]
    assert data["delay_rise"] == pytest.approx((VDD / 2 - level(0.1)) / rate, abs=0.005)
    assert data["slew_rise"] == pytest.approx((level(0.8) - level(0.2)) / rate, rel=0.05)
    assert math.isfinite(data["delay_rise"])
