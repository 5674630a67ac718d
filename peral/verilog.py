import argparse
import sys
from pathlib import Path

from peral.cells import CELLS
from peral.liberty import LibertyError, parse

# Specify delays are the Liberty entry at this (input slew, load) grid point.
POINT = (1, 1)


class VerilogError(Exception):
    pass


def expression(function):
    return function.replace("!", "~")


def values(group):
    found = [child for child in group["groups"] if child["name"] == "values"]
    if not found:
        raise VerilogError(f"a {group['name']} table has no values")
    text = found[0]["args"]
    return [[float(value) for value in row.replace("\\", " ").split(",") if value.strip()] for row in text]


def arcs(library, cell):
    found = {}
    cells = [group for group in library["groups"] if group["name"] == "cell" and group["args"] == [cell.name]]
    if not cells:
        raise VerilogError(f"no cell {cell.name} in the Liberty")
    for pin in cells[0]["groups"]:
        if pin["name"] != "pin":
            continue
        for timing in (group for group in pin["groups"] if group["name"] == "timing"):
            related = timing["attributes"].get("related_pin")
            delays = {}
            for kind in ("cell_rise", "cell_fall"):
                tables = [group for group in timing["groups"] if group["name"] == kind]
                if not tables:
                    raise VerilogError(f"{cell.name}: {related} to {pin['args'][0]} has no {kind}")
                rows = values(tables[0])
                delays[kind] = rows[POINT[0]][POINT[1]]
            found[(related, pin["args"][0])] = (delays["cell_rise"], delays["cell_fall"])
    return found


def module(cell, library):
    (output, function), = cell.function.items()
    delays = arcs(library, cell)
    lines = [f"// {cell.name}, written by peral.verilog from the typical Liberty.",
             "`timescale 1ns/1ps",
             "",
             f"module {cell.name} ({', '.join(cell.outputs + cell.inputs)});",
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
        # 0.1 ps steps, so a rebuild on another host gives the same text
        lines.append(f"    ({pin} => {output}) = ({rise:.4f}, {fall:.4f});")
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def latch_module(cell):
    """A level-sensitive latch. Its specify block waits for the latch's Liberty."""
    data, enable = cell.latch
    (output,) = cell.outputs
    if set(cell.inputs) != {data, enable}:
        raise VerilogError(f"{cell.name}: a latch has exactly the inputs {data} and {enable}")
    return "\n".join([
        f"// {cell.name}, written by peral.verilog from the cell description.",
        "`timescale 1ns/1ps",
        "",
        f"module {cell.name} ({', '.join(cell.outputs + cell.inputs)});",
        f"  output reg {output};",
        f"  input {', '.join(cell.inputs)};",
        "",
        f"  always @({data} or {enable})",
        f"    if ({enable})",
        f"      {output} = {data};",
        "endmodule",
    ]) + "\n"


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
            if cell.function:
                text = module(cell, library)
            elif cell.latch:
                text = latch_module(cell)
            else:
                continue
            target = Path(options.out) / f"{name}.v"
            target.write_text(text)
            print(f"wrote {target}")
    except (LibertyError, VerilogError) as error:
        sys.exit(f"verilog: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
