import copy
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from peral import liberty, verilog
from peral.cells import A22OI_1, CELLS, DLCLKP_1, INV_1, TIEHL, input_states
from peral.liberty import LibertyError, parse
from peral.sequential import CONSTRAINT_SLEWS
from peral.verilog import POINT, VerilogError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_clock_gating import clock_gate_data, clock_gate_liberty  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "build" / "char"
SIZE = len(CONSTRAINT_SLEWS)     # points along each axis of a constraint table
LEF = ROOT / "build" / "lef"
LIBERTY_TT = ROOT / "build" / "lib" / "peral_tt.lib"
VERILOG = ROOT / "build" / "verilog"
NAMES = [name for name, cell in CELLS.items() if cell.function and not cell.precharge]
WRITTEN = [name for name, cell in CELLS.items() if cell.characterised]
FIGURES = (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
           ("rise_transition", "slew_rise"), ("fall_transition", "slew_fall"))


# HELPERS

def numbers(text):
    return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]


def subgroups(group, name):
    return [child for child in group["groups"] if child["name"] == name]


def liberty_cell(library, name):
    found, = [group for group in subgroups(library, "cell") if group["args"] == [name]]
    return found


def output_pin(cell):
    found, = [pin for pin in subgroups(cell, "pin") if pin["attributes"]["direction"] == "output"]
    return found


def timing(cell, related):
    found, = [group for group in subgroups(output_pin(cell), "timing")
              if group["attributes"]["related_pin"] == related]
    return found


def rows(group, kind):
    table, = subgroups(group, kind)
    values, = subgroups(table, "values")
    return [numbers(row) for row in values["args"]]


def copy_char(target, corner="tt"):
    """A private copy of the characterised JSON, for the writer to read or for a test to spoil."""
    folder = target / corner
    folder.mkdir(parents=True)
    for name in NAMES:
        shutil.copy(CHAR / corner / f"{name}.json", folder / f"{name}.json")
    return folder


def spoil(folder, name, change):
    path = folder / f"{name}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def specify(text):
    found = {}
    for pin, output, rise, fall in re.findall(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", text):
        found[(pin, output)] = (float(rise), float(fall))
    return found


# WRITING

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    copy_char(folder / "char")
    path = liberty.write("tt", NAMES, char=folder / "char", lef=LEF, out=folder / "lib")
    return parse(path.read_text())


def test_written_liberty_parses(written):
    assert written["name"] == "library" and written["args"] == ["peral_tt"]
    assert sorted(group["args"][0] for group in subgroups(written, "cell")) == sorted(NAMES)
    for name in NAMES:
        cell = liberty_cell(written, name)
        assert len(subgroups(cell, "leakage_power")) == len(input_states(CELLS[name]))
        # every logic cell is an inverting gate but the buffer, and the compare cell's pairs, moved
        # together, raise Y in one side state and lower it in the other
        sense = ("positive_unate" if CELLS[name].function == {"X": "A"}
                 else "non_unate" if CELLS[name].pairs else "negative_unate")
        for pin in CELLS[name].inputs:
            assert timing(cell, pin)["attributes"]["timing_sense"] == sense


@pytest.mark.parametrize("name", NAMES)
def test_tables_hold_the_characterised_figures(written, name):
    data = json.loads((CHAR / "tt" / f"{name}.json").read_text())
    cell = liberty_cell(written, name)
    width = len(data["loads"])
    for pin, entry in data["pins"].items():
        group = timing(cell, pin)
        table, = subgroups(group, "cell_rise")
        assert numbers(subgroups(table, "index_1")[0]["args"][0]) == pytest.approx(data["slews"])
        assert numbers(subgroups(table, "index_2")[0]["args"][0]) == pytest.approx(data["loads"])
        for kind, figure in FIGURES:
            expected = [[point[figure] for point in entry["table"][i * width:(i + 1) * width]]
                        for i in range(len(data["slews"]))]
            assert rows(group, kind) == [pytest.approx(row, rel=1e-5) for row in expected], kind


@pytest.mark.parametrize("name", NAMES)
def test_leakage_groups_hold_the_characterised_states(written, name):
    data = json.loads((CHAR / "tt" / f"{name}.json").read_text())
    groups = subgroups(liberty_cell(written, name), "leakage_power")
    found = {group["attributes"]["when"]: float(group["attributes"]["value"]) for group in groups}
    expected = {"&".join(pin if value else f"!{pin}" for pin, value in state["state"].items()): state["power"]
                for state in data["leakage"]}
    assert found == pytest.approx(expected, rel=1e-5)


def test_missing_json_raises(tmp_path):
    folder = copy_char(tmp_path / "char")
    (folder / "peral_a22oi_1.json").unlink()
    with pytest.raises(LibertyError):
        liberty.write("tt", NAMES, char=tmp_path / "char", lef=LEF, out=tmp_path / "lib")


def test_wrong_number_of_points_raises(tmp_path):
    folder = copy_char(tmp_path / "char")
    spoil(folder, "peral_inv_1", lambda data: data["pins"]["A"]["table"].pop())
    with pytest.raises(LibertyError):
        liberty.write("tt", NAMES, char=tmp_path / "char", lef=LEF, out=tmp_path / "lib")


def test_wrong_number_of_leakage_states_raises(tmp_path):
    folder = copy_char(tmp_path / "char")
    spoil(folder, "peral_a22oi_1", lambda data: data["leakage"].pop())
    with pytest.raises(LibertyError):
        liberty.write("tt", NAMES, char=tmp_path / "char", lef=LEF, out=tmp_path / "lib")


# LATCH

LATCH = "peral_dlhq_1"


def latch_copy(target, corner="tt"):
    folder = target / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CHAR / corner / f"{LATCH}.json", folder / f"{LATCH}.json")
    return folder


