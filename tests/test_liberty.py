import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from peral import liberty, verilog
from peral.cells import A22OI_1, CELLS, INV_1, TIEHL
from peral.liberty import LibertyError, parse
from peral.verilog import POINT, VerilogError

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "build" / "char"
LEF = ROOT / "build" / "lef"
LIBERTY_TT = ROOT / "build" / "lib" / "peral_tt.lib"
VERILOG = ROOT / "build" / "verilog"
NAMES = [name for name, cell in CELLS.items() if cell.function]
WRITTEN = [name for name, cell in CELLS.items() if cell.function or cell.latch or cell.levels]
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
        assert len(subgroups(cell, "leakage_power")) == 2 ** len(CELLS[name].inputs)
        # every logic cell is an inverting gate but the buffer
        sense = "positive_unate" if CELLS[name].function == {"X": "A"} else "negative_unate"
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
    (lambda data: data["setup"]["rise"].pop(), "not 4 by 4"),
    (lambda data: data["hold"]["fall"][2].pop(), "not 4 by 4"),
    (lambda data: data["width"].pop(), "3 values for 4"),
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


@pytest.mark.parametrize("tool", ["sta", "yosys"])
def test_tools_read_the_tie_cell_without_warning(tie_written, tool, tmp_path):
    path, _ = tie_written
    assert shutil.which(tool), f"{tool} is needed for this test"
    if tool == "sta":
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nexit\n")
        command = ["sta", "-no_splash", "-exit", str(script)]
    else:
        command = ["yosys", "-p", f"read_liberty -lib {path}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log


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
