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

from peral import bench, leakage_bench, tie_bench
from peral.bench import CORNERS, BenchError, state_key
from peral.cells import CELLS, Cell
from peral.expression import ExpressionError, evaluate

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "block" / "regfile" / "regfile_tb.v"
NETLIST = ROOT / "build" / "block" / "regfile_routed.v"
MODELS = ROOT / "build" / "verilog"
EXTRACTED = ROOT / "build" / "extracted"
SCOPE = "dut"
PASSED = re.compile(r"^regfile testbench passed: [1-9]\d* checks$", re.MULTILINE)
DECLARATIONS = ("input", "output", "inout", "wire")


class LeakageError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)   # pin to net name, 1'b0 or 1'b1; None when left open


# KIT NETLIST

KIT_CELLS = {cell.name: cell for cell in (
    Cell(name="sg13g2_inv_1", outputs=("Y",), inputs=("A",), function={"Y": "!A"}),
    Cell(name="sg13g2_inv_4", outputs=("Y",), inputs=("A",), function={"Y": "!A"}),
    Cell(name="sg13g2_buf_4", outputs=("X",), inputs=("A",), function={"X": "A"}),
    Cell(name="sg13g2_a22oi_1", outputs=("Y",), inputs=("A1", "A2", "B1", "B2"),
         function={"Y": "!(A1&A2 | B1&B2)"}),
    Cell(name="sg13g2_nand2_1", outputs=("Y",), inputs=("A", "B"), function={"Y": "!(A&B)"}),
    Cell(name="sg13g2_and2_1", outputs=("X",), inputs=("A", "B"), function={"X": "A&B"}),
    Cell(name="sg13g2_dlhq_1", outputs=("Q",), inputs=("D", "GATE"), latch=("D", "GATE")),
    Cell(name="sg13g2_lgcp_1", outputs=("GCLK",), inputs=("GATE", "CLK"), clock_gate=("GATE", "CLK")),
    Cell(name="sg13g2_tiehi", outputs=("L_HI",), levels={"L_HI": 1}),
    Cell(name="sg13g2_tielo", outputs=("L_LO",), levels={"L_LO": 0}),
)}


@dataclass(frozen=True)
class StandIn:
    """The kit cells that replace one of ours, in signal order, each with its pins on our cell's pins
    or on a node between two kit cells."""
    parts: tuple      # (kit cell, {kit pin: our pin or inner node})
    words: str        # the kit cells, as leakage.json and the report name them


def counterpart(name, pins):
    return StandIn(((name, {pin: pin for pin in pins}),), name)


BLOCK_KIT = {
    "peral_inv_1": counterpart("sg13g2_inv_1", ("A", "Y")),
    "peral_inv_4": counterpart("sg13g2_inv_4", ("A", "Y")),
    "peral_buf_4": counterpart("sg13g2_buf_4", ("A", "X")),
    "peral_a22oi_1": counterpart("sg13g2_a22oi_1", ("A1", "A2", "B1", "B2", "Y")),
    "peral_dlhq_1": counterpart("sg13g2_dlhq_1", ("D", "GATE", "Q")),
    "peral_dlclkp_1": counterpart("sg13g2_lgcp_1", ("GATE", "CLK", "GCLK")),

    # The kit's AOI22 takes the compare's pins as the compare bench gives them, so that the block and
    # the bench agree on which device of each stack is off in a state.
    "peral_cmp_1": StandIn((("sg13g2_a22oi_1", {"A1": "D", "A2": "SN", "B1": "DN", "B2": "S", "Y": "Y"}),),
                           "sg13g2_a22oi_1"),

    # The kit has no AOI222, and !(A1&A2 | B1&B2) & !(C1&C2) is the same function.
    "peral_a222oi_1": StandIn((("sg13g2_a22oi_1", {"A1": "A1", "A2": "A2", "B1": "B1", "B2": "B2", "Y": "ab_n"}),
                               ("sg13g2_nand2_1", {"A": "C1", "B": "C2", "Y": "c_n"}),
                               ("sg13g2_and2_1", {"A": "ab_n", "B": "c_n", "X": "Y"})),
                              "sg13g2_a22oi_1 and sg13g2_nand2_1 into sg13g2_and2_1"),

    "peral_tiehl": StandIn((("sg13g2_tiehi", {"L_HI": "HI"}), ("sg13g2_tielo", {"L_LO": "LO"})),
                           "sg13g2_tiehi and sg13g2_tielo"),
}