@pytest.fixture(scope="module")
def latch_written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    latch_copy(folder / "char")
    path = liberty.write("tt", [LATCH], char=folder / "char", lef=LEF, out=folder / "lib")
    return liberty_cell(parse(path.read_text()), LATCH), json.loads((CHAR / "tt" / f"{LATCH}.json").read_text())


def pin_group(cell, name):
    found, = [pin for pin in subgroups(cell, "pin") if pin["args"] == [name]]
    return found


def timing_of(pin, kind):
    found, = [group for group in subgroups(pin, "timing") if group["attributes"]["timing_type"] == kind]
    return found


def test_latch_group_names_its_storage(latch_written):
    cell, _ = latch_written
    latch, = subgroups(cell, "latch")
    assert latch["args"] == ["IQ", "IQN"]
    assert latch["attributes"] == {"data_in": "D", "enable": "GATE"}
    assert output_pin(cell)["attributes"]["function"] == "IQ"
    assert pin_group(cell, "GATE")["attributes"]["clock"] == "true"


def test_latch_arcs_hold_the_characterised_figures(latch_written):
    cell, data = latch_written
    for related, kind, sense in (("D", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate")):
        group = timing(cell, related)
        assert group["attributes"]["timing_type"] == kind
        assert group["attributes"]["timing_sense"] == sense
        for table, figure in FIGURES:
            flat = [value for row in rows(group, table) for value in row]
            assert flat == pytest.approx([point[figure] for point in data["arcs"][related]], rel=1e-5)


def test_latch_constraints_hold_the_searched_figures(latch_written):
    cell, data = latch_written
    data_pin = pin_group(cell, "D")
    for figure, kind in (("setup", "setup_falling"), ("hold", "hold_falling")):
        group = timing_of(data_pin, kind)
        assert group["attributes"]["related_pin"] == "GATE"
        for sense in ("rise", "fall"):
            found = [value for row in rows(group, f"{sense}_constraint") for value in row]
            assert found == pytest.approx([value for row in data[figure][sense] for value in row], rel=1e-5)
    width = timing_of(pin_group(cell, "GATE"), "min_pulse_width")
    assert rows(width, "rise_constraint") == [pytest.approx(data["width"], rel=1e-5)]


def test_latch_leakage_has_the_six_states(latch_written):
    cell, _ = latch_written
    found = sorted(group["attributes"]["when"] for group in subgroups(cell, "leakage_power"))
    assert found == sorted(["!D&!GATE&!Q", "!D&!GATE&Q", "D&!GATE&!Q", "D&!GATE&Q", "!D&GATE&!Q", "D&GATE&Q"])


def test_latch_cell_leakage_is_the_mean_of_its_states(latch_written):
    cell, data = latch_written
    powers = [state["power"] for state in data["leakage"]]
    assert len(set(powers)) == 6
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(sum(powers) / 6, rel=1e-5)


@pytest.mark.parametrize("name", ["peral_dlhq_1", "peral_dlclkp_1"])
def test_committed_sequential_cell_leakage_is_the_mean_of_its_states(name):
    for corner in ("tt", "ss"):
        cell = liberty_cell(parse((ROOT / "lib" / f"peral_{corner}.lib").read_text()), name)
        powers = [float(group["attributes"]["value"]) for group in subgroups(cell, "leakage_power")]
        assert len(powers) == 6 and len(set(powers)) == 6
        assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(sum(powers) / 6, rel=1e-5)


def test_latch_passive_power_by_state(latch_written):
    cell, data = latch_written
    for pin, conditions in (("D", ("!GATE&!Q", "!GATE&Q")), ("GATE", ("!D&!Q", "D&Q"))):
        groups = {group["attributes"]["when"]: group for group in subgroups(pin_group(cell, pin), "internal_power")}
        assert sorted(groups) == sorted(conditions)
        for stored, condition in enumerate(conditions):
            points = data["passive"][pin][str(stored)]
            assert rows(groups[condition], "rise_power") == [pytest.approx([p["energy_rise"] for p in points], rel=1e-5)]


@pytest.mark.parametrize("change, message", [
    (lambda data: data["leakage"].pop(), "5 leakage states"),
    (lambda data: data["setup"]["rise"].pop(), f"not {SIZE} by {SIZE}"),
    (lambda data: data["hold"]["fall"][SIZE - 1].pop(), f"not {SIZE} by {SIZE}"),
    (lambda data: data["width"].pop(), f"{SIZE - 1} values for {SIZE}"),
    (lambda data: data["arcs"]["GATE"].pop(), "48 points"),
    (lambda data: data["latch"].update(data="GATE", enable="D"), "other pins"),
], ids=["five states", "setup rows", "hold row", "width", "gate arc", "swapped pins"])
def test_spoiled_latch_data_raises(change, message, tmp_path):
    folder = latch_copy(tmp_path / "char")
    spoil(folder, LATCH, change)
    with pytest.raises(LibertyError, match=message):
        liberty.write("tt", [LATCH], char=tmp_path / "char", lef=LEF, out=tmp_path / "lib")


# TIE CELL

TIE = TIEHL.name


def tie_copy(target, corner="tt"):
    folder = target / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CHAR / corner / f"{TIE}.json", folder / f"{TIE}.json")
    return folder


@pytest.fixture(scope="module")
def tie_written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tie")
    tie_copy(folder / "char")
    path = liberty.write("tt", [TIE], char=folder / "char", lef=LEF, out=folder / "lib")
    return path, json.loads((CHAR / "tt" / f"{TIE}.json").read_text())


def test_tie_pins_are_constant_outputs(tie_written):
    path, _ = tie_written
    cell = liberty_cell(parse(path.read_text()), TIE)
    pins = {pin["args"][0]: pin for pin in subgroups(cell, "pin")}
    assert sorted(pins) == ["HI", "LO"]
    assert pins["HI"]["attributes"] == {"direction": "output", "function": "1"}
    assert pins["LO"]["attributes"] == {"direction": "output", "function": "0"}
    assert all(not pin["groups"] for pin in pins.values())


def test_tie_area_and_leakage(tie_written):
    path, data = tie_written
    cell = liberty_cell(parse(path.read_text()), TIE)
    assert float(cell["attributes"]["area"]) == pytest.approx(1.92 * 5.04)
    (state,) = data["leakage"]
    assert state["state"] == {} and state["power"] > 0
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(state["power"], rel=1e-5)


def read_with(tool, path, folder, after=""):
    """The log of OpenSTA or Yosys reading a Liberty file, which must end well and warn of nothing."""
    assert shutil.which(tool), f"{tool} is needed for this test"
    if tool == "sta":
        script = folder / "read.tcl"
        script.write_text(f"read_liberty {path}\n{after}exit\n")
        command = ["sta", "-no_splash", "-exit", str(script)]
    else:
        command = ["yosys", "-p", f"read_liberty -lib {path}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    return log


@pytest.mark.parametrize("tool", ["sta", "yosys"])
def test_tools_read_the_tie_cell_without_warning(tie_written, tool, tmp_path):
    path, _ = tie_written
    read_with(tool, path, tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(levels={"HI": 0, "LO": 1}), "characterised with levels"),
    (lambda data: data["leakage"].append(dict(data["leakage"][0])), "2 leakage states"),
    (lambda data: data["leakage"].clear(), "0 leakage states"),
    (lambda data: data["leakage"][0].update(state={"A": 1}), "sets A, but it has no input"),
    (lambda data: data["leakage"][0].update(power=-9.5), "not positive"),
    (lambda data: data["leakage"][0].update(power=float("nan")), "not positive"),
], ids=["swapped levels", "two states", "no state", "state with an input", "negative leakage", "nan leakage"])
def test_spoiled_tie_data_raises(change, message, tmp_path):
    folder = tie_copy(tmp_path / "char")
    spoil(folder, TIE, change)
    with pytest.raises(LibertyError, match=message):
        liberty.write("tt", [TIE], char=tmp_path / "char", lef=LEF, out=tmp_path / "lib")


