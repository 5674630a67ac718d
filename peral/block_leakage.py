import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from peral import bench
from peral.bench import BENCHES, CORNERS, BenchError, state_key
from peral.cells import CELLS
from peral.expression import evaluate
from peral.leakage_bench import library_leakage, read_when, state_pins

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "block" / "regfile" / "regfile_tb.v"
NETLIST = ROOT / "build" / "block" / "regfile_routed.v"
MODELS = ROOT / "build" / "verilog"
EXTRACTED = ROOT / "build" / "extracted"
SCOPE = "dut"
KIT_CELLS = dict(BENCHES.values())
PASSED = re.compile(r"^regfile testbench passed: [1-9]\d* checks$", re.MULTILINE)
DECLARATIONS = ("input", "output", "inout", "wire")


class LeakageError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)   # pin to net name, 1'b0 or 1'b1; None when left open


# TESTBENCH

def simulate(folder, netlist=NETLIST, models=MODELS):
    """Run the register file testbench on a netlist and return the text of the state that it dumps
    after its last write."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LeakageError(f"{tool} is not on PATH")
    sources = [TESTBENCH, Path(netlist)] + [Path(models) / f"{name}.v" for name in KIT_CELLS]
    for source in sources:
        if not source.is_file():
            raise LeakageError(f"{source} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    state = folder / "state.vcd"
    state.unlink(missing_ok=True)

    command = ["iverilog", "-gspecify", "-o", "regfile_tb.vvp", *(str(path.resolve()) for path in sources)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LeakageError(f"iverilog exited with {compiled.returncode}: {tail(compiled)}")

    # The testbench keeps the file name in 256 characters, so it is given relative to the run folder.
    result = subprocess.run(["vvp", "-n", "regfile_tb.vvp", f"+state={state.name}"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "testbench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not PASSED.search(result.stdout):
        raise LeakageError(f"the testbench did not pass (exit {result.returncode}): {tail(result)}")
    if not state.is_file():
        raise LeakageError(f"the testbench passed and wrote no {state}")
    return state.read_text()


def tail(result):
    lines = (result.stdout + result.stderr).strip().splitlines()
    return " / ".join(lines[-3:]) or "no output"


# VCD

def vcd_words(text):
    return [(number, word) for number, line in enumerate(text.splitlines(), start=1) for word in line.split()]


def until_end(words, position, keyword):
    """The words between a keyword and its $end, and the position after the $end."""
    found = []
    while position < len(words):
        number, word = words[position]
        position += 1
        if word == "$end":
            return found, position
        found.append((number, word))
    raise LeakageError(f"VCD: {keyword} has no $end")


def variable(found, number):
    """The identifier of a $var and its (name, size, (msb, lsb) or None). The range of a bus may be
    written apart from the name or joined to it."""
    if len(found) not in (4, 5):
        raise LeakageError(f"VCD line {number}: unreadable $var {' '.join(word for _, word in found)}")
    words = [word for _, word in found]
    if not words[1].isdigit() or int(words[1]) < 1:
        raise LeakageError(f"VCD line {number}: $var size {words[1]!r} is not a width")
    size, code, reference = int(words[1]), words[2], words[3]
    index = words[4] if len(words) == 5 else None
    if reference.startswith("\\"):
        reference = reference[1:]
    elif index is None:
        joined = re.fullmatch(r"(.+?)(\[\d+(?::\d+)?\])", reference)
        if joined:
            reference, index = joined.groups()
    if index is not None:
        match = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", index)
        if not match:
            raise LeakageError(f"VCD line {number}: unreadable range {index!r} of {reference}")
        msb = int(match.group(1))
        index = (msb, int(match.group(2) if match.group(2) is not None else msb))
    return code, (reference, size, index)


def expand(name, size, index, value, where):
    """Each bit of a net's value, by the bit's name. A short vector value is extended as VCD extends it."""
    if len(value) > size:
        raise LeakageError(f"VCD: {where} gives {len(value)} bits to {name}, which has {size}")
    value = value.rjust(size, value[0] if value[0] in "xz" else "0")
    if index is None:
        if size != 1:
            raise LeakageError(f"VCD: {name} has {size} bits and no range")
        return {name: value}
    msb, lsb = index
    step = -1 if msb >= lsb else 1
    positions = range(msb, lsb + step, step)
    if len(positions) != size:
        raise LeakageError(f"VCD: {name} [{msb}:{lsb}] does not have {size} bits")
    return {f"{name}[{position}]": bit for position, bit in zip(positions, value)}


def read_vcd(text, scope=SCOPE):
    """{net: '0', '1', 'x' or 'z'} for every bit of every net of the scope, at the dump's only time point.
    A final time stamp with no changes after it, which Icarus writes at $finish, is allowed."""
    words = vcd_words(text)
    path, nets, codes, scopes = [], {}, set(), 0
    position = 0

    # header
    while True:
        if position >= len(words):
            raise LeakageError("VCD: no $enddefinitions")
        number, word = words[position]
        found, position = until_end(words, position + 1, word)
        if word == "$enddefinitions":
            break
        if word in ("$date", "$version", "$timescale", "$comment"):
            continue
        if word == "$scope":
            if len(found) != 2:
                raise LeakageError(f"VCD line {number}: unreadable $scope")
            path.append(found[1][1])
            scopes += path[-1] == scope
        elif word == "$upscope":
            if not path:
                raise LeakageError(f"VCD line {number}: $upscope outside any scope")
            path.pop()
        elif word == "$var":
            code, net = variable(found, number)
            codes.add(code)
            if path and path[-1] == scope:
                nets.setdefault(code, []).append(net)
        else:
            raise LeakageError(f"VCD line {number}: unknown header keyword {word!r}")
    if scopes != 1:
        raise LeakageError(f"VCD: {scopes} scopes named {scope}, not one")

    # value changes
    values, stamps = {}, 0
    while position < len(words):
        number, word = words[position]
        position += 1
        if word in ("$dumpvars", "$dumpall", "$dumpon", "$end"):
            continue
        if word == "$comment":
            _, position = until_end(words, position, word)
            continue
        if word.startswith("#"):
            if not word[1:].isdigit():
                raise LeakageError(f"VCD line {number}: garbled time {word!r}")
            stamps += 1
            continue
        if word[0] in "bBrR":
            if position >= len(words):
                raise LeakageError(f"VCD line {number}: {word!r} has no identifier")
            value, code = word[1:].lower(), words[position][1]
            position += 1
            if word[0] in "bB" and not re.fullmatch(r"[01xz]+", value):
                raise LeakageError(f"VCD line {number}: garbled vector value {word!r}")
            if word[0] in "rR" and code in nets:
                raise LeakageError(f"VCD line {number}: a real value on a net of {scope}")
        elif word[0] in "01xXzZ" and len(word) > 1:
            value, code = word[0].lower(), word[1:]
        else:
            raise LeakageError(f"VCD line {number}: garbled value change {word!r}")
        if stamps == 0:
            raise LeakageError(f"VCD line {number}: a value change before any time")
        if stamps > 1:
            raise LeakageError(f"VCD line {number}: a value change at a second time point; the state must be "
                               f"dumped once")
        if code not in codes:
            raise LeakageError(f"VCD line {number}: identifier {code!r} is not declared")
        values[code] = value

    state = {}
    for code, declared in nets.items():
        for name, size, index in declared:
            if code not in values:
                raise LeakageError(f"VCD: no value for {name}")
            for bit, level in expand(name, size, index, values[code], f"identifier {code}").items():
                if bit in state:
                    raise LeakageError(f"VCD: {bit} is declared twice in {scope}")
                state[bit] = level
    if not state:
        raise LeakageError(f"VCD: no nets in {scope}")
    return state


# NETLIST

TOKEN = re.compile(r"(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<escaped>\\\S+)|(?P<name>[A-Za-z_][\w$]*)"
                   r"|(?P<number>\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)|(?P<symbol>[()\[\]{};,.:=#])", re.DOTALL)


def netlist_tokens(text):
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LeakageError(f"netlist line {line}: unexpected {text[position]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            word = match.group()
            found.append((kind, word[1:] if kind == "escaped" else word, line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, text):
        self.tokens = netlist_tokens(text)
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 1)
        return self.tokens[self.position]

    def take(self, *expected, kinds=()):
        """The next token, which must be one of the expected words or kinds when any are given."""
        kind, word, line = self.peek()
        if (expected or kinds) and word not in expected and kind not in kinds:
            wanted = " or ".join([*expected, *(f"a {kind}" for kind in kinds)])
            raise LeakageError(f"netlist line {line}: expected {wanted}, found {word or 'the end'!r}")
        self.position += 1
        return kind, word, line

    def identifier(self):
        return self.take(kinds=("name", "escaped"))[1]

    def number(self):
        return int(self.take(kinds=("number",))[1])


def bus_range(reader):
    reader.take("[")
    msb = reader.number()
    reader.take(":")
    lsb = reader.number()
    reader.take("]")
    return msb, lsb


def connection(reader, declared):
    """The net on one pin: a name, a bit of a bus, 1'b0 or 1'b1, or None for an open pin."""
    kind, word, line = reader.peek()
    if word == ")":
        return None
    if kind == "number":
        reader.take()
        if word not in ("1'b0", "1'b1"):
            raise LeakageError(f"netlist line {line}: constant {word} is not 1'b0 or 1'b1")
        return word
    name = reader.identifier()
    if name not in declared:
        raise LeakageError(f"netlist line {line}: {name} is not declared")
    if reader.peek()[1] != "[":
        if declared[name] is not None:
            raise LeakageError(f"netlist line {line}: the whole bus {name} is on one pin")
        return name
    reader.take("[")
    bit = reader.number()
    reader.take("]")
    if declared[name] is None or not min(declared[name]) <= bit <= max(declared[name]):
        raise LeakageError(f"netlist line {line}: {name}[{bit}] is not a bit of a declared bus")
    return f"{name}[{bit}]"


def read_netlist(text):
    """Every instance of the one module that OpenROAD's write_verilog writes, with its pins' nets."""
    reader = Reader(text)
    reader.take("module")
    reader.identifier()
    reader.take("(")
    while reader.peek()[1] != ")":
        reader.identifier()
        if reader.peek()[1] == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    declared, instances = {}, {}
    while True:
        kind, word, line = reader.take()
        if word == "endmodule":
            break
        if kind == "end":
            raise LeakageError("netlist: no endmodule")
        if word in DECLARATIONS:
            if reader.peek()[1] == "wire":
                reader.take()
            index = bus_range(reader) if reader.peek()[1] == "[" else None
            while True:
                name = reader.identifier()
                if declared.get(name, index) != index:
                    raise LeakageError(f"netlist line {line}: {name} is declared with two widths")
                declared[name] = index
                if reader.take(",", ";")[1] == ";":
                    break
        elif word == "assign":
            # An assign only joins two nets that the dump holds under both names.
            while reader.take()[1] != ";":
                if reader.peek()[0] == "end":
                    raise LeakageError(f"netlist line {line}: assign without ;")
        elif kind in ("name", "escaped"):
            instance = Instance(reader.identifier(), word)
            if instance.cell not in KIT_CELLS:
                raise LeakageError(f"netlist line {line}: {instance.name} is a {instance.cell}, not one of "
                                   f"{', '.join(KIT_CELLS)}")
            if instance.name in instances:
                raise LeakageError(f"netlist line {line}: a second instance {instance.name}")
            cell = CELLS[instance.cell]
            reader.take("(")
            while reader.peek()[1] != ")":
                reader.take(".")
                pin = reader.identifier()
                if pin not in cell.inputs + cell.outputs or pin in instance.pins:
                    raise LeakageError(f"netlist line {line}: {instance.name} has an unknown or repeated pin {pin}")
                reader.take("(")
                instance.pins[pin] = connection(reader, declared)
                reader.take(")")
                if reader.peek()[1] == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances[instance.name] = instance
        else:
            raise LeakageError(f"netlist line {line}: unexpected {word!r}")
    if reader.peek()[0] != "end":
        raise LeakageError(f"netlist line {reader.peek()[2]}: more than one module")
    if not instances:
        raise LeakageError("netlist: no instances")
    return list(instances.values())


# STATES

def level(net, values, instance, pin):
    if net in ("1'b0", "1'b1"):
        return int(net[-1])
    if net not in values:
        raise LeakageError(f"{instance.name} pin {pin}: net {net} is not in the dump")
    if values[net] not in "01":
        raise LeakageError(f"{instance.name} pin {pin}: net {net} is {values[net]}")
    return int(values[net])


def instance_state(instance, values):
    """(input state, stored value) of an instance, as bench.leakage_states gives them."""
    cell = CELLS[instance.cell]
    levels = {}
    for pin in cell.inputs + cell.outputs:
        net = instance.pins.get(pin)
        if net is None:
            if pin in cell.outputs and not cell.latch:
                continue
            raise LeakageError(f"{instance.name}: pin {pin} is open")
        levels[pin] = level(net, values, instance, pin)

    if cell.latch:
        data, enable = cell.latch
        (output,) = cell.outputs
        if levels[enable] and levels[output] != levels[data]:
            raise LeakageError(f"{instance.name}: {enable} is high and {output} = {levels[output]} differs from "
                               f"{data} = {levels[data]}")
        return {data: levels[data], enable: levels[enable]}, levels[output]

    ((output, function),) = cell.function.items()
    state = {pin: levels[pin] for pin in cell.inputs}
    if output in levels and levels[output] != int(evaluate(function, state)):
        raise LeakageError(f"{instance.name}: {output} = {levels[output]} does not follow its inputs {state}")
    return state, None


def block_states(instances, values):
    """{instance: (cell, state key)}."""
    return {instance.name: (instance.cell, state_key(*instance_state(instance, values))) for instance in instances}


def label(cell, key):
    state, stored = key
    pins = dict(state)
    if stored is not None:
        pins[CELLS[cell].outputs[0]] = stored
    return "&".join(name if value else f"!{name}" for name, value in pins.items())


# SUMS

def block_sum(states, leakages):
    """Total pW over the instances and each cell's share, from {cell: {state key: pW}}."""
    shares = {}
    for instance, (cell, key) in sorted(states.items()):
        if key not in leakages.get(cell, {}):
            raise LeakageError(f"{instance}: no leakage for {cell} in {label(cell, key)}")
        value = leakages[cell][key]
        if not value > 0:
            raise LeakageError(f"{cell} in {label(cell, key)} leaks {value} pW")
        shares[cell] = shares.get(cell, 0.0) + value
    if not shares:
        raise LeakageError("no instances to sum")
    return sum(shares.values()), shares