def kit_words(cell):
    """The kit cells of one of ours in words, with the pins that a single kit cell takes on other
    names (peral_cmp_1's D on A1)."""
    stand_in = BLOCK_KIT[cell]
    if len(stand_in.parts) > 1:
        return stand_in.words
    ((_, pins),) = stand_in.parts
    moved = [f"{ours} on {kit}" for kit, ours in pins.items() if kit != ours and ours in CELLS[cell].inputs]
    if not moved:
        return stand_in.words
    return f"{stand_in.words} with {', '.join(moved[:-1])} and {moved[-1]}"


def kit_mapping():
    """(our cell, its kit cells in words) of every cell of the block, for the report's table."""
    return [(cell, kit_words(cell)) for cell in BLOCK_KIT]


def describe(name):
    """The description of one of our cells or of a kit cell of the block's kit netlist."""
    if name in CELLS:
        return CELLS[name]
    if name in KIT_CELLS:
        return KIT_CELLS[name]
    raise LeakageError(f"{name} is neither a PERAL cell nor a kit cell of the block")


# TESTBENCH

def simulate(folder, netlist=NETLIST, models=MODELS):
    """Run the register file testbench on a netlist and return the text of the state that it dumps
    after its last write."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LeakageError(f"{tool} is not on PATH")
    sources = [TESTBENCH, Path(netlist)] + [Path(models) / f"{name}.v" for name in BLOCK_KIT]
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
            if instance.cell not in BLOCK_KIT:
                raise LeakageError(f"netlist line {line}: {instance.name} is a {instance.cell}, which has no kit "
                                   f"counterpart; the mapped cells are {', '.join(BLOCK_KIT)}")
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


def output_levels(cell, state, stored):
    """{output: level} of a cell in a leakage state."""
    if cell.levels:
        return dict(cell.levels)
    (output,) = cell.outputs
    return {output: int(bench.output_level(cell, state, stored))}


def instance_state(instance, values):
    """(input state, stored value) of an instance, as bench.leakage_states gives them. A clock gate
    stores its enable, which is GATE while CLK is low and shows on GCLK while CLK is high."""
    cell = CELLS[instance.cell]
    levels = {}
    for pin in cell.inputs + cell.outputs:
        net = instance.pins.get(pin)
        if net is None:
            if pin in cell.outputs and not (cell.latch or cell.clock_gate):
                continue
            raise LeakageError(f"{instance.name}: pin {pin} is open")
        levels[pin] = level(net, values, instance, pin)
    state = {pin: levels[pin] for pin in cell.inputs}

    if cell.latch:
        data, enable = cell.latch
        (output,) = cell.outputs
        if levels[enable] and levels[output] != levels[data]:
            raise LeakageError(f"{instance.name}: {enable} is high and {output} = {levels[output]} differs from "
                               f"{data} = {levels[data]}")
        return state, levels[output]

    if cell.clock_gate:
        enable, clock = cell.clock_gate
        (output,) = cell.outputs
        if levels[clock]:
            return state, levels[output]
        if levels[output]:
            raise LeakageError(f"{instance.name}: {clock} is low and {output} is high")
        return state, levels[enable]

    for true, complement in cell.pairs:
        if levels[true] == levels[complement]:
            raise LeakageError(f"{instance.name}: {true} and {complement} are both {levels[true]}, and the cell "
                               f"is legal only with them apart")
    for output, expected in output_levels(cell, state, None).items():
        if output in levels and levels[output] != expected:
            if cell.levels:
                raise LeakageError(f"{instance.name}: {output} = {levels[output]}, and the cell ties it to {expected}")
            raise LeakageError(f"{instance.name}: {output} = {levels[output]} does not follow its inputs {state}")
    return state, None


def block_states(instances, values):
    """{instance: (cell, state key)}."""
    return {instance.name: (instance.cell, state_key(*instance_state(instance, values))) for instance in instances}


def kit_states(cell, key):
    """(kit cell, state key) of each kit cell that stands in for one of ours in a state. Each kit cell
    of a composite takes its inputs from our cell's pins and from the kit cells before it, and the
    kit cells together must give our cell's outputs."""
    ours = CELLS[cell]
    state, stored = key
    nodes = dict(state)
    found = []
    for name, pins in BLOCK_KIT[cell].parts:
        kit = KIT_CELLS[name]
        if sorted(pins) != sorted(kit.inputs + kit.outputs):
            raise LeakageError(f"the kit netlist of {cell} gives {name} the pins {', '.join(pins)}")
        undriven = [pins[pin] for pin in kit.inputs if pins[pin] not in nodes]
        if undriven:
            raise LeakageError(f"the kit netlist of {cell}: nothing drives {', '.join(undriven)} of {name}")
        inputs = {pin: nodes[pins[pin]] for pin in kit.inputs}
        kept = stored if kit.latch or kit.clock_gate else None
        for pin, value in output_levels(kit, inputs, kept).items():
            nodes[pins[pin]] = value
        found.append((name, state_key(inputs, kept)))
    expected = output_levels(ours, dict(state), stored)
    if any(nodes.get(pin) != value for pin, value in expected.items()):
        given = {pin: nodes.get(pin) for pin in expected}
        raise LeakageError(f"the kit netlist of {cell} gives {given} in {label(cell, key)}, not {expected}")
    return found


