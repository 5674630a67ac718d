import itertools
from dataclasses import dataclass, field
from pathlib import Path

from peral import euler

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = 0.13

    @property
    def body(self):
        return "VSS" if self.model == NMOS else "VDD"


@dataclass(frozen=True)
class Stage:
    """Devices that the placer orders together, and the columns that pair them."""
    name: str
    devices: tuple
    columns: tuple   # (nmos device name or None, pmos device name or None)


@dataclass(frozen=True)
class Cell:
    name: str
    outputs: tuple = ()
    inputs: tuple = ()
    function: dict = field(default_factory=dict)
    nmos_width: float = 0.0
    pmos_width: float = 0.0
    nmos_length: float = 0.13
    pmos_length: float = 0.13
    stages: tuple = ()
    latch: tuple = ()    # (data pin, enable pin): the output follows data while enable is high
    storage: tuple = ()  # (node at the stored level, node at its inverse) inside a latch or clock gate
    clock_gate: tuple = ()   # (enable pin, clock pin): the output is the clock ANDed with the enable
                             # that a latch, transparent while the clock is low, holds
    pairs: tuple = ()    # (true pin, complement pin) of inputs that are only legal at unlike levels
    fingers: int = 1     # parallel devices that each transistor of a function is drawn as
    levels: dict = field(default_factory=dict)   # output -> constant level of a tie cell
    spacer: bool = False  # a filler, with no device
    maze: bool = False   # stated stages wired by the maze router, as a single gate is
    drive: float = 1.0   # output drive against the core cells', which stretches characterisation runs
    inouts: tuple = ()   # pins that the cell drives at times and that are inputs too
    pulldowns: dict = field(default_factory=dict)  # output -> the input that turns its NMOS on:
                                                   # three-state, driven only to 0
    precharge: tuple = ()   # (line pin, precharge pin): the line is driven to 1 while the precharge
                            # pin is low, and a keeper holds it at 1 while the line-end output is low

    @property
    def pins(self):
        return self.outputs + self.inouts + self.inputs + ("VDD", "VSS")

    @property
    def characterised(self):
        """Whether the cell has a Liberty view: a logic function, a latch, a clock gate, tie levels or
        pull-down outputs."""
        return bool(self.function or self.latch or self.clock_gate or self.levels or self.pulldowns)

    def direction(self, pin):
        if pin in self.outputs:
            return "OUTPUT"
        if pin in self.inputs:
            return "INPUT"
        return "INOUT"

    def use(self, pin):
        return {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")


@dataclass(frozen=True)
class Column:
    """One poly line: the NMOS and PMOS device on it, each (name, left net, right net) or None."""
    nmos: tuple | None
    pmos: tuple | None


@dataclass(frozen=True)
class Network:
    devices: tuple
    columns: tuple
    breaks: tuple
    stages: tuple = ()   # (name, first column, column count, breaks inside it) for cells of stages


class DescriptionError(ValueError):
    pass


NETWORKS = {}


def network(cell):
    """Devices and their placed columns, from the cell's function and the Euler placer."""
    key = repr(cell)
    if key not in NETWORKS:
        NETWORKS[key] = place(cell)
    return NETWORKS[key]


def place(cell):
    if cell.stages:
        return place_stages(cell)
    if not cell.function:
        return Network((), (), ())
    if len(cell.function) != 1:
        raise ValueError(f"{cell.name}: one output per complex gate")
    (output, text), = cell.function.items()
    placement = euler.place_function(text, output=output, fingers=cell.fingers)

    devices = []
    columns = []
    for nmos, pmos in placement.columns:
        placed = []
        for step, model, width, length in ((nmos, NMOS, cell.nmos_width, cell.nmos_length),
                                           (pmos, PMOS, cell.pmos_width, cell.pmos_length)):
            if step is None:
                placed.append(None)
                continue
            name = f"M{step.edge.name}"
            # a network edge runs from the upper net to the lower one, and a drain faces the output
            drain, source = (step.edge.a, step.edge.b) if model == NMOS else (step.edge.b, step.edge.a)
            devices.append(Device(name, model, drain, step.edge.gate, source, width, length))
            placed.append((name, step.left, step.right))
        columns.append(Column(*placed))
    devices.sort(key=lambda device: (device.model != NMOS, int(device.name[2:])))
    return Network(tuple(devices), tuple(columns), placement.breaks)


# CELLS OF SEVERAL STAGES

def stage_devices(cell):
    devices = {}
    for stage in cell.stages:
        for device in stage.devices:
            if device.name in devices:
                raise DescriptionError(f"{cell.name}: device {device.name} is described twice")
            if device.model not in (NMOS, PMOS):
                raise DescriptionError(f"{cell.name}: device {device.name} has no known model {device.model}")
            devices[device.name] = device
    return devices


def wired_nets(cell):
    """Nets that need a diffusion contact wherever they meet diffusion: pins and gate nets."""
    gates = {device.gate for stage in cell.stages for device in stage.devices}
    return (gates | set(cell.pins)) - {"VDD", "VSS"}


def place_stage(cell, stage, start):
    """The fewest-break placement of a stage. In a cell wired along tracks, where it leaves a
    wired net in one row at some node, a placement as short that joins more of them across the
    rows is taken instead."""
    edges = {NMOS: [], PMOS: []}
    for device in stage.devices:
        edges[device.model].append((device.name, device.gate, device.drain, device.source))
    wired = wired_nets(cell)
    try:
        placement = euler.place_devices(edges[NMOS], edges[PMOS], stage.columns, start)
        apart = 0 if cell.maze else euler.placement_misaligned(placement, wired, start)
        if apart:
            joined = euler.place_devices(edges[NMOS], edges[PMOS], stage.columns, start, wired)
            if (len(joined.breaks) == len(placement.breaks)
                    and euler.placement_misaligned(joined, wired, start) < apart):
                placement = joined
        return placement
    except euler.PlacerError as error:
        raise DescriptionError(f"{cell.name}, stage {stage.name}: {error}") from error


def strip_end(placement, reached):
    """The nets that the strip reaches after a placement, by row."""
    ends = list(reached)
    for column in placement.columns:
        for row, step in enumerate(column):
            if step is not None:
                ends[row] = step.right
    return tuple(ends)


def place_stages(cell):
    """Stages side by side in their stated order. Each stage starts where the last one ended if it can."""
    devices = stage_devices(cell)
    columns = []
    breaks = []
    stages = []
    reached = (None, None)
    for stage in cell.stages:
        placement = place_stage(cell, stage, reached)
        first = len(columns)
        breaks += [first + position for position in placement.breaks]
        stages.append((stage.name, first, len(placement.columns), tuple(placement.breaks)))
        for nmos, pmos in placement.columns:
            columns.append(Column(*((step.edge.name, step.left, step.right) if step else None
                                    for step in (nmos, pmos))))
        reached = strip_end(placement, reached)
    ordered = sorted(devices.values(), key=lambda device: device.model != NMOS)
    return Network(tuple(ordered), tuple(columns), tuple(breaks), tuple(stages))


# CELL DESCRIPTIONS

# Widths from schematic-level sweeps against sg13g2_inv_1 at tt and ss. The inv_1 bench
# on the extracted cell keeps them inside the locked delay, power and leakage rows.
INV_1 = Cell(
    name="peral_inv_1",
    outputs=("Y",),
    inputs=("A",),
    function={"Y": "!A"},
    nmos_width=0.56,
    pmos_width=0.94,
)

# Narrower than the kit's 0.74 and 1.12 um by about the inverter's ratios. The a22oi_1
# bench on the extracted cell keeps them inside the locked rows, so they were not tuned.
A22OI_1 = Cell(
    name="peral_a22oi_1",
    outputs=("Y",),
    inputs=("A1", "A2", "B1", "B2"),
    function={"Y": "!(A1&A2 | B1&B2)"},
    nmos_width=0.62,
    pmos_width=0.94,
)

# The widest complex gate of the core: a read mux over three words. Its PMOS stacks are three
# deep, as in sg13g2_a221oi_1, and it is the least leaky candidate of doc/driver_sizing.md that
# keeps its rows. Each state with one AND term on leaks through a whole PMOS pair, where the
# kit cell's C1 term has one device, so the PMOS is narrowed for the leakage row.
A222OI_1 = Cell(
    name="peral_a222oi_1",
    outputs=("Y",),
    inputs=("A1", "A2", "B1", "B2", "C1", "C2"),
    function={"Y": "!(A1&A2 | B1&B2 | C1&C2)"},
    nmos_width=0.52,
    pmos_width=0.72,
)

# The CAM bit compare: an AOI22 on the stored bit's and the search bit's true and complement
# lines, so Y is high on a match. Only states with each pair at unlike levels are legal, and a
# pair always moves together.
CMP_1 = Cell(
    name="peral_cmp_1",
    outputs=("Y",),
    inputs=("D", "DN", "S", "SN"),
    function={"Y": "!(D&SN | DN&S)"},
    pairs=(("D", "DN"), ("S", "SN")),
    nmos_width=0.62,
    pmos_width=0.94,
)


def legal(cell):
    """signoff's legal expression for a cell whose inputs come in pairs."""
    return " & ".join(f"({true} ^ {complement})" for true, complement in cell.pairs)


def partner(cell, pin):
    """The other line of a pin's pair, or None."""
    for true, complement in cell.pairs:
        if pin == true:
            return complement
        if pin == complement:
            return true
    return None


def check_pairs(cell):
    """Pairs are for a logic cell of one output, each two distinct inputs, no input in two pairs."""
    paired = [pin for pair in cell.pairs for pin in pair]
    garbled = any(not isinstance(pair, tuple) or len(set(pair)) != 2 for pair in cell.pairs)
    if garbled or len(set(paired)) != len(paired) or not set(paired) <= set(cell.inputs):
        raise DescriptionError(f"{cell.name}: the pairs {cell.pairs} are not distinct pairs of its inputs "
                               f"{' '.join(cell.inputs)}")
    if cell.pairs and (cell.latch or cell.clock_gate or len(cell.function) != 1):
        raise DescriptionError(f"{cell.name}: only a logic cell of one output can have paired inputs")


def input_states(cell, names=None):
    """Every level of the named inputs (default: all) in which each pair that they hold whole is at
    unlike levels. A pair split by the names is left to the caller."""
    check_pairs(cell)
    names = list(cell.inputs if names is None else names)
    found = []
    for values in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, values))
        if all(state[true] != state[complement] for true, complement in cell.pairs
               if true in state and complement in state):
            found.append(state)
    return found


