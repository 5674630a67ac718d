import fnmatch
import json
import re
import sys
from collections import Counter
from pathlib import Path

import odb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from peral.block_netlist import NetlistError, added, structural  # noqa: E402
from peral.block_timing import TimingError, read_report  # noqa: E402
from peral.cells import CELLS  # noqa: E402

SDC = ROOT / "block" / "regfile" / "regfile.sdc"
PENDING = ROOT / "signoff" / "pending"
WAITING = re.compile(r"^peral:routed:uses/(\S+)\s+(\S.*)$")
COMMAND = "make block"
BENCH = "python -m peral.regfile_bench --corner CORNER"
CORNERS = ("tt", "ss")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "leakage_nw", "kit_leakage_nw", "leakage_ratio")

# A cell has devices when it has a Liberty view.
DEVICE_CELLS = tuple(name for name, cell in CELLS.items() if cell.characterised)
PHYSICAL_CELLS = tuple(name for name in CELLS if name not in DEVICE_CELLS)

PORTS = {
    "CLK": ("input", "write clock, a word is written while CLK is high"),
    "WE": ("input", "write enable, sampled at the rising edge of CLK"),
    "WADDR": ("input", "write word, sampled at the rising edge of CLK"),
    "WDATA": ("input", "write data, sampled at the rising edge of CLK"),
    "RADDR": ("input", "read word"),
    "RDATA": ("output", "the word at RADDR, combinational from the storage latches"),
    "SKEY": ("input", "search key, compared with every word"),
    "MATCH": ("output", "one bit for each word, high where the word equals SKEY"),
}

JOBS = {
    "peral_inv_1": "hold delay pairs on the write inputs, address complements, and the complements of the "
                   "stored bits and of SKEY",
    "peral_dlhq_1": "input latches on WE, WADDR and WDATA, and the storage latches",
    "peral_a22oi_1": "write and read decode, the read mux's last word and output NAND, and the match lines' "
                     "NAND and NOR terms",
    "peral_tap": "row ends",
    "peral_inv_4": "CLK inverter that drives the input latches' GATE",
    "peral_buf_4": "drives RDATA and MATCH off the block",
    "peral_tiehl": "holds the match lines' mask bit (care) high and the unused term of their NAND2 gates low",
    "peral_fill_1": "filler",
    "peral_dlclkp_1": "one clock gate for each word, whose GCLK opens the word's storage latches",
    "peral_a222oi_1": "read mux over words 0 to 2",
    "peral_cmp_1": "compares one stored bit and its complement with SKEY and its complement",
}


# LIBRARY

def waiting(path=PENDING):
    """Cells that the routed block does not use yet, each with the reason of its open row in signoff/pending."""
    if not Path(path).is_file():
        sys.exit(f"report: {path}: no list of open items")
    later = {}
    for line in Path(path).read_text().splitlines():
        match = WAITING.match(line.strip())
        if not match:
            continue
        named = fnmatch.filter(CELLS, match.group(1))
        if not named:
            sys.exit(f"report: {path}: {match.group(1)} names no library cell")
        later.update(dict.fromkeys(named, match.group(2)))
    return later


def library(later):
    """The cells that must be placed: every library cell but those waiting for a later release of the block."""
    unwritten = [name for name in CELLS if name not in JOBS and name not in later]
    if unwritten:
        sys.exit(f"report: no job in the block is written for {', '.join(unwritten)}")
    return [name for name in CELLS if name not in later]


def check_placed(cells, later, found):
    missing = [name for name in cells if not found["placed_counts"][name]]
    if missing:
        sys.exit(f"report: every library cell must be placed in the routed block, and it places no "
                 f"{', '.join(missing)}")
    early = [name for name in later if found["placed_counts"][name]]
    if early:
        sys.exit(f"report: {', '.join(early)} placed in the routed block, so the open rows that say they are not "
                 f"must go")
    if found["unplaced"]:
        sys.exit(f"report: {', '.join(found['unplaced'])} not placed")


# DATABASE

