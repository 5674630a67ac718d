import argparse
import json
import re
import sys
from pathlib import Path

from peral import line_end, pulldown
from peral.cells import CELLS, input_states
from peral.simulation import LOADS, SLEWS
from peral.sequential import CONSTRAINT_SLEWS

CONSTRAINT_TEMPLATE = f"constraint_{len(CONSTRAINT_SLEWS)}x{len(CONSTRAINT_SLEWS)}"
WIDTH_TEMPLATE = f"width_{len(CONSTRAINT_SLEWS)}"

HEADER = """library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : {max_slew};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_7x7) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  power_lut_template (energy_7x7) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  lu_table_template ({constraint_template}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{constraint_slews}");
    index_2 ("{constraint_slews}");
  }}
  lu_table_template ({width_template}) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{constraint_slews}");
  }}
  power_lut_template (passive_7) {{
    variable_1 : input_transition_time;
    index_1 ("{slews}");
  }}
"""


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def cell_size(lef):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.MULTILINE)
    if not match:
        raise LibertyError(f"{lef}: no SIZE")
    return float(match.group(1)), float(match.group(2))


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def cell_head(name, area, leakage, attributes=()):
    """A cell group's opening lines: its area, the mean leakage, any further attributes and every leakage state."""
    mean = sum(state["power"] for state in leakage) / len(leakage)
    lines = [f"  cell ({name}) {{", f"    area : {number(area)};", f"    cell_leakage_power : {number(mean)};",
             *attributes]
    for state in leakage:
        lines += ["    leakage_power () {", f"      value : {number(state['power'])};",
                  f'      when : "{when(state["state"])}";', "    }"]
    return lines


def table(kind, template, rows, slews, loads):
    lines = [f"        {kind} ({template}) {{",
             f'          index_1 ("{", ".join(number(s) for s in slews)}");',
             f'          index_2 ("{", ".join(number(c) for c in loads)}");',
             "          values ( \\"]
    body = ['            "' + ", ".join(number(value) for value in row) + '"' for row in rows]
    lines.append(", \\\n".join(body) + " \\")
    lines += ["          );", "        }"]
    return lines


def grid(data, pin, figure, points=None):
    slews, loads = data["slews"], data["loads"]
    values = [point[figure] for point in (points if points is not None else data["pins"][pin]["table"])]
    if len(values) != len(slews) * len(loads):
        raise LibertyError(f"{data['cell']}: {pin} has {len(values)} points, not {len(slews) * len(loads)}")
    return [values[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]


def row_table(kind, template, values, index):
    if len(values) != len(index):
        raise LibertyError(f"a {kind} table has {len(values)} values for {len(index)} index points")
    return [f"        {kind} ({template}) {{",
            f'          index_1 ("{", ".join(number(value) for value in index)}");',
            f'          values ("{", ".join(number(value) for value in values)}");',
            "        }"]


def square_table(kind, template, rows, index):
    if len(rows) != len(index) or any(len(row) != len(index) for row in rows):
        raise LibertyError(f"a {kind} table is not {len(index)} by {len(index)}")
    return table(kind, template, rows, index, index)


def cell_group(data, lef):
    cell = CELLS[data["cell"]]
    width, height = cell_size(lef)
    leakage = data["leakage"]
    if len(leakage) != len(input_states(cell)):
        raise LibertyError(f"{cell.name}: {len(leakage)} leakage states, not the {len(input_states(cell))} "
                           f"legal states of {len(cell.inputs)} inputs")
    lines = cell_head(cell.name, width * height, leakage)
    (output, function), = cell.function.items()
    lines += [f"    pin ({output}) {{", '      direction : "output";', f'      function : "{function}";',
              f"      max_capacitance : {number(data['loads'][-1])};"]
    for pin in cell.inputs:
        entry = data["pins"][pin]
        sense = ("negative_unate" if entry["inverting"] else "positive_unate") if entry["unate"] else "non_unate"
        lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
                  "        timing_type : combinational;"]
        for kind, figure in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                             ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
            lines += table(kind, "delay_7x7", grid(data, pin, figure), data["slews"], data["loads"])
        lines += ["      }", "      internal_power () {", f'        related_pin : "{pin}";']
        for kind, figure in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
            lines += table(kind, "energy_7x7", grid(data, pin, figure), data["slews"], data["loads"])
        lines += ["      }"]
    lines.append("    }")
    for pin in cell.inputs:
        entry = data["pins"][pin]
        rise, fall = entry["rise_capacitance"], entry["fall_capacitance"]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(data['slews'][-1])};", "    }"]
    lines.append("  }")
    return lines


