import argparse
import math
import sys
from pathlib import Path

from peral import line_end, pulldown
from peral.cells import CELLS
from peral.liberty import LibertyError, parse

# Specify delays are the Liberty entry at this (input slew, load) grid point.
POINT = (1, 1)


class VerilogError(Exception):
    pass


def expression(function):
    return function.replace("!", "~")


def nanoseconds(value):
    # 0.1 ps steps, so a rebuild on another host gives the same text. Adding 0.0 turns a
    # rounded -0.0 into 0.0, so a hold just below zero does not print as -0.0000.
    return f"{round(value, 4) + 0.0:.4f}"


# LIBERTY GROUPS

def subgroups(group, name):
    return [child for child in group["groups"] if child["name"] == name]


def liberty_cell(library, cell):
    found = [group for group in subgroups(library, "cell") if group["args"] == [cell.name]]
    if not found:
        raise VerilogError(f"no cell {cell.name} in the Liberty")
    if len(found) > 1:
        raise VerilogError(f"{len(found)} cells {cell.name} in the Liberty")
    return found[0]


def liberty_pin(group, cell, name):
    found = [pin for pin in subgroups(group, "pin") if pin["args"] == [name]]
    if not found:
        raise VerilogError(f"{cell.name}: the Liberty has no pin {name}")
    return found[0]


def timing(pin, cell, related, kind):
    where = f"{cell.name}: the {kind} group of {pin['args'][0]} related to {related}"
    found = [group for group in subgroups(pin, "timing")
             if group["attributes"].get("related_pin") == related
             and group["attributes"].get("timing_type", "combinational") == kind]
    if not found:
        raise VerilogError(f"{where} is missing")
    if len(found) > 1:
        raise VerilogError(f"{where} appears {len(found)} times")
    return found[0], where


# LIBERTY TABLES

def numbers(group, name, where):
    found = subgroups(group, name)
    if not found:
        raise VerilogError(f"{where} has no {name}")
    rows = []
    for text in found[0]["args"]:
        if not text.strip():
            raise VerilogError(f"{where} has an empty row in {name}")
        try:
            row = [float(value) for value in text.replace("\\", " ").split(",")]
        except ValueError:
            row = None
        if row is None or not all(math.isfinite(value) for value in row):
            raise VerilogError(f"{where} has a value that is not a number in {name} {text!r}")
        rows.append(row)
    if not rows:
        raise VerilogError(f"{where} has nothing in {name}")
    return rows


def length(group, name, where):
    return sum(len(row) for row in numbers(group, name, where))


def values(group, where):
    # The size is taken from the table's own index, which peral.liberty always writes, so a
    # table that leaves its index to the template fails here.
    rows = numbers(group, "values", where)
    if subgroups(group, "index_2"):
        size = (length(group, "index_1", where), length(group, "index_2", where))
    else:
        size = (1, length(group, "index_1", where))
    if len(rows) != size[0] or any(len(row) != size[1] for row in rows):
        found = ", ".join(str(len(row)) for row in rows)
        raise VerilogError(f"{where} has rows of {found} values, where its index gives {size[0]} by {size[1]}")
    return rows


def table(group, name, where):
    found = subgroups(group, name)
    if not found:
        raise VerilogError(f"{where} has no {name}")
    return values(found[0], f"{where}, {name}")


def delay(group, name, where):
    rows = table(group, name, where)
    if len(rows) <= POINT[0] or len(rows[0]) <= POINT[1]:
        raise VerilogError(f"{where}, {name} is smaller than the grid point {POINT}")
    return rows[POINT[0]][POINT[1]]


def largest(group, names, where):
    return max(value for name in names for row in table(group, name, where) for value in row)


def arcs(library, cell):
    found = {}
    for pin in subgroups(liberty_cell(library, cell), "pin"):
        for group in subgroups(pin, "timing"):
            related = group["attributes"].get("related_pin")
            where = f"{cell.name}: {related} to {pin['args'][0]}"
            found[(related, pin["args"][0])] = (delay(group, "cell_rise", where), delay(group, "cell_fall", where))
    return found