def figures(path):
    """Ports, area, use and wiring of the routed block, from its database."""
    database = odb.dbDatabase.create()
    odb.read_db(database, str(path))
    block = database.getChip().getBlock()
    unit = block.getDefUnits()
    die, core = block.getDieArea(), block.getCoreArea()
    instances = list(block.getInsts())
    placed = {instance.getName(): instance.getMaster().getName() for instance in instances}
    counts = Counter(placed.values())
    placed_counts = Counter(instance.getMaster().getName() for instance in instances if instance.isPlaced())
    unplaced = sorted(f"{instance.getName()} ({instance.getMaster().getName()})" for instance in instances
                      if not instance.isPlaced())
    areas = {instance.getMaster().getName(): instance.getMaster().getWidth() * instance.getMaster().getHeight()
             for instance in instances}
    device_area = sum(counts[name] * areas[name] for name in DEVICE_CELLS if name in counts) / unit ** 2
    wire = sum(net.getWire().getLength() for net in block.getNets() if net.getWire()) / unit
    die_area = die.dx() * die.dy() / unit ** 2
    core_area = core.dx() * core.dy() / unit ** 2
    return {"placed": placed, "counts": counts, "placed_counts": placed_counts, "unplaced": unplaced,
            "ports": ports(block), "die": (die.dx() / unit, die.dy() / unit, die_area),
            "core": (core.dx() / unit, core.dy() / unit, core_area),
            "areas": {name: area / unit ** 2 for name, area in areas.items()},
            "device_area": device_area, "utilisation": device_area / core_area, "wire": wire,
            "die_area": die_area, "rows": len(block.getRows())}


def ports(block):
    """{port: (direction, bits)} of the signal ports."""
    found = {}
    for term in block.getBTerms():
        if term.getSigType() not in ("POWER", "GROUND"):
            name = term.getName().split("[")[0]
            direction, bits = found.get(name, (term.getIoType().lower(), 0))
            found[name] = (direction, bits + 1)
    return found


def array(found):
    """Words and bits of the array."""
    if sorted(found) != sorted(PORTS):
        sys.exit(f"report: the block's ports are {', '.join(sorted(found))}, not {', '.join(sorted(PORTS))}")
    return 2 ** found["WADDR"][1], found["WDATA"][1]


# CONSTRAINTS

def constraints(path=SDC):
    """Clock period and input and output budgets from the block's SDC."""
    try:
        text = path.read_text()
    except OSError as error:
        sys.exit(f"report: {error}")
    found = {}
    for key, pattern in (("period", r"create_clock .*-period (\S+)"), ("input", r"set_input_delay -max (\S+)"),
                         ("output", r"set_output_delay -max (\S+)")):
        match = re.search(pattern, text)
        try:
            found[key] = float(match.group(1))
        except (AttributeError, ValueError):
            sys.exit(f"report: {path.relative_to(ROOT)} states no {key} that can be read")
    return found


# BENCHES

def bench_figures(folders, counts):
    """Slacks and leakage of each corner, from the folders that peral.regfile_bench wrote, after checking
    that they bench the routed block's own cells."""
    found = {}
    for folder in map(Path, folders):
        try:
            figures = json.loads((folder / "figures.json").read_text())
            table = json.loads((folder / "leakage" / "leakage.json").read_text())
            log = (folder / "timing" / "timing.log").read_text()
        except (OSError, ValueError) as error:
            sys.exit(f"report: {folder}: {error}")
        missing = [name for name in FIGURES if name not in figures]
        if missing or table.get("corner") != figures.get("corner"):
            sys.exit(f"report: {folder} lacks {', '.join(missing) or 'a leakage table of its corner'}")
        try:
            _, paths = read_report(log)
        except TimingError as error:
            sys.exit(f"report: {folder / 'timing' / 'timing.log'}: {error}")
        found[figures["corner"]] = {"figures": figures, "cells": leakage_cells(folder, table, figures, counts),
                                    "gates": paths["clock gates"]}
    if list(found) != list(CORNERS):
        sys.exit(f"report: the bench folders hold corners {', '.join(found) or 'none'}, not {', '.join(CORNERS)}")
    return found


def leakage_cells(folder, table, figures, counts):
    """The leakage table's cells, each with the kit cells that stand in for it, counted as the routed
    block places them."""
    cells = table.get("cells")
    if not isinstance(cells, dict):
        sys.exit(f"report: {folder}: the leakage table has no cells")
    for name, row in cells.items():
        if not isinstance(row, dict) or not all(key in row for key in ("count", "leakage_nw", "kit_leakage_nw")):
            sys.exit(f"report: {folder}: the leakage table's row of {name} is incomplete")
        if not isinstance(row.get("kit"), str) or not row["kit"].strip():
            sys.exit(f"report: {folder}: the leakage table names no kit cells for {name}")
    benched = {name: row["count"] for name, row in cells.items()}
    placed = {name: counts[name] for name in DEVICE_CELLS if counts[name]}
    if benched != placed or table.get("instances") != sum(placed.values()):
        differ = sorted(name for name in set(benched) | set(placed) if benched.get(name) != placed.get(name))
        sys.exit(f"report: {folder}: the leakage table counts {', '.join(differ) or 'its instances'} unlike the "
                 f"routed block, so it benched another netlist")

    return cells


