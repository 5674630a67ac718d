import re
import shutil
import subprocess
from pathlib import Path

import pytest

from peral import liberty
from peral.cells import DLCLKP_1
from peral.simulation import LOADS, SLEWS
from peral.sequential import CONSTRAINT_SLEWS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CLOCK_GATE_LEF = ROOT / "build" / "lef" / f"{DLCLKP_1.name}.lef"
OTHER_CELLS = ROOT / "lib" / "peral_tt.lib"

# Uniform constraint tables, so the report shows these exact figures whatever slews reach the pins
SETUP = 0.4321
HOLD = 0.0234


# SYNTHETIC CHARACTERISATION

def square(base, enable_slope, clock_slope):
    return [[base + enable_slope * enable + clock_slope * clock for clock in CONSTRAINT_SLEWS]
            for enable in CONSTRAINT_SLEWS]


def passive(energy):
    return [{"energy_rise": energy * (1 + slew), "energy_fall": -0.5 * energy * (1 + slew)} for slew in SLEWS]


def clock_gate_data():
    """Plausible figures of peral_dlclkp_1 at tt in the shape peral.clock_gate writes, each table
    built so that its rows, columns, edges and phases all differ."""
    arcs = [{"delay_rise": 0.05 + 0.2 * slew + 4.1 * load, "slew_rise": 0.02 + 0.05 * slew + 6.3 * load,
             "energy_rise": 0.004 + 0.0005 * slew + 0.002 * load,
             "delay_fall": 0.06 + 0.25 * slew + 3.2 * load, "slew_fall": 0.015 + 0.04 * slew + 4.8 * load,
             "energy_fall": 0.003 + 0.0007 * slew + 0.001 * load}
            for slew in SLEWS for load in LOADS]
    states = [({"CLK": 0, "GATE": 0, "GCLK": 0}, 41.5), ({"CLK": 0, "GATE": 1, "GCLK": 0}, 44.0),
              ({"CLK": 1, "GATE": 0, "GCLK": 0}, 52.5), ({"CLK": 1, "GATE": 1, "GCLK": 0}, 57.0),
              ({"CLK": 1, "GATE": 0, "GCLK": 1}, 63.5), ({"CLK": 1, "GATE": 1, "GCLK": 1}, 70.0)]
    return {"cell": DLCLKP_1.name, "corner": "tt", "vdd": 1.2, "temp": 25.0,
            "slews": list(SLEWS), "loads": list(LOADS), "constraint_slews": list(CONSTRAINT_SLEWS),
            "clock_gate": {"enable": "GATE", "clock": "CLK", "output": "GCLK"},
            "pins": {"GATE": {"rise_capacitance": 0.00182, "fall_capacitance": 0.00176},
                     "CLK": {"rise_capacitance": 0.00351, "fall_capacitance": 0.00338}},
            "arcs": {"CLK": arcs},
            "setup": {"rise": square(0.09, 0.25, -0.08), "fall": square(0.12, 0.3, -0.1)},
            "hold": {"rise": square(-0.03, -0.12, 0.1), "fall": square(-0.02, -0.15, 0.12)},
            "width": {"high": [0.11 + 0.6 * slew for slew in CONSTRAINT_SLEWS],
                      "low": [0.14 + 0.7 * slew for slew in CONSTRAINT_SLEWS]},
            "passive": {"GATE": {"low": passive(0.0009), "stored0": passive(0.0004), "stored1": passive(0.0005)},
                        "CLK": {"disabled": passive(0.0021)}},
            "leakage": [{"state": state, "power": power} for state, power in states],
            "runs": {"arcs": 49, "setup": 64, "hold": 64, "width": 40, "passive": 28, "leakage": 6}}


def clock_gate_liberty(data=None, corner="tt"):
    return liberty.library(corner, [data or clock_gate_data()], {DLCLKP_1.name: CLOCK_GATE_LEF})


# LIBERTY EDITS

def without_clock_gating(text):
    line = '    clock_gating_integrated_cell : "latch_posedge";\n'
    assert text.count(line) == 1
    return text.replace(line, "")


def without_setup(text):
    lines = text.splitlines(keepends=True)
    kind, = [number for number, line in enumerate(lines) if line.strip() == "timing_type : setup_rising;"]
    start = max(number for number in range(kind) if lines[number] == "      timing () {\n")
    end = next(number for number in range(kind, len(lines)) if lines[number] == "      }\n")
    return "".join(lines[:start] + lines[end + 1:])