# MODULES

def module_head(cell, ports):
    return [f"// {cell.name}, written by peral.verilog from the typical Liberty.", "`timescale 1ns/1ps", "",
            f"module {cell.name} ({', '.join(ports)});"]


def module(cell, library):
    (output, function), = cell.function.items()
    delays = arcs(library, cell)
    lines = module_head(cell, cell.outputs + cell.inputs) + [
             f"  output {', '.join(cell.outputs)};",
             f"  input {', '.join(cell.inputs)};",
             "",
             f"  assign {output} = {expression(function)};",
             "",
             "  specify"]
    for pin in cell.inputs:
        if (pin, output) not in delays:
            raise VerilogError(f"{cell.name}: the Liberty has no arc from {pin} to {output}")
        rise, fall = delays[(pin, output)]
        lines.append(f"    ({pin} => {output}) = ({nanoseconds(rise)}, {nanoseconds(fall)});")
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def latch_module(cell, library):
    data, enable = cell.latch
    (output,) = cell.outputs
    if set(cell.inputs) != {data, enable}:
        raise VerilogError(f"{cell.name}: a latch has exactly the inputs {data} and {enable}")

    # Liberty groups
    group = liberty_cell(library, cell)
    output_pin = liberty_pin(group, cell, output)
    data_pin = liberty_pin(group, cell, data)
    through, through_where = timing(output_pin, cell, data, "combinational")
    opening, opening_where = timing(output_pin, cell, enable, "rising_edge")
    setup_group, setup_where = timing(data_pin, cell, enable, "setup_falling")
    hold_group, hold_where = timing(data_pin, cell, enable, "hold_falling")
    width_group, width_where = timing(liberty_pin(group, cell, enable), cell, enable, "min_pulse_width")

    # A specify block cannot follow the slews, so each check takes the worst entry over every
    # slew and both data edges. A negative hold is kept, because $setuphold accepts one.
    both = ("rise_constraint", "fall_constraint")
    setup = largest(setup_group, both, setup_where)
    hold = largest(hold_group, both, hold_where)
    width = largest(width_group, ("rise_constraint",), width_where)
    if setup + hold <= 0:
        raise VerilogError(f"{cell.name}: setup {setup:g} ns and hold {hold:g} ns leave no window "
                           f"at {enable} falling")
    if width <= 0:
        raise VerilogError(f"{cell.name}: the min_pulse_width of {enable} is {width:g} ns, not positive")

    paths = ((f"{data} => {output}", through, through_where),
             (f"posedge {enable} => ({output} +: {data})", opening, opening_where))
    lines = module_head(cell, cell.outputs + cell.inputs) + [
             f"  output reg {output};",
             f"  input {', '.join(cell.inputs)};",
             "",
             f"  always @({data} or {enable})",
             f"    if ({enable})",
             f"      {output} = {data};",
             "",
             "  specify"]
    for path, arc, where in paths:
        rise, fall = delay(arc, "cell_rise", where), delay(arc, "cell_fall", where)
        lines.append(f"    ({path}) = ({nanoseconds(rise)}, {nanoseconds(fall)});")
    lines += [f"    $setuphold(negedge {enable}, {data}, {nanoseconds(setup)}, {nanoseconds(hold)});",
              f"    $width(posedge {enable}, {nanoseconds(width)});",
              "  endspecify",
              "endmodule"]
    return "\n".join(lines) + "\n"