# CLOCK GATE

GATE = DLCLKP_1.name
GATE_STATES = ["!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&!GATE&!GCLK", "CLK&GATE&!GCLK", "CLK&!GATE&GCLK",
               "CLK&GATE&GCLK"]


@pytest.fixture(scope="module")
def gate_written():
    data = clock_gate_data()
    return liberty_cell(parse(clock_gate_liberty(data)), GATE), data


def flat(rows):
    return [value for row in rows for value in row]


def test_clock_gate_is_an_integrated_cell(gate_written):
    cell, _ = gate_written
    assert cell["attributes"]["clock_gating_integrated_cell"] == "latch_posedge"
    assert float(cell["attributes"]["area"]) == pytest.approx(8.64 * 5.04)
    assert sorted(pin["args"][0] for pin in subgroups(cell, "pin")) == ["CLK", "GATE", "GCLK", "int_GATE"]


def test_clock_gate_statetable_is_the_kit_latch(gate_written):
    cell, _ = gate_written
    statetable, = subgroups(cell, "statetable")
    assert statetable["args"] == ["CLK GATE", "int_GATE"]
    rows = [" ".join(row.replace("\\", " ").split()) for row in statetable["attributes"]["table"].split(",")]
    assert rows == ["L L : - : L", "L H : - : H", "H - : - : N"]
    assert pin_group(cell, "int_GATE")["attributes"] == {"direction": "internal", "internal_node": "int_GATE"}