def ratio(ours, kit):
    if not kit > 0:
        raise LeakageError(f"the kit cells' sum is {kit} pW")
    return ours / kit


def meets(text, levels, required):
    """Whether a Liberty when holds at these pin levels and names every required pin once."""
    named = [pin for pin in levels if re.search(rf"(?<![\w]){re.escape(pin)}(?![\w])", text)]
    terms = read_when(text, named)
    return terms is not None and set(required) <= set(terms) and all(levels[pin] == value
                                                                      for pin, value in terms.items())


def liberty_sum(states, library, names=None):
    """Sum in pW of each instance's leakage_power in a parsed Liberty, at the when that its state meets.
    The kit's when strings also name a logic cell's output. names maps our cell names to the Liberty's."""
    groups = {}
    total = 0.0
    for instance, (cell, key) in sorted(states.items()):
        name = (names or {}).get(cell, cell)
        if name not in groups:
            groups[name] = library_leakage(library, name)
        state, stored = key
        levels = dict(state)
        if stored is None:
            ((output, function),) = CELLS[cell].function.items()
            levels[output] = int(evaluate(function, levels))
        else:
            levels[CELLS[cell].outputs[0]] = stored
        matches = [watts for text, watts in groups[name] if meets(text, levels, state_pins(CELLS[cell]))]
        if len(matches) != 1:
            raise LeakageError(f"Liberty: {len(matches)} leakage_power groups of {name} match {label(cell, key)}")
        total += matches[0] * 1e12
    return total