def label(name, key):
    """A state as a Liberty when would write it: the inputs, then a stored level as the output shows it,
    or a tie cell's outputs."""
    cell = describe(name)
    state, stored = key
    pins = dict(state)
    if cell.levels or stored is not None:
        pins.update(output_levels(cell, pins, stored))
    return "&".join(pin if value else f"!{pin}" for pin, value in pins.items())


# SUMS

def block_sum(states, leakages, kit=False):
    """Total pW over the instances and each of our cells' share, from {cell: {state key: pW}}. With kit,
    each instance counts as the kit cells that stand in for it."""
    shares = {}
    for instance, (cell, key) in sorted(states.items()):
        for name, part in kit_states(cell, key) if kit else [(cell, key)]:
            if part not in leakages.get(name, {}):
                raise LeakageError(f"{instance}: no leakage for {name} in {label(name, part)}")
            value = leakages[name][part]
            if not value > 0:
                raise LeakageError(f"{name} in {label(name, part)} leaks {value} pW")
            shares[cell] = shares.get(cell, 0.0) + value
    if not shares:
        raise LeakageError("no instances to sum")
    return sum(shares.values()), shares


def ratio(ours, kit):
    if not kit > 0:
        raise LeakageError(f"the kit cells' sum is {kit} pW")
    return ours / kit


def liberty_leakage(library, name, levels):
    """pW of one cell in a Liberty at the pin levels of a state: the leakage_power whose when they meet,
    or cell_leakage_power when no when does, which is what the format defines it for. The kit writes
    some whens with * for AND."""
    cells = [group for group in library["groups"] if group["name"] == "cell" and group["args"] == [name]]
    if len(cells) != 1:
        raise LeakageError(f"Liberty: {len(cells)} cells named {name}")
    try:
        matches = []
        for text, watts in leakage_bench.library_leakage(library, name):
            try:
                if evaluate(text.replace("*", "&"), levels):
                    matches.append(watts)
            except ExpressionError as error:
                raise LeakageError(f"Liberty: the when {text!r} of {name} does not read: {error}") from None
        if len(matches) > 1:
            raise LeakageError(f"Liberty: {len(matches)} leakage_power groups of {name} match {levels}")
        if matches:
            return matches[0] * 1e12
        where = f"{name} cell_leakage_power"
        default = leakage_bench.figure(leakage_bench.attribute(cells[0], "cell_leakage_power", where), where)
        return default * leakage_bench.power_unit(library) * 1e12
    except leakage_bench.BenchError as error:
        raise LeakageError(f"Liberty: {error}") from None