# STORAGE LATCH

# D drives the input clocked inverter directly, so the storage node qint holds !D and Q is
# taken through an inverter from qint. The GATE inverters stand at either end of the loop,
# which starts and ends on the rails, so only the output stage breaks the strip. With
# one GATE inverter, GATE and GATE_B clock both clocked inverters and GATE_BB goes.
FIRST_LATCH = {name: 0.30 for name in ("MN0", "MP0", "MN1", "MP1", "MN2", "MP2", "MN3", "MP3",
                                       "MN4", "MP4", "MN5", "MP5", "MN6", "MP6", "MN7", "MP7")}


def latch(name, widths, single_gate=False):
    """peral_dlhq_1's topology with a width for each device, in the two GATE inverter form
    (GATE_B and GATE_BB) or the single one (GATE and GATE_B)."""
    def device(label, drain, gate, source):
        return Device(label, NMOS if label.startswith("MN") else PMOS, drain, gate, source, widths[label])

    late = "GATE" if single_gate else "GATE_BB"
    stages = [
        Stage("gate_b",
              (device("MN0", "GATE_B", "GATE", "VSS"), device("MP0", "GATE_B", "GATE", "VDD")),
              (("MN0", "MP0"),)),
        Stage("loop",
              (device("MN2", "n1", late, "VSS"), device("MN3", "qint", "D", "n1"),
               device("MN4", "qint", "qint_b", "n2"), device("MN5", "n2", "GATE_B", "VSS"),
               device("MP2", "p1", "GATE_B", "VDD"), device("MP3", "qint", "D", "p1"),
               device("MP4", "qint", "qint_b", "p2"), device("MP5", "p2", late, "VDD")),
              (("MN2", "MP2"), ("MN3", "MP3"), ("MN4", "MP4"), ("MN5", "MP5"))),
    ]
    if not single_gate:
        stages.append(Stage("gate_bb",
                            (device("MN1", "GATE_BB", "GATE_B", "VSS"), device("MP1", "GATE_BB", "GATE_B", "VDD")),
                            (("MN1", "MP1"),)))
    stages.append(Stage("output",
                        (device("MN6", "qint_b", "qint", "VSS"), device("MP6", "qint_b", "qint", "VDD"),
                         device("MN7", "Q", "qint", "VSS"), device("MP7", "Q", "qint", "VDD")),
                        (("MN6", "MP6"), ("MN7", "MP7"))))
    return Cell(name=name, outputs=("Q",), inputs=("D", "GATE"), latch=("D", "GATE"),
                storage=("qint_b", "qint"), stages=tuple(stages))