def latch_group(data, lef):
    cell = CELLS[data["cell"]]
    width, height = cell_size(lef)
    pin_data, enable, output = data["latch"]["data"], data["latch"]["enable"], data["latch"]["output"]
    if (pin_data, enable) != tuple(cell.latch) or (output,) != tuple(cell.outputs):
        raise LibertyError(f"{cell.name}: characterised as a latch of other pins")
    leakage = data["leakage"]
    if len(leakage) != 6:
        raise LibertyError(f"{cell.name}: {len(leakage)} leakage states, not the six a latch has")
    slews, constraint = data["slews"], data["constraint_slews"]
    lines = cell_head(cell.name, width * height, leakage)
    lines += ["    latch (IQ, IQN) {", f'      data_in : "{pin_data}";', f'      enable : "{enable}";', "    }"]

    # output
    lines += [f"    pin ({output}) {{", '      direction : "output";', '      function : "IQ";',
              f"      max_capacitance : {number(data['loads'][-1])};"]
    for pin, sense, kind in ((pin_data, "positive_unate", "combinational"), (enable, "non_unate", "rising_edge")):
        points = data["arcs"][pin]
        lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
                  f"        timing_type : {kind};"]
        for table_kind, figure in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                                   ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
            lines += table(table_kind, "delay_7x7", grid(data, pin, figure, points), slews, data["loads"])
        lines.append("      }")
    for pin in (pin_data, enable):
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        for table_kind, figure in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
            lines += table(table_kind, "energy_7x7", grid(data, pin, figure, data["arcs"][pin]), slews, data["loads"])
        lines.append("      }")
    lines.append("    }")

    # inputs
    for pin in (pin_data, enable):
        entry = data["pins"][pin]
        rise, fall = entry["rise_capacitance"], entry["fall_capacitance"]
        lines += [f"    pin ({pin}) {{", '      direction : "input";']
        if pin == enable:
            lines.append("      clock : true;")
        lines += [f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(slews[-1])};"]
        if pin == pin_data:
            for figure, kind in (("setup", "setup_falling"), ("hold", "hold_falling")):
                lines += ["      timing () {", f'        related_pin : "{enable}";', f"        timing_type : {kind};"]
                for sense in ("rise", "fall"):
                    lines += square_table(f"{sense}_constraint", CONSTRAINT_TEMPLATE, data[figure][sense], constraint)
                lines.append("      }")
        else:
            lines += ["      timing () {", f'        related_pin : "{enable}";', "        timing_type : min_pulse_width;"]
            lines += row_table("rise_constraint", WIDTH_TEMPLATE, data["width"], constraint)
            lines.append("      }")
        for stored in ("0", "1"):
            points = data["passive"][pin][stored]
            if pin == pin_data:
                condition = f"!{enable}&{output}" if stored == "1" else f"!{enable}&!{output}"
            else:
                condition = f"{pin_data}&{output}" if stored == "1" else f"!{pin_data}&!{output}"
            lines += ["      internal_power () {", f'        when : "{condition}";']
            for table_kind, figure in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
                lines += row_table(table_kind, "passive_7", [point[figure] for point in points], slews)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def characterised(data, *keys):
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise LibertyError(f"{data['cell']}: no {' '.join(keys[:depth + 1])} in the characterisation")
        value = value[key]
    return value


def passive_group(condition, points, slews):
    lines = ["      internal_power () {", f'        when : "{condition}";']
    for kind, figure in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
        lines += row_table(kind, "passive_7", [point[figure] for point in points], slews)
    return lines + ["      }"]


def capacitances(data, pin):
    rise = characterised(data, "pins", pin, "rise_capacitance")
    fall = characterised(data, "pins", pin, "fall_capacitance")
    return [f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
            f"      fall_capacitance : {number(fall)};", f"      max_transition : {number(data['slews'][-1])};"]


