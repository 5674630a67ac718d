import math
from pathlib import Path

from peral.cells import CELLS, LINE_CAPACITANCE
from peral.simulation import (CAPACITANCE_POINT, CORNERS, GRID, LOADS, QUIET, SLEW_HIGH, SLEW_LOW, SLEWS, START,
                              CharacteriseError, deck_header, need, read_netlist, run, step, table_task, window)
from peral.sequential import (CONSTRAINT_SLEWS, LEAKAGE_AVERAGE, LEAKAGE_END, PASSIVE_WINDOW, PREPARE, RESOLUTION,
                              SEARCH_STEP, SETTLE, TAIL, constraint_step, edge, ramp, search_tables, seconds, vector)

VALID = 0.1                      # share of the supply within which Y and LINE are at their levels
OPEN = 0.1                       # ns from the discharge switch opening to PRE_B's first edge
OUTPUT_LOAD = LOADS[0]           # Y's load while PRE_B moves
# The precharge device ends its edge in its linear region, so a heavy line creeps up to VDD for
# tens of nanoseconds. Its window is this much longer than a logic edge's, so that the energy and
# the static current are read once the line has settled.
PRECHARGE_SETTLE_PER_PF = 100.0  # ns/pF
# The discharge switch stands for an on stack and an ideal one: no capacitance of its own, and
# 1e15 ohm open, so that it leaks less than a femtoampere into LINE.
SWITCH = ".model stack sw vt=0.5 vh=0.2 ron=10 roff=1e15"


def pins(cell):
    """(line, precharge, output) of a line-end cell, whose output is the inverted line."""
    if len(cell.precharge) != 2:
        raise CharacteriseError(f"{cell.name}: not a line-end cell")
    line, precharge = cell.precharge
    if cell.inouts != (line,) or cell.inputs != (precharge,) or len(cell.outputs) != 1:
        raise CharacteriseError(f"{cell.name}: a line-end cell has the line {line} as its one inout, "
                                f"{precharge} as its one input and one output")
    (output,) = cell.outputs
    if cell.function != {output: f"!{line}"}:
        raise CharacteriseError(f"{cell.name}: {output} is not !{line}")
    return line, precharge, output


# DECKS

def deck(cell, ports, netlist, corner, title, runs):
    """One deck of several transient runs, each (precharge wave, switch wave, end, measurements, line
    load, tmax). The switch holds LINE at VSS while its control is above 0.5 V."""
    line, precharge, output = pins(cell)
    lines = deck_header(cell, netlist, corner, title)
    lines += [f"vin_{precharge.lower()} {precharge} 0 pwl(0 0 1 0)",
              "vswitch switch 0 pwl(0 0 1 0)",
              f"sdischarge {line} 0 switch 0 stack",
              SWITCH,
              f"xcell {' '.join(ports)} {cell.name}",
              f"cline {line} 0 1f",
              f"cload {output} 0 {OUTPUT_LOAD * 1e-12:.6g}",
              ".control",
              "set num_threads=1"]
    for index, (wave, switch, end, measurements, load, tmax) in enumerate(runs):
        lines += [f"alter @vin_{precharge.lower()}[pwl] = [ {vector(wave)} ]",
                  f"alter @vswitch[pwl] = [ {vector(switch)} ]",
                  f"alter cline = {load * 1e-12:.6g}",
                  f"tran {seconds(min(tmax, SEARCH_STEP))} {seconds(end + TAIL)} 0 {seconds(tmax)}"]
        lines += [f"meas tran r{index}_{line_text}" for line_text in measurements]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def discharged():
    """Switch control that holds LINE at VSS from the start and opens at START."""
    return [(0.0, 1.0)] + edge(START, PREPARE, 1.0, 0.0)


def figure(values, name, folder, positive=False):
    value = need(values, name, folder)
    if not math.isfinite(value) or (positive and value <= 0):
        raise CharacteriseError(f"{folder}: {name} is {value!r}")
    return value


# PRECHARGE

def precharge_window(slew, load):
    return window(slew, load) + PRECHARGE_SETTLE_PER_PF * load


