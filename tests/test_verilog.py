import re
import shutil
import subprocess
import sys
from functools import partial
from pathlib import Path

import pytest

from peral import liberty, verilog
from peral.cells import DLCLKP_1, DLHQ_1, TIEHL, Cell
from peral.sequential import CONSTRAINT_SLEWS
from peral.liberty import parse
from peral.verilog import VerilogError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_clock_gating import clock_gate_liberty  # noqa: E402

LATCH_LIBERTY = Path(__file__).resolve().parent / "cases" / "latch_tt.lib"
CLOCK_GATE_BENCH = Path(__file__).resolve().parent / "cases" / "clock_gate_bench.v"
SIZE = len(CONSTRAINT_SLEWS)     # the clock gate's constraint tables, written from synthetic data
LAST = SIZE - 1
TIE_LEF = Path(__file__).resolve().parents[1] / "build" / "lef" / "peral_tiehl.lef"
TIE_DATA = {"cell": "peral_tiehl", "corner": "tt", "vdd": 1.2, "temp": 25.0, "levels": {"HI": 1, "LO": 0},
            "leakage": [{"state": {}, "power": 9.55}]}
TIE_MODULE = """// peral_tiehl, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_tiehl (HI, LO);
  output HI, LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
"""
TIE_BENCH = """`timescale 1ns/1ps
module bench;
  wire HI, LO;
  peral_tiehl dut (.HI(HI), .LO(LO));
  initial begin
    #1 $display("levels %b %b", HI, LO);
    $finish;
  end
endmodule
"""

# The numbers of tests/cases/latch_tt.lib, worked out by hand from its tables
SPECIFY = ["    (D => Q) = (0.1619, 0.1551);",
           "    (posedge GATE => (Q +: D)) = (0.1975, 0.2007);",
           "    $setuphold(negedge GATE, D, 0.1800, -0.0080);",
           "    $width(posedge GATE, 0.2500);"]
SETUP = 0.18

BENCH = """`timescale 1ns/1ps
module bench;
  reg D, GATE;
  wire Q;
  peral_dlhq_1 dut (.Q(Q), .D(D), .GATE(GATE));
  initial begin
    GATE = 1; D = 1; #1 $display("open %b", Q);
    D = 0; #1 $display("follows %b", Q);
    GATE = 0; #1 D = 1; #1 $display("holds %b", Q);
    GATE = 1; #1 $display("opens %b", Q);
    $finish;
  end
endmodule
"""

DELAY_BENCH = """`timescale 1ns/1ps
module bench;
  reg D, GATE;
  wire Q;
  peral_dlhq_1 dut (.Q(Q), .D(D), .GATE(GATE));
  always @(Q) if ($realtime > 1) $display("Q %b %.3f", Q, $realtime);
  initial begin
    GATE = 1; D = 0; #2;
    D = 1; #2;
    D = 0; #2;
    GATE = 0; #1 D = 1; #1 GATE = 1; #2;
    GATE = 0; #1 D = 0; #1 GATE = 1; #2;
    $finish;
  end
endmodule
"""


def setup_bench(before):
    return f"""`timescale 1ns/1ps
module bench;
  reg D, GATE;
  wire Q;
  peral_dlhq_1 dut (.Q(Q), .D(D), .GATE(GATE));
  initial begin
    GATE = 1; D = 0; #5;
    D = 1; #{before:.4f} GATE = 0; #5;
    $display("stored %b", Q);
    $finish;
  end
endmodule
"""


# HELPERS

@pytest.fixture
def library():
    return parse(LATCH_LIBERTY.read_text())


def child(group, name, args=None, **attributes):
    found, = [item for item in group["groups"] if item["name"] == name
              and (args is None or item["args"] == args)
              and all(item["attributes"].get(key) == value for key, value in attributes.items())]
    return found


def pin(library, name):
    return child(child(library, "cell", [DLHQ_1.name]), "pin", [name])


def timing(library, pin_name, kind):
    return child(pin(library, pin_name), "timing", timing_type=kind)


def set_values(library, pin_name, kind, table, rows):
    values = child(child(timing(library, pin_name, kind), table), "values")
    values["args"] = [", ".join(str(value) for value in row) for row in rows]


def specify(text):
    lines = text.splitlines()
    return lines[lines.index("  specify") + 1:lines.index("  endspecify")]