def clock_gate_group(data, lef):
    cell = CELLS[data["cell"]]
    width, height = cell_size(lef)
    if not cell.clock_gate or len(cell.outputs) != 1:
        raise LibertyError(f"{cell.name}: not a clock gate of one output")
    enable, clock = cell.clock_gate
    (output,) = cell.outputs
    pins = characterised(data, "clock_gate")
    if (pins.get("enable"), pins.get("clock"), pins.get("output")) != (enable, clock, output):
        raise LibertyError(f"{cell.name}: characterised as a clock gate of other pins")
    leakage = characterised(data, "leakage")
    if len(leakage) != 6:
        raise LibertyError(f"{cell.name}: {len(leakage)} leakage states, not the six a clock gate has")
    for state in leakage:
        if set(state["state"]) != {enable, clock, output}:
            raise LibertyError(f"{cell.name}: a leakage state sets {when(state['state'])}, "
                               f"not exactly {clock}, {enable} and {output}")
    slews, loads, constraint = data["slews"], data["loads"], data["constraint_slews"]
    lines = cell_head(cell.name, width * height, leakage,
                      attributes=('    clock_gating_integrated_cell : "latch_posedge";',))

    # enable latch, transparent while the clock is low
    lines += [f'    statetable ("{clock} {enable}", "int_{enable}") {{',
              '      table : "L L : - : L ,\\',
              '               L H : - : H ,\\',
              '               H - : - : N ";',
              "    }",
              f"    pin (int_{enable}) {{", '      direction : "internal";',
              f'      internal_node : "int_{enable}";', "    }"]

    # output
    points = characterised(data, "arcs", clock)
    lines += [f"    pin ({output}) {{", '      direction : "output";', "      clock_gate_out_pin : true;",
              f'      state_function : "{clock} * int_{enable}";',
              f"      max_capacitance : {number(loads[-1])};",
              "      timing () {", f'        related_pin : "{clock}";', "        timing_sense : positive_unate;",
              "        timing_type : combinational;"]
    for kind, figure in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                         ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
        lines += table(kind, "delay_7x7", grid(data, clock, figure, points), slews, loads)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{clock}";']
    for kind, figure in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
        lines += table(kind, "energy_7x7", grid(data, clock, figure, points), slews, loads)
    lines += ["      }", "    }"]

    # clock
    lines += [f"    pin ({clock}) {{", '      direction : "input";', "      clock : true;",
              "      clock_gate_clock_pin : true;", *capacitances(data, clock),
              "      timing () {", f'        related_pin : "{clock}";', "        timing_type : min_pulse_width;"]
    lines += row_table("rise_constraint", WIDTH_TEMPLATE, characterised(data, "width", "high"), constraint)
    lines += row_table("fall_constraint", WIDTH_TEMPLATE, characterised(data, "width", "low"), constraint)
    lines.append("      }")
    # The runs toggle CLK with GATE low and the stored enable 0, which before either CLK edge is
    # exactly !GATE&!GCLK. A bare !GATE would also cover a falling edge with the enable still 1,
    # where GCLK falls.
    lines += passive_group(f"!{enable}&!{output}", characterised(data, "passive", clock, "disabled"), slews)
    lines.append("    }")

    # enable
    lines += [f"    pin ({enable}) {{", '      direction : "input";', "      clock_gate_enable_pin : true;",
              *capacitances(data, enable)]
    for figure, kind in (("setup", "setup_rising"), ("hold", "hold_rising")):
        lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {kind};"]
        for sense in ("rise", "fall"):
            lines += square_table(f"{sense}_constraint", CONSTRAINT_TEMPLATE, characterised(data, figure, sense),
                                  constraint)
        lines.append("      }")
    for condition, stored in ((f"!{clock}", "low"), (f"{clock}&{output}", "stored1"),
                              (f"{clock}&!{output}", "stored0")):
        lines += passive_group(condition, characterised(data, "passive", enable, stored), slews)
    lines += ["    }", "  }"]
    return lines


def tie_group(data, lef):
    """A cell of constant outputs: its area, its one leakage state and a pin for each output."""
    cell = CELLS[data["cell"]]
    width, height = cell_size(lef)
    if not cell.levels or cell.inputs:
        raise LibertyError(f"{cell.name}: a tie cell has levels and no input")
    if data["levels"] != cell.levels:
        raise LibertyError(f"{cell.name}: characterised with levels {data['levels']}, not {cell.levels}")
    leakage = data["leakage"]
    if len(leakage) != 1:
        raise LibertyError(f"{cell.name}: {len(leakage)} leakage states, not the one of a cell with no input")
    if leakage[0]["state"]:
        raise LibertyError(f"{cell.name}: its leakage state sets {when(leakage[0]['state'])}, but it has no input")
    power = leakage[0]["power"]
    if not power > 0:
        raise LibertyError(f"{cell.name}: leakage of {power} pW is not positive")
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(width * height)};",
             f"    cell_leakage_power : {number(power)};"]
    for output in cell.outputs:
        if cell.levels.get(output) not in (0, 1):
            raise LibertyError(f"{cell.name}: output {output} has no level 0 or 1")
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{cell.levels[output]}";', "    }"]
    lines.append("  }")
    return lines


