import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from peral.liberty import LibertyError, parse
from peral.study import sizing

# CORNERS AND FILES
CORNERS = {
    "tt": {"section": "mos_tt", "vdd": 1.2, "temp": 25.0},
    "ss": {"section": "mos_ss", "vdd": 1.08, "temp": 125.0},
}
KIT = "ihp-sg13g2"
MODELS = "cornerMOSlv.lib"
MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
COMMAND = ".venv/bin/python -m peral.study.leakage"
STUDY = Path("build/doc/leakage_study.md")
RUNS = Path("build/leakage_study")
EXTRACTED = Path("build/extracted")
KIT_CELL = "sg13g2_dlhq_1"
CELL = "peral_dlhq_1"
PORTS = ("Q", "D", "GATE", "VDD", "VSS")
WORKERS = 3                      # ngspice processes at once, one thread each

# DEVICE SWEEPS
WIDTHS = (0.15, 0.3, 0.5, 0.74, 1.0)
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0)
DEPTHS = (1, 2, 3)
STACK_WIDTHS = (0.15, 0.3)
MINIMUM_LENGTH = 0.13
NARROW = 0.15
STACK_TOLERANCE = 0.10           # largest relative difference of the split-stack check
SPLIT_STEP = 0.0005              # V, sweep step of the intermediate node

# LATCH BENCH
LOAD = 10e-15
SLEW = 0.05                      # ns, 20 to 80 percent
RAMP = SLEW / 0.6                # ns, full swing of the straight ramp
SETTLE_CLOSE = 1.0               # ns, GATE starts to fall in the settling run
SETTLE_SWITCH = 2.0              # ns, D starts to move to its held value
SETTLE_END = 4.0                 # ns
STEP = 0.002                     # ns, largest transient step
DELAY_LIMIT = 1.5                # largest delay against the kit cell
STRETCH = 0.1                    # hold-state leakage against the kit cell that we aim for
NEAR = 0.02                      # hold leakage differences below this are taken as equal
HOLD_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))      # (D, stored Q)
EDGES = ("d_rise", "d_fall", "gate_rise", "gate_fall")
EDGE_NAMES = {"d_rise": "D to Q rise", "d_fall": "D to Q fall",
              "gate_rise": "GATE to Q rise", "gate_fall": "GATE to Q fall"}
DELAY_PERCENT = 50               # input and output crossing of every delay

# KIT LIBERTY CHECK
LIBERTY_FILE = "sg13g2_stdcell_typ_1p20V_25C.lib"
LIBERTY_CORNER = "tt"
# (related pin, table, input edge) of each arc of the study
LIBERTY_ARCS = {"d_rise": ("D", "cell_rise", "rise"), "d_fall": ("D", "cell_fall", "fall"),
                "gate_rise": ("GATE", "cell_rise", "rise"), "gate_fall": ("GATE", "cell_fall", "rise")}
LIBERTY_TIMING = {"D": ("timing_sense", "positive_unate"), "GATE": ("timing_type", "rising_edge")}
LIBERTY_TOLERANCE = {"D": 0.06, "GATE": 0.08}
SWAP_CHECKED = ("D",)            # arcs whose tolerance must also catch a swapped rise and fall

PRINTED = re.compile(r"^\s*([A-Za-z][\w().:]*)\s*=\s*(\S+)", re.MULTILINE)
TROUBLE = re.compile(r"\b(error|could not|cannot|not found|failed|aborted|singular|too small)\b",
                     re.IGNORECASE)

Device = namedtuple("Device", "name kind drain gate source width length")


class StudyError(Exception):
    pass


# RUNNING

def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise StudyError(f"{path}: the kit's ngspice set-up is missing")
    return path


def kit_cdl():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    return Path(root) / KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


def run(text, folder):
    """ngspice in batch mode on one deck in its own folder. Returns the log."""
    init = spiceinit()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)

    # The machine's default PDK is another kit, and the kit's .spiceinit finds the OSDI models through it.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{folder}: ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {result.returncode}")
    check_log(log, folder)
    return log


def check_log(log, where):
    for line in log.splitlines():
        if TROUBLE.search(line):
            raise StudyError(f"{where}: ngspice says: {line.strip()}")


def read_values(log, names, where):
    """The named results of a log, each printed exactly once as a number."""
    found = {}
    for name, value in PRINTED.findall(log):
        key = name.lower()
        if key not in names:
            continue
        if key in found:
            raise StudyError(f"{where}: {name} is printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise StudyError(f"{where}: unreadable {name} = {value}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where}: ngspice printed no {', '.join(missing)}")
    return found


def read_table(text, columns, where):
    """Rows of a wrdata file with a header line, as tuples of the named columns."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise StudyError(f"{where}: empty table")
    header = [name.lower() for name in lines[0]]
    try:
        positions = [header.index(name) for name in columns]
    except ValueError:
        raise StudyError(f"{where}: the table has columns {' '.join(header)}, not {' '.join(columns)}") from None
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise StudyError(f"{where}: line {number} has {len(words)} fields, not {len(header)}")
        try:
            rows.append(tuple(float(words[position]) for position in positions))
        except ValueError:
            raise StudyError(f"{where}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise StudyError(f"{where}: fewer than two rows")
    return rows


def run_all(tasks):
    """(function, arguments) pairs on WORKERS threads, results in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        return [future.result() for future in futures]


def deck_header(title, corner):
    settings = CORNERS[corner]
    return [f"* {title} at {corner}",
            f".lib {MODELS} {settings['section']}",
            f".temp {settings['temp']}"]


def device_line(name, kind, drain, gate, source, bulk, width, length):
    return f"x{name} {drain} {gate} {source} {bulk} {MODEL[kind]} w={width:g}u l={length:g}u ng=1 m=1"


# DEVICE SWEEPS

def sweep_points():
    points = []
    for kind in ("n", "p"):
        points += [(kind, width, MINIMUM_LENGTH, 1) for width in WIDTHS]
        points += [(kind, NARROW, length, 1) for length in LENGTHS]
        points += [(kind, width, MINIMUM_LENGTH, depth) for width in STACK_WIDTHS for depth in DEPTHS]
    return list(dict.fromkeys(points))


def stack_lines(index, kind, width, length, depth, vdd):
    """A series stack, every device off, with its body at its rail and its own supply."""
    supply = f"vsupply{index}"
    top = f"top{index}"
    nodes = [top] + [f"mid{index}_{k}" for k in range(1, depth)] + ["0"]
    lines = [f"{supply} {top} 0 {vdd}"]
    if kind == "n":
        gate = bulk = "0"
    else:
        gate, bulk = top, f"well{index}"
        lines.append(f"vwell{index} {bulk} 0 {vdd}")
    for k in range(depth):
        upper, lower = nodes[k], nodes[k + 1]
        drain, source = (upper, lower) if kind == "n" else (lower, upper)
        lines.append(device_line(f"m{index}_{k}", kind, drain, gate, source, bulk, width, length))
    return supply, lines


def sweep_deck(points, corner):
    vdd = CORNERS[corner]["vdd"]
    lines = deck_header("off current of single and stacked devices", corner)
    names = []
    for index, (kind, width, length, depth) in enumerate(points):
        supply, copy = stack_lines(index, kind, width, length, depth, vdd)
        names.append((f"i({supply})", f"i(vwell{index})" if kind == "p" else None))
        lines += copy
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {name}" for pair in names for name in pair if name]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sweep(corner, folder):
    """Supply current in amperes of every sweep point, and the PMOS well's share of it."""
    points = sweep_points()
    text, names = sweep_deck(points, corner)
    log = run(text, folder)
    values = read_values(log, [name for pair in names for name in pair if name], folder)
    currents = {}
    bulks = {}
    for point, (supply, well) in zip(points, names):
        bulks[point] = -values[well] if well else 0.0
        current = -values[supply] + bulks[point]
        if not current > 0:
            raise StudyError(f"{folder}: {point} draws {current:.4g} A from its supply")
        currents[point] = current
    return currents, bulks


# SPLIT STACK