# The drawn candidate chosen in doc/leakage_study.md: one GATE inverter, the storage loop at
# 0.15 um for its hold leakage, the output NMOS widened to 0.45 um for the GATE to Q fall,
# and every other device at 0.30 um, the narrowest contacted width, because each of them
# is on a timed arc.
DLHQ_1_WIDTHS = dict(FIRST_LATCH, MN4=0.15, MP4=0.15, MN5=0.15, MP5=0.15, MN6=0.15, MP6=0.15, MN7=0.45)
DLHQ_1 = latch("peral_dlhq_1", DLHQ_1_WIDTHS, single_gate=True)

# WORD-LINE CLOCK GATE

# A latch transparent while CLK is low, as peral_dlhq_1's single-inverter form with CLK_B in
# GATE's place, so CLK and CLK_B clock both clocked inverters. GATE drives the input clocked
# inverter, so en_b holds !GATE and en, through the loop inverter, the enable itself. A NAND of
# en and CLK and an inverter of parallel fingers make GCLK, so CLK reaches GCLK through two
# stages, as in the kit. The NAND's pull-down is two series pairs side by side, so each device
# stays narrow enough to leave the Metal1 tracks their room between the bands, and its two
# pull-ups stand at the ends, where both rows meet on GCLK_B.
def clock_gate(name, widths, fingers=2, order=("nand", "output", "en")):
    def device(label, drain, gate, source):
        return Device(label, NMOS if label.startswith("MN") else PMOS, drain, gate, source, widths[label])

    outputs = range(11, 11 + fingers)
    last = {
        "en": Stage("en", (device("MN6", "en", "en_b", "VSS"), device("MP6", "en", "en_b", "VDD")),
                    (("MN6", "MP6"),)),
        "nand": Stage("nand",
                      (device("MN7", "GCLK_B", "en", "n3"), device("MN8", "n3", "CLK", "VSS"),
                       device("MN9", "n4", "CLK", "VSS"), device("MN10", "GCLK_B", "en", "n4"),
                       device("MP7", "GCLK_B", "en", "VDD"), device("MP8", "GCLK_B", "CLK", "VDD")),
                      (("MN7", "MP7"), ("MN8", None), ("MN9", None), ("MN10", "MP8"))),
        "output": Stage("output", tuple(device(f"M{kind}{number}", "GCLK", "GCLK_B", rail) for number in outputs
                                        for kind, rail in (("N", "VSS"), ("P", "VDD"))),
                        tuple((f"MN{number}", f"MP{number}") for number in outputs)),
    }
    stages = (
        Stage("clk_b",
              (device("MN0", "CLK_B", "CLK", "VSS"), device("MP0", "CLK_B", "CLK", "VDD")),
              (("MN0", "MP0"),)),
        Stage("loop",
              (device("MN2", "n1", "CLK_B", "VSS"), device("MN3", "en_b", "GATE", "n1"),
               device("MN4", "en_b", "en", "n2"), device("MN5", "n2", "CLK", "VSS"),
               device("MP2", "p1", "CLK", "VDD"), device("MP3", "en_b", "GATE", "p1"),
               device("MP4", "en_b", "en", "p2"), device("MP5", "p2", "CLK_B", "VDD")),
              (("MN2", "MP2"), ("MN3", "MP3"), ("MN4", "MP4"), ("MN5", "MP5"))),
    ) + tuple(last[stage] for stage in order)
    return Cell(name=name, outputs=("GCLK",), inputs=("GATE", "CLK"), clock_gate=("GATE", "CLK"),
                storage=("en", "en_b"), stages=stages)