def library(corner, datas, lefs):
    if not datas:
        raise LibertyError(f"no characterised cell at {corner}")
    first = datas[0]
    # a tie cell has no table, so the templates take the grid of the first cell that has one
    timed = next((data for data in datas if "slews" in data), {"slews": SLEWS, "loads": LOADS})
    name = f"peral_{corner}"
    text = HEADER.format(name=name, vdd=number(first["vdd"]), temp=number(first["temp"]),
                         max_slew=number(timed["slews"][-1]),
                         slews=", ".join(number(s) for s in timed["slews"]),
                         loads=", ".join(number(c) for c in timed["loads"]),
                         constraint_slews=", ".join(number(s) for s in CONSTRAINT_SLEWS),
                         constraint_template=CONSTRAINT_TEMPLATE, width_template=WIDTH_TEMPLATE)
    lines = [f"/* {name}, written by peral.liberty from peral.characterise runs on build/extracted */",
             text.rstrip("\n")]
    for data in datas:
        if (data["vdd"], data["temp"]) != (first["vdd"], first["temp"]):
            raise LibertyError(f"{data['cell']} was characterised at another condition")
        if "latch" in data:
            lines += latch_group(data, lefs[data["cell"]])
        elif "clock_gate" in data:
            lines += clock_gate_group(data, lefs[data["cell"]])
        elif "levels" in data:
            lines += tie_group(data, lefs[data["cell"]])
        elif "pulldowns" in data:
            lines += pulldown.liberty_group(data, lefs[data["cell"]])
        elif "line_end" in data:
            lines += line_end.liberty_group(data, lefs[data["cell"]])
        else:
            lines += cell_group(data, lefs[data["cell"]])
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(corner, names, char="build/char", lef="build/lef", out="build/lib"):
    datas = []
    for name in names:
        path = Path(char) / corner / f"{name}.json"
        if not path.is_file():
            raise LibertyError(f"{path}: not characterised")
        datas.append(json.loads(path.read_text()))
    lefs = {name: Path(lef) / f"{name}.lef" for name in names}
    target = Path(out) / f"peral_{corner}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(library(corner, datas, lefs))
    return target


# READING

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


def parse(text):
    """Groups of a Liberty file as nested dicts: {"name", "args", "attributes", "groups"}."""
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable Liberty near {text[position:position + 40]!r}")
            break
        position = match.end()
        comment, string, symbol, _, word = match.groups()
        if string:
            tokens.append(("word", string[1:-1]))
        elif symbol:
            tokens.append(("symbol", symbol))
        elif word:
            tokens.append(("word", word))
    index = 0

    def peek():
        if index >= len(tokens):
            raise LibertyError("Liberty ends early")
        return tokens[index][1]

    def take(expected=None):
        nonlocal index
        value = peek()
        if expected and value != expected:
            raise LibertyError(f"expected {expected!r}, found {value!r}")
        index += 1
        return value

    def group(name):
        args = []
        take("(")
        while peek() != ")":
            value = take()
            if value != ",":
                args.append(value)
        take(")")
        node = {"name": name, "args": args, "attributes": {}, "groups": []}
        if index < len(tokens) and peek() == ";":
            take(";")
            return node
        take("{")
        while peek() != "}":
            key = take()
            following = peek()
            if following == ":":
                take(":")
                node["attributes"][key] = take()
                take(";")
            elif following == "(":
                child = group(key)
                node["groups"].append(child)
            else:
                raise LibertyError(f"unexpected {following!r} after {key!r}")
        take("}")
        return node

    top = group(take())
    if index != len(tokens):
        raise LibertyError(f"text after the library group: {tokens[index][1]!r}")
    return top


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.liberty")
    parser.add_argument("--corners", default="tt,ss")
    options = parser.parse_args(arguments)
    names = [name for name, cell in CELLS.items() if cell.characterised]
    try:
        for corner in options.corners.split(","):
            print(f"wrote {write(corner, names)}")
    except LibertyError as error:
        sys.exit(f"liberty: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