# DOCUMENT

def design_section(found, words, width, later):
    lines = ["# Register file block", "",
             f"The register file (block/regfile/regfile.v) is a {words}-word by {width}-bit latch array with a "
             "write port, a read port and a compare port. It is structural Verilog, and every cell of the "
             "library" + (" but those listed under Layout" if later else "") + " has a job in it.", "",
             "A write is sampled at the rising edge of CLK, as the users' flops drive it. WE, WADDR and WDATA "
             "each pass through an inverter pair into an input latch that is open while CLK is low, and "
             "peral_inv_4 drives the input latches' GATE. The write decode gives each word an enable from the "
             "held WE and WADDR, and the word's clock gate latches that enable while CLK is low. Its GCLK opens "
             "the word's storage latches while CLK is high in a cycle that writes the word.", "",
             "Reads and searches are combinational. The storage latch has no QN, so the complement of each "
             "stored bit comes from an inverter, and peral_cmp_1 compares the bit and its complement with the "
             "SKEY bit and its complement. A word matches when all of its bits do. The match lines' mask bit is "
             "tied high, so that every word is compared.", "",
             "| port | direction | width | meaning |", "|---|---|---|---|"]
    for name, (_, meaning) in PORTS.items():
        direction, bits = found["ports"][name]
        lines.append(f"| {name} | {direction} | {bits} | {meaning} |")
    return lines + ["", f"The ports and their widths are read from the routed database that `{COMMAND}` writes.", ""]