# RUN

def measure(corner, header, folder, netlists=None, netlist=NETLIST, models=MODELS):
    """Standby leakage of the register file in its state after the testbench's last write, on our cells
    and on the kit's. netlists maps a cell name to the extracted netlist that it is taken from."""
    if corner not in CORNERS:
        raise LeakageError(f"no corner {corner}; the corners are {', '.join(CORNERS)}")
    folder = Path(folder)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LeakageError(f"{netlist} is missing")
    values = read_vcd(simulate(folder / "testbench", netlist, models))
    states = block_states(read_netlist(netlist.read_text()), values)

    asked = {}
    for cell, key in states.values():
        asked.setdefault(cell, [])
        if key not in asked[cell]:
            asked[cell].append(key)
    vdd = CORNERS[corner]["vdd"]
    leakages = {"ours": {}, "kit": {}}
    for cell, keys in asked.items():
        for side, name in (("ours", cell), ("kit", KIT_CELLS[cell])):
            path = Path((netlists or {}).get(name) or EXTRACTED / f"{name}.spice")
            leakages[side][cell] = bench.leakage(CELLS[cell], name, path, header, vdd, folder / "cells" / name, keys)

    ours, our_shares = block_sum(states, leakages["ours"])
    kit, kit_shares = block_sum(states, leakages["kit"])
    figures = {"leakage_nw": ours / 1000, "kit_leakage_nw": kit / 1000, "leakage_ratio": ratio(ours, kit)}
    write_table(folder / "leakage.json", corner, states, leakages, our_shares, kit_shares, figures)
    return figures