def clock_gate_module(cell, library):
    enable, clock = cell.clock_gate
    if set(cell.inputs) != {enable, clock} or len(cell.outputs) != 1:
        raise VerilogError(f"{cell.name}: a clock gate has exactly the inputs {enable} and {clock} and one output")
    (output,) = cell.outputs

    # Liberty groups
    group = liberty_cell(library, cell)
    through, through_where = timing(liberty_pin(group, cell, output), cell, clock, "combinational")
    enable_pin = liberty_pin(group, cell, enable)
    setup_group, setup_where = timing(enable_pin, cell, clock, "setup_rising")
    hold_group, hold_where = timing(enable_pin, cell, clock, "hold_rising")
    width_group, width_where = timing(liberty_pin(group, cell, clock), cell, clock, "min_pulse_width")

    # Each check takes the worst entry over every slew of the table for its edge, as in the latch.
    checks = []
    for edge, table_name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        setup = largest(setup_group, (table_name,), setup_where)
        hold = largest(hold_group, (table_name,), hold_where)
        if setup + hold <= 0:
            raise VerilogError(f"{cell.name}: setup {setup:g} ns and hold {hold:g} ns of {edge} {enable} "
                               f"leave no window at {clock} rising")
        checks.append(f"    $setuphold(posedge {clock}, {edge} {enable}, {nanoseconds(setup)}, {nanoseconds(hold)});")
    for edge, table_name, phase in (("posedge", "rise_constraint", "high"), ("negedge", "fall_constraint", "low")):
        width = largest(width_group, (table_name,), width_where)
        if width <= 0:
            raise VerilogError(f"{cell.name}: the min_pulse_width of {clock} {phase} is {width:g} ns, not positive")
        checks.append(f"    $width({edge} {clock}, {nanoseconds(width)});")

    rise, fall = delay(through, "cell_rise", through_where), delay(through, "cell_fall", through_where)
    lines = module_head(cell, cell.outputs + cell.inputs) + [
             f"  output {output};",
             f"  input {', '.join(cell.inputs)};",
             "  reg enable;",
             "",
             f"  always @({clock} or {enable})",
             f"    if (!{clock})",
             f"      enable = {enable};",
             "",
             f"  assign {output} = {clock} & enable;",
             "",
             "  specify",
             f"    (posedge {clock} => ({output} : {clock})) = ({nanoseconds(rise)}, {nanoseconds(fall)});",
             f"    (negedge {clock} => ({output} : {clock})) = ({nanoseconds(rise)}, {nanoseconds(fall)});",
             *checks,
             "  endspecify",
             "endmodule"]
    return "\n".join(lines) + "\n"


def tie_module(cell, library):
    """Constant outputs, as the Liberty's functions give them. There is no path, so no specify block."""
    group = liberty_cell(library, cell)
    if cell.inputs:
        raise VerilogError(f"{cell.name}: a tie cell has no input, not {', '.join(cell.inputs)}")
    assigns = []
    for output in cell.outputs:
        level = cell.levels.get(output)
        if level not in (0, 1):
            raise VerilogError(f"{cell.name}: output {output} has no level 0 or 1")
        function = liberty_pin(group, cell, output)["attributes"].get("function")
        if function is None:
            raise VerilogError(f"{cell.name}: the Liberty gives {output} no function, where its level is {level}")
        if function != str(level):
            raise VerilogError(f"{cell.name}: the Liberty gives {output} the function {function!r}, not \"{level}\"")
        assigns.append(f"  assign {output} = 1'b{level};")
    lines = module_head(cell, cell.outputs) + [
             f"  output {', '.join(cell.outputs)};",
             "",
             *assigns,
             "endmodule"]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.verilog")
    parser.add_argument("--liberty", default="build/lib/peral_tt.lib")
    parser.add_argument("--out", default="build/verilog")
    options = parser.parse_args(arguments)
    path = Path(options.liberty)
    try:
        if not path.is_file():
            raise VerilogError(f"{path}: no Liberty")
        library = parse(path.read_text())
        Path(options.out).mkdir(parents=True, exist_ok=True)
        for name, cell in CELLS.items():
            # a line-end cell has a function too, for its sense output
            if cell.precharge:
                text = line_end.verilog_module(cell, library)
            elif cell.function:
                text = module(cell, library)
            elif cell.latch:
                text = latch_module(cell, library)
            elif cell.clock_gate:
                text = clock_gate_module(cell, library)
            elif cell.levels:
                text = tie_module(cell, library)
            elif cell.pulldowns:
                text = pulldown.verilog_module(cell, library)
            else:
                continue
            target = Path(options.out) / f"{name}.v"
            target.write_text(text)
            print(f"wrote {target}")
    except (LibertyError, VerilogError) as error:
        sys.exit(f"verilog: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