def layout_section(found, additions, cells, bits, later):
    die, core = found["die"], found["core"]
    lines = ["## Layout", "",
             "Yosys flattens the netlist, and OpenROAD-flow-scripts places and routes it on the PERAL platform "
             "(block/platform/peral) with every instance of the flattened netlist kept with dont_touch. The "
             "flow's repair, tie and clock tree steps run, but OpenROAD places no buffer between a port and a "
             "dont_touch pin, and the clock tree step skips the block's own clock nets (CLK, the input latches' "
             "GATE and the word clock gates' GCLK). The rows end in peral_tap and are filled with peral_fill_1.",
             "",
             "| cell | job in the block | instances | added by the flow | area each (um2) |", "|---|---|---|---|---|"]
    for name in cells:
        lines.append(f"| {name} | {JOBS[name]} | {found['counts'][name]} | {additions[name]} | "
                     f"{found['areas'][name]:.4f} |")
    inserted = [name for name in cells if additions[name] and name not in PHYSICAL_CELLS]
    if later:
        lines += ["", "These cells of the library are not in the block yet, as signoff/pending lists them:", "",
                  "| cell | reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in later.items()]
    lines += ["", "Every instance of the flattened netlist is in the routed block as the same cell, and every "
              "other cell of the library is placed. "
              + (f"The flow added {', '.join(f'{additions[name]} {name}' for name in inserted)}."
                 if inserted else "The flow added no buffer, tie or other device cell, only the row ends and "
                 "fillers."), "",
              "| figure | value |", "|---|---|",
              f"| die | {die[0]:.2f} by {die[1]:.2f} um, {die[2]:.1f} um2 |",
              f"| core | {core[0]:.2f} by {core[1]:.2f} um, {core[2]:.1f} um2, {found['rows']} rows |",
              f"| area of the device cells | {found['device_area']:.1f} um2 |",
              f"| utilisation of the core by device cells | {found['utilisation'] * 100:.1f} percent |",
              f"| routed wire length | {found['wire']:.1f} um |",
              f"| bits per square millimetre of die | {bits / (found['die_area'] * 1e-6):.0f} |", "",
              f"The device cells are every cell but {' and '.join(PHYSICAL_CELLS)}. The wire length is OpenDB's length "
              "of the routed wire of every net, the supply nets included.", "",
              f"Made by `{COMMAND}`.", ""]
    return lines


def budgets(limits):
    if limits["input"] == limits["output"]:
        return f"{limits['input']:g} ns input and output budgets"
    return f"a {limits['input']:g} ns input budget and a {limits['output']:g} ns output budget"


def timing_section(benches, limits):
    lines = ["## Timing", "",
             "OpenSTA times the routed netlist at each corner with parasitics that OpenRCX extracts with the kit "
             f"platform's RC rules, and with the constraints of {SDC.relative_to(ROOT)}:", "",
             f"- a {limits['period']:g} ns clock on CLK, propagated, because every latch's GATE is reached "
             "through the CLK inverter or a word clock gate",
             f"- {budgets(limits)}",
             "- a minimum input delay on WE, WADDR and WDATA, the fastest CLK to Q of the kit's flop less clock "
             "skew, against which the input latches' hold is timed",
             "- the setup and hold of each word clock gate's GATE against the rising edge of CLK, which OpenSTA "
             "takes from peral_dlclkp_1's Liberty, so the SDC states no data check", "",
             "The storage latches must close at the falling edge of GCLK before the next data passes the input "
             "latches, which open as CLK falls. That race is timed as the storage latches' hold.", "",
             "| corner | setup slack (ns) | hold slack (ns) | clock gate setup slack (ns) | "
             "clock gate hold slack (ns) |", "|---|---|---|---|---|"]
    for corner, found in benches.items():
        figures, gates = found["figures"], found["gates"]
        lines.append(f"| {corner} | {figures['setup_slack_ns']:.3f} | {figures['hold_slack_ns']:.3f} | "
                     f"{gates['max']:.3f} | {gates['min']:.3f} |")
    lines += ["", "The first two slacks are the worst of the block, and the others the worst over the word clock "
              "gates' GATE pins.", "",
              f"Made by `{COMMAND}`, which runs `{BENCH}` at each corner.", ""]
    return lines


def leakage_section(benches, cells):
    lines = ["## Standby leakage", "",
             "The standby leakage is the sum over the instances of each cell's leakage in the state that the "
             "Icarus testbench dumps at its end, with CLK low, from ngspice runs on the extracted cells. The same "
             "netlist on the kit's cells takes each instance's state from the same dump, with each of our cells "
             "replaced by the kit cells listed for it below. Where the kit has no counterpart, those kit cells "
             "compute the same function together.", "",
             "| corner | leakage (nW) | on kit cells (nW) | ratio |", "|---|---|---|---|"]
    for corner, found in benches.items():
        figures = found["figures"]
        lines.append(f"| {corner} | {figures['leakage_nw']:.2f} | {figures['kit_leakage_nw']:.2f} | "
                     f"{figures['leakage_ratio']:.3f} |")
    lines += ["", "| cell | kit cells | instances | "
              + " | ".join(f"{corner} (nW) | kit, {corner} (nW)" for corner in benches) + " |",
              "|---|---|---|" + "---|---|" * len(benches)]
    first = next(iter(benches.values()))["cells"]
    for name in (name for name in cells if name in first):
        shares = " | ".join(f"{found['cells'][name]['leakage_nw']:.3f} | {found['cells'][name]['kit_leakage_nw']:.3f}"
                            for found in benches.values())
        lines.append(f"| {name} | {first[name]['kit']} | {first[name]['count']} | {shares} |")
    lines += ["", f"Made by `{COMMAND}`, which runs `{BENCH}` at each corner. signoff runs the same bench for "
              "the regfile rows, with the latch taken from its own extraction."]
    return lines


def document(found, shape, additions, limits, benches, cells, later):
    words, width = shape
    lines = design_section(found, words, width, later)
    lines += layout_section(found, additions, cells, words * width, later)
    lines += timing_section(benches, limits)
    lines += leakage_section(benches, cells)
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(arguments):
    if len(arguments) < 3:
        sys.exit("report: give the database, the flattened netlist, the report and the folder of the register "
                 "file bench at each corner")
    database, netlist, out, *folders = arguments
    later = waiting()
    cells = library(later)
    if not Path(database).is_file():
        sys.exit(f"report: {database}: no routed database")
    if not Path(netlist).is_file():
        sys.exit(f"report: {netlist}: no flattened netlist")
    found = figures(database)
    check_placed(cells, later, found)
    try:
        additions = added(structural(Path(netlist).read_text()), found["placed"])
    except NetlistError as error:
        sys.exit(f"report: {error}")
    shape = array(found["ports"])
    limits = constraints()
    benches = bench_figures(folders, found["counts"])
    Path(out).write_text(document(found, shape, additions, limits, benches, cells, later))
    print(f"wrote {out}")


main(sys.argv[sys.argv.index("--") + 1:] if "--" in sys.argv else sys.argv[1:])