def test_clock_gate_pin_attributes(gate_written):
    cell, data = gate_written
    output = pin_group(cell, "GCLK")["attributes"]
    assert output["direction"] == "output" and output["clock_gate_out_pin"] == "true"
    assert output["state_function"] == "CLK * int_GATE" and "function" not in output
    assert float(output["max_capacitance"]) == pytest.approx(data["loads"][-1])
    clock = pin_group(cell, "CLK")["attributes"]
    assert clock["clock"] == "true" and clock["clock_gate_clock_pin"] == "true"
    enable = pin_group(cell, "GATE")["attributes"]
    assert enable["clock_gate_enable_pin"] == "true" and "clock" not in enable
    for name, attributes in (("CLK", clock), ("GATE", enable)):
        rise, fall = data["pins"][name]["rise_capacitance"], data["pins"][name]["fall_capacitance"]
        assert attributes["direction"] == "input"
        assert float(attributes["rise_capacitance"]) == pytest.approx(rise, rel=1e-5)
        assert float(attributes["fall_capacitance"]) == pytest.approx(fall, rel=1e-5)
        assert float(attributes["capacitance"]) == pytest.approx((rise + fall) / 2, rel=1e-5)
        assert float(attributes["max_transition"]) == pytest.approx(data["slews"][-1])


def test_clock_gate_arc_holds_the_characterised_figures(gate_written):
    cell, data = gate_written
    group = timing(cell, "CLK")
    assert group["attributes"] == {"related_pin": "CLK", "timing_sense": "positive_unate",
                                   "timing_type": "combinational"}
    for table, figure in FIGURES:
        assert flat(rows(group, table)) == pytest.approx([point[figure] for point in data["arcs"]["CLK"]], rel=1e-5)
    power, = subgroups(pin_group(cell, "GCLK"), "internal_power")
    assert power["attributes"] == {"related_pin": "CLK"}
    for table, figure in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
        assert flat(rows(power, table)) == pytest.approx([point[figure] for point in data["arcs"]["CLK"]], rel=1e-5)


def test_clock_gate_constraints_hold_the_characterised_figures(gate_written):
    cell, data = gate_written
    enable = pin_group(cell, "GATE")
    for figure, kind in (("setup", "setup_rising"), ("hold", "hold_rising")):
        group = timing_of(enable, kind)
        assert group["attributes"]["related_pin"] == "CLK"
        for sense in ("rise", "fall"):
            table, = subgroups(group, f"{sense}_constraint")
            assert table["args"] == [liberty.CONSTRAINT_TEMPLATE]
            assert rows(group, f"{sense}_constraint") == [pytest.approx(row, rel=1e-5) for row in data[figure][sense]]
    width = timing_of(pin_group(cell, "CLK"), "min_pulse_width")
    assert width["attributes"]["related_pin"] == "CLK"
    assert rows(width, "rise_constraint") == [pytest.approx(data["width"]["high"], rel=1e-5)]
    assert rows(width, "fall_constraint") == [pytest.approx(data["width"]["low"], rel=1e-5)]