# The NAND's en pull-up MP7 is off the CLK to GCLK arcs and stays at Act.a. Every PMOS is at
# most 0.47 um and every NMOS at most 0.55 um, because wider devices leave the Metal1 tracks
# between the bands too little room for a track plan. Within that, the output NMOS is widened
# until the slower GCLK fall meets the delay row against sg13g2_lgcp_1.
DLCLKP_1_WIDTHS = {"MN0": 0.30, "MP0": 0.30, "MN2": 0.30, "MP2": 0.30, "MN3": 0.30, "MP3": 0.30,
                   "MN4": 0.15, "MP4": 0.15, "MN5": 0.15, "MP5": 0.15, "MN6": 0.30, "MP6": 0.30,
                   "MN7": 0.45, "MN8": 0.45, "MN9": 0.45, "MN10": 0.45, "MP7": 0.15, "MP8": 0.47,
                   "MN11": 0.55, "MP11": 0.40, "MN12": 0.55, "MP12": 0.40}
DLCLKP_1 = clock_gate("peral_dlclkp_1", DLCLKP_1_WIDTHS)

# DRIVERS

# The drivers are the least leaky of the candidates in doc/driver_sizing.md that keep the
# delay, power and leakage rows against sg13g2_inv_4 and sg13g2_buf_4 at tt and ss.
INV_4 = Cell(
    name="peral_inv_4",
    outputs=("Y",),
    inputs=("A",),
    function={"Y": "!A"},
    fingers=4,
    nmos_width=0.40,
    pmos_width=0.60,
)