def precharge_task(task):
    """PRE_B to LINE over the grid, LINE rising from a discharged line, then PRE_B rising and falling
    again with LINE held high. The input slew is PRE_B's and the load is LINE's."""
    cell_name, corner, netlist, folder = task
    cell = CELLS[cell_name]
    line, precharge, output = pins(cell)
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    middle, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    runs = []
    for i, j in GRID:
        slew, load = SLEWS[i], LOADS[j]
        full = ramp(slew)
        span = precharge_window(slew, load)
        quiet = full + PASSIVE_WINDOW
        fall = START + PREPARE + OPEN
        rise = fall + span
        again = rise + quiet
        end = again + quiet
        wave = [(0.0, vdd)] + edge(fall, full, vdd, 0.0) + edge(rise, full, 0.0, vdd) + edge(again, full, vdd, 0.0)
        measurements = [
            f"delay trig v({precharge}) val={middle} fall=1 targ v({line}) val={middle} rise=1",
            f"slew trig v({line}) val={low} rise=1 targ v({line}) val={high} rise=1",
            f"lowest min v({line}) from={seconds(rise)} to={seconds(end)}",
            f"highest max v({output}) from={seconds(rise)} to={seconds(end)}",
        ]
        for name, begin, finish in (("precharge", fall, rise), ("rise", rise, again), ("fall", again, end)):
            measurements += [
                f"supply_{name} integ i(vvdd) from={seconds(begin)} to={seconds(finish)}",
                f"static_{name} avg i(vvdd) from={seconds(finish - QUIET)} to={seconds(finish)}",
                f"input_{name} integ i(vin_{precharge.lower()}) from={seconds(begin)} to={seconds(finish)}",
            ]
        runs.append((wave, discharged(), end, measurements, load, step(load)))
    values = run(deck(cell, ports, netlist, corner, f"{precharge} to {line}", runs), folder)

    table = []
    for index, (i, j) in enumerate(GRID):
        slew, load = SLEWS[i], LOADS[j]
        tag = f"r{index}"
        spans = {"precharge": precharge_window(slew, load), "rise": ramp(slew) + PASSIVE_WINDOW,
                 "fall": ramp(slew) + PASSIVE_WINDOW}

        # PRE_B's later edges must leave LINE high and Y low
        lowest = figure(values, f"{tag}_lowest", folder)
        highest = figure(values, f"{tag}_highest", folder)
        if lowest < (1 - VALID) * vdd or highest > VALID * vdd:
            raise CharacteriseError(f"{folder}: at slew {slew:g} ns and load {load:g} pF, {line} fell to "
                                    f"{lowest:.3g} V or {output} rose to {highest:.3g} V after the precharge")

        energies = {}
        for name, span in spans.items():
            supply = -figure(values, f"{tag}_supply_{name}", folder)
            static = -figure(values, f"{tag}_static_{name}", folder)
            energies[name] = vdd * (supply - static * span * 1e-9)
        point = {"delay_rise": figure(values, f"{tag}_delay", folder, positive=True) * 1e9,
                 "slew_rise": figure(values, f"{tag}_slew", folder, positive=True) * 1e9,
                 # the load's CV2 is charged from VDD through the precharge device
                 "energy_rise": (energies["precharge"] - load * 1e-12 * vdd * vdd) * 1e12,
                 "passive_rise": energies["rise"] * 1e12,
                 "passive_fall": energies["fall"] * 1e12,
                 "charge_fall": figure(values, f"{tag}_input_precharge", folder),
                 "charge_rise": -figure(values, f"{tag}_input_rise", folder)}
        table.append(point)
    return {"table": table, "runs": len(runs)}


# PULSE WIDTH

def pulse(slew, width, vdd):
    """A PRE_B low pulse of width ns between its 50 percent points, after the switch has let go of a
    discharged line. Returns the wave, the time PRE_B crosses half the supply on its rise, and the
    end of the run. A pulse shorter than its ramps becomes a triangle of the same slopes."""
    full = ramp(slew)
    begin = START + PREPARE + OPEN
    if width >= full:
        points = [(begin, vdd), (begin + full, 0.0), (begin + width, 0.0), (begin + width + full, vdd)]
    else:
        bottom = vdd * (1 - (full + width) / (2 * full))
        turn = begin + (full + width) / 2
        points = [(begin, vdd), (turn - 0.00005, bottom), (turn + 0.00005, bottom), (begin + width + full, vdd)]
    rise = begin + full / 2 + width
    return [(0.0, vdd)] + points, rise, begin + width + full + SETTLE


def judge(highest, final, vdd):
    """(works, margin) of one pulse. The pulse works when Y is a valid 0 (within VALID of VSS) from the
    moment PRE_B has risen half way to the end of the run, and LINE ends a valid 1. The output latch
    opens as PRE_B rises, so it must see a settled 0 from a line that no stack pulls down, and the
    keeper alone must then hold the line."""
    margin = min(VALID - highest / vdd, final / vdd - (1 - VALID))
    return highest <= VALID * vdd and final >= (1 - VALID) * vdd, margin


