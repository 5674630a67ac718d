import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from peral.cells import CELLS, KEEPER_LENGTH, KEEPER_WIDTH, LINE_CAPACITANCE
from peral.simulation import CORNERS, CharacteriseError, deck_header, read_netlist, run

# LINE AND LIMITS
LINE_CELL = "peral_pchg_1"
BIT_CELL = "peral_rom4_5"
MARGIN = 10.0                    # keeper current over the off current of a full line, at least
READ_LEVEL = 0.9                 # share of VDD at which a line must still read as 1
SWEEP_STEP = 0.001               # V, the DC sweep that finds the sense threshold
RAMP = 0.05                      # ns, word line, precharge and capacitance steps, 0 to VDD
SETTLE = 1.0                     # ns after a capacitance step
QUIET = 0.2                      # ns at the end of a window where the static current is read
PRECHARGE_END = 0.2              # ns, PRE_B starts to rise
WORD_START = 1.0                 # ns, the word line starts to rise
PULL_WINDOW = 4.0                # ns after WORD_START in which LINE must cross
STEP = 0.001                     # ns
COMMAND = ".venv/bin/python -m peral.keeper"


class KeeperError(CharacteriseError):
    pass


# READING

def value(values, name, folder):
    """A figure that ngspice printed. A missing one or nan is no figure."""
    if name not in values:
        raise KeeperError(f"{folder}: no result for {name}, so a measurement failed")
    found = values[name]
    if not math.isfinite(found):
        raise KeeperError(f"{folder}: {name} is {found}, not a number")
    return found


def worst(figures, what):
    """The name and value of the greatest of a cell's figures, one a bit line."""
    if not figures:
        raise KeeperError(f"no {what} was measured")
    name = max(figures, key=figures.get)
    return name, figures[name]


def stack_count(total, bit):
    """Whole ROM bits of the given capacitance that fit on a line of the given total (both pF)."""
    if not bit > 0:
        raise KeeperError(f"a ROM bit of {bit * 1000:.4g} fF cannot set a stack count")
    if total < 0:
        raise KeeperError(f"{total * 1000:.4g} fF of line is left for the stacks")
    return math.floor(total / bit * (1 + 1e-9))


def judge_margin(keeper, off):
    """Keeper current over the stacks' off current. Below MARGIN, or from a current that no cell
    gives, it is an error that gives both."""
    if not off > 0:
        raise KeeperError(f"the stacks' off current of {off:.4g} A is no leakage")
    if not keeper > 0:
        raise KeeperError(f"the keeper sources {keeper:.4g} A into LINE, so it holds nothing")
    margin = keeper / off
    if margin < MARGIN:
        raise KeeperError(f"the keeper gives {keeper * 1e6:.4g} uA against {off * 1e12:.4g} pA of off "
                          f"stacks, a margin of {margin:.4g}, below {MARGIN:g}")
    return margin


def crossing(values, threshold, vdd, folder):
    """Word line to LINE crossing the threshold and to Y at half VDD, in ps, once the line was
    held high until the word line rose."""
    held = value(values, "r0_held", folder)
    if held < READ_LEVEL * vdd:
        raise KeeperError(f"{folder}: LINE sags to {held:.4g} V before the word line rises, below "
                          f"{READ_LEVEL * vdd:.4g} V")
    lowest = value(values, "r0_lowest", folder)
    if lowest >= threshold:
        raise KeeperError(f"{folder}: LINE never crosses the sense threshold of {threshold:.4g} V "
                          f"(lowest {lowest:.4g} V in {PULL_WINDOW:g} ns)")
    return {"line_ps": value(values, "r0_line_delay", folder) * 1e12,
            "output_ps": value(values, "r0_output_delay", folder) * 1e12}


# DECKS

def instance(name, ports, nodes):
    return f"x{name} {' '.join(nodes.get(port, port) for port in ports)} {name}"