def write_table(path, corner, states, leakages, our_shares, kit_shares, figures):
    counts = {}
    for cell, key in states.values():
        counts[(cell, key)] = counts.get((cell, key), 0) + 1
    cells = {cell: {"kit": KIT_CELLS[cell], "count": sum(n for (name, _), n in counts.items() if name == cell),
                    "leakage_nw": round(our_shares[cell] / 1000, 6),
                    "kit_leakage_nw": round(kit_shares[cell] / 1000, 6)}
             for cell in sorted(our_shares)}
    rows = [{"cell": cell, "state": label(cell, key), "count": count,
             "leakage_pw": float(f"{leakages['ours'][cell][key]:.6g}"),
             "kit_leakage_pw": float(f"{leakages['kit'][cell][key]:.6g}")}
            for (cell, key), count in sorted(counts.items(), key=lambda item: (item[0][0], label(*item[0])))]
    table = {"corner": corner, "vdd": CORNERS[corner]["vdd"], "temp": CORNERS[corner]["temp"],
             "instances": len(states), "cells": cells, "states": rows,
             **{name: float(f"{value:.6g}") for name, value in figures.items()}}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1) + "\n")


# COMMAND LINE

def choose_corner(requested):
    signoff = os.environ.get("SIGNOFF_CORNER")
    if requested and signoff and requested != signoff:
        raise LeakageError(f"--corner {requested} differs from SIGNOFF_CORNER {signoff}")
    corner = requested or signoff
    if corner not in CORNERS:
        raise LeakageError(f"the corner is {corner!r}, not one of {', '.join(CORNERS)} "
                           f"(give --corner or SIGNOFF_CORNER)")
    for variable, key in (("SIGNOFF_VDD", "vdd"), ("SIGNOFF_TEMP", "temp")):
        if os.environ.get(variable) and abs(float(os.environ[variable]) - CORNERS[corner][key]) > 1e-6:
            raise LeakageError(f"{variable} is {os.environ[variable]}, and corner {corner} has {key} "
                               f"{CORNERS[corner][key]:g}")
    return corner