def width_task(task):
    """The least PRE_B low pulse that precharges a discharged line of LINE_CAPACITANCE, at each
    constraint slew. The three searches run side by side, one deck a round."""
    cell_name, corner, netlist, folder = task
    cell = CELLS[cell_name]
    line, precharge, output = pins(cell)
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    folder = Path(folder)
    rounds = []

    def cold(figure_name, i, j):
        return 0.02, ramp(CONSTRAINT_SLEWS[j]) + 0.5

    def simulate(requests):
        runs = []
        for (_, _, j), width in requests:
            wave, rise, end = pulse(CONSTRAINT_SLEWS[j], width, vdd)
            measurements = [f"highest max v({output}) from={seconds(rise)} to={seconds(end)}",
                            f"final find v({line}) at={seconds(end)}"]
            runs.append((wave, discharged(), end, measurements, LINE_CAPACITANCE,
                         constraint_step(CONSTRAINT_SLEWS[j])))
        where = folder / f"round{len(rounds)}"
        values = run(deck(cell, ports, netlist, corner, f"{precharge} width round {len(rounds)}", runs), where)
        rounds.append(len(runs))
        return [judge(figure(values, f"r{index}_highest", where), figure(values, f"r{index}_final", where), vdd)
                for index in range(len(runs))]

    results, _ = search_tables(("low",), CONSTRAINT_SLEWS[:1], CONSTRAINT_SLEWS, cold, simulate, floor=RESOLUTION)
    return {"low": [results[("low", 0, j)][0] for j in range(len(CONSTRAINT_SLEWS))],
            "searches": {f"low {j}": results[("low", 0, j)][2] for j in range(len(CONSTRAINT_SLEWS))},
            "runs": sum(rounds), "decks": len(rounds)}


# LEAKAGE

def line_states(cell):
    """The three states that exist: PRE_B low with LINE precharged, and PRE_B high with LINE held at
    1 by the keeper or at 0 by a stack."""
    line, precharge, output = pins(cell)
    return [{precharge: 0, line: 1, output: 0}, {precharge: 1, line: 1, output: 0}, {precharge: 1, line: 0, output: 1}]


def leakage_task(task):
    """Leakage of each state, held for a millisecond. The keeper state is reached by a precharge, and
    the switch stands for the stack that holds LINE low."""
    cell_name, corner, netlist, folder = task
    cell = CELLS[cell_name]
    line, precharge, output = pins(cell)
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    begin = LEAKAGE_END * (1 - LEAKAGE_AVERAGE) * 1e9
    end = LEAKAGE_END * 1e9
    states = line_states(cell)
    runs = []
    for state in states:
        if not state[line]:
            wave, switch = [(0.0, vdd)], [(0.0, 1.0)]
        elif state[precharge]:
            wave, switch = [(0.0, 0.0)] + edge(START, PREPARE, 0.0, vdd), [(0.0, 0.0)]
        else:
            wave, switch = [(0.0, 0.0)], [(0.0, 0.0)]
        measurements = [f"supply avg i(vvdd) from={seconds(begin)} to={seconds(end)}",
                        f"input avg i(vin_{precharge.lower()}) from={seconds(begin)} to={seconds(end)}",
                        f"line find v({line}) at={seconds(end)}",
                        f"output find v({output}) at={seconds(end)}"]
        runs.append((wave, switch, end, measurements, LINE_CAPACITANCE, end / 50))
    values = run(deck(cell, ports, netlist, corner, "leakage", runs), folder)
    leakage = []
    for index, state in enumerate(states):
        for pin, name in ((line, "line"), (output, "output")):
            level = figure(values, f"r{index}_{name}", folder)
            if abs(level - vdd * state[pin]) > VALID * vdd:
                raise CharacteriseError(f"{folder}: state {state} did not hold, {pin} is {level:.3g} V")
        power = -(vdd * figure(values, f"r{index}_supply", folder)
                  + vdd * state[precharge] * figure(values, f"r{index}_input", folder))
        leakage.append({"state": state, "power": power * 1e12})
    return leakage


# TASKS AND COMBINING

