import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
    middle = vdd / 2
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


def document(currents, bulks, stack_checks, candidate_list, results, chosen, extracted):
    kit_label = KIT_CELL
    order = [kit_label] + [candidate.label for candidate in candidate_list]
    lines = ["# Latch leakage study", "",
             f"This note is written by `{COMMAND}`, which runs every deck below with ngspice and the kit's "
             f"models (`{MODELS}`, sections mos_tt and mos_ss). Decks and logs stay in {RUNS}/.", "",
             "peral_dlhq_1 spends almost all of its life holding, so its hold-state leakage at ss is the "
             "figure it is sized for. The latch is a static latch with a buffered GATE, an input clocked "
             "inverter driven by D, a storage inverter, a clocked feedback inverter and an output inverter, "
             "16 devices with no D inverter. The study measures how off current moves with width, length "
             "and stacking, then compares latch candidates built from those findings with sg13g2_dlhq_1.", "",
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

    lines += ["## Latch candidates", "",
              f"Every candidate uses our topology, with each device at least 0.30 um wide (0.16 um contact and "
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
    lines += extracted_section(extracted)
    return "\n".join(lines)


def recommendation(candidate_list, results, chosen, currents):
    lines = ["## Recommendation", ""]
    if chosen is None:
        return lines + [f"No candidate keeps every delay within {DELAY_LIMIT:g} times the kit's at both corners, "
                        "so none is recommended.", ""]
    candidate = next(item for item in candidate_list if item.label == chosen["label"])
    hold_ss = results[chosen["label"]]["ss"][0]
    kit_ss = results[KIT_CELL]["ss"][0]
    ratio = chosen["leakage_ratio"]["ss"]
    lines += [f"We recommend **{candidate.label}** ({candidate.about}). Of the candidates whose worst delay "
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
            f"contacts) is the change that could approach the stretch, which our layout builder cannot draw yet, "
            f"because it gives a device one width along its whole column.")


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
    words = [f"Drawn and extracted, the latch holds at {leakage['ss']:.3f} of the kit's hold-state leakage at ss, "
             + ("below the kit as the specification asks" if leakage["ss"] < 1 else "which misses the bound of the kit's")
             + f", and {leakage['ss'] / STRETCH:.2f} times the stretch of a tenth."]
    slow = [corner for corner in CORNERS if delay[corner] > DELAY_LIMIT]
    ratios = " and ".join(f"{delay[corner]:.2f} at {corner}" for corner in CORNERS)
    if slow:
        words.append(f"Its worst delay is {ratios} times the kit's, over the {DELAY_LIMIT} that the delay row "
                     "will bind once the latch's bench exists, because extraction adds wiring and diffusion capacitance to "
                     "devices sized at the narrowest width.")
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
            failures.append(f"{MODEL[kind]} W={width:g} at {corner}: ratio {ratio:.4f}")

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

    text = document(currents, bulks, stack_checks, candidate_list, results, chosen, extracted)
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
        sys.exit("leakage study: the stack and split decks differ by more than "
                 f"{STACK_TOLERANCE * 100:g} percent: " + "; ".join(failures))


if __name__ == "__main__":
    main(sys.argv[1:])