def checks(text):
    setup, hold = re.search(r"\$setuphold\(negedge GATE, D, (\S+), (\S+)\);", text).groups()
    width, = re.search(r"\$width\(posedge GATE, (\S+)\);", text).groups()
    return setup, hold, width


def icarus(folder, module, bench, *flags):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    folder.mkdir(exist_ok=True)
    (folder / "latch.v").write_text(module)
    (folder / "bench.v").write_text(bench)
    compiled = subprocess.run(["iverilog", *flags, "-o", "bench.vvp", "latch.v", "bench.v"], cwd=folder,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    return compiled.stderr, run.stdout.splitlines()


# MODULE TEXT

def test_latch_module_carries_the_liberty_timing(library):
    text = verilog.latch_module(DLHQ_1, library)
    lines = text.splitlines()
    assert lines[:2] == ["// peral_dlhq_1, written by peral.verilog from the typical Liberty.", "`timescale 1ns/1ps"]
    assert "module peral_dlhq_1 (Q, D, GATE);" in lines
    assert "  output reg Q;" in lines
    assert specify(text) == SPECIFY


def test_latch_with_another_input_fails(library):
    cell = Cell("peral_dlhq_1", outputs=("Q",), inputs=("D", "GATE", "RN"), latch=("D", "GATE"))
    with pytest.raises(VerilogError, match="exactly the inputs D and GATE"):
        verilog.latch_module(cell, library)


# WORST CHECK LIMITS

# The peak is put in one table at a corner, and the other table holds the next largest entry
# at the opposite corner, so a pick from one table or one slew only gives the wrong number.
@pytest.mark.parametrize("position", [(0, 0), (3, 3), (0, 3), (3, 0)],
                         ids=lambda position: f"row{position[0]}_column{position[1]}")
@pytest.mark.parametrize("peak_table", ["rise_constraint", "fall_constraint"])
@pytest.mark.parametrize("kind, index", [("setup_falling", 0), ("hold_falling", 1)])
def test_constraint_is_the_largest_entry_of_both_tables(library, kind, index, peak_table, position):
    row, column = position
    for table in ("rise_constraint", "fall_constraint"):
        if table == peak_table:
            rows = [[0.01 + 0.001 * (4 * i + j) for j in range(4)] for i in range(4)]
            rows[row][column] = 0.0437
        else:
            rows = [[0.03] * 4 for _ in range(4)]
            rows[3 - row][3 - column] = 0.0431
        set_values(library, "D", kind, table, rows)
    assert checks(verilog.latch_module(DLHQ_1, library))[index] == "0.0437"


def test_hold_is_the_largest_entry_not_the_largest_magnitude(library):
    # every hold entry of the case Liberty is negative, from -0.09 to -0.008
    assert checks(verilog.latch_module(DLHQ_1, library))[1] == "-0.0080"


@pytest.mark.parametrize("position", [0, 3], ids=["first_slew", "last_slew"])
def test_width_is_the_largest_entry(library, position):
    rows = [[0.2, 0.21, 0.22, 0.23]]
    rows[0][position] = 0.2917
    set_values(library, "GATE", "min_pulse_width", "rise_constraint", rows)
    assert checks(verilog.latch_module(DLHQ_1, library))[2] == "0.2917"


@pytest.mark.parametrize("hold, fails", [(-0.18, True), (-0.1799, False)])
def test_setup_and_hold_must_leave_a_window(library, hold, fails):
    for table in ("rise_constraint", "fall_constraint"):
        set_values(library, "D", "hold_falling", table, [[hold] * 4] * 4)
    if fails:
        with pytest.raises(VerilogError, match="leave no window at GATE falling"):
            verilog.latch_module(DLHQ_1, library)
    else:
        assert checks(verilog.latch_module(DLHQ_1, library))[1] == "-0.1799"


@pytest.mark.parametrize("width, fails", [(0.0, True), (0.0001, False)])
def test_width_must_be_positive(library, width, fails):
    set_values(library, "GATE", "min_pulse_width", "rise_constraint", [[width] * 4])
    if fails:
        with pytest.raises(VerilogError, match="min_pulse_width of GATE is 0 ns"):
            verilog.latch_module(DLHQ_1, library)
    else:
        assert checks(verilog.latch_module(DLHQ_1, library))[2] == "0.0001"


def test_hold_just_below_zero_prints_without_a_sign(library):
    for table in ("rise_constraint", "fall_constraint"):
        set_values(library, "D", "hold_falling", table, [[-0.00001] * 4] * 4)
    assert checks(verilog.latch_module(DLHQ_1, library))[1] == "0.0000"


# MISSING AND GARBLED LIBERTY

def rename_cell(library):
    child(library, "cell", [DLHQ_1.name])["args"] = ["peral_other_1"]


def remove_pin(library, pin_name):
    child(library, "cell", [DLHQ_1.name])["groups"].remove(pin(library, pin_name))


def remove_timing(library, pin_name, kind):
    pin(library, pin_name)["groups"].remove(timing(library, pin_name, kind))


def remove_table(library, pin_name, kind, table):
    group = timing(library, pin_name, kind)
    group["groups"].remove(child(group, table))


def remove_part(library, pin_name, kind, table, part):
    group = child(timing(library, pin_name, kind), table)
    group["groups"].remove(child(group, part))


ARCS = (("Q", "combinational", "D", ("cell_rise", "cell_fall")),
        ("Q", "rising_edge", "GATE", ("cell_rise", "cell_fall")),
        ("D", "setup_falling", "GATE", ("rise_constraint", "fall_constraint")),
        ("D", "hold_falling", "GATE", ("rise_constraint", "fall_constraint")),
        ("GATE", "min_pulse_width", "GATE", ("rise_constraint",)))
MISSING = {"cell": (rename_cell, "no cell peral_dlhq_1 in the Liberty")}
for pin_name in ("Q", "D", "GATE"):
    MISSING[f"pin_{pin_name}"] = (partial(remove_pin, pin_name=pin_name), f"the Liberty has no pin {pin_name}$")
for pin_name, kind, related, tables in ARCS:
    where = f"the {kind} group of {pin_name} related to {related}"
    MISSING[kind] = (partial(remove_timing, pin_name=pin_name, kind=kind), f"{where} is missing")
    for table in tables:
        MISSING[f"{kind}_{table}"] = (partial(remove_table, pin_name=pin_name, kind=kind, table=table),
                                      f"{where} has no {table}")
        for part in ("values", "index_1"):
            MISSING[f"{kind}_{table}_{part}"] = (
                partial(remove_part, pin_name=pin_name, kind=kind, table=table, part=part),
                f"{where}, {table} has no {part}")


@pytest.mark.parametrize("name", MISSING)
def test_missing_liberty_part_fails(library, name):
    remove, message = MISSING[name]
    remove(library)
    with pytest.raises(VerilogError, match=message):
        verilog.latch_module(DLHQ_1, library)


def test_repeated_timing_group_fails(library):
    pin(library, "D")["groups"].append(timing(library, "D", "setup_falling"))
    with pytest.raises(VerilogError, match="setup_falling group of D related to GATE appears 2 times"):
        verilog.latch_module(DLHQ_1, library)


def last_entry(rows, entry):
    return rows[:-1] + [rows[-1].rsplit(",", 1)[0] + entry]


# Each garble spoils the last row, beyond the grid point and after the largest entries
SHAPE = r"rows of [\d, ]+ values, where its index gives"
GARBLED = {
    "word": (lambda rows: last_entry(rows, ", abc"), "a value that is not a number in values"),
    "empty_entry": (lambda rows: last_entry(rows, ", "), "a value that is not a number in values"),
    "nan": (lambda rows: last_entry(rows, ", nan"), "a value that is not a number in values"),
    "empty_row": (lambda rows: rows[:-1] + [" "], "an empty row in values"),
    "short_row": (lambda rows: last_entry(rows, ""), SHAPE),
    "long_row": (lambda rows: rows[:-1] + [rows[-1] + ", 0.5"], SHAPE),
    "no_rows": (lambda rows: [], "nothing in values"),
}
TABLES = [("Q", "combinational", "cell_fall"), ("Q", "rising_edge", "cell_rise"),
          ("D", "setup_falling", "rise_constraint"), ("D", "hold_falling", "fall_constraint"),
          ("GATE", "min_pulse_width", "rise_constraint")]


@pytest.mark.parametrize("place", TABLES, ids=lambda place: f"{place[1]}_{place[2]}")
@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_table_fails(library, garble, place):
    pin_name, kind, table = place
    spoil, message = GARBLED[garble]
    values = child(child(timing(library, pin_name, kind), table), "values")
    values["args"] = spoil(values["args"])
    with pytest.raises(VerilogError, match=f"{kind} group of {pin_name} related to [A-Z]+, {table} has {message}"):
        verilog.latch_module(DLHQ_1, library)


@pytest.mark.parametrize("place", TABLES[:4], ids=lambda place: f"{place[1]}_{place[2]}")
def test_table_missing_a_row_fails(library, place):
    pin_name, kind, table = place
    values = child(child(timing(library, pin_name, kind), table), "values")
    values["args"] = values["args"][:-1]
    with pytest.raises(VerilogError, match=f"{table} has {SHAPE} [47] by [47]"):
        verilog.latch_module(DLHQ_1, library)


def test_garbled_index_fails(library):
    index = child(child(timing(library, "D", "setup_falling"), "fall_constraint"), "index_2")
    index["args"] = ["0.0186, 0.51636, fast, 2.5074"]
    with pytest.raises(VerilogError, match="fall_constraint has a value that is not a number in index_2"):
        verilog.latch_module(DLHQ_1, library)


def test_table_without_index_2_fails(library):
    group = child(timing(library, "Q", "combinational"), "cell_rise")
    group["groups"].remove(child(group, "index_2"))
    message = "cell_rise has rows of 7, 7, 7, 7, 7, 7, 7 values, where its index gives 1 by 7"
    with pytest.raises(VerilogError, match=message):
        verilog.latch_module(DLHQ_1, library)


def test_delay_table_smaller_than_the_grid_point_fails(library):
    group = child(timing(library, "Q", "rising_edge"), "cell_fall")
    child(group, "index_1")["args"] = ["0.0186"]
    child(group, "index_2")["args"] = ["0.001"]
    set_values(library, "Q", "rising_edge", "cell_fall", [[0.1]])
    with pytest.raises(VerilogError, match="rising_edge group of Q related to GATE, cell_fall is smaller"):
        verilog.latch_module(DLHQ_1, library)


# ICARUS

@pytest.mark.parametrize("flags", [(), ("-gspecify",)], ids=["plain", "specify"])
def test_latch_follows_data_while_gate_is_high_and_holds_after(tmp_path, library, flags):
    _, output = icarus(tmp_path, verilog.latch_module(DLHQ_1, library), BENCH, *flags)
    lines = [line for line in output if line.split()[0] in ("open", "follows", "holds", "opens")]
    assert lines == ["open 1", "follows 0", "holds 0", "opens 1"]


def test_icarus_applies_the_path_delays_with_specify(tmp_path, library):
    _, output = icarus(tmp_path, verilog.latch_module(DLHQ_1, library), DELAY_BENCH, "-gspecify")
    changes = [line.split()[1:] for line in output if line.startswith("Q ")]
    assert [value for value, _ in changes] == ["1", "0", "1", "0"]
    # D rises at 2 and falls at 4, GATE opens on D high at 8 and on D low at 12
    expected = [2 + 0.1619, 4 + 0.1551, 8 + 0.1975, 12 + 0.2007]
    assert [float(time) for _, time in changes] == pytest.approx(expected, abs=0.0011)


# Icarus 13 parses $setuphold and $width but does not run them: it warns once for each at
# compile time, and a bench that changes D inside the setup window prints no violation. If a
# later Icarus reports the violation, this test fails and should become the violation test.
def test_icarus_skips_the_timing_checks(tmp_path, library):
    text = verilog.latch_module(DLHQ_1, library)
    check_lines = {number for number, line in enumerate(text.splitlines(), 1) if line.strip().startswith("$")}
    assert len(check_lines) == 2
    for name, before in (("inside", SETUP / 2), ("outside", 10 * SETUP)):
        warnings, output = icarus(tmp_path / name, text, setup_bench(before), "-gspecify")
        warned = {int(match) for match in re.findall(r"latch\.v:(\d+): warning: Timing checks are not supported",
                                                     warnings)}
        assert warned == check_lines, warnings
        assert [line for line in output if "$finish called" not in line] == ["stored 1"], name


# CLOCK GATE

# The numbers of clock_gate_data in tests/test_clock_gating.py, worked out by hand from its formulas
GATE_SPECIFY = ["    (posedge CLK => (GCLK : CLK)) = (0.1653, 0.1590);",
                "    (negedge CLK => (GCLK : CLK)) = (0.1653, 0.1590);",
                "    $setuphold(posedge CLK, posedge GATE, 0.7154, 0.2185);",
                "    $setuphold(posedge CLK, negedge GATE, 0.8704, 0.2781);",
                "    $width(posedge CLK, 1.6144);",
                "    $width(negedge CLK, 1.8952);"]


@pytest.fixture
def gate_library():
    return parse(clock_gate_liberty())


def gate_pin(library, name):
    return child(child(library, "cell", [DLCLKP_1.name]), "pin", [name])


def gate_timing(library, pin_name, kind):
    return child(gate_pin(library, pin_name), "timing", timing_type=kind)


def set_gate_values(library, pin_name, kind, table, rows):
    values = child(child(gate_timing(library, pin_name, kind), table), "values")
    values["args"] = [", ".join(str(value) for value in row) for row in rows]


def gate_checks(text):
    return {edge: (setup, hold) for edge, setup, hold
            in re.findall(r"\$setuphold\(posedge CLK, (\w+) GATE, (\S+), (\S+)\);", text)}


def gate_widths(text):
    return dict(re.findall(r"\$width\((\w+) CLK, (\S+)\);", text))


def test_clock_gate_module_carries_the_liberty_timing(gate_library):
    text = verilog.clock_gate_module(DLCLKP_1, gate_library)
    lines = text.splitlines()
    assert lines[:2] == ["// peral_dlclkp_1, written by peral.verilog from the typical Liberty.", "`timescale 1ns/1ps"]
    assert "module peral_dlclkp_1 (GCLK, GATE, CLK);" in lines
    assert "  reg enable;" in lines and "  assign GCLK = CLK & enable;" in lines
    assert specify(text) == GATE_SPECIFY


def test_clock_gate_with_another_input_fails(gate_library):
    cell = Cell("peral_dlclkp_1", outputs=("GCLK",), inputs=("GATE", "CLK", "SCE"), clock_gate=("GATE", "CLK"))
    with pytest.raises(VerilogError, match="exactly the inputs GATE and CLK and one output"):
        verilog.clock_gate_module(cell, gate_library)


# The peak goes into one table and must reach only the check of that edge, where the other
# table keeps its own largest entry.
@pytest.mark.parametrize("position", [(0, 0), (LAST, LAST), (0, LAST), (LAST, 0)],
                         ids=lambda position: f"row{position[0]}_column{position[1]}")
@pytest.mark.parametrize("table, edge", [("rise_constraint", "posedge"), ("fall_constraint", "negedge")])
@pytest.mark.parametrize("kind, index", [("setup_rising", 0), ("hold_rising", 1)])
def test_clock_gate_check_is_the_largest_entry_of_its_edge(gate_library, kind, index, table, edge, position):
    before = gate_checks(verilog.clock_gate_module(DLCLKP_1, gate_library))
    rows = [[0.01 + 0.001 * (SIZE * i + j) for j in range(SIZE)] for i in range(SIZE)]
    rows[position[0]][position[1]] = 0.9437
    set_gate_values(gate_library, "GATE", kind, table, rows)
    after = gate_checks(verilog.clock_gate_module(DLCLKP_1, gate_library))
    other = "negedge" if edge == "posedge" else "posedge"
    assert after[edge][index] == "0.9437"
    assert after[edge][1 - index] == before[edge][1 - index]
    assert after[other] == before[other]


@pytest.mark.parametrize("table, phase", [("rise_constraint", "posedge"), ("fall_constraint", "negedge")])
@pytest.mark.parametrize("position", [0, LAST], ids=["first_slew", "last_slew"])
def test_clock_gate_width_is_the_largest_entry_of_its_phase(gate_library, table, phase, position):
    before = gate_widths(verilog.clock_gate_module(DLCLKP_1, gate_library))
    rows = [[0.2 + 0.01 * index for index in range(SIZE)]]
    rows[0][position] = 2.2917
    set_gate_values(gate_library, "CLK", "min_pulse_width", table, rows)
    after = gate_widths(verilog.clock_gate_module(DLCLKP_1, gate_library))
    assert after[phase] == "2.2917"
    assert [after[edge] for edge in after if edge != phase] == [before[edge] for edge in before if edge != phase]


@pytest.mark.parametrize("table, edge", [("rise_constraint", "posedge"), ("fall_constraint", "negedge")])
@pytest.mark.parametrize("hold, fails", [(-0.2, True), (-0.1999, False)])
def test_clock_gate_setup_and_hold_must_leave_a_window(gate_library, table, edge, hold, fails):
    set_gate_values(gate_library, "GATE", "setup_rising", table, [[0.2] * SIZE] * SIZE)
    set_gate_values(gate_library, "GATE", "hold_rising", table, [[hold] * SIZE] * SIZE)
    if fails:
        with pytest.raises(VerilogError, match=f"of {edge} GATE leave no window at CLK rising"):
            verilog.clock_gate_module(DLCLKP_1, gate_library)
    else:
        checks = gate_checks(verilog.clock_gate_module(DLCLKP_1, gate_library))
        assert checks[edge] == ("0.2000", "-0.1999")


@pytest.mark.parametrize("table, phase", [("rise_constraint", "high"), ("fall_constraint", "low")])
@pytest.mark.parametrize("width, fails", [(0.0, True), (0.0001, False)])
def test_clock_gate_width_must_be_positive(gate_library, table, phase, width, fails):
    set_gate_values(gate_library, "CLK", "min_pulse_width", table, [[width] * SIZE])
    if fails:
        with pytest.raises(VerilogError, match=f"min_pulse_width of CLK {phase} is 0 ns"):
            verilog.clock_gate_module(DLCLKP_1, gate_library)
    else:
        assert "0.0001" in gate_widths(verilog.clock_gate_module(DLCLKP_1, gate_library)).values()


GATE_PARTS = (("GCLK", "combinational", ("cell_rise", "cell_fall")),
              ("GATE", "setup_rising", ("rise_constraint", "fall_constraint")),
              ("GATE", "hold_rising", ("rise_constraint", "fall_constraint")),
              ("CLK", "min_pulse_width", ("rise_constraint", "fall_constraint")))


@pytest.mark.parametrize("pin_name, kind", [(pin_name, kind) for pin_name, kind, _ in GATE_PARTS],
                         ids=lambda value: value)
def test_clock_gate_liberty_without_a_group_fails(gate_library, pin_name, kind):
    gate_pin(gate_library, pin_name)["groups"].remove(gate_timing(gate_library, pin_name, kind))
    with pytest.raises(VerilogError, match=f"the {kind} group of {pin_name} related to CLK is missing"):
        verilog.clock_gate_module(DLCLKP_1, gate_library)


@pytest.mark.parametrize("pin_name, kind, table", [(pin_name, kind, table) for pin_name, kind, tables in GATE_PARTS
                                                   for table in tables], ids=lambda value: value)
def test_clock_gate_liberty_without_a_table_fails(gate_library, pin_name, kind, table):
    group = gate_timing(gate_library, pin_name, kind)
    group["groups"].remove(child(group, table))
    with pytest.raises(VerilogError, match=f"the {kind} group of {pin_name} related to CLK has no {table}"):
        verilog.clock_gate_module(DLCLKP_1, gate_library)


def test_clock_gate_liberty_without_the_cell_fails(gate_library):
    child(gate_library, "cell", [DLCLKP_1.name])["args"] = ["peral_other_1"]
    with pytest.raises(VerilogError, match="no cell peral_dlclkp_1 in the Liberty"):
        verilog.clock_gate_module(DLCLKP_1, gate_library)


@pytest.mark.parametrize("flags", [(), ("-gspecify",)], ids=["plain", "specify"])
def test_gated_clock_follows_the_enable_stored_at_the_rising_edge(tmp_path, gate_library, flags):
    warnings, output = icarus(tmp_path, verilog.clock_gate_module(DLCLKP_1, gate_library),
                              CLOCK_GATE_BENCH.read_text(), *flags)
    states = [line for line in output if not line.startswith("GCLK ") and "$finish called" not in line]
    assert states == ["enabled_high 1", "gate_falls_while_high 1", "enabled_low 0", "disabled_high 0",
                      "gate_rises_while_high 0", "disabled_low 0"]
    changes = [line.split()[1:] for line in output if line.startswith("GCLK ")]
    assert [value for value, _ in changes] == ["1", "0"]
    # CLK rises at 2 and falls at 4, and only that pulse passes
    expected = [2 + 0.1653, 4 + 0.1590] if flags else [2, 4]
    assert [float(time) for _, time in changes] == pytest.approx(expected, abs=0.0011)
    if flags:
        assert warnings.count("Timing checks are not supported") == 4, warnings


def test_main_writes_the_clock_gate_from_the_liberty(tmp_path, monkeypatch, gate_library):
    monkeypatch.setattr(verilog, "CELLS", {DLCLKP_1.name: DLCLKP_1})
    path = tmp_path / "peral_tt.lib"
    path.write_text(clock_gate_liberty())
    verilog.main(["--liberty", str(path), "--out", str(tmp_path / "verilog")])
    expected = verilog.clock_gate_module(DLCLKP_1, gate_library)
    assert (tmp_path / "verilog" / "peral_dlclkp_1.v").read_text() == expected


# TIE CELL

def tie_liberty_text():
    return liberty.library("tt", [TIE_DATA], {TIEHL.name: TIE_LEF})


@pytest.fixture
def tie_library():
    return parse(tie_liberty_text())


def tie_pin(library, name):
    return child(child(library, "cell", [TIEHL.name]), "pin", [name])


def test_tie_module_assigns_the_levels(tie_library):
    assert verilog.tie_module(TIEHL, tie_library) == TIE_MODULE


@pytest.mark.parametrize("flags", [(), ("-gspecify",)], ids=["plain", "specify"])
def test_tie_module_drives_its_levels_in_icarus(tmp_path, tie_library, flags):
    _, output = icarus(tmp_path, verilog.tie_module(TIEHL, tie_library), TIE_BENCH, *flags)
    assert [line for line in output if line.startswith("levels")] == ["levels 1 0"]


@pytest.mark.parametrize("pin_name, function, message", [
    ("HI", "0", "gives HI the function '0', not \"1\""),
    ("LO", "1", "gives LO the function '1', not \"0\""),
    ("LO", None, "gives LO no function, where its level is 0"),
], ids=["HI low", "LO high", "LO without function"])
def test_tie_liberty_of_other_levels_fails(tie_library, pin_name, function, message):
    attributes = tie_pin(tie_library, pin_name)["attributes"]
    if function is None:
        del attributes["function"]
    else:
        attributes["function"] = function
    with pytest.raises(VerilogError, match=message):
        verilog.tie_module(TIEHL, tie_library)


def test_tie_liberty_without_a_pin_fails(tie_library):
    child(tie_library, "cell", [TIEHL.name])["groups"].remove(tie_pin(tie_library, "LO"))
    with pytest.raises(VerilogError, match="the Liberty has no pin LO"):
        verilog.tie_module(TIEHL, tie_library)


def test_tie_liberty_without_the_cell_fails(tie_library):
    child(tie_library, "cell", [TIEHL.name])["args"] = ["peral_other_1"]
    with pytest.raises(VerilogError, match="no cell peral_tiehl in the Liberty"):
        verilog.tie_module(TIEHL, tie_library)


def test_tie_cell_with_an_input_fails(tie_library):
    cell = Cell("peral_tiehl", outputs=("HI", "LO"), inputs=("A",), levels={"HI": 1, "LO": 0})
    with pytest.raises(VerilogError, match="a tie cell has no input, not A"):
        verilog.tie_module(cell, tie_library)


# MAIN

def test_main_writes_the_tie_cell_from_the_liberty(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "CELLS", {TIEHL.name: TIEHL})
    path = tmp_path / "peral_tt.lib"
    path.write_text(tie_liberty_text())
    verilog.main(["--liberty", str(path), "--out", str(tmp_path / "verilog")])
    assert (tmp_path / "verilog" / "peral_tiehl.v").read_text() == TIE_MODULE


def test_main_writes_the_latch_from_the_liberty(tmp_path, monkeypatch, library):
    monkeypatch.setattr(verilog, "CELLS", {DLHQ_1.name: DLHQ_1})
    verilog.main(["--liberty", str(LATCH_LIBERTY), "--out", str(tmp_path)])
    assert (tmp_path / "peral_dlhq_1.v").read_text() == verilog.latch_module(DLHQ_1, library)


def test_main_fails_for_a_liberty_without_the_latch(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "CELLS", {DLHQ_1.name: DLHQ_1})
    liberty = tmp_path / "other.lib"
    liberty.write_text(LATCH_LIBERTY.read_text().replace("cell (peral_dlhq_1)", "cell (peral_other_1)"))
    with pytest.raises(SystemExit, match="verilog: no cell peral_dlhq_1 in the Liberty"):
        verilog.main(["--liberty", str(liberty), "--out", str(tmp_path / "verilog")])
    assert not (tmp_path / "verilog" / "peral_dlhq_1.v").exists()
