import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from peral import cells
from peral.cells import CELLS
from peral.cells import input_states as legal_states
from peral.expression import evaluate
from peral.liberty import LibertyError, parse

# CORNERS AND LIMIT
CORNERS = {
    "tt": {"section": "mos_tt", "vdd": 1.2, "temp": 25.0},
    "ss": {"section": "mos_ss", "vdd": 1.08, "temp": 125.0},
}
LIMIT = 0.02                     # largest relative difference from the Liberty
KIT = "ihp-sg13g2"
MODELS = "cornerMOSlv.lib"
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PRINTED = re.compile(r"^([iv]\([\w.]+\))\s*=\s*(\S+)\s*$", re.MULTILINE)
TROUBLE = re.compile(r"\b(error|could not|cannot|not found|failed|aborted)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


# STATES

def check_pairs(cell):
    try:
        cells.check_pairs(cell)
    except cells.DescriptionError as error:
        raise BenchError(str(error)) from None


def input_states(cell):
    """Every input state of a logic cell, or only the legal ones of a cell with paired inputs."""
    check_pairs(cell)
    return legal_states(cell)


def latch_states(cell):
    """Every hold state of data and stored value, then the two transparent states where Q follows data."""
    data, enable = cell.latch
    output, = cell.outputs
    states = []
    for enabled, level, stored in itertools.product((0, 1), repeat=3):
        if enabled and stored != level:
            continue
        states.append({data: level, enable: enabled, output: stored})
    return states


def clock_gate_states(cell):
    """CLK low with the stored enable following GATE, then CLK high with every GATE and stored enable,
    which GCLK shows."""
    clock, enable, output = state_pins(cell)
    states = []
    for clocked, level, shown in itertools.product((0, 1), repeat=3):
        if not clocked and shown:
            continue
        states.append({clock: clocked, enable: level, output: shown})
    return states


def line_pins(cell):
    """(line, precharge, output) of a line-end cell, whose output is the inverted line."""
    if len(cell.precharge) != 2:
        raise BenchError(f"{cell.name}: the precharge pins {cell.precharge} are not a line and a precharge pin")
    line, precharge = cell.precharge
    if cell.inouts != (line,) or cell.inputs != (precharge,) or len(cell.outputs) != 1:
        raise BenchError(f"{cell.name}: a line-end cell needs {line} as its one inout, {precharge} as its one "
                         f"input and one output, not inouts {cell.inouts}, inputs {cell.inputs}, "
                         f"outputs {cell.outputs}")
    output, = cell.outputs
    if cell.function != {output: f"!{line}"}:
        raise BenchError(f"{cell.name}: the function {cell.function} is not {output} = !{line}")
    return line, precharge, output


def line_states(cell):
    """The line precharged, then the precharge off with the line kept at 1 or held at 0 by a stack.
    A stack never pulls while the precharge device is on, so that state is left out."""
    line, precharge, output = line_pins(cell)
    return [{line: level, precharge: off, output: 1 - level} for off, level in ((0, 1), (1, 1), (1, 0))]


def check_pulldowns(cell):
    """A pull-down cell has only three-state outputs, each turned on by one of its inputs."""
    if cell.function or cell.inouts or not cell.outputs or sorted(cell.pulldowns) != sorted(cell.outputs):
        raise BenchError(f"{cell.name}: every output and no other pin needs a pull-down, not outputs "
                         f"{cell.outputs}, inouts {cell.inouts}, pull-downs {cell.pulldowns}")
    if not set(cell.pulldowns.values()) <= set(cell.inputs):
        raise BenchError(f"{cell.name}: the pull-downs {cell.pulldowns} are not all turned on by inputs "
                         f"{' '.join(cell.inputs)}")


def held_levels(cell, state):
    """Pins that a source holds besides the inputs: a line-end cell's line at the state's level, and
    each pull-down output at 0 while its input is high and at its precharged 1 otherwise."""
    if cell.precharge:
        line, _, _ = line_pins(cell)
        return {line: state[line]}
    if cell.pulldowns:
        return {output: 0 if state[enable] else 1 for output, enable in cell.pulldowns.items()}
    return {}


def cell_states(cell):
    check_pairs(cell)
    if cell.precharge:
        return line_states(cell)
    if cell.pulldowns:
        check_pulldowns(cell)
        return input_states(cell)
    if cell.clock_gate:
        return clock_gate_states(cell)
    return latch_states(cell) if cell.latch else input_states(cell)


def state_pins(cell):
    """The pins a when string of the cell names: its inputs, for a latch or clock gate also the
    output, which shows the stored level, and for a line-end cell the line and its output too."""
    if cell.precharge:
        return line_pins(cell)
    if cell.clock_gate:
        enable, clock = cell.clock_gate
        return (clock, enable) + cell.outputs
    return cell.latch + cell.outputs if cell.latch else cell.inputs


def stored_level(cell, state):
    """The level a latch or clock gate stores in a state: a latch's output, or the clock gate's
    enable, which is GATE while CLK is low and shows on GCLK while CLK is high."""
    output, = cell.outputs
    if cell.clock_gate:
        enable, clock = cell.clock_gate
        return state[output] if state[clock] else state[enable]
    return state[output]


def label(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def read_when(text, pins):
    """The state a Liberty when string names, in the order of pins, or None unless it names every pin once."""
    state = {}
    for term in text.split("&"):
        term = term.strip()
        name = term.lstrip("!").strip()
        if name not in pins or name in state:
            return None
        state[name] = 0 if term.startswith("!") else 1
    if len(state) != len(pins):
        return None
    return {name: state[name] for name in pins}


def logic(function, state):
    return evaluate(function, state)


# NETLIST

def subckt(path, name):
    """Ports of a subcircuit and the words of its body lines."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no extracted netlist")
    text = re.sub(r"\n\s*\+", " ", path.read_text(errors="replace"))
    lines = iter(line.split() for line in text.splitlines())
    for words in lines:
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for inner in lines:
                if inner and inner[0].lower() == ".ends":
                    return words[2:], body
                if inner and not inner[0].startswith("*"):
                    body.append(inner)
            raise BenchError(f"{path}: .subckt {name} has no .ends")
    raise BenchError(f"{path}: no .subckt {name}")


def subckt_ports(path, name):
    return subckt(path, name)[0]


def check_latch(cell, path):
    """A latch is benched only with one data and one enable input, one output and two storage nodes that
    exist, and a clock gate only with one enable and one clock input, likewise."""
    if cell.clock_gate:
        kind, pins, named = "clock gate", cell.clock_gate, "enable and clock"
    else:
        kind, pins, named = "latch", cell.latch, "data and enable"
    if len(pins) != 2 or sorted(pins) != sorted(cell.inputs) or len(cell.outputs) != 1:
        raise BenchError(f"{cell.name}: a {kind} needs exactly its {named} pins as inputs and one output, "
                         f"not {kind} {pins}, inputs {cell.inputs}, outputs {cell.outputs}")
    if len(cell.storage) != 2 or len(set(cell.storage)) != 2:
        raise BenchError(f"{cell.name}: a {kind} needs two storage nodes, not {cell.storage}")
    _, body = subckt(path, cell.name)
    nodes = {word.lower() for words in body for word in words[1:] if "=" not in word}
    for node in cell.storage:
        if node.lower() not in nodes:
            raise BenchError(f"{path}: no storage node {node} in .subckt {cell.name}")


# DECK

def source_names(copy, cell):
    supply = f"vsupply{copy}"
    inputs = {name: f"vinput{copy}_{name.lower()}" for name in cell.inputs}
    return supply, inputs


def held_names(copy, held):
    return {name: f"vheld{copy}_{name.lower()}" for name in held}


def storage_levels(cell, state, copy, vdd):
    """Node inside copy and its expected voltage, for both storage nodes of a latch or clock gate."""
    level = vdd if stored_level(cell, state) else 0.0
    same, inverse = cell.storage
    return {f"x{copy}.{same.lower()}": level, f"x{copy}.{inverse.lower()}": vdd - level}


def deck(cell, ports, netlist, corner, states):
    """One copy of the cell per state, each with its own supply, ground, input and held-line sources."""
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    lines = [f"* leakage bench for {cell.name} at {corner}, one copy per state",
             f".lib {MODELS} {settings['section']}",
             f".temp {settings['temp']}",
             f".include {Path(netlist).resolve()}"]
    probes = []
    for copy, state in enumerate(states):
        supply, inputs = source_names(copy, cell)
        nets = {"VDD": f"vdd{copy}", "VSS": f"vss{copy}"}
        nets.update({pin: f"{pin.lower()}_{copy}" for pin in cell.inputs + cell.outputs + cell.inouts})
        lines += [f"* state {label(state)}",
                  f"{supply} vdd{copy} 0 {vdd}",
                  f"vground{copy} vss{copy} 0 0"]
        for name in cell.inputs:
            lines.append(f"{inputs[name]} {nets[name]} 0 {vdd if state[name] else 0}")

        # held lines
        held = held_levels(cell, state)
        sources = held_names(copy, held)
        for name, level in held.items():
            lines.append(f"{sources[name]} {nets[name]} 0 {vdd if level else 0}")
        lines.append(f"x{copy} {' '.join(nets[port] for port in ports)} {cell.name}")
        names = [supply, f"vground{copy}"] + list(inputs.values()) + list(sources.values())
        probe = [f"i({name})" for name in names] + [f"v({nets[pin]})" for pin in cell.outputs]

        # A .nodeset clamps the node through op's first pass and then lets go, so the loop settles
        # on that side. An .ic is forced only in the bias point before a transient, not in op.
        if cell.latch or cell.clock_gate:
            levels = storage_levels(cell, state, copy, vdd)
            lines.append(".nodeset " + " ".join(f"v({node})={level:g}" for node, level in levels.items()))
            probe += [f"v({node})" for node in levels]
        probes.append(" ".join(probe))
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING

def run(text, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"{spiceinit}: the kit's ngspice set-up is missing")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "bench.sp").write_text(text)

    # The kit's .spiceinit finds models and OSDI files through PDK.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{folder}: ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if TROUBLE.search(line):
            raise BenchError(f"{folder}: ngspice says: {line.strip()}")

    values = {}
    for name, value in PRINTED.findall(log):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise BenchError(f"{folder}: unreadable {name} = {value}") from None
    return values


def simulate(cell, netlist, corner, folder):
    """Leakage in watts of every state: the power all of a copy's sources deliver."""
    ports = subckt_ports(netlist, cell.name)
    if sorted(ports) != sorted(cell.pins):
        raise BenchError(f"{netlist}: ports {' '.join(ports)} are not the pins {' '.join(cell.pins)}")
    held = ""
    if cell.latch or cell.clock_gate:
        check_latch(cell, netlist)
        output, = cell.outputs
        held = f", so the {'clock gate' if cell.clock_gate else 'latch'} did not hold its state"
    elif not cell.pulldowns:
        (output, function), = cell.function.items()
    states = cell_states(cell)
    values = run(deck(cell, ports, netlist, corner, states), folder)
    vdd = CORNERS[corner]["vdd"]

    def value(name):
        if name not in values:
            raise BenchError(f"{folder}: ngspice printed no {name}")
        return values[name]

    results = []
    for copy, state in enumerate(states):
        supply, inputs = source_names(copy, cell)

        # power delivered
        voltages = {supply: vdd}
        voltages.update({inputs[name]: vdd if state[name] else 0.0 for name in cell.inputs})
        levels = held_levels(cell, state)
        sources = held_names(copy, levels)
        voltages.update({sources[name]: vdd if level else 0.0 for name, level in levels.items()})
        power = -sum(voltage * value(f"i({name})") for name, voltage in voltages.items())

        # the copy is in its state
        if cell.latch or cell.clock_gate:
            expected = {output: vdd if state[output] else 0.0}
            expected.update(storage_levels(cell, state, copy, vdd))
        elif cell.pulldowns:
            expected = {}
        else:
            expected = {output: vdd if logic(function, state) else 0.0}
        for node, target in expected.items():
            net = f"{output.lower()}_{copy}" if node == output else node
            level = value(f"v({net})")
            if abs(level - target) > 0.1 * vdd:
                raise BenchError(f"{cell.name} {label(state)}: {node} sits at {level:.3g} V, "
                                 f"not {target:g} V{held}")
        if not power > 0:
            raise BenchError(f"{cell.name} {label(state)}: the sources deliver {power:.4g} W")
        results.append((state, power))
    return results


# LIBERTY

def attribute(group, name, where):
    if name not in group["attributes"]:
        raise BenchError(f"{where}: no {name}")
    return group["attributes"][name]


def figure(text, where):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{where}: {text!r} is not a number") from None


def power_unit(library):
    text = attribute(library, "leakage_power_unit", "Liberty")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpf]?)W\s*", text)
    if not match:
        raise BenchError(f"Liberty: unreadable leakage_power_unit {text!r}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def check_conditions(library, corner):
    settings = CORNERS[corner]
    voltage = figure(attribute(library, "nom_voltage", "Liberty"), "nom_voltage")
    temperature = figure(attribute(library, "nom_temperature", "Liberty"), "nom_temperature")
    if abs(voltage - settings["vdd"]) > 1e-6 or abs(temperature - settings["temp"]) > 1e-6:
        raise BenchError(f"the Liberty is at {voltage:g} V and {temperature:g} C, "
                         f"corner {corner} at {settings['vdd']:g} V and {settings['temp']:g} C")


def library_leakage(library, name):
    """(when, watts) of every leakage_power group of one cell; empty if the cell is absent."""
    unit = power_unit(library)
    cells = [group for group in library["groups"] if group["name"] == "cell" and group["args"] == [name]]
    if len(cells) > 1:
        raise BenchError(f"Liberty: {len(cells)} cells named {name}")
    entries = []
    for group in (cells[0]["groups"] if cells else []):
        if group["name"] != "leakage_power":
            continue
        where = f"{name} leakage_power"
        entries.append((attribute(group, "when", where), figure(attribute(group, "value", where), where) * unit))
    return entries


# COMPARISON

def compare(cell, bench, entries, limit=LIMIT):
    """Rows (state, bench W, Liberty W, relative difference); a missing or unknown state differs infinitely."""
    matched = {label(state): [] for state, _ in bench}
    rows = []
    for text, power in entries:
        state = read_when(text, state_pins(cell))
        if state is None or label(state) not in matched:
            rows.append((text, None, power, math.inf))
        else:
            matched[label(state)].append(power)
    for state, power in bench:
        found = matched[label(state)]
        if len(found) != 1:
            rows.append((label(state), power, None, math.inf))
        else:
            rows.append((label(state), power, found[0], abs(found[0] - power) / power))
    failed = any(not difference <= limit for *_, difference in rows)
    return rows, failed


def row_line(name, corner, row):
    state, bench, liberty, difference = row
    if bench is None:
        return f"{name} {corner} {state}: in the Liberty but no state of the cell"
    if liberty is None:
        return f"{name} {corner} {state}: bench {bench * 1e12:.6g} pW, missing or repeated in the Liberty"
    return (f"{name} {corner} {state}: bench {bench * 1e12:.6g} pW, Liberty {liberty * 1e12:.6g} pW, "
            f"difference {difference * 100:.3f}%")


# COMMAND LINE

def bench(liberty, corner, extracted="build/extracted", out="build/leakage_bench", limit=LIMIT):
    """Lines to print, the worst difference and whether any state failed."""
    path = Path(liberty)
    if not path.is_file():
        raise BenchError(f"{path}: no Liberty")
    try:
        library = parse(path.read_text())
    except LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    check_conditions(library, corner)

    lines = []
    worst = (0.0, "none")
    failed = False
    for name, cell in CELLS.items():
        if not cell.function and not cell.latch and not cell.clock_gate and not cell.pulldowns:
            continue
        results = simulate(cell, Path(extracted) / f"{name}.spice", corner, Path(out) / corner / name)
        rows, cell_failed = compare(cell, results, library_leakage(library, name), limit)
        failed = failed or cell_failed
        for row in rows:
            lines.append(row_line(name, corner, row))
            if row[3] > worst[0]:
                worst = (row[3], f"{name} {row[0]}")
    if not lines:
        raise BenchError("no cell with a function, a latch, a clock gate or pull-downs to compare")
    lines.append(f"worst difference {worst[0] * 100:.3f}% at {worst[1]}, limit {limit * 100:g}%")
    return lines, worst[0], failed


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.leakage_bench")
    parser.add_argument("liberty")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/leakage_bench")
    options = parser.parse_args(arguments)
    try:
        lines, _, failed = bench(options.liberty, options.corner, options.extracted, options.out)
    except BenchError as error:
        sys.exit(f"leakage bench: {error}")
    for line in lines:
        print(line)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