def test_clock_gate_passive_power_by_state(gate_written):
    cell, data = gate_written
    for pin, conditions in (("CLK", {"!GATE&!GCLK": "disabled"}),
                            ("GATE", {"!CLK": "low", "CLK&GCLK": "stored1", "CLK&!GCLK": "stored0"})):
        groups = {group["attributes"]["when"]: group for group in subgroups(pin_group(cell, pin), "internal_power")}
        assert sorted(groups) == sorted(conditions)
        for condition, stored in conditions.items():
            points = data["passive"][pin][stored]
            for table, figure in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
                assert rows(groups[condition], table) == [pytest.approx([p[figure] for p in points], rel=1e-5)]


def test_clock_gate_leakage_is_the_mean_of_six_states(gate_written):
    cell, data = gate_written
    powers = [state["power"] for state in data["leakage"]]
    assert len(set(powers)) == 6
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(sum(powers) / 6, rel=1e-5)
    found = {group["attributes"]["when"]: float(group["attributes"]["value"])
             for group in subgroups(cell, "leakage_power")}
    assert sorted(found) == sorted(GATE_STATES)
    assert [found[state] for state in GATE_STATES] == pytest.approx(powers, rel=1e-5)


def test_clock_gate_in_a_library_with_other_cells():
    tie = {"cell": TIE, "corner": "tt", "vdd": 1.2, "temp": 25.0, "levels": {"HI": 1, "LO": 0},
           "leakage": [{"state": {}, "power": 9.55}]}
    text = liberty.library("tt", [tie, clock_gate_data()], {TIE: LEF / f"{TIE}.lef", GATE: LEF / f"{GATE}.lef"})
    assert [group["args"][0] for group in subgroups(parse(text), "cell")] == [TIE, GATE]


def extra_state(data):
    data["leakage"].append({"state": {"CLK": 0, "GATE": 1, "GCLK": 1}, "power": 48.0})