def tasks(name, corner, netlist, base):
    """(key, function, argument) of every run of one line-end cell at one corner, the longest first."""
    cell = CELLS[name]
    line, precharge, output = pins(cell)
    base = Path(base)
    # LINE is driven with the precharge device off, so its charge gives the pin capacitance
    arc = {"pin": line, "output": output, "side": {precharge: 1}, "inverting": True}
    return [("width", width_task, (name, corner, netlist, str(base / "width"))),
            ("precharge", precharge_task, (name, corner, netlist, str(base / "precharge"))),
            ("sense", table_task, (name, corner, netlist, arc, str(base / "sense"))),
            ("leakage", leakage_task, (name, corner, netlist, str(base / "leakage")))]


def combine(cell, corner, found):
    line, precharge, output = pins(cell)
    vdd = CORNERS[corner]["vdd"]
    for key in ("width", "precharge", "sense", "leakage"):
        if key not in found:
            raise CharacteriseError(f"{cell.name} at {corner}: no {key} run")
    point = CAPACITANCE_POINT[0] * len(LOADS) + CAPACITANCE_POINT[1]
    sense, precharged = found["sense"]["table"], found["precharge"]["table"]
    if len(sense) != len(GRID) or len(precharged) != len(GRID):
        raise CharacteriseError(f"{cell.name} at {corner}: tables of {len(sense)} and {len(precharged)} points, "
                                f"not {len(GRID)}")
    capacitance = {pin: {f"{sense_name}_capacitance": table[point][f"charge_{sense_name}"] / vdd * 1e12
                         for sense_name in ("rise", "fall")}
                   for pin, table in ((line, sense), (precharge, precharged))}
    lightest = [precharged[i * len(LOADS)] for i in range(len(SLEWS))]
    leakage = found["leakage"]
    if [state["state"] for state in leakage] != line_states(cell):
        raise CharacteriseError(f"{cell.name} at {corner}: leakage states are not the three that exist")
    width = found["width"]["low"]
    if len(width) != len(CONSTRAINT_SLEWS) or not all(value > 0 for value in width):
        raise CharacteriseError(f"{cell.name} at {corner}: pulse widths {width}")
    return {"cell": cell.name, "corner": corner, "vdd": vdd, "temp": CORNERS[corner]["temp"],
            "slews": list(SLEWS), "loads": list(LOADS), "constraint_slews": list(CONSTRAINT_SLEWS),
            "line_end": {"line": line, "precharge": precharge, "output": output},
            "line_capacitance": LINE_CAPACITANCE,
            "pins": capacitance,
            "arcs": {line: [{key: value for key, value in entry.items() if not key.startswith("charge")}
                            for entry in sense],
                     precharge: [{key: entry[key] for key in ("delay_rise", "slew_rise", "energy_rise")}
                                 for entry in precharged]},
            "passive": {precharge: [{"energy_rise": entry["passive_rise"], "energy_fall": entry["passive_fall"]}
                                    for entry in lightest]},
            "width": {"low": width},
            "leakage": leakage,
            "runs": {"width": found["width"]["runs"], "precharge": found["precharge"]["runs"],
                     "sense": len(sense), "leakage": len(leakage)},
            "searches": found["width"]["searches"]}


# LIBERTY