def split_deck(kind, width, corner):
    """A two-stack cut at its middle node, which a swept source holds through two ammeters."""
    vdd = CORNERS[corner]["vdd"]
    tie = "0" if kind == "n" else "top"
    lines = deck_header("two-stack cut at its middle node", corner)
    lines += [f"vtop top 0 {vdd}", "vmiddle middle 0 0",
              "vsense_upper upper middle 0", "vsense_lower middle lower 0"]
    if kind == "n":
        lines += [device_line("upper", kind, "top", tie, "upper", tie, width, MINIMUM_LENGTH),
                  device_line("lower", kind, "lower", tie, "0", tie, width, MINIMUM_LENGTH)]
    else:
        lines += [device_line("upper", kind, "upper", tie, "top", tie, width, MINIMUM_LENGTH),
                  device_line("lower", kind, "0", tie, "lower", tie, width, MINIMUM_LENGTH)]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"dc vmiddle 0 {vdd} {SPLIT_STEP}",
              "wrdata split.txt v(middle) i(vtop) i(vsense_upper) i(vsense_lower)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(rows):
    """Supply current where the upper device's current out of the middle node equals the lower's.
    rows: (middle voltage, supply source current, upper current, lower current)."""
    previous = None
    for row in rows:
        _, supply, upper, lower = row
        difference = upper - lower
        if previous is not None and (previous[0] > 0) != (difference > 0):
            (last, last_supply), share = previous[1], previous[0] / (previous[0] - difference)
            return -(last_supply + share * (supply - last_supply)), last[0] + share * (row[0] - last[0])
        previous = (difference, (row, supply))
    raise StudyError("the upper and lower currents never cross over the sweep")


def split_stack(kind, width, corner, folder):
    run(split_deck(kind, width, corner), folder)
    path = Path(folder) / "split.txt"
    if not path.is_file():
        raise StudyError(f"{folder}: ngspice wrote no split.txt")
    columns = ["v(middle)", "i(vtop)", "i(vsense_upper)", "i(vsense_lower)"]
    return crossing(read_table(path.read_text(), columns, path))


def compare_stack(stacked, split, tolerance=STACK_TOLERANCE):
    """Ratio of the stacked deck's current to the split deck's, and whether it is within tolerance."""
    if not (stacked > 0 and split > 0):
        raise StudyError(f"stack currents must be positive, got {stacked:.4g} and {split:.4g}")
    ratio = stacked / split
    return ratio, abs(ratio - 1) <= tolerance


# NETLISTS

def join_continuations(text):
    return re.sub(r"\n[ \t]*\+", " ", text)


def read_subckt(text, name, where):
    """(ports, body lines) of one .subckt, with continuations joined and comments dropped."""
    lines = join_continuations(text).splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            break
    else:
        raise StudyError(f"{where}: no .subckt {name}")
    body = []
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.lower().startswith(".ends"):
            return words[2:], body
        if stripped and not stripped.startswith("*"):
            body.append(stripped)
    raise StudyError(f"{where}: .subckt {name} has no .ends")


def device_nets(body):
    """(drain, gate, source) of every MOS line, M or X form."""
    nets = []
    for line in body:
        words = line.split()
        if words[0][0].lower() in "mx" and len(words) > 5 and words[5].lower() in MODEL.values():
            nets.append(tuple(word.lower() for word in words[1:4]))
    return nets


def internal_nets(body):
    """Every net of the MOS devices that is not a port, in order of appearance."""
    nets = []
    for line in body:
        words = line.split()
        if words[0][0].lower() in "mx" and len(words) > 5 and words[5].lower() in MODEL.values():
            nets += [word.lower() for word in words[1:5] if word.upper() not in PORTS]
    return list(dict.fromkeys(nets))


def check_ports(ports, where):
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise StudyError(f"{where}: ports {' '.join(ports)} are not {' '.join(PORTS)}")


def as_simulated(body):
    """M lines become X lines, because the kit's MOS models are subcircuits."""
    return [("x" + line) if line[0].lower() == "m" else line for line in body]


Netlist = namedtuple("Netlist", "label name ports text nets")


def netlist_from_text(label, text, name, where, convert=False):
    ports, body = read_subckt(text, name, where)
    check_ports(ports, where)
    if not device_nets(body):
        raise StudyError(f"{where}: .subckt {name} holds no MOS device")
    if convert:
        body = as_simulated(body)
    subckt = "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"])
    return Netlist(label, name, ports, subckt, internal_nets(body))


def netlist_from_file(label, path, name):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no netlist")
    return netlist_from_text(label, path.read_text(errors="replace"), name, path, convert=True)


# LATCH CANDIDATES

def chain(kind, top, rail, gates, internal, width, length):
    """Series devices from an output net to a rail, gates listed from the output side."""
    nodes = [top] + list(internal) + [rail]
    if len(nodes) != len(gates) + 1:
        raise StudyError(f"a chain of {len(gates)} devices needs {len(gates) - 1} internal nets")
    devices = []
    for gate, upper, lower in zip(gates, nodes, nodes[1:]):
        devices.append((kind, upper, gate, lower, width, length))
    return devices


class Builder:
    def __init__(self):
        self.devices = []
        self.spare = 0

    def internal(self, count, kind):
        names = []
        for _ in range(count):
            self.spare += 1
            names.append(f"{kind}s{self.spare}")
        return names

    def inverter(self, stage, source, output, width_n, width_p, length_p, stacked=False):
        depth = 2 if stacked else 1
        self.add(stage, chain("n", output, "VSS", [source] * depth, self.internal(depth - 1, "n"),
                              width_n, MINIMUM_LENGTH))
        self.add(stage, chain("p", output, "VDD", [source] * depth, self.internal(depth - 1, "p"),
                              width_p, length_p))

    def add(self, stage, devices):
        self.devices += [(stage,) + device for device in devices]

    def named(self):
        counts = {"n": 0, "p": 0}
        named = []
        for stage, kind, drain, gate, source, width, length in self.devices:
            name = f"M{kind.upper()}{counts[kind]}"
            counts[kind] += 1
            named.append((stage, Device(name, kind, drain, gate, source, width, length)))
        return named


Candidate = namedtuple("Candidate", "label about devices")


STAGES = ("buffer1", "buffer2", "input", "storage", "feedback", "output")


def latch(width=0.30, stacked=(), long_p=(), length_p=MINIMUM_LENGTH, output=(0.30, 0.30), buffer=(0.30, 0.30)):
    """(stage, Device) list of our base latch: no D inverter, qint = !D while GATE is high, Q = !qint.
    Stages in stacked get two series data devices per network, and PMOS of stages in long_p get length_p."""
    for stage in tuple(stacked) + tuple(long_p):
        if stage not in STAGES:
            raise StudyError(f"no latch stage {stage}")
    build = Builder()

    def pmos_length(stage):
        return length_p if stage in long_p else MINIMUM_LENGTH

    build.inverter("buffer1", "GATE", "GATE_B", *buffer, pmos_length("buffer1"), "buffer1" in stacked)
    build.inverter("buffer2", "GATE_B", "GATE_BB", width, width, pmos_length("buffer2"), "buffer2" in stacked)
    build.add("input", chain("n", "qint", "VSS", ["D", "GATE_BB"], ["n1"], width, MINIMUM_LENGTH))
    build.add("input", chain("p", "qint", "VDD", ["D", "GATE_B"], ["p1"], width, pmos_length("input")))
    build.inverter("storage", "qint", "qint_b", width, width, pmos_length("storage"), "storage" in stacked)
    depth = 2 if "feedback" in stacked else 1
    build.add("feedback", chain("n", "qint", "VSS", ["qint_b"] * depth + ["GATE_B"],
                                build.internal(depth - 1, "n") + ["n2"], width, MINIMUM_LENGTH))
    build.add("feedback", chain("p", "qint", "VDD", ["qint_b"] * depth + ["GATE_BB"],
                                build.internal(depth - 1, "p") + ["p2"], width, pmos_length("feedback")))
    width_n, width_p = output
    build.inverter("output", "qint", "Q", width_n, width_p, pmos_length("output"), "output" in stacked)
    return build.named()


def subckt_text(name, devices):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for _, device in devices:
        bulk = "VSS" if device.kind == "n" else "VDD"
        lines.append(device_line(device.name, device.kind, device.drain, device.gate, device.source, bulk,
                                 device.width, device.length))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def candidate_netlist(candidate):
    name = f"candidate_{candidate.label}"
    return netlist_from_text(candidate.label, subckt_text(name, candidate.devices), name, candidate.label)


KEEPER = ("buffer1", "storage", "feedback")     # PMOS that no timed arc switches on