def printed(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.block_leakage")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="tt or ss; SIGNOFF_CORNER when not given")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR/leakage_CORNER under signoff, "
                                      "or build/block/leakage_CORNER)")
    parser.add_argument("--cell", choices=sorted(KIT_CELLS),
                        help="the cell whose netlist is $SIGNOFF_NETLIST; needed when it is set")
    options = parser.parse_args(arguments)
    try:
        started = time.monotonic()
        corner = choose_corner(options.corner)
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        folder = Path(options.out or Path(signoff_dir or ROOT / "build" / "block") / f"leakage_{corner}")
        netlists = {}
        if os.environ.get("SIGNOFF_NETLIST"):
            if not options.cell:
                raise LeakageError("SIGNOFF_NETLIST is set, so --cell must name the cell that it holds")
            netlists[options.cell] = os.environ["SIGNOFF_NETLIST"]
        elif options.cell:
            raise LeakageError("--cell names the cell of $SIGNOFF_NETLIST, which is not set")
        header = os.environ.get("SIGNOFF_HEADER") or bench.own_header(corner, folder)
        figures = measure(corner, header, folder, netlists)
    except (LeakageError, BenchError, OSError, ValueError) as error:
        sys.exit(f"block_leakage: {error}")
    print(printed(figures))
    print(f"block_leakage: {corner} in {time.monotonic() - started:.1f} s, table in {folder / 'leakage.json'}",
          file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1:])