def opening(corner, netlists, title):
    lines = deck_header(CELLS[LINE_CELL], netlists[LINE_CELL], corner, title)
    lines.append(f".include {Path(netlists[BIT_CELL]).resolve()}")
    return lines


def statics_deck(corner, netlists, ports, bits):
    """Operating points of the line-end cell with LINE forced and of each ROM bit with its bit line
    forced, and a DC sweep of LINE for the sense threshold."""
    vdd = CORNERS[corner]["vdd"]
    read = READ_LEVEL * vdd
    first = bits[0].lower()
    lines = opening(corner, netlists, "keeper and stack currents")
    lines += [f"vpre PRE_B 0 {vdd}",
              f"vline LINE 0 {read:.6g}",
              instance(LINE_CELL, ports[LINE_CELL], {}),
              "vwl WL 0 0"]
    lines += [f"v{bit.lower()} {bit} 0 {vdd}" for bit in bits]
    lines += [instance(BIT_CELL, ports[BIT_CELL], {}),
              ".control",
              "set num_threads=1",
              "op",
              "let r0_keeper = i(vline)",
              "let r0_sense = v(y)",
              "print r0_keeper r0_sense"]
    for bit in bits:
        lines += [f"let r0_off_{bit.lower()} = -i(v{bit.lower()})", f"print r0_off_{bit.lower()}"]
    lines += [f"dc vline 0 {vdd} {SWEEP_STEP}",
              "meas dc r1_threshold when v(y)=v(line)"]

    # stack on and keeper at the threshold, then at VDD
    for index, level in ((2, "r1_threshold"), (3, f"{vdd}")):
        lines += [f"alter vline dc = {level}",
                  f"alter v{first} dc = {level}",
                  f"alter vwl dc = {vdd}",
                  "op",
                  f"let r{index}_keeper = i(vline)",
                  f"let r{index}_stack = -i(v{first})",
                  f"print r{index}_keeper r{index}_stack"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_times(count):
    """Start of each pin's capacitance step, one window apart."""
    return [0.1 + index * (RAMP + SETTLE) for index in range(count)]


def capacitance_deck(corner, netlists, ports, bits):
    """A step from 0 to VDD on each bit line in turn, word line low, and on LINE with the
    precharge off. Each pin's charge and its static current at the end of its window."""
    vdd = CORNERS[corner]["vdd"]
    pins = [(bit.lower(), bit) for bit in bits] + [("line", "LINE")]
    starts = step_times(len(bits))
    starts.append(starts[0])
    lines = opening(corner, netlists, "pin capacitances")
    lines += [f"vpre PRE_B 0 {vdd}", instance(LINE_CELL, ports[LINE_CELL], {}),
              "vwl WL 0 0", instance(BIT_CELL, ports[BIT_CELL], {})]
    for (name, node), start in zip(pins, starts):
        lines.append(f"v{name} {node} 0 pwl(0 0 {start:.6g}n 0 {start + RAMP:.6g}n {vdd})")
    end = max(starts) + RAMP + SETTLE
    lines += [".control", "set num_threads=1", f"tran {STEP:.6g}n {end:.6g}n 0 {STEP:.6g}n"]
    for (name, _), start in zip(pins, starts):
        finish = start + RAMP + SETTLE
        lines += [f"meas tran r0_charge_{name} integ i(v{name}) from={start:.6g}n to={finish:.6g}n",
                  f"meas tran r0_static_{name} avg i(v{name}) from={finish - QUIET:.6g}n to={finish:.6g}n"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pull_deck(corner, netlists, ports, bits, makeup, threshold):
    """The line-end cell precharges LINE with makeup pF on it, then the word line of one ROM bit on
    LINE rises. The cell's other bit lines sit on lines of their own, held at VDD."""
    vdd = CORNERS[corner]["vdd"]
    first = bits[0]
    end = WORD_START + PULL_WINDOW
    lines = opening(corner, netlists, "pull-through")
    lines += [f"vpre PRE_B 0 pwl(0 0 {PRECHARGE_END:.6g}n 0 {PRECHARGE_END + RAMP:.6g}n {vdd})",
              instance(LINE_CELL, ports[LINE_CELL], {}),
              f"cline LINE 0 {makeup * 1000:.6g}f",
              f"vwl WL 0 pwl(0 0 {WORD_START:.6g}n 0 {WORD_START + RAMP:.6g}n {vdd})"]
    lines += [f"v{bit.lower()} {bit} 0 {vdd}" for bit in bits[1:]]
    lines += [instance(BIT_CELL, ports[BIT_CELL], {first: "LINE"}),
              ".control",
              "set num_threads=1",
              f"tran {STEP:.6g}n {end:.6g}n 0 {STEP:.6g}n",
              f"meas tran r0_held min v(line) from={PRECHARGE_END + RAMP:.6g}n to={WORD_START:.6g}n",
              f"meas tran r0_lowest min v(line) from={WORD_START:.6g}n to={end:.6g}n",
              f"meas tran r0_line_delay trig v(wl) val={vdd / 2:.6g} rise=1 "
              f"targ v(line) val={threshold:.6g} td={WORD_START:.6g}n fall=1",
              f"meas tran r0_output_delay trig v(wl) val={vdd / 2:.6g} rise=1 "
              f"targ v(y) val={vdd / 2:.6g} td={WORD_START:.6g}n rise=1",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ONE CORNER

def netlist_ports(netlists):
    return {name: read_netlist(netlists[name], CELLS[name]) for name in (LINE_CELL, BIT_CELL)}


def capacitance(values, name, vdd, window, folder):
    """pF at a pin from the charge that its step drew, less its static current over the window."""
    charge = -value(values, f"r0_charge_{name}", folder)
    static = -value(values, f"r0_static_{name}", folder)
    found = (charge - static * window * 1e-9) / vdd * 1e12
    if not found > 0:
        raise KeeperError(f"{folder}: the step on {name} drew {charge:.4g} C, which gives no capacitance")
    return found


def measure(corner, netlists, folder):
    """Every figure of the note at one corner, currents in A and capacitances in pF."""
    vdd = CORNERS[corner]["vdd"]
    folder = Path(folder)
    ports = netlist_ports(netlists)
    bits = list(CELLS[BIT_CELL].outputs)

    place = folder / "statics"
    values = run(statics_deck(corner, netlists, ports, bits), place)
    figures = {"vdd": vdd,
               "keeper": value(values, "r0_keeper", place),
               "sense_level": value(values, "r0_sense", place),
               "threshold": value(values, "r1_threshold", place),
               "keeper_threshold": value(values, "r2_keeper", place),
               "stack_threshold": value(values, "r2_stack", place),
               "keeper_top": value(values, "r3_keeper", place),
               "stack_top": value(values, "r3_stack", place)}
    if not 0 < figures["threshold"] < vdd:
        raise KeeperError(f"{place}: the sense threshold {figures['threshold']:.4g} V is outside the supply")
    offs = {bit: value(values, f"r0_off_{bit.lower()}", place) for bit in bits}
    figures["leakiest_bit"], figures["bit_off"] = worst(offs, "bit off current")

    place = folder / "capacitance"
    values = run(capacitance_deck(corner, netlists, ports, bits), place)
    window = RAMP + SETTLE
    loads = {bit: capacitance(values, bit.lower(), vdd, window, place) for bit in bits}
    figures["heaviest_bit"], figures["bit"] = worst(loads, "bit line capacitance")
    figures["line"] = capacitance(values, "line", vdd, window, place)

    # The line-end cell's own capacitance is left out of the conservative count, which is the larger.
    figures["stacks"] = stack_count(LINE_CAPACITANCE, figures["bit"])
    figures["stacks_net"] = stack_count(LINE_CAPACITANCE - figures["line"], figures["bit"])
    figures["off"] = figures["stacks"] * figures["bit_off"]
    figures["margin"] = judge_margin(figures["keeper"], figures["off"])

    # The on bit's own load is part of the line, so the capacitor makes up the rest.
    figures["makeup"] = LINE_CAPACITANCE - figures["line"] - loads[bits[0]]
    if figures["makeup"] < 0:
        raise KeeperError(f"the cell and one bit already load LINE with more than {LINE_CAPACITANCE * 1000:g} fF")
    place = folder / "pull"
    values = run(pull_deck(corner, netlists, ports, bits, figures["makeup"], figures["threshold"]), place)
    figures.update(crossing(values, figures["threshold"], vdd, place))
    return figures


# NOTE

def row(corner, figures):
    cells = [corner, f"{figures['vdd']:g}", f"{CORNERS[corner]['temp']:g}", f"{figures['margin']:.0f}",
             f"{figures['line_ps']:.4g}", f"{figures['output_ps']:.4g}"]
    return "| " + " | ".join(cells) + " |"


def detail(corner, figures):
    cells = [corner, f"{figures['bit'] * 1000:.4g}", f"{figures['line'] * 1000:.4g}",
             f"{figures['stacks']} ({figures['stacks_net']})", f"{figures['bit_off'] * 1e12:.4g}",
             f"{figures['off'] * 1e12:.4g}", f"{figures['keeper'] * 1e6:.4g}",
             f"{figures['sense_level'] * 1e6:.3g}", f"{figures['threshold']:.4g}",
             f"{figures['makeup'] * 1000:.4g}"]
    return "| " + " | ".join(cells) + " |"


def currents(corner, figures):
    cells = [corner, f"{figures['stack_top'] * 1e6:.4g}", f"{figures['keeper_top'] * 1e6:.3g}",
             f"{figures['stack_threshold'] * 1e6:.4g}", f"{figures['keeper_threshold'] * 1e6:.4g}"]
    return "| " + " | ".join(cells) + " |"


def note(results, command, extracted, runs):
    capacitance = f"{LINE_CAPACITANCE * 1000:g} fF"
    lines = [
        "# Keeper of peral_pchg_1",
        "",
        f"This note is written by `{command}`, which simulates the extracted netlists "
        f"{extracted}/{LINE_CELL}.spice and {extracted}/{BIT_CELL}.spice with ngspice at tt "
        f"and ss. Its decks and logs stay in {runs}/CORNER/.",
        "",
        f"A precharged line ends in {LINE_CELL}. MP0 pulls LINE to VDD while PRE_B is low, the keeper "
        f"MP1 ({KEEPER_WIDTH:g} by {KEEPER_LENGTH:g} um, gated by Y) holds it high once PRE_B rises, and "
        "the inverter MN2 and MP2 senses it to Y. Every word adds one stack from LINE to VSS, which for a "
        f"ROM bit is one 0.15 um NMOS gated by WL. The keeper must hold a full line of off stacks with a "
        f"margin of at least {MARGIN:g}, and one on stack must still pull LINE through the sense "
        "threshold against it. The command exits non-zero when the margin is short or LINE never crosses.",
        "",
        "| corner | VDD (V) | temperature (C) | keeper margin | WL to LINE at threshold (ps) | "
        "WL to Y at half VDD (ps) |",
        "|---|---|---|---|---|---|",
    ]
    lines += [row(corner, figures) for corner, figures in results.items()]
    lines += [
        "",
        "## Definitions",
        "",
        f"- Bit capacitance is the charge that a step of a bit line of {BIT_CELL} from 0 to VDD in "
        f"{RAMP * 1000:g} ps draws within {(RAMP + SETTLE) * 1000:g} ps, less the static current over "
        "that window, over VDD, with WL low and the other bit line held by its source. The larger of "
        "the cell's bit lines is taken. LINE capacitance is the same figure for LINE of "
        f"{LINE_CELL} with PRE_B high, so it includes the Miller charge of Y over a full swing.",
        f"- Stacks is the number of whole ROM bits that fit in the line's max_capacitance of "
        f"{capacitance} (LINE_CAPACITANCE). The line-end cell's own LINE capacitance is not counted, "
        "which gives the larger count that the off current uses. The count with it subtracted follows "
        "in parentheses. Wiring is not counted either.",
        "- Off current is the current drawn by a bit line held at VDD with WL at 0 (drain, junction and "
        "gate leakage), for the leakier bit line, times the stack count. The stacks sit in parallel at "
        "the same bias, so the product is their sum.",
        f"- Keeper current is the current that {LINE_CELL} sources into LINE held at {READ_LEVEL:g} VDD "
        "with PRE_B high and Y driven by the cell's own inverter, which is the level where the line must "
        "still read as 1. The margin is the keeper current over the off current.",
        f"- The sense threshold is the LINE level where Y equals LINE, from a DC sweep of LINE in "
        f"{SWEEP_STEP * 1000:g} mV steps with PRE_B high.",
        f"- For the pull-through, PRE_B is low until {PRECHARGE_END:g} ns and rises in {RAMP * 1000:g} ps. "
        f"WL of one ROM bit on LINE rises from 0 to VDD in {RAMP * 1000:g} ps from {WORD_START:g} ns. "
        f"LINE carries the cell's own capacitance, the on bit's own and a capacitor that makes up "
        f"{capacitance} in all. The other stacks of a full line are stood in for by the capacitor alone, "
        "so their off current, which would help the pull-down, is left out. The times run from WL at "
        "half VDD to LINE falling through the sense threshold, and to Y rising through half VDD, with "
        f"a {STEP * 1000:g} ps time step. LINE must "
        f"stay above {READ_LEVEL:g} VDD until WL rises and cross within {PULL_WINDOW:g} ns.",
        "",
        "## Figures",
        "",
        "| corner | bit capacitance (fF) | LINE capacitance (fF) | stacks | off current of a bit (pA) | "
        "off current of the stacks (pA) | keeper current (uA) | Y at the read level (uV) | "
        "sense threshold (V) | capacitor (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [detail(corner, figures) for corner, figures in results.items()]
    lines += [
        "",
        "The pull-through is set by the on stack's current less the keeper's. Both are read with WL at "
        "VDD, the bit line forced to the LINE level and LINE forced at the same level with the cell "
        "driving Y. At VDD the keeper has no drain voltage, so the cell draws a few pA from LINE "
        "instead, which shows as a negative figure.",
        "",
        "| corner | stack at VDD (uA) | keeper at VDD (uA) | stack at threshold (uA) | keeper at threshold (uA) |",
        "|---|---|---|---|---|",
    ]
    lines += [currents(corner, figures) for corner, figures in results.items()]
    return "\n".join(lines) + "\n"


# RUNNING

def corner_run(corner, extracted, runs):
    netlists = {name: Path(extracted) / f"{name}.spice" for name in (LINE_CELL, BIT_CELL)}
    return measure(corner, netlists, Path(runs) / corner)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.keeper")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/keeper")
    parser.add_argument("--out", default="doc/keeper.md")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(arguments)
    command = " ".join([COMMAND] + arguments)
    try:
        with ProcessPoolExecutor(max_workers=max(1, min(options.jobs, len(CORNERS)))) as pool:
            jobs = {corner: pool.submit(corner_run, corner, options.extracted, options.runs) for corner in CORNERS}
            results = {corner: job.result() for corner, job in jobs.items()}
    except CharacteriseError as error:
        sys.exit(f"keeper: {error}")
    Path(options.out).write_text(note(results, command, options.extracted, options.runs))
    for corner, figures in results.items():
        print(f"{corner}: margin {figures['margin']:.0f}, LINE through threshold {figures['line_ps']:.4g} ps, "
              f"Y {figures['output_ps']:.4g} ps")
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main(sys.argv[1:])