def candidates(lengths):
    """Our topology at the template's narrowest contacted width, then stacked, longer and wider variants."""
    found = [
        Candidate("base", "every device 0.30 um, L 0.13 um", latch()),
        Candidate("storage", "storage inverter stacked", latch(stacked=("storage",))),
        Candidate("buffer", "both GATE buffer inverters stacked", latch(stacked=("buffer1", "buffer2"))),
        Candidate("storage_buffer", "storage inverter and both GATE buffer inverters stacked",
                  latch(stacked=("storage", "buffer1", "buffer2"))),
        Candidate("storage_buffer1", "storage inverter and the first GATE buffer inverter stacked",
                  latch(stacked=("storage", "buffer1"))),
    ]
    for length in lengths:
        found.append(Candidate(f"long_{length:g}", f"storage inverter stacked, keeper PMOS at L {length:g} um",
                               latch(stacked=("storage",), long_p=KEEPER, length_p=length)))
    found += [
        Candidate("storage_out_0.4", "storage inverter stacked, output NMOS and PMOS 0.4 um",
                  latch(stacked=("storage",), output=(0.4, 0.4))),
        Candidate("out_0.5_0.7", "storage inverter stacked, output NMOS 0.5 um and PMOS 0.7 um",
                  latch(stacked=("storage",), output=(0.5, 0.7))),
        Candidate("out_0.74_1.12", "storage inverter stacked, output NMOS 0.74 um and PMOS 1.12 um",
                  latch(stacked=("storage",), output=(0.74, 1.12))),
        Candidate("out_0.74_1.12_buffer", "out_0.74_1.12 with both GATE buffer inverters stacked",
                  latch(stacked=("storage", "buffer1", "buffer2"), output=(0.74, 1.12))),
    ]
    return found


# LATCH DECK

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def waveforms(vdd):
    """GATE and D of the timing copy, and the times at which each arc's input edge starts."""
    gate = [(0, vdd), (1, vdd), (1 + RAMP, 0), (3, 0), (3 + RAMP, vdd), (5, vdd), (5 + RAMP, 0),
            (7, 0), (7 + RAMP, vdd), (13, vdd)]
    data = [(0, 0), (2, 0), (2 + RAMP, vdd), (6, vdd), (6 + RAMP, 0), (9, 0), (9 + RAMP, vdd),
            (11, vdd), (11 + RAMP, 0), (13, 0)]
    starts = {"gate_rise": ("gate", 3, "rise"), "gate_fall": ("gate", 7, "rise"),
              "d_rise": ("d", 9, "rise"), "d_fall": ("d", 11, "fall")}
    # Q before each GATE opening and at the end shows that hold kept its value and D was followed.
    checks = {"q_held_low": (2.9, 0), "q_held_high": (6.9, 1), "q_end": (12.9, 0)}
    return gate, data, starts, checks


def hold_copies(netlist, vdd, written):
    """One copy per hold state with its own sources. A written copy first takes its stored value
    with GATE high, and the others hold with GATE low throughout."""
    lines = []
    for index, (data, stored) in enumerate(HOLD_STATES):
        nets = {"Q": f"q{index}", "D": f"d{index}", "GATE": f"gate{index}",
                "VDD": f"vdd{index}", "VSS": f"vss{index}"}
        lines += [f"vsupply{index} vdd{index} 0 {vdd}", f"vground{index} vss{index} 0 0",
                  f"vdata{index} d{index} 0 {data_source(data, stored, vdd) if written else vdd * data}",
                  f"vgate{index} gate{index} 0 {gate_source(vdd) if written else 0}",
                  f"xhold{index} {' '.join(nets[port.upper()] for port in netlist.ports)} {netlist.name}"]
    return lines


def gate_source(vdd):
    return pwl([(0, vdd), (SETTLE_CLOSE, vdd), (SETTLE_CLOSE + RAMP, 0)])


def data_source(data, stored, vdd):
    if data == stored:
        return f"{vdd * data}"
    return pwl([(0, vdd * stored), (SETTLE_SWITCH, vdd * stored), (SETTLE_SWITCH + RAMP, vdd * data)])