# OPENSTA

SCRIPT = """read_liberty {clock_gate}
read_liberty {other}
read_verilog {netlist}
link_design clock_gating
read_sdc {sdc}
puts "== checks"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -to [get_pins u_gate/GATE] -digits 4
puts "== hold"
report_checks -path_delay min -to [get_pins u_gate/GATE] -digits 4
puts "== end"
"""


def without_cell(text, name):
    """A Liberty text with one cell group taken out, found by its braces."""
    start = text.index(f"  cell ({name}) {{")
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[:start] + text[position + 2:]
    raise AssertionError(f"cell {name} has no closing brace")


def opensta(folder, text):
    """Sections of an OpenSTA run on the case netlist, with the clock gate from TEXT and the other
    cells from lib/peral_tt.lib less its own clock gate, so that no cell is read twice."""
    assert shutil.which("sta"), "sta is needed for this test"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "clock_gate.lib").write_text(text)
    (folder / "other.lib").write_text(without_cell(OTHER_CELLS.read_text(), DLCLKP_1.name))
    (folder / "run.tcl").write_text(SCRIPT.format(clock_gate=folder / "clock_gate.lib", other=folder / "other.lib",
                                                  netlist=CASES / "clock_gating.v", sdc=CASES / "clock_gating.sdc"))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    sections = dict(re.findall(r"^== (\w+)\n(.*?)(?=^== )", log, re.MULTILINE | re.DOTALL))
    assert sorted(sections) == ["checks", "hold", "setup"], log
    return log, sections


def library_time(section, kind):
    return [float(value) for value in re.findall(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library {kind} time$",
                                                 section, re.MULTILINE)]


GATING_END = "Endpoint: u_gate (rising clock gating-check end-point clocked by CLK)"
FLOP_END = "Endpoint: u_gate (rising edge-triggered flip-flop clocked by CLK)"


@pytest.fixture(scope="module")
def constrained():
    data = clock_gate_data()
    for figure, value in (("setup", SETUP), ("hold", HOLD)):
        size = len(CONSTRAINT_SLEWS)
        data[figure] = {sense: [[value] * size for _ in range(size)] for sense in ("rise", "fall")}
    # named peral_clock_gate, because OpenSTA warns when a second library is called peral_tt
    return clock_gate_liberty(data, corner="clock_gate")


def test_opensta_times_the_enable_as_a_clock_gating_check(constrained, tmp_path):
    log, sections = opensta(tmp_path, constrained)
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    assert sections["checks"].strip() == "", sections["checks"]
    for name, kind, value in (("setup", "setup", -SETUP), ("hold", "hold", HOLD)):
        section = sections[name]
        assert section.count(GATING_END) == 1, section
        assert "Startpoint: EN (input port clocked by CLK)" in section
        assert re.search(r"\^ u_gate/CLK \(peral_dlclkp_1\)$", section, re.MULTILINE), section
        assert library_time(section, kind) == [value], section


def test_opensta_without_the_clock_gating_attribute_times_a_flip_flop(constrained, tmp_path):
    _, sections = opensta(tmp_path, without_clock_gating(constrained))
    for name in ("setup", "hold"):
        assert "clock gating-check" not in sections[name], sections[name]
        assert FLOP_END in sections[name], sections[name]


def test_opensta_without_the_setup_group_has_no_setup_check(constrained, tmp_path):
    _, sections = opensta(tmp_path, without_setup(constrained))
    assert "setup_rising" not in without_setup(constrained)
    assert sections["setup"].strip() == "No paths found.", sections["setup"]
    assert GATING_END in sections["hold"] and library_time(sections["hold"], "hold") == [HOLD]


def test_opensta_times_the_committed_clock_gate_as_a_clock_gating_check(tmp_path):
    # the committed typical Liberty alone, as a block reads it
    (tmp_path / "run.tcl").write_text(SCRIPT.replace("read_liberty {clock_gate}\n", "").format(
        other=OTHER_CELLS, netlist=CASES / "clock_gating.v", sdc=CASES / "clock_gating.sdc"))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    sections = dict(re.findall(r"^== (\w+)\n(.*?)(?=^== )", log, re.MULTILINE | re.DOTALL))
    for name, kind in (("setup", "setup"), ("hold", "hold")):
        assert sections[name].count(GATING_END) == 1, sections[name]
        assert len(library_time(sections[name], kind)) == 1, sections[name]