def device(name, drain, gate, source, width):
    return Device(name, NMOS if name.startswith("MN") else PMOS, drain, gate, source, width)


def buffer(name, first, last, fingers, first_fingers=1):
    """Two inverters of parallel fingers. first and last are a finger's (NMOS, PMOS) widths."""
    def inverter(start, count, output, gate, widths):
        numbers = range(start, start + count)
        devices = tuple(device(f"M{kind}{number}", output, gate, rail, width) for number in numbers
                        for kind, rail, width in (("N", "VSS", widths[0]), ("P", "VDD", widths[1])))
        return devices, tuple((f"MN{number}", f"MP{number}") for number in numbers)

    return Cell(name=name, outputs=("X",), inputs=("A",), function={"X": "A"},
                stages=(Stage("input", *inverter(0, first_fingers, "A_B", "A", first)),
                        Stage("output", *inverter(first_fingers, fingers, "X", "A_B", last))))


BUF_4 = buffer("peral_buf_4", (0.60, 0.90), (0.50, 0.75), 3)

# TIE CELL

# MP1 holds HI at VDD while LO is low, and MN1 holds LO at VSS while HI is high. From the
# other stable state of that pair (HI low, LO high, both devices off) the diode-connected
# MP2 and MN2 pull HI up and LO down, and once the outputs reach their rails both diodes
# sit with no voltage across them.
TIEHL = Cell(
    name="peral_tiehl",
    outputs=("HI", "LO"),
    levels={"HI": 1, "LO": 0},
    maze=True,
    stages=(Stage("tie",
                  (device("MN1", "LO", "HI", "VSS", 0.30), device("MN2", "LO", "LO", "VSS", 0.15),
                   device("MP1", "HI", "LO", "VDD", 0.30), device("MP2", "HI", "HI", "VDD", 0.15)),
                  (("MN1", "MP2"), ("MN2", "MP1"))),),
)

# PRECHARGED LINES

# peral_nor2_0 drives the word and search lines as NOR(CLK, the inverted select), so an unselected
# driver rests with CLK low and its select's PMOS off, and leaks through one narrow series PMOS pair.
# Its series PMOS pair takes over 15 ns to lift the grid's heaviest load at ss, so its runs are stretched.
NOR2_0 = Cell(
    name="peral_nor2_0",
    outputs=("Y",),
    inputs=("A", "B"),
    function={"Y": "!(A|B)"},
    nmos_width=0.15,
    pmos_width=0.30,
    drive=0.25,
)