def liberty_sum(states, library, kit=False):
    """Total pW over the instances and each of our cells' share, from a parsed Liberty at each state's pin
    levels, on our cells or with kit on the kit cells that stand in for them."""
    shares = {}
    for _, (cell, key) in sorted(states.items()):
        for name, (state, stored) in kit_states(cell, key) if kit else [(cell, key)]:
            levels = dict(state)
            levels.update(output_levels(describe(name), levels, stored))
            shares[cell] = shares.get(cell, 0.0) + liberty_leakage(library, name, levels)
    if not shares:
        raise LeakageError("no instances to sum")
    return sum(shares.values()), shares


# RUN

def cell_leakage(name, netlist, header, vdd, folder, keys):
    """{state key: pW} of one cell. A tie cell has one state, and its leakage is read as the tie bench
    reads it, from the operating point with its outputs unloaded."""
    cell = describe(name)
    if cell.levels:
        return {((), None): tie_bench.levels(name, netlist, header, vdd, folder)["leakage_pw"]}
    return bench.leakage(cell, name, netlist, header, vdd, folder, keys)


def measure(corner, header, folder, netlists=None, netlist=NETLIST, models=MODELS):
    """Standby leakage of the register file in its state after the testbench's last write, on our cells
    and on the kit netlist. netlists maps a cell name to the extracted netlist that it is taken from."""
    if corner not in CORNERS:
        raise LeakageError(f"no corner {corner}; the corners are {', '.join(CORNERS)}")
    folder = Path(folder)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LeakageError(f"{netlist} is missing")
    values = read_vcd(simulate(folder / "testbench", netlist, models))
    states = block_states(read_netlist(netlist.read_text()), values)

    # states asked of each cell, ours and the kit's
    asked = {}
    for cell, key in states.values():
        for name, part in [(cell, key)] + kit_states(cell, key):
            asked.setdefault(name, [])
            if part not in asked[name]:
                asked[name].append(part)

    vdd = CORNERS[corner]["vdd"]
    leakages = {}
    for name, keys in asked.items():
        path = Path((netlists or {}).get(name) or EXTRACTED / f"{name}.spice")
        leakages[name] = cell_leakage(name, path, header, vdd, folder / "cells" / name, keys)

    ours, our_shares = block_sum(states, leakages)
    kit, kit_shares = block_sum(states, leakages, kit=True)
    figures = {"leakage_nw": ours / 1000, "kit_leakage_nw": kit / 1000, "leakage_ratio": ratio(ours, kit)}
    write_table(folder / "leakage.json", corner, states, leakages, our_shares, kit_shares, figures)
    return figures


def write_table(path, corner, states, leakages, our_shares, kit_shares, figures):
    counts = {}
    for cell, key in states.values():
        counts[(cell, key)] = counts.get((cell, key), 0) + 1
    cells = {cell: {"kit": kit_words(cell), "count": sum(n for (name, _), n in counts.items() if name == cell),
                    "leakage_nw": round(our_shares[cell] / 1000, 6),
                    "kit_leakage_nw": round(kit_shares[cell] / 1000, 6)}
             for cell in sorted(our_shares)}
    rows = [{"cell": cell, "state": label(cell, key), "count": count,
             "leakage_pw": float(f"{leakages[cell][key]:.6g}"),
             "kit_leakage_pw": float(f"{sum(leakages[name][part] for name, part in kit_states(cell, key)):.6g}")}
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
    parser.add_argument("--cell", choices=sorted(BLOCK_KIT),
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