def rows(values, slews, loads, where):
    from peral import liberty
    if len(values) != len(slews) * len(loads):
        raise liberty.LibertyError(f"{where} has {len(values)} points, not {len(slews) * len(loads)}")
    return [values[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]


def liberty_group(data, lef):
    # liberty.py and verilog.py call in here, so they are imported late
    from peral import liberty
    cell = CELLS[data["cell"]]
    width, height = liberty.cell_size(lef)
    try:
        line, precharge, output = pins(cell)
    except CharacteriseError as error:
        raise liberty.LibertyError(str(error)) from None
    names = liberty.characterised(data, "line_end")
    if (names.get("line"), names.get("precharge"), names.get("output")) != (line, precharge, output):
        raise liberty.LibertyError(f"{cell.name}: characterised as a line end of other pins")
    leakage = liberty.characterised(data, "leakage")
    if [state["state"] for state in leakage] != line_states(cell):
        raise liberty.LibertyError(f"{cell.name}: leakage states are not the three that exist")
    slews, loads, constraint = data["slews"], data["loads"], data["constraint_slews"]
    lines = liberty.cell_head(cell.name, width * height, leakage)

    # sense output
    points = liberty.characterised(data, "arcs", line)
    lines += [f"    pin ({output}) {{", '      direction : "output";', f'      function : "!{line}";',
              f"      max_capacitance : {liberty.number(loads[-1])};",
              "      timing () {", f'        related_pin : "{line}";', "        timing_sense : negative_unate;",
              "        timing_type : combinational;"]
    for kind, name in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                       ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
        lines += liberty.table(kind, "delay_7x7", rows([entry[name] for entry in points], slews, loads,
                                                        f"{cell.name} {line} to {output}"), slews, loads)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{line}";']
    for kind, name in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
        lines += liberty.table(kind, "energy_7x7", rows([entry[name] for entry in points], slews, loads,
                                                         f"{cell.name} {line} to {output}"), slews, loads)
    lines += ["      }", "    }"]

    # line, driven to 1 while the precharge pin is low
    points = liberty.characterised(data, "arcs", precharge)
    lines += [f"    pin ({line}) {{", '      direction : "inout";', '      function : "1";',
              f'      three_state : "{precharge}";', *liberty.capacitances(data, line),
              f"      max_capacitance : {liberty.number(liberty.characterised(data, 'line_capacitance'))};",
              "      timing () {", f'        related_pin : "{precharge}";', "        timing_sense : negative_unate;",
              "        timing_type : three_state_enable;"]
    for kind, name in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise")):
        lines += liberty.table(kind, "delay_7x7", rows([entry[name] for entry in points], slews, loads,
                                                        f"{cell.name} {precharge} to {line}"), slews, loads)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{precharge}";']
    lines += liberty.table("rise_power", "energy_7x7", rows([entry["energy_rise"] for entry in points], slews, loads,
                                                             f"{cell.name} {precharge} to {line}"), slews, loads)
    lines += ["      }", "    }"]

    # precharge pin
    lines += [f"    pin ({precharge}) {{", '      direction : "input";', *liberty.capacitances(data, precharge),
              "      timing () {", f'        related_pin : "{precharge}";', "        timing_type : min_pulse_width;"]
    lines += liberty.row_table("fall_constraint", liberty.WIDTH_TEMPLATE,
                               liberty.characterised(data, "width", "low"), constraint)
    lines.append("      }")
    # PRE_B's edges that find LINE high move no output
    lines += liberty.passive_group(line, liberty.characterised(data, "passive", precharge), slews)
    lines += ["    }", "  }"]
    return lines


# VERILOG

def verilog_module(cell, library):
    """LINE is a strong 1 while PRE_B is low and a weak 1 while Y is low, as the keeper holds it, so a
    line that no stack pulls down reads 1 and not z."""
    from peral import verilog
    try:
        line, precharge, output = pins(cell)
    except CharacteriseError as error:
        raise verilog.VerilogError(str(error)) from None
    group = verilog.liberty_cell(library, cell)
    line_pin = verilog.liberty_pin(group, cell, line)
    if line_pin["attributes"].get("three_state") != precharge:
        raise verilog.VerilogError(f"{cell.name}: the Liberty does not turn {line} off while {precharge} is high")
    sense, sense_where = verilog.timing(verilog.liberty_pin(group, cell, output), cell, line, "combinational")
    enable, enable_where = verilog.timing(line_pin, cell, precharge, "three_state_enable")
    width_group, width_where = verilog.timing(verilog.liberty_pin(group, cell, precharge), cell, precharge,
                                              "min_pulse_width")
    width = verilog.largest(width_group, ("fall_constraint",), width_where)
    if width <= 0:
        raise verilog.VerilogError(f"{cell.name}: the min_pulse_width of {precharge} low is {width:g} ns, "
                                   f"not positive")
    precharge_delay = verilog.delay(enable, "cell_rise", enable_where)
    rise, fall = verilog.delay(sense, "cell_rise", sense_where), verilog.delay(sense, "cell_fall", sense_where)
    # Icarus drives an inout pin to x through a module path to it, so the precharge delay sits on
    # the driver itself. The driver lets go of the line at once when PRE_B rises.
    lines = verilog.module_head(cell, (output, line, precharge)) + [
             f"  output {output};",
             f"  inout {line};",
             f"  input {precharge};",
             "  wire keep;",
             "",
             f"  bufif0 (strong1, highz0) #({verilog.nanoseconds(precharge_delay)}, "
             f"{verilog.nanoseconds(precharge_delay)}, 0) precharge ({line}, 1'b1, {precharge});",
             f"  not (keep, {output});",
             f"  bufif1 (weak1, highz0) keeper ({line}, 1'b1, keep);",
             f"  assign {output} = ~{line};",
             "",
             "  specify",
             f"    ({line} => {output}) = ({verilog.nanoseconds(rise)}, {verilog.nanoseconds(fall)});",
             f"    $width(negedge {precharge}, {verilog.nanoseconds(width)});",
             "  endspecify",
             "endmodule"]
    return "\n".join(lines) + "\n"