# The line-end cell: MP0 precharges LINE while PRE_B is low, the keeper MP1 (narrow and long) holds
# it at 1 while Y is low, and MN2 and MP2 sense it to Y. The sense inverter stands first, so that Y
# is one node in both rows at the left end, and the keeper beside it shares VDD with the inverter's
# PMOS and LINE with the precharge device.
KEEPER_WIDTH = 0.15
KEEPER_LENGTH = 0.50
LINE_CAPACITANCE = 0.010   # pF, the largest line that the keeper and the precharge device are sized for
PCHG_1 = Cell(
    name="peral_pchg_1",
    outputs=("Y",),
    inouts=("LINE",),
    inputs=("PRE_B",),
    function={"Y": "!LINE"},
    precharge=("LINE", "PRE_B"),
    maze=True,
    stages=(Stage("sense",
                  (Device("MN2", NMOS, "Y", "LINE", "VSS", 0.30), Device("MP2", PMOS, "Y", "LINE", "VDD", 0.45)),
                  (("MN2", "MP2"),)),
            Stage("line",
                  (Device("MP1", PMOS, "LINE", "Y", "VDD", KEEPER_WIDTH, KEEPER_LENGTH),
                   Device("MP0", PMOS, "LINE", "PRE_B", "VDD", 0.30)),
                  ((None, "MP1"), (None, "MP0")))),
)

# ROM WORDS

# block/regfile/rom.txt holds the block's ROM table, one hexadecimal code a word. Each nonzero code
# is a cell of one NMOS for each 1 bit, from its bit line BLn to VSS, gated by the word line WL. A
# word of 0 pulls no line, so it needs no cell.
ROM_TABLE = Path(__file__).resolve().parent.parent / "block" / "regfile" / "rom.txt"
ROM_BITS = 4
ROM_WIDTH = 0.15


def read_rom(path=ROM_TABLE):
    """The codes of a ROM table, word 0 first: one hexadecimal code a line, # starts a comment."""
    codes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            code = int(text, 16)
        except ValueError:
            raise DescriptionError(f"{path}:{number}: '{text}' is not a hexadecimal code") from None
        if not 0 <= code < 1 << ROM_BITS:
            raise DescriptionError(f"{path}:{number}: {text} does not fit in {ROM_BITS} bits")
        codes.append(code)
    if not codes:
        raise DescriptionError(f"{path}: no codes")
    return codes


def rom_name(code):
    return f"peral_rom4_{code:X}"


def rom_word(code):
    """The ROM word cell of a nonzero code: a column for each 1 bit, neighbours sharing VSS."""
    if not 0 < code < 1 << ROM_BITS:
        raise DescriptionError(f"no ROM word cell for code {code}: it is zero or wider than {ROM_BITS} bits")
    bits = [bit for bit in range(ROM_BITS) if code >> bit & 1]
    devices = tuple(Device(f"MN{bit}", NMOS, f"BL{bit}", "WL", "VSS", ROM_WIDTH) for bit in bits)
    return Cell(name=rom_name(code), outputs=tuple(f"BL{bit}" for bit in bits), inputs=("WL",),
                pulldowns={f"BL{bit}": "WL" for bit in bits}, maze=True,
                stages=(Stage("word", devices, tuple((device.name, None) for device in devices)),))


ROM_WORDS = tuple(rom_word(code) for code in dict.fromkeys(read_rom()) if code)

# TAP AND FILLER

TAP = Cell(name="peral_tap")
FILL_1 = Cell(name="peral_fill_1", spacer=True)

CELLS = {cell.name: cell for cell in (INV_1, DLHQ_1, A22OI_1, TAP, INV_4, BUF_4, TIEHL, FILL_1, DLCLKP_1,
                                     A222OI_1, CMP_1, NOR2_0, PCHG_1) + ROM_WORDS}


if __name__ == "__main__":
    import sys

    if sys.argv[1:] != ["rom"]:
        sys.exit("usage: python -m peral.cells rom")
    print(" ".join(cell.name for cell in ROM_WORDS))