def missing(*keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        del data[keys[-1]]
    return change


@pytest.mark.parametrize("change, message", [
    (lambda data: data["leakage"].pop(), "5 leakage states, not the six"),
    (extra_state, "7 leakage states, not the six"),
    (lambda data: data["leakage"][2]["state"].pop("GCLK"), "sets CLK&!GATE, not exactly CLK, GATE and GCLK"),
    (lambda data: data["clock_gate"].update(enable="CLK", clock="GATE"), "clock gate of other pins"),
    (lambda data: data["clock_gate"].update(output="Q"), "clock gate of other pins"),
    (missing("setup", "rise"), "no setup rise in the characterisation"),
    (missing("hold"), "no hold in the characterisation"),
    (missing("width", "low"), "no width low in the characterisation"),
    (missing("arcs", "CLK"), "no arcs CLK in the characterisation"),
    (missing("passive", "GATE", "stored1"), "no passive GATE stored1 in the characterisation"),
    (missing("passive", "CLK"), "no passive CLK in the characterisation"),
    (missing("pins", "GATE"), "no pins GATE in the characterisation"),
    (lambda data: data["arcs"]["CLK"].pop(), "CLK has 48 points, not 49"),
    (lambda data: data["setup"]["fall"][SIZE - 1].pop(), f"not {SIZE} by {SIZE}"),
    (lambda data: data["hold"]["rise"].pop(), f"not {SIZE} by {SIZE}"),
    (lambda data: data["width"]["high"].pop(), f"{SIZE - 1} values for {SIZE}"),
    (lambda data: data["passive"]["CLK"]["disabled"].pop(), "6 values for 7"),
], ids=["five states", "seven states", "state without GCLK", "swapped pins", "other output",
        "no setup rise", "no hold", "no low width", "no clock arc", "no stored1 passive", "no clock passive",
        "no GATE capacitance", "short arc", "setup row", "hold rows", "high width", "clock passive"])
def test_spoiled_clock_gate_data_raises(change, message):
    data = clock_gate_data()
    change(data)
    with pytest.raises(LibertyError, match=message):
        clock_gate_liberty(data)


def test_clock_gate_data_without_pin_names_raises():
    data = clock_gate_data()
    del data["clock_gate"]
    with pytest.raises(LibertyError, match="no clock_gate in the characterisation"):
        liberty.clock_gate_group(data, LEF / f"{GATE}.lef")
    # library() reads data without the names as a logic cell's, and refuses it for its six states
    with pytest.raises(LibertyError, match="6 leakage states, not the 4 legal states of 2 inputs"):
        clock_gate_liberty(data)


def test_main_writes_the_clock_gate(monkeypatch):
    written = []
    monkeypatch.setattr(liberty, "write", lambda corner, names: written.append((corner, names)) or corner)
    liberty.main(["--corners", "tt"])
    (corner, names), = written
    assert corner == "tt" and GATE in names


@pytest.mark.parametrize("tool", ["sta", "yosys"])
def test_tools_read_the_clock_gate_without_warning(tool, tmp_path):
    path = tmp_path / "peral_tt.lib"
    path.write_text(clock_gate_liberty())
    log = read_with(tool, path, tmp_path, f"report_lib_cell peral_tt/{GATE}\n")
    if tool == "sta":
        arcs = re.findall(r"^ (\w+ -> \w+)\n  (\w+)$", log, re.MULTILINE)
        assert sorted(arcs) == [("CLK -> CLK", "width"), ("CLK -> GATE", "hold"), ("CLK -> GATE", "setup"),
                                ("CLK -> GCLK", "combinational")], log
    else:
        assert "Imported 1 cell types" in log, log


# READING

TRUNCATED = 'library (peral_tt) {\n  time_unit : "1ns";\n  cell (peral_inv_1) {\n    area : 7.2576;\n'


@pytest.mark.parametrize("text", [
    'library (peral_tt) {\n  time_unit : "1ns;\n}\n',
    "library (peral_tt) {\n  time_unit : 1 ns;\n}\n",
    "lorem ipsum dolor sit amet\n",
    "",
    TRUNCATED,
    'library (peral_tt) {\n  time_unit : "1ns";\n}\n}\ncell (x) {\n',
], ids=["open quote", "two values", "random text", "empty", "truncated", "text after the library"])
def test_unreadable_liberty_raises(text):
    with pytest.raises(LibertyError):
        parse(text)


def test_built_liberty_parses():
    library = parse(LIBERTY_TT.read_text())
    assert sorted(group["args"][0] for group in subgroups(library, "cell")) == sorted(WRITTEN)


# VERILOG

def expected_specify(library, cell):
    group = liberty_cell(library, cell.name)
    (output, _), = cell.function.items()
    found = {}
    for pin in cell.inputs:
        arc = timing(group, pin)
        found[(pin, output)] = (rows(arc, "cell_rise")[POINT[0]][POINT[1]],
                                rows(arc, "cell_fall")[POINT[0]][POINT[1]])
    return found


def same_delays(found, expected):
    # the writer rounds to 0.1 ps, finer than the 1 ps precision of its timescale
    assert found.keys() == expected.keys()
    for arc, delays in expected.items():
        assert found[arc] == pytest.approx(delays, abs=0.51e-4), arc


def test_built_verilog_delays_are_the_liberty_point():
    library = parse(LIBERTY_TT.read_text())
    same_delays(specify((VERILOG / "peral_a22oi_1.v").read_text()), expected_specify(library, A22OI_1))


@pytest.mark.parametrize("cell", [INV_1, A22OI_1], ids=lambda cell: cell.name)
def test_module_delays_are_the_liberty_point(cell):
    library = parse(LIBERTY_TT.read_text())
    expected = expected_specify(library, cell)
    assert len(expected) == len(cell.inputs)
    assert all(abs(rise - fall) > 0.001 for rise, fall in expected.values())
    same_delays(specify(verilog.module(cell, library)), expected)


def test_liberty_without_an_arc_raises():
    library = copy.deepcopy(parse(LIBERTY_TT.read_text()))
    pin = output_pin(liberty_cell(library, A22OI_1.name))
    pin["groups"].remove(timing(liberty_cell(library, A22OI_1.name), "B2"))
    with pytest.raises(VerilogError):
        verilog.module(A22OI_1, library)


def test_liberty_arc_without_cell_fall_raises():
    library = copy.deepcopy(parse(LIBERTY_TT.read_text()))
    arc = timing(liberty_cell(library, A22OI_1.name), "A1")
    arc["groups"] = [group for group in arc["groups"] if group["name"] != "cell_fall"]
    with pytest.raises(VerilogError):
        verilog.module(A22OI_1, library)