def settle_deck(netlist, corner):
    """Writes each stored value with GATE high, closes GATE, then moves D to the held value.
    The nets at the end are the starting point of the hold operating point, because a single
    nodeset on a bistable loop lands in either state once the loop has stacks in it."""
    vdd = CORNERS[corner]["vdd"]
    lines = deck_header(f"hold states of {netlist.name} written", corner)
    lines.append(netlist.text)
    lines += hold_copies(netlist, vdd, written=True)
    names = []
    lines += [".control", "set num_threads=1", f"tran {STEP * 5:g}n {SETTLE_END:g}n"]
    for index in range(len(HOLD_STATES)):
        for net in [f"q{index}"] + [f"xhold{index}.{net}" for net in netlist.nets]:
            name = "s_" + re.sub(r"\W", "_", net)
            lines.append(f"meas tran {name} find v({net}) at={SETTLE_END:g}n")
            names.append((name, net))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def hold_deck(netlist, corner, start):
    """The hold states as one operating point, started from the settled nets."""
    vdd = CORNERS[corner]["vdd"]
    lines = deck_header(f"hold leakage of {netlist.name}", corner)
    lines.append(netlist.text)
    lines += hold_copies(netlist, vdd, written=False)
    lines += [f".nodeset v({net})={value:.6g}" for net, value in start.items()]
    names = []
    for index in range(len(HOLD_STATES)):
        names += [f"i(vsupply{index})", f"i(vdata{index})", f"i(vgate{index})", f"v(q{index})"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {name}" for name in names]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def timing_deck(netlist, corner):
    vdd = CORNERS[corner]["vdd"]
    lines = deck_header(f"delays of {netlist.name} into {LOAD * 1e15:g} fF", corner)
    lines.append(netlist.text)
    gate, data, starts, checks = waveforms(vdd)
    nets = {"Q": "q", "D": "d", "GATE": "gate", "VDD": "vdd", "VSS": "vss"}
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0", f"vdata d 0 {pwl(data)}", f"vgate gate 0 {pwl(gate)}",
              f"xtiming {' '.join(nets[port.upper()] for port in netlist.ports)} {netlist.name}",
              f"cload q 0 {LOAD * 1e15:g}f"]
    middle = vdd * DELAY_PERCENT / 100
    lines += [".control", "set num_threads=1", f"tran {STEP:g}n 13n"]
    for edge, (pin, start, direction) in starts.items():
        begin = start - 0.2
        lines.append(f"meas tran {edge} trig v({pin}) val={middle:.6g} td={begin:g}n {direction}=1 "
                     f"targ v(q) val={middle:.6g} td={begin:g}n {edge.split('_')[1]}=1")
    for check, (at, _) in checks.items():
        lines.append(f"meas tran {check} find v(q) at={at:g}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(starts) + list(checks)


def latch_results(values, corner, where):
    """Hold power in watts of each state, and delays in seconds of each arc."""
    vdd = CORNERS[corner]["vdd"]
    hold = {}
    for index, (data, stored) in enumerate(HOLD_STATES):
        level = values[f"v(q{index})"]
        if abs(level - (vdd if stored else 0)) > 0.1 * vdd:
            raise StudyError(f"{where}: hold state D={data} Q={stored} settled with Q at {level:.3g} V")
        power = -(vdd * values[f"i(vsupply{index})"] + (vdd if data else 0) * values[f"i(vdata{index})"])
        if not power > 0:
            raise StudyError(f"{where}: hold state D={data} Q={stored} draws {power:.4g} W")
        hold[(data, stored)] = power
    _, _, _, checks = waveforms(vdd)
    for check, (at, expected) in checks.items():
        level = values[check]
        if abs(level - expected * vdd) > 0.1 * vdd:
            raise StudyError(f"{where}: Q is {level:.3g} V at {at} ns, not {expected * vdd:g} V")
    delays = {}
    for edge in EDGES:
        delay = values[edge]
        if not 0 < delay < 1.5e-9:
            raise StudyError(f"{where}: {EDGE_NAMES[edge]} of {delay:.4g} s is out of the window")
        delays[edge] = delay
    return hold, delays


def latch_bench(netlist, corner, folder):
    folder = Path(folder)
    text, probes = settle_deck(netlist, corner)
    settled = read_values(run(text, folder / "settle"), [name for name, _ in probes], folder / "settle")
    start = {net: settled[name] for name, net in probes}
    text, names = hold_deck(netlist, corner, start)
    values = read_values(run(text, folder / "hold"), names, folder / "hold")
    text, names = timing_deck(netlist, corner)
    values.update(read_values(run(text, folder / "timing"), names, folder / "timing"))
    return latch_results(values, corner, folder)


# KIT LIBERTY

def kit_liberty_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    return Path(root) / KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY_FILE


KitLiberty = namedtuple("KitLiberty", "time capacitance slew derate tables")
Table = namedtuple("Table", "transitions loads values")      # values[transition][load]

TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


def liberty_number(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{where}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: {what} is {text!r}, not a number")
    return value


def liberty_list(text, what, where):
    words = [word.strip() for word in text.split(",")]
    return [liberty_number(word, what, where) for word in words]


def groups_named(group, name, args=None):
    return [child for child in group["groups"]
            if child["name"] == name and (args is None or child["args"] == list(args))]


def one_group(group, name, args, where):
    found = groups_named(group, name, args)
    if len(found) != 1:
        label = f"{name} ({', '.join(args)})" if args else name
        raise StudyError(f"{where}: {len(found)} groups {label}, not one")
    return found[0]


def library_attribute(library, key, where):
    if key not in library["attributes"]:
        raise StudyError(f"{where}: no {key}")
    return library["attributes"][key]


def time_unit(text, where):
    found = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text or "")
    if not found or found.group(2).lower() not in TIME_UNITS:
        raise StudyError(f"{where}: time_unit {text!r} is not read")
    return liberty_number(found.group(1), "time_unit", where) * TIME_UNITS[found.group(2).lower()]


def capacitance_unit(library, where):
    group = one_group(library, "capacitive_load_unit", None, where)
    if len(group["args"]) != 2 or group["args"][1].lower() not in CAPACITANCE_UNITS:
        raise StudyError(f"{where}: capacitive_load_unit ({', '.join(group['args'])}) is not read")
    scale = liberty_number(group["args"][0], "capacitive_load_unit", where)
    return scale * CAPACITANCE_UNITS[group["args"][1].lower()]


def liberty_table(group, where):
    """index_1, index_2 and values of one cell_rise or cell_fall group, every axis rising."""
    axes = []
    for name in ("index_1", "index_2"):
        index = one_group(group, name, None, where)
        if len(index["args"]) != 1:
            raise StudyError(f"{where}: {name} is not one quoted list")
        axis = liberty_list(index["args"][0], name, where)
        if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise StudyError(f"{where}: {name} does not rise over two points or more")
        axes.append(axis)
    transitions, loads = axes
    values = one_group(group, "values", None, where)["args"]
    if len(values) != len(transitions):
        raise StudyError(f"{where}: {len(values)} rows of values for {len(transitions)} transitions")
    rows = [liberty_list(row, "a value", where) for row in values]
    for number, row in enumerate(rows, start=1):
        if len(row) != len(loads):
            raise StudyError(f"{where}: row {number} has {len(row)} values for {len(loads)} loads")
    return Table(transitions, loads, rows)


def check_template(library, name, where):
    """The table's first index must be the input transition and the second the load."""
    template = one_group(library, "lu_table_template", (name,), where)
    axes = (template["attributes"].get("variable_1"), template["attributes"].get("variable_2"))
    if axes != ("input_net_transition", "total_output_net_capacitance"):
        raise StudyError(f"{where}: template {name} has variables {axes}, "
                         "not input_net_transition and total_output_net_capacitance")


def read_liberty(text, cell, where, corner=LIBERTY_CORNER):
    """Units, thresholds and the cell_rise and cell_fall tables of pin Q of one cell, per related pin."""
    try:
        library = parse(text)
    except LibertyError as error:
        raise StudyError(f"{where}: {error}") from None
    if library["name"] != "library":
        raise StudyError(f"{where}: no library group")

    # conditions and measuring points
    settings = CORNERS[corner]
    for key, expected in (("nom_voltage", settings["vdd"]), ("nom_temperature", settings["temp"])):
        value = liberty_number(library_attribute(library, key, where), key, where)
        if value != expected:
            raise StudyError(f"{where}: {key} is {value:g}, not {expected:g} of our {corner}")
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall"):
        value = liberty_number(library_attribute(library, key, where), key, where)
        if value != DELAY_PERCENT:
            raise StudyError(f"{where}: {key} is {value:g}, and the study times delays at "
                             f"{DELAY_PERCENT:g} percent")
    slew = {}
    for edge in ("rise", "fall"):
        lower, upper = (liberty_number(library_attribute(library, f"slew_{side}_threshold_pct_{edge}", where),
                                       f"slew_{side}_threshold_pct_{edge}", where) for side in ("lower", "upper"))
        if not 0 <= lower < upper <= 100:
            raise StudyError(f"{where}: slew thresholds of {edge} are {lower:g} and {upper:g} percent")
        slew[edge] = (lower, upper)
    # Liberty's default derate is 1 when the attribute is absent.
    derate = liberty_number(library["attributes"].get("slew_derate_from_library", "1"),
                            "slew_derate_from_library", where)
    if not 0 < derate <= 1:
        raise StudyError(f"{where}: slew_derate_from_library is {derate:g}")

    # pin Q of the cell
    where = f"{where}: cell {cell}"
    pin = one_group(one_group(library, "cell", (cell,), where), "pin", ("Q",), where)
    tables = {}
    for related, (attribute, expected) in LIBERTY_TIMING.items():
        timing = [group for group in groups_named(pin, "timing")
                  if group["attributes"].get("related_pin") == related]
        place = f"{where} pin Q related_pin {related}"
        if len(timing) != 1:
            raise StudyError(f"{place}: {len(timing)} timing groups, not one")
        if timing[0]["attributes"].get(attribute) != expected:
            raise StudyError(f"{place}: {attribute} is {timing[0]['attributes'].get(attribute)}, not {expected}")
        for kind in ("cell_rise", "cell_fall"):
            group = one_group(timing[0], kind, None, place)
            if len(group["args"]) != 1:
                raise StudyError(f"{place}: {kind} names no template")
            check_template(library, group["args"][0], f"{place} {kind}")
            tables[(related, kind)] = liberty_table(group, f"{place} {kind}")
    return KitLiberty(time_unit(library_attribute(library, "time_unit", where), where),
                      capacitance_unit(library, where), slew, derate, tables)


def table_transition(ramp, lower, upper, derate):
    """Table index of a straight ramp of full swing time ramp: the time it takes between the library's
    slew thresholds, divided by the derate (a table value times the derate is that time)."""
    return ramp * (upper - lower) / 100 / derate


def interpolate(table, transition, load, where):
    """Bilinear value of a table inside its grid. A point outside the grid fails, because
    extrapolation would hide a unit error."""
    def bracket(axis, value, name):
        if not axis[0] <= value <= axis[-1]:
            raise StudyError(f"{where}: {name} {value:.6g} is outside {axis[0]:g} to {axis[-1]:g}")
        for low in range(len(axis) - 1):
            if value <= axis[low + 1]:
                return low, (value - axis[low]) / (axis[low + 1] - axis[low])
        raise StudyError(f"{where}: {name} {value:.6g} not bracketed")

    row, across = bracket(table.transitions, transition, "transition")
    column, down = bracket(table.loads, load, "load")
    values = table.values

    def along(index):
        return values[index][column] + down * (values[index][column + 1] - values[index][column])

    return along(row) + across * (along(row + 1) - along(row))


def liberty_delays(liberty, ramp=RAMP * 1e-9, load=LOAD):
    """Delays in seconds of the study's arcs from the tables, at the study's ramp and load."""
    delays = {}
    for edge, (related, kind, input_edge) in LIBERTY_ARCS.items():
        lower, upper = liberty.slew[input_edge]
        transition = table_transition(ramp, lower, upper, liberty.derate)
        value = interpolate(liberty.tables[(related, kind)], transition / liberty.time, load / liberty.capacitance,
                            f"{related} {kind}")
        if not value > 0:
            raise StudyError(f"{related} {kind}: interpolated delay {value:.4g} is not positive")
        delays[edge] = value * liberty.time
    return delays


def compare_delay(study, kit, tolerance):
    """Ratio of a study delay to the Liberty's, and whether it is within tolerance."""
    if not (study > 0 and kit > 0):
        raise StudyError(f"delays must be positive, got {study:.4g} and {kit:.4g}")
    ratio = study / kit
    return ratio, abs(ratio - 1) <= tolerance


LibertyRow = namedtuple("LibertyRow", "label edge study kit ratio swapped tolerance within")


def liberty_rows(label, study, kit):
    """One row per arc of one netlist. swapped is the ratio the row would show with the study's
    rise and fall of that arc exchanged."""
    rows = []
    for edge, (related, _, _) in LIBERTY_ARCS.items():
        other = next(item for item, arc in LIBERTY_ARCS.items() if arc[0] == related and item != edge)
        tolerance = LIBERTY_TOLERANCE[related]
        ratio, within = compare_delay(study[edge], kit[edge], tolerance)
        rows.append(LibertyRow(label, edge, study[edge], kit[edge], ratio, study[other] / kit[edge],
                               tolerance, within))
    return rows


def swap_caught(rows, related):
    """Whether a swap of the arc's rise and fall would put one of its rows past the tolerance."""
    chosen = [row for row in rows if LIBERTY_ARCS[row.edge][0] == related]
    if len(chosen) != 2:
        raise StudyError(f"{len(chosen)} rows of the {related} arc, not 2")
    return any(abs(row.swapped - 1) > row.tolerance for row in chosen)


def liberty_failures(rows):
    """Rows past their tolerance, and arcs whose tolerance must catch a swap and no longer does."""
    failures = [f"{row.label} {EDGE_NAMES[row.edge]} is {row.ratio:.3f} of the kit's Liberty, "
                f"past {row.tolerance * 100:g} percent" for row in rows if not row.within]
    for label in dict.fromkeys(row.label for row in rows):
        own = [row for row in rows if row.label == label]
        failures += [f"{label}: the {related} to Q tolerance no longer catches a swapped rise and fall"
                     for related in SWAP_CHECKED if not swap_caught(own, related)]
    return failures


def liberty_check(netlist_delays, path=None):
    """netlist_delays: (label, delays at tt) pairs. Returns (rows, Liberty delays, Liberty)."""
    path = kit_liberty_path() if path is None else Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no Liberty")
    liberty = read_liberty(path.read_text(errors="replace"), KIT_CELL, path)
    kit = liberty_delays(liberty)
    rows = []
    for label, delays in netlist_delays:
        rows += liberty_rows(label, delays, kit)
    return rows, kit, liberty


# FIGURES

def mean(values):
    values = list(values)
    if not values:
        raise StudyError("mean of nothing")
    return sum(values) / len(values)


def worst(values):
    """(key, value) of the largest value of a dict."""
    if not values:
        raise StudyError("worst of nothing")
    return max(values.items(), key=lambda item: item[1])


def least(rows, key):
    if not rows:
        raise StudyError("no row to choose from")
    return min(rows, key=key)


def choose(summaries, limit=DELAY_LIMIT, margin=NEAR):
    """The candidate to recommend, or None when no candidate keeps every delay ratio within limit.
    Among those that do, candidates whose hold leakage at ss is within margin of the least are taken
    as equal, and the one with the smallest worst delay ratio wins."""
    fitting = [summary for summary in summaries if max(summary["delay_ratio"].values()) <= limit]
    if not fitting:
        return None
    lowest = least(fitting, key=lambda summary: summary["leakage_ratio"]["ss"])["leakage_ratio"]["ss"]
    near = [summary for summary in fitting if summary["leakage_ratio"]["ss"] <= lowest * (1 + margin)]
    return least(near, key=lambda summary: max(summary["delay_ratio"].values()))


def summarise(label, results, kit):
    """Ratios of one netlist's results against the kit's, per corner: mean hold leakage and worst delay."""
    summary = {"label": label, "leakage_ratio": {}, "delay_ratio": {}}
    for corner in CORNERS:
        hold, delays = results[corner]
        kit_hold, kit_delays = kit[corner]
        summary["leakage_ratio"][corner] = mean(hold.values()) / mean(kit_hold.values())
        summary["delay_ratio"][corner] = worst(delays)[1] / worst(kit_delays)[1]
    return summary


# DOCUMENT

def pico(value):
    return f"{value * 1e12:.4g}"


def sweep_tables(currents):
    lines = []
    for title, axis, points in (
            ("Width", "W (um)", [(width, MINIMUM_LENGTH, 1) for width in WIDTHS]),
            ("Length", "L (um)", [(NARROW, length, 1) for length in LENGTHS])):
        lines += [f"### {title}", "",
                  f"Off current in pA{' at L = 0.13 um' if title == 'Width' else ' at W = 0.15 um'}, "
                  f"made by `{COMMAND}`.", "",
                  f"| {axis} | NMOS tt | NMOS ss | PMOS tt | PMOS ss |", "|---|---|---|---|---|"]
        for width, length, depth in points:
            value = width if title == "Width" else length
            cells = [pico(currents[corner][(kind, width, length, depth)]) for kind in "np" for corner in CORNERS]
            lines.append(f"| {value:g} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["### Stacking", "",
              "Off current in pA of a series stack at L = 0.13 um, every device off, and the factor by "
              f"which the stack is below one device of the same width, made by `{COMMAND}`.", "",
              "| W (um) | devices | NMOS tt | NMOS ss | PMOS tt | PMOS ss |", "|---|---|---|---|---|---|"]
    for width in STACK_WIDTHS:
        for depth in DEPTHS:
            cells = []
            for kind in "np":
                for corner in CORNERS:
                    value = currents[corner][(kind, width, MINIMUM_LENGTH, depth)]
                    single = currents[corner][(kind, width, MINIMUM_LENGTH, 1)]
                    cells.append(pico(value) + ("" if depth == 1 else f" (/{single / value:.1f})"))
            lines.append(f"| {width:g} | {depth} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def device_table(devices):
    lines = ["| device | type | stage | drain | gate | source | W (um) | L (um) |",
             "|---|---|---|---|---|---|---|---|"]
    for stage, device in devices:
        kind = "sg13_lv_nmos" if device.kind == "n" else "sg13_lv_pmos"
        lines.append(f"| {device.name} | {kind} | {stage} | {device.drain} | {device.gate} | {device.source} "
                     f"| {device.width:g} | {device.length:g} |")
    return lines


def hold_table(results, order):
    lines = ["| netlist | corner | D=0 Q=0 | D=0 Q=1 | D=1 Q=0 | D=1 Q=1 | mean | ratio |",
             "|---|---|---|---|---|---|---|---|"]
    kit = results[order[0]]
    for corner in CORNERS:
        reference = mean(kit[corner][0].values())
        for label in order:
            hold = results[label][corner][0]
            cells = [pico(hold[state]) for state in HOLD_STATES]
            lines.append(f"| {label} | {corner} | " + " | ".join(cells)
                         + f" | {pico(mean(hold.values()))} | {mean(hold.values()) / reference:.3f} |")
    return lines


def delay_table(results, order):
    lines = ["| netlist | corner | " + " | ".join(EDGE_NAMES[edge] for edge in EDGES) + " | worst | ratio |",
             "|---|---|---|---|---|---|---|---|"]
    kit = results[order[0]]
    for corner in CORNERS:
        reference = worst(kit[corner][1])[1]
        for label in order:
            delays = results[label][corner][1]
            cells = [f"{delays[edge] * 1e12:.1f}" for edge in EDGES]
            slowest = worst(delays)[1]
            lines.append(f"| {label} | {corner} | " + " | ".join(cells)
                         + f" | {slowest * 1e12:.1f} | {slowest / reference:.2f} |")
    return lines


def document(currents, bulks, stack_checks, candidate_list, results, chosen, extracted, checked, drawn=None):
    kit_label = KIT_CELL
    order = [kit_label] + [candidate.label for candidate in candidate_list]
    lines = ["# Latch leakage study", "",
             f"This note is written by `{COMMAND}`, which runs every deck below with ngspice and the kit's "
             f"models (`{MODELS}`, sections mos_tt and mos_ss). Decks and logs stay in {RUNS}/.", "",
             "peral_dlhq_1 spends almost all of its life holding, so its hold-state leakage at ss is the "
             "figure it is sized for. The latch is a static latch with a buffered GATE, an input clocked "
             "inverter driven by D, a storage inverter, a clocked feedback inverter and an output inverter, "
             "with no D inverter. The study measures how off current moves with width, length and stacking, "
             "then compares latch candidates built from those findings with sg13g2_dlhq_1, first from their "
             "schematics and then drawn and extracted. The library's latch is the drawn candidate chosen at "
             "the end, with one GATE inverter and a narrow storage loop.", "",
             "| corner | models | VDD (V) | temperature (C) |", "|---|---|---|---|"]
    for corner, settings in CORNERS.items():
        lines.append(f"| {corner} | {settings['section']} | {settings['vdd']:g} | {settings['temp']:g} |")
    lines += ["", "## Device off current", "",
              f"Every figure is the whole current drawn from the supply (drain, gate and bulk leakage) by a "
              f"device or stack with Vgs = 0, |Vds| = VDD and its body at its rail. All points of a corner run "
              f"as one operating point in {RUNS}/CORNER/devices/deck.sp, made by `{COMMAND}`.", ""]
    lines += sweep_tables(currents)

    def single(kind, width, length, corner="ss"):
        return currents[corner][(kind, width, length, 1)]

    def stacked(kind, depth):
        return single(kind, 0.3, MINIMUM_LENGTH) / currents["ss"][(kind, 0.3, MINIMUM_LENGTH, depth)]

    longer = single("n", NARROW, 0.5) / single("n", NARROW, MINIMUM_LENGTH)
    longer_tt = single("n", NARROW, 0.5, "tt") / single("n", NARROW, MINIMUM_LENGTH, "tt")
    bulk = bulks["ss"][("p", 0.3, MINIMUM_LENGTH, 1)]
    lines += ["We draw four conclusions from the sweeps.", "",
              f"- A longer NMOS leaks more, not less. At W = 0.15 um, L = 0.5 um leaks {longer_tt:.1f} times as "
              f"much as L = 0.13 um at tt and {longer:.1f} times at ss, so every NMOS stays at minimum length.",
              "- " + pmos_length_finding(currents),
              f"- At the template's narrowest contacted width (0.3 um) a PMOS leaks "
              f"{single('p', 0.3, MINIMUM_LENGTH) / single('n', 0.3, MINIMUM_LENGTH):.1f} times as much as an "
              f"NMOS at ss, and {single('p', 0.3, MINIMUM_LENGTH) / single('p', NARROW, MINIMUM_LENGTH):.1f} "
              f"times as much as a PMOS at 0.15 um. Of its {pico(single('p', 0.3, MINIMUM_LENGTH))} pA, "
              f"{pico(bulk)} pA flows out of the well (the reverse-biased drain junction).",
              f"- A second series device divides the NMOS current by {stacked('n', 2):.1f} at W = 0.3 um and ss, "
              f"but the PMOS current only by {stacked('p', 2):.1f} (a third device by "
              f"{stacked('p', 3):.1f}), because the junction of the lowest drain is not cut by stacking.", ""]

    lines += ["## Stack check", "",
              f"The two-stack figure is checked by a second deck of another form. The stack is cut at its middle "
              f"node, a swept source holds that node ({SPLIT_STEP * 1000:g} mV steps) through one ammeter to each "
              f"device, and the supply current is read where the two ammeters agree. The study fails when the "
              f"two figures differ by more than {STACK_TOLERANCE * 100:g} percent. Decks are in "
              f"{RUNS}/CORNER/split_KIND_W/, made by `{COMMAND}`.", "",
              "| device | W (um) | corner | stack deck (pA) | split deck (pA) | middle node (V) | ratio |",
              "|---|---|---|---|---|---|---|"]
    for kind, width, corner, stacked, split, middle, ratio in stack_checks:
        lines.append(f"| {MODEL[kind]} | {width:g} | {corner} | {pico(stacked)} | {pico(split)} | {middle:.4f} "
                     f"| {ratio:.4f} |")
    lines.append("")

    lines += ["## Schematic candidates", "",
              f"These candidates are simulated from their schematics, with no layout. Every candidate uses our "
              f"topology, with each device at least 0.30 um wide (0.16 um contact and "
              f"0.07 um enclosure each side) and NMOS at L = 0.13 um. The kit's sg13g2_dlhq_1 is read from "
              f"$PDK_ROOT/{KIT}/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl at run time and simulated in the "
              f"same deck form. Stacked inverters have two series devices per network at the same width. Keeper "
              f"PMOS are those of the first GATE buffer, storage and feedback stages, which no timed arc "
              f"switches on.", "",
              "| candidate | change |", "|---|---|"]
    for candidate in candidate_list:
        lines.append(f"| {candidate.label} | {candidate.about} |")
    lines += ["", "### Hold-state leakage", "",
              "Leakage power in pW with GATE low, each D and stored Q. A short transient writes the stored value "
              "with GATE high, closes GATE and moves D, and the operating point starts from its last nets, "
              "because a single nodeset on the loop lands in either state once the loop holds stacks. Q is "
              "checked after the operating point. The power counts every source, so gate leakage into D counts "
              f"too. The ratio is the mean against the kit's mean at the same corner. Made by `{COMMAND}`.",
              ""]
    lines += hold_table(results, order)
    lines += ["", "### Delays", "",
              f"Delays in ps at 50 percent into {LOAD * 1e15:g} fF with a {SLEW * 1000:g} ps (20 to 80 percent) "
              f"straight input ramp. D to Q is timed with GATE high and GATE to Q with D already at the new "
              f"value. The ratio is the worst arc against the kit's worst arc. Made by `{COMMAND}`.", ""]
    lines += delay_table(results, order)
    lines.append("")

    lines += recommendation(candidate_list, results, chosen, currents)
    lines += drawn if drawn is not None else [
        "## Drawn candidates", "", f"This section is filled by `{COMMAND} --extracted`, which draws and extracts "
        "each candidate. It was not run for this version of the note.", ""]
    lines += extracted_section(extracted)
    lines += liberty_section(*checked, extracted is not None)
    return "\n".join(lines)


def recommendation(candidate_list, results, chosen, currents):
    lines = ["## First sizing", ""]
    if chosen is None:
        return lines + [f"No candidate keeps every delay within {DELAY_LIMIT:g} times the kit's at both corners, "
                        "so none was chosen.", ""]
    candidate = next(item for item in candidate_list if item.label == chosen["label"])
    hold_ss = results[chosen["label"]]["ss"][0]
    kit_ss = results[KIT_CELL]["ss"][0]
    ratio = chosen["leakage_ratio"]["ss"]
    lines += [f"The first latch was drawn as **{candidate.label}** ({candidate.about}), because the builder "
              f"could not yet draw a device under 0.30 um. Of the candidates whose worst delay "
              f"stays within {DELAY_LIMIT:g} times the kit's at tt and ss, it has the least hold leakage at ss, "
              f"where leakage within {NEAR * 100:g} percent of the least counts as equal and the smaller worst "
              f"delay decides. It leaks {ratio:.3f} times the kit's mean ({pico(mean(hold_ss.values()))} pW against "
              f"{pico(mean(kit_ss.values()))} pW). Its worst delay is {chosen['delay_ratio']['tt']:.2f} times the "
              f"kit's at tt and {chosen['delay_ratio']['ss']:.2f} times at ss.", "",
              "| hold state at ss | peral (pW) | kit (pW) | ratio |", "|---|---|---|---|"]
    for state in HOLD_STATES:
        lines.append(f"| D={state[0]} Q={state[1]} | {pico(hold_ss[state])} | {pico(kit_ss[state])} "
                     f"| {hold_ss[state] / kit_ss[state]:.3f} |")
    lines.append("")
    if ratio <= STRETCH:
        lines.append("It meets the stretch of a tenth of the kit's hold leakage at ss.")
    else:
        lines.append(f"It misses the stretch of a tenth by a factor of {ratio / STRETCH:.2f}. "
                     + stretch_reason(results, currents))
    lines += ["", "Its devices:", ""]
    lines += device_table(candidate.devices)
    lines.append("")
    return lines


def hand_sum(currents, corner="ss"):
    """Base candidate in hold with D=0 and Q=0, from the sweep: GATE_B high and GATE_BB low leave
    one NMOS (first buffer) and one PMOS (second buffer) off, the input NMOS pair is an off two-stack,
    and the storage PMOS, the feedback NMOS and the output PMOS are off. Returns (total, PMOS part) in amperes."""
    def point(kind, depth):
        return currents[corner][(kind, 0.3, MINIMUM_LENGTH, depth)]
    pmos = 3 * point("p", 1)
    return 2 * point("n", 1) + point("n", 2) + pmos, pmos


def stretch_reason(results, currents):
    vdd = CORNERS["ss"]["vdd"]
    total, pmos = hand_sum(currents)
    simulated = results["base"]["ss"][0][(0, 0)]
    target = STRETCH * mean(results[KIT_CELL]["ss"][0].values())
    single = currents["ss"][("p", 0.3, MINIMUM_LENGTH, 1)] * vdd
    return (f"In every hold state each stage keeps one path from rail to rail with one or two off devices on it. "
            f"For the base candidate with D=0 and Q=0 at ss, the sum of its off devices taken from the sweep is "
            f"{pico(total * vdd)} pW against {pico(simulated)} pW simulated, and the three off PMOS (second GATE "
            f"buffer, storage and output inverters) make {pico(pmos * vdd)} pW of it. A tenth of the kit's hold "
            f"leakage is {pico(target)} pW, less than two such PMOS ({pico(single)} pW each at 0.3 um). Stacking "
            f"cuts a PMOS by less than half because of its drain junction, and stacking the GATE buffer or "
            f"widening the output to buy back the delay costs more than it saves. A PMOS at 0.15 um leaks "
            f"{currents['ss'][('p', 0.3, MINIMUM_LENGTH, 1)] / currents['ss'][('p', NARROW, MINIMUM_LENGTH, 1)]:.1f} "
            f"times less than at 0.3 um, so narrow PMOS under the gate (with the diffusion widened at the "
            f"contacts) is the change that could approach the stretch. The drawn candidates below use it.")


def extracted_section(extracted, areas=None):
    lines = ["## Extracted comparison", ""]
    if extracted is None:
        return lines + [f"This section is filled by `{COMMAND} --extracted`, which runs the same hold and delay "
                        f"decks on {EXTRACTED}/{KIT_CELL}.spice and {EXTRACTED}/{CELL}.spice and fails when "
                        f"either is missing. It was not run for this version of the note.", ""]
    results, order, directory = extracted
    areas = cell_areas() if areas is None else areas
    lines += [f"The same decks on the netlists that `signoff extract` wrote ({directory}/{KIT_CELL}.spice and "
              f"{directory}/{CELL}.spice), made by `{COMMAND} --extracted`.", "", "### Hold-state leakage (pW)", ""]
    lines += hold_table(results, order)
    lines += ["", "### Delays (ps)", ""]
    lines += delay_table(results, order)
    kit, ours = (results[label] for label in order)
    leakage = {corner: mean(ours[corner][0].values()) / mean(kit[corner][0].values()) for corner in CORNERS}
    delay = {corner: worst(ours[corner][1])[1] / worst(kit[corner][1])[1] for corner in CORNERS}
    lines += ["", "### Area", "",
              "| cell | width (um) | height (um) | area (um2) | read from |", "|---|---|---|---|---|"]
    for name, (width, height, source) in areas.items():
        lines.append(f"| {name} | {width:g} | {height:g} | {width * height:.4f} | {source} |")
    lines += ["", extracted_finding(leakage, delay), ""]
    return lines


def percent(value):
    return f"{value * 100:.1f}"


def liberty_section(rows, kit, liberty, with_extracted):
    """The kit cell's tt delays against the kit's Liberty: how the ramp was converted, the rows,
    and why each arc's tolerance is what it is."""
    path = f"$PDK_ROOT/{KIT}/libs.ref/sg13g2_stdcell/lib/{LIBERTY_FILE}"
    settings = CORNERS[LIBERTY_CORNER]
    command = f"{COMMAND} --extracted" if with_extracted else COMMAND
    lines = ["## Delay check against the kit's Liberty", "",
             f"The delays of {KIT_CELL} at {LIBERTY_CORNER} are compared with the kit's typical Liberty, {path}, "
             f"whose nominal {settings['vdd']:g} V and {settings['temp']:g} C are those of our {LIBERTY_CORNER}. "
             f"The study reads pin Q of cell {KIT_CELL}, the timing group related to D "
             f"({LIBERTY_TIMING['D'][1].replace('_', ' ')}) and the one related to GATE "
             f"({LIBERTY_TIMING['GATE'][1].replace('_', ' ')}), and interpolates their cell_rise and cell_fall "
             f"tables bilinearly at the study's input transition and at {LOAD * 1e15:g} fF "
             f"({LOAD / liberty.capacitance:g} in its capacitive_load_unit of {liberty.capacitance * 1e12:g} pF). "
             f"D to Q fall is timed on a falling D and the other three arcs on a rising input.", ""]

    # ramp conversion
    ramp = RAMP * 1e-9
    words = [f"The Liberty times delays at {DELAY_PERCENT:g} percent of input and output, as the study does.",
             f"A table value times slew_derate_from_library ({liberty.derate:g}) is the time between the slew "
             f"thresholds, so a table index is that time divided by the derate, and our straight ramp spans the "
             f"full swing in {ramp * 1e12:.2f} ps."]
    edges = sorted({arc[2] for arc in LIBERTY_ARCS.values()})
    same = len({liberty.slew[edge] for edge in edges}) == 1
    for edge in edges[:1] if same else edges:
        lower, upper = liberty.slew[edge]
        index = table_transition(ramp, lower, upper, liberty.derate)
        words.append(f"The Liberty measures {'rise and fall' if same else 'a ' + edge} between {lower:g} and "
                     f"{upper:g} percent, which our ramp crosses in {ramp * (upper - lower) / 100 * 1e12:.2f} ps, "
                     f"so the table index is {index * 1e12:.2f} ps ({index / liberty.time:.6g} in the library's "
                     f"time_unit of {liberty.time * 1e9:g} ns).")
    lines += [" ".join(words), "",
              "| netlist | arc | edge | study (ps) | Liberty (ps) | ratio | ratio if swapped | tolerance (percent) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        arc, edge = EDGE_NAMES[row.edge].rsplit(" ", 1)
        lines.append(f"| {row.label} | {arc} | {edge} | {row.study * 1e12:.1f} | {row.kit * 1e12:.1f} "
                     f"| {row.ratio:.3f} | {row.swapped:.3f} | {row.tolerance * 100:g} |")
    lines.append("")

    # tolerance of each arc
    lines.append("The column of swapped ratios shows what a row would read with the study's rise and fall of "
                 "that arc exchanged.")
    labels = list(dict.fromkeys(row.label for row in rows))
    for related in LIBERTY_TOLERANCE:
        own = [row for row in rows if LIBERTY_ARCS[row.edge][0] == related]
        rise, fall = (kit[edge] for edge in LIBERTY_ARCS if LIBERTY_ARCS[edge][0] == related)
        spread = max(rise, fall) / min(rise, fall) - 1
        farthest = max(own, key=lambda row: abs(row.ratio - 1))
        caught = {label: swap_caught([row for row in own if row.label == label], related) for label in labels}
        tolerance = LIBERTY_TOLERANCE[related]
        words = [f"{related} to Q is checked at {tolerance * 100:g} percent. Its farthest row is "
                 f"{percent(abs(farthest.ratio - 1))} percent off ({farthest.label}, "
                 f"{EDGE_NAMES[farthest.edge].rsplit(' ', 1)[1]}), and the Liberty's rise and fall differ by "
                 f"{percent(spread)} percent, half of which is {percent(spread / 2)} percent."]
        if related in SWAP_CHECKED:
            words.append("With rise and fall exchanged, "
                         + (f"a row of each netlist would be past the tolerance, so the check catches a swapped "
                            f"edge as well as a factor of 2. The study fails if that stops being so."
                            if all(caught.values()) else
                            f"no row of {', '.join(label for label in labels if not caught[label])} would be past "
                            f"the tolerance, so the check does not catch a swapped edge there, and the study fails."))
            words.append(f"The farthest row lies {percent(tolerance - abs(farthest.ratio - 1))} percent inside the "
                         f"tolerance, so a change of models or bench that moves it that far fails the study and "
                         f"calls for a new look at the tolerance.")
        else:
            shown = [label for label in labels if caught[label]]
            if abs(farthest.ratio - 1) >= spread / 2:
                words.append(f"The farthest row is off by more than half that difference, so no tolerance that "
                             f"passes it can be relied on to catch a swapped {related} to Q edge.")
            words.append("The tolerance catches a factor of 2 and not a swap.")
            if shown:
                words.append(f"With these figures a swap would put a row of {' and '.join(shown)} past the "
                             f"tolerance, which rests on the figures and not on the tolerance.")
        lines += ["", " ".join(words)]
    if len(labels) > 1:
        ranges = []
        for label in labels:
            ratios = [row.ratio for row in rows if row.label == label]
            ranges.append(f"{min(ratios):.3f} to {max(ratios):.3f} on {label}")
        lines += ["", f"The ratios run from {' and from '.join(ranges)}. The kit's CDL netlist gives its devices "
                      f"no drain or source areas and carries no wiring capacitance, and the extracted one has both."]
    lines += ["", f"The study exits non-zero when a checked row is past its tolerance. Made by `{command}`."]
    if not with_extracted:
        lines.append(f"The extracted rows need `{COMMAND} --extracted` and were not run for this version of the note.")
    lines.append("")
    return lines


def lef_size(path, macro):
    """Width and height of a macro in a LEF file."""
    if not Path(path).is_file():
        raise StudyError(f"{path}: no LEF")
    text = Path(path).read_text()
    found = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    if not found:
        raise StudyError(f"{path}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", found.group(1), re.M)
    if not size:
        raise StudyError(f"{path}: MACRO {macro} has no readable SIZE")
    return float(size.group(1)), float(size.group(2))


def cell_areas():
    kit_lef = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    ours = Path("build/lef") / f"{CELL}.lef"
    return {KIT_CELL: (*lef_size(kit_lef, KIT_CELL), f"$PDK_ROOT/{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"),
            CELL: (*lef_size(ours, CELL), str(ours))}


def extracted_finding(leakage, delay):
    """What the extracted figures say against the bounds that the specification sets for the latch."""
    bound = "below the kit as the specification asks" if leakage["ss"] < 1 else "which misses the bound of the kit's"
    words = [f"Drawn and extracted, the latch holds at {leakage['ss']:.3f} of the kit's hold-state leakage at ss, "
             f"{bound}, and {leakage['ss'] / STRETCH:.2f} times the stretch of a tenth."]
    slow = [corner for corner in CORNERS if delay[corner] > DELAY_LIMIT]
    ratios = " and ".join(f"{delay[corner]:.2f} at {corner}" for corner in CORNERS)
    if slow:
        words.append(f"Its worst delay is {ratios} times the kit's, over the {DELAY_LIMIT} that the delay row "
                     "binds, because extraction adds wiring and diffusion "
                     "capacitance to devices sized at the narrowest width.")
    else:
        words.append(f"Its worst delay is {ratios} times the kit's, within {DELAY_LIMIT}.")
    return " ".join(words)


# STUDY

def helpful_pmos_lengths(currents):
    """Swept PMOS lengths above minimum that leak less than minimum length at ss."""
    base = currents["ss"][("p", NARROW, MINIMUM_LENGTH, 1)]
    return [length for length in LENGTHS
            if length > MINIMUM_LENGTH and currents["ss"][("p", NARROW, length, 1)] < base]


def pmos_length_finding(currents):
    lengths = helpful_pmos_lengths(currents)
    steps = ", ".join(f"{pico(currents['ss'][('p', NARROW, length, 1)])} pA at {length:g} um" for length in LENGTHS)
    if not lengths:
        return f"No longer PMOS leaks less than minimum length at ss ({steps}), so no longer PMOS is tried."
    return (f"A PMOS at W = 0.15 um leaks less than at minimum length at ss only from L = {lengths[0]:g} um "
            f"on ({steps}). The latch candidates try the keeper PMOS at those lengths.")


def extracted_netlists(directory):
    paths = [Path(directory) / f"{name}.spice" for name in (KIT_CELL, CELL)]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise StudyError(f"--extracted: no {' and no '.join(missing)} (run signoff extract first)")
    return [netlist_from_file(f"{name} extracted", path, name) for name, path in zip((KIT_CELL, CELL), paths)]


def study(extracted_dir=None, runs=RUNS):
    start = time.perf_counter()
    extracted_list = extracted_netlists(extracted_dir) if extracted_dir is not None else None
    kit = netlist_from_file(KIT_CELL, kit_cdl(), KIT_CELL)

    # device sweeps and the split stacks
    tasks = [(sweep, (corner, runs / corner / "devices")) for corner in CORNERS]
    splits = [(kind, 0.15, corner) for corner in CORNERS for kind in "np"]
    tasks += [(split_stack, (kind, width, corner, runs / corner / f"split_{kind}_{width:g}"))
              for kind, width, corner in splits]
    outcomes = run_all(tasks)
    currents = {corner: outcome[0] for corner, outcome in zip(CORNERS, outcomes)}
    bulks = {corner: outcome[1] for corner, outcome in zip(CORNERS, outcomes)}
    stack_checks = []
    failures = []
    for (kind, width, corner), (split, middle) in zip(splits, outcomes[len(CORNERS):]):
        stacked = currents[corner][(kind, width, MINIMUM_LENGTH, 2)]
        ratio, within = compare_stack(stacked, split)
        stack_checks.append((kind, width, corner, stacked, split, middle, ratio))
        print(f"stack check {MODEL[kind]} W={width:g} {corner}: stack deck {pico(stacked)} pA, "
              f"split deck {pico(split)} pA, ratio {ratio:.4f}")
        if not within:
            failures.append(f"the stack and split decks of {MODEL[kind]} W={width:g} at {corner} differ by more "
                            f"than {STACK_TOLERANCE * 100:g} percent (ratio {ratio:.4f})")

    # latch candidates and the kit cell
    candidate_list = candidates(helpful_pmos_lengths(currents))
    netlists = [kit] + [candidate_netlist(candidate) for candidate in candidate_list]
    results = bench_all(netlists, runs)
    summaries = [summarise(candidate.label, results[candidate.label], results[KIT_CELL])
                 for candidate in candidate_list]
    chosen = choose(summaries)

    extracted = None
    if extracted_list is not None:
        extracted_results = bench_all(extracted_list, runs / "extracted")
        extracted = (extracted_results, [netlist.label for netlist in extracted_list], Path(extracted_dir))

    # kit cell against the kit's Liberty
    kit_delays = [(KIT_CELL, results[KIT_CELL][LIBERTY_CORNER][1])]
    if extracted is not None:
        label = extracted[1][0]
        kit_delays.append((label, extracted[0][label][LIBERTY_CORNER][1]))
    checked = liberty_check(kit_delays)
    for row in checked[0]:
        print(f"liberty check {row.label} {EDGE_NAMES[row.edge]}: study {row.study * 1e12:.1f} ps, "
              f"Liberty {row.kit * 1e12:.1f} ps, ratio {row.ratio:.4f}, swapped {row.swapped:.4f}")
    failures += liberty_failures(checked[0])

    # drawn candidates, and the library's latch against the choice
    drawn = None
    if extracted_list is not None:
        try:
            found = sizing.study()
        except sizing.SizingError as error:
            raise StudyError(f"drawn candidates: {error}") from error
        drawn = sizing.section(found, f"{COMMAND} --extracted")
        failures += sizing.drawn_failures(found)
        rows, crossed = sizing.cross_check(found, extracted[0][f"{CELL} extracted"])
        drawn += sizing.cross_lines(rows, f"{COMMAND} --extracted")
        failures += crossed

    text = document(currents, bulks, stack_checks, candidate_list, results, chosen, extracted, checked, drawn)
    print(f"study ran in {time.perf_counter() - start:.0f} s with {WORKERS} ngspice processes of one thread each")
    return text, failures


def bench_all(netlists, runs):
    tasks = [(latch_bench, (netlist, corner, runs / corner / netlist.label))
             for netlist in netlists for corner in CORNERS]
    outcomes = run_all(tasks)
    results = {}
    for (_, (netlist, corner, _)), outcome in zip(tasks, outcomes):
        results.setdefault(netlist.label, {})[corner] = outcome
    return results


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.study.leakage")
    parser.add_argument("--extracted", nargs="?", const=str(EXTRACTED), default=None, metavar="FOLDER",
                        help=f"also run the latch decks on FOLDER/{KIT_CELL}.spice and FOLDER/{CELL}.spice")
    parser.add_argument("--out", default=str(STUDY))
    options = parser.parse_args(arguments)
    try:
        text, failures = study(options.extracted)
    except StudyError as error:
        sys.exit(f"leakage study: {error}")
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    if failures:
        sys.exit("leakage study: " + "; ".join(failures))


if __name__ == "__main__":
    main(sys.argv[1:])
