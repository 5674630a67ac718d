import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from peral import cells
from peral.cells import CELLS, Cell, input_states, partner
from peral.expression import evaluate, parse

# BENCHES AND CONDITIONS
BENCHES = {
    "inv_1": ("peral_inv_1", "sg13g2_inv_1"),
    "a22oi_1": ("peral_a22oi_1", "sg13g2_a22oi_1"),
    "dlhq_1": ("peral_dlhq_1", "sg13g2_dlhq_1"),
    "inv_4": ("peral_inv_4", "sg13g2_inv_4"),
    "buf_4": ("peral_buf_4", "sg13g2_buf_4"),
    "dlclkp_1": ("peral_dlclkp_1", "sg13g2_lgcp_1"),
    "a222oi_1": ("peral_a222oi_1", "sg13g2_a221oi_1"),
    "cmp_1": ("peral_cmp_1", "sg13g2_a22oi_1"),
    "nor2_0": ("peral_nor2_0", "sg13g2_nor2_1"),
}

# Kit cells whose pins or pairs differ from our cell's. The compare bench drives sg13g2_a22oi_1 with
# D on A1, SN on A2, DN on B1 and S on B2, so that its pairs move as ours do.
KIT_DESCRIPTIONS = {
    "a222oi_1": Cell(name="sg13g2_a221oi_1", outputs=("Y",), inputs=("A1", "A2", "B1", "B2", "C1"),
                     function={"Y": "!(A1&A2 | B1&B2 | C1)"}),
    "cmp_1": Cell(name="sg13g2_a22oi_1", outputs=("Y",), inputs=("A1", "A2", "B1", "B2"),
                  function={"Y": "!(A1&A2 | B1&B2)"}, pairs=(("A1", "B1"), ("B2", "A2"))),
}
CORNERS = {
    "tt": {"section": "mos_tt", "vdd": 1.2, "temp": 25.0},
    "ss": {"section": "mos_ss", "vdd": 1.08, "temp": 125.0},
}
KIT = "ihp-sg13g2"
SLEW = 0.05                      # ns, 20 to 80 percent
LOAD = 10e-15                    # F
PERIOD = 10.0                    # ns, 100 MHz
SETTLE = 2.0                     # ns after an input edge before the next one
STEP = 0.001                     # ns
HOLD_TIME = 1e6                  # ns a latch state is held before its leakage is read
COMMAND = ".venv/bin/python -m peral.bench"
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
TROUBLE = re.compile(r"\b(error|could not|cannot|not found|failed|aborted)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


# WHAT IS MEASURED

def ramp():
    return SLEW / 0.6


def check_pairs(cell):
    try:
        cells.check_pairs(cell)
    except cells.DescriptionError as error:
        raise BenchError(str(error)) from None


def driven(cell, pin, level):
    """The levels of an input and, if it has one, of its partner, which is always the complement."""
    other = partner(cell, pin)
    return {pin: level} if other is None else {pin: level, other: 1 - level}


def complement(points, vdd):
    return [(time, vdd - level) for time, level in points]


def moving_inputs(cell):
    """Every input but the complement line of a pair, which only follows its partner."""
    complements = {pair[1] for pair in cell.pairs}
    return [pin for pin in cell.inputs if pin not in complements]


def arcs(cell):
    """(input, side state) pairs under which the output follows the input. A paired input moves with
    its partner, and the side states are the legal ones."""
    check_pairs(cell)
    if cell.latch:
        data, enable = cell.latch
        return [(data, {enable: 1}), (enable, {})]
    if cell.clock_gate:
        enable, clock = cell.clock_gate
        return [(clock, {enable: 1})]
    (_, text), = cell.function.items()
    tree = parse(text)
    found = []
    for pin in moving_inputs(cell):
        low, high = driven(cell, pin, 0), driven(cell, pin, 1)
        for side in input_states(cell, [name for name in cell.inputs if name not in low]):
            if evaluate(tree, dict(side, **low)) != evaluate(tree, dict(side, **high)):
                found.append((pin, side))
    return found


def worst(values, where):
    """The largest of a list of figures; an empty list is an error, not a zero."""
    if not values:
        raise BenchError(f"no {where} was measured")
    return max(values)


# WAVEFORMS

def edge(time, low, high):
    """PWL points of one input ramp that starts at time (ns)."""
    return [(time, low), (time + ramp(), high)]


def vector(points):
    return " ".join(f"{time * 1e-9:.9g} {level:.6g}" for time, level in points)


def steady(level):
    return [(0.0, level)]


def arc_run(cell, pin, side, vdd):
    """The input rises, then falls, with the other inputs in their side state and a paired input's
    partner on the complementary ramp. For the latch's GATE, GATE closes and D moves before each
    opening edge, so Q rises and then falls."""
    (output,) = cell.outputs
    waves = {name: steady(vdd * side.get(name, 0)) for name in cell.inputs}
    if cell.latch and pin == cell.latch[1]:
        data, enable = cell.latch
        gate = [(0.0, vdd)] + edge(0.2, vdd, 0.0) + edge(1.0, 0.0, vdd)
        gate += edge(1.0 + SETTLE, vdd, 0.0) + edge(2.0 + SETTLE, 0.0, vdd)
        waves[enable] = gate
        waves[data] = [(0.0, 0.0)] + edge(0.5, 0.0, vdd) + edge(1.5 + SETTLE, vdd, 0.0)
        starts = (1.0, 2.0 + SETTLE)
    else:
        waves[pin] = [(0.0, 0.0)] + edge(0.2, 0.0, vdd) + edge(0.2 + SETTLE, vdd, 0.0)
        other = partner(cell, pin)
        if other:
            waves[other] = complement(waves[pin], vdd)
        starts = (0.2, 0.2 + SETTLE)
    end = starts[1] + SETTLE
    return waves, end, starts, output


def toggled(cell):
    """(input, side state) of each power run. The latch's GATE moves no output, so it toggles with D
    at either level. The clock gate's CLK toggles with GATE high and low, and its GATE with CLK low."""
    if cell.clock_gate:
        enable, clock = cell.clock_gate
        return [(clock, {enable: 1}), (clock, {enable: 0}), (enable, {clock: 0})]
    found = []
    for pin in cell.inputs:
        if cell.latch and pin == cell.latch[1]:
            found += [(pin, {cell.latch[0]: level}) for level in (0, 1)]
        else:
            found += [(pin, side) for arc_pin, side in arcs(cell) if arc_pin == pin]
    return found


def power_runs(cell, vdd):
    """Each toggled input at 100 MHz with the others held in its side state."""
    runs = []
    for pin, side in toggled(cell):
        waves = {name: steady(vdd * side.get(name, 0)) for name in cell.inputs}
        points = [(0.0, vdd if cell.latch and pin == cell.latch[1] else 0.0)]
        level = points[0][1]
        for half in range(6):
            points += edge(0.2 + half * PERIOD / 2, level, vdd - level)
            level = vdd - level
        waves[pin] = points
        other = partner(cell, pin)
        if other:
            waves[other] = complement(points, vdd)
        runs.append((pin, side, waves))
    return runs


def leakage_states(cell):
    """Input states of a logic cell, the latch's four hold states and two transparent ones, or the
    clock gate's two states with CLK low and four with CLK high, with the enable it stores. A cell
    with paired inputs has only its legal states."""
    check_pairs(cell)
    if cell.clock_gate:
        enable, clock = cell.clock_gate
        found = []
        for clocked, value, stored in itertools.product((0, 1), repeat=3):
            if not clocked and value != stored:
                continue
            found.append(({clock: clocked, enable: value}, stored))
        return found
    if not cell.latch:
        return [(state, None) for state in input_states(cell)]
    data, enable = cell.latch
    found = []
    for gate, value, stored in itertools.product((0, 1), repeat=3):
        if gate and value != stored:
            continue
        found.append(({data: value, enable: gate}, stored))
    return found


def output_level(cell, state, stored):
    """The output's level in a leakage state."""
    if cell.latch:
        return stored
    if cell.clock_gate:
        return state[cell.clock_gate[1]] & stored
    (text,) = cell.function.values()
    return evaluate(parse(text), state)


def state_key(state, stored):
    """A leakage state as a dictionary key, whatever order its pins came in."""
    return tuple(sorted(dict(state).items())), stored


def leakage_runs(cell, held, vdd):
    """A logic cell's state from a short transient, a latch's or clock gate's by writing it and
    holding it. Each run also averages the output, so that a caller can see that the cell sat in
    its state."""
    (output,) = cell.outputs
    runs = []
    for state, stored in held:
        waves = {name: steady(vdd * state[name]) for name in cell.inputs}
        end = 1.0
        if cell.clock_gate:
            enable, clock = cell.clock_gate
            waves[clock] = [(0.0, 0.0)] + edge(0.2, 0.0, vdd * state[clock])
            waves[enable] = [(0.0, vdd * stored)] + edge(0.5, vdd * stored, vdd * state[enable])
            end = HOLD_TIME
        elif stored is not None:
            data, enable = cell.latch
            waves[enable] = [(0.0, vdd)] + edge(0.2, vdd, 0.0) if not state[enable] else steady(vdd)
            waves[data] = [(0.0, vdd * stored)] + edge(0.5, vdd * stored, vdd * state[data])
            end = HOLD_TIME
        begin = end * 0.9
        window = f"from={begin * 1e-9:.9g} to={end * 1e-9:.9g}"
        measurements = [f"supply avg i(vvdd) {window}"]
        measurements += [f"input_{pin.lower()} avg i(vin_{pin.lower()}) {window}" for pin in cell.inputs]
        measurements.append(f"output avg v({output}) {window}")
        runs.append((waves, end * 1.001, measurements, end / 50))
    return runs


def leakage_figures(cell, held, values, first, vdd, folder):
    """Leakage in pW of each held state, from the runs numbered from first: the power that the supply
    and the high inputs deliver."""
    leakages = []
    for offset, (state, _) in enumerate(held):
        index = first + offset
        power = -vdd * need(values, f"b{index}_supply", folder)
        power -= sum(vdd * state[pin] * need(values, f"b{index}_input_{pin.lower()}", folder) for pin in cell.inputs)
        leakages.append(power * 1e12)
    return leakages


def check_levels(cell, name, held, values, first, vdd, folder):
    """A leakage run whose output is not at its state's level is an error."""
    for offset, (state, stored) in enumerate(held):
        level = output_level(cell, state, stored)
        found = need(values, f"b{first + offset}_output", folder)
        if abs(found - vdd * level) > 0.1 * vdd:
            raise BenchError(f"{folder}: {name} in {state} (stored {stored}) has its output at {found:.3g} V, "
                             f"not {vdd * level:g} V")


def mean(values, where):
    if not values:
        raise BenchError(f"no {where} was measured")
    return sum(values) / len(values)


# DECK

def deck(cell_name, pins, ports, header, netlist, runs, vdd):
    """One deck for one cell: every run is a transient with its own input waveforms."""
    inputs, (output,) = pins
    lines = [f"* bench of {cell_name}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f"vvdd VDD 0 {vdd}",
             "vvss VSS 0 0"]
    lines += [f"vin_{name.lower()} {name} 0 pwl(0 0 1 0)" for name in inputs]
    lines += [f"xdut {' '.join(ports)} {cell_name}", f"cload {output} 0 {LOAD:g}", ".control", "set num_threads=1"]
    for index, (waves, end, measurements, tmax) in enumerate(runs):
        for name in inputs:
            lines.append(f"alter @vin_{name.lower()}[pwl] = [ {vector(waves[name])} ]")
        lines.append(f"tran {min(STEP, tmax) * 1e-9:.6g} {end * 1e-9:.9g} 0 {tmax * 1e-9:.6g}")
        lines += [f"meas tran b{index}_{text}" for text in measurements]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    root = os.environ.get("PDK_ROOT")
    spiceinit = Path(root or "") / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not root or not spiceinit.is_file():
        raise BenchError(f"{spiceinit}: the kit's ngspice set-up is missing")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "bench.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if TROUBLE.search(line):
            raise BenchError(f"{folder}: ngspice says: {line.strip()}")
    values = {}
    for name, value in PRINTED.findall(log):
        if name.startswith("b") and "_" in name:
            try:
                values[name] = float(value)
            except ValueError:
                raise BenchError(f"{folder}: unreadable {name} = {value}") from None
    return values


def need(values, name, folder):
    if name not in values:
        raise BenchError(f"{folder}: no {name}, so a measurement failed")
    return values[name]


def ports_of(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no netlist of {name}")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


def checked_ports(cell, netlist, name):
    ports = ports_of(netlist, name)
    if sorted(ports) != sorted(cell.pins):
        raise BenchError(f"{netlist}: ports {' '.join(ports)} are not the pins {' '.join(cell.pins)}")
    return ports


# ONE CELL

def measure(cell, name, netlist, header, vdd, folder):
    """Worst delay, rise and fall time, largest power and the leakage of one cell on the bench, and
    every delay, power and leakage state that they were taken from."""
    ports = checked_ports(cell, netlist, name)
    pins = (list(cell.inputs), list(cell.outputs))
    middle, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    runs = []

    # arcs
    timed = arcs(cell)
    for pin, side in timed:
        waves, end, starts, output = arc_run(cell, pin, side, vdd)
        inverting = bool(cell.function) and evaluate(parse(next(iter(cell.function.values()))),
                                                      dict(side, **driven(cell, pin, 1))) == 0
        measurements = []
        for number, start in enumerate(starts):
            out_edge = ("fall" if inverting else "rise") if number == 0 else ("rise" if inverting else "fall")
            trigger_edge = "rise" if (number == 0 or (cell.latch and pin == cell.latch[1])) else "fall"
            count = number + 1 if cell.latch and pin == cell.latch[1] else 1
            first, last = (low, high) if out_edge == "rise" else (high, low)
            measurements += [
                f"delay_{out_edge} trig v({pin}) val={middle} {trigger_edge}={count} "
                f"targ v({output}) val={middle} {out_edge}=1",
                f"time_{out_edge} trig v({output}) val={first} {out_edge}=1 targ v({output}) val={last} {out_edge}=1",
            ]
        runs.append((waves, end, measurements, STEP))

    # power
    toggles = power_runs(cell, vdd)
    for _, _, waves in toggles:
        runs.append((waves, 0.2 + 3 * PERIOD, [f"supply avg i(vvdd) from={PERIOD * 1e-9:.9g} to={3 * PERIOD * 1e-9:.9g}"],
                     0.01))

    # leakage
    held = leakage_states(cell)
    runs += leakage_runs(cell, held, vdd)

    values = run(deck(name, pins, ports, header, netlist, runs, vdd), folder)

    delays, rises, falls, details = [], [], [], {"delays": [], "powers": []}
    for index, (pin, side) in enumerate(timed):
        for out_edge in ("rise", "fall"):
            delay = need(values, f"b{index}_delay_{out_edge}", folder) * 1e12
            delays.append(delay)
            details["delays"].append((pin, side, out_edge, delay))
            (rises if out_edge == "rise" else falls).append(need(values, f"b{index}_time_{out_edge}", folder) * 1e12)
    powers = []
    for offset, (pin, side, _) in enumerate(toggles):
        powers.append(-vdd * need(values, f"b{len(timed) + offset}_supply", folder) * 1e6)
        details["powers"].append((pin, side, powers[-1]))
    check_levels(cell, name, held, values, len(timed) + len(toggles), vdd, folder)
    leakages = leakage_figures(cell, held, values, len(timed) + len(toggles), vdd, folder)

    figures = {"tpd_ps": worst(delays, "delay"), "tr_ps": worst(rises, "rise time"),
               "tf_ps": worst(falls, "fall time"), "power_uw": worst(powers, "power")}
    if cell.latch:
        hold = [power for power, (state, _) in zip(leakages, held) if not state[cell.latch[1]]]
        figures["leakage_pw"] = mean(hold, "hold-state leakage")
        figures["leakage_all_pw"] = mean(leakages, "leakage")
    elif cell.clock_gate:
        clock_low = [power for power, (state, _) in zip(leakages, held) if not state[cell.clock_gate[1]]]
        figures["leakage_pw"] = mean(leakages, "leakage")
        figures["leakage_clk_low_pw"] = mean(clock_low, "leakage with CLK low")
    else:
        figures["leakage_pw"] = mean(leakages, "leakage")
    details["leakages"] = leakages
    return figures, details


# LEAKAGE ALONE

def leakage(cell, name, netlist, header, vdd, folder, asked):
    """{(state items, stored): pW} of one cell on one netlist, for the leakage states asked for, from
    one deck of leakage runs. A run whose output is not at its state's level is an error."""
    known = {state_key(state, stored): (state, stored) for state, stored in leakage_states(cell)}
    keys = []
    for state, stored in asked:
        key = state_key(state, stored)
        if key not in known:
            raise BenchError(f"{name}: {dict(key[0])} with stored {stored} is not a leakage state of the cell")
        if key not in keys:
            keys.append(key)
    if not keys:
        raise BenchError(f"{name}: no leakage state was asked for")
    held = [known[key] for key in keys]
    ports = checked_ports(cell, netlist, name)
    runs = leakage_runs(cell, held, vdd)
    values = run(deck(name, (list(cell.inputs), list(cell.outputs)), ports, header, netlist, runs, vdd), folder)
    check_levels(cell, name, held, values, 0, vdd, folder)
    return dict(zip(keys, leakage_figures(cell, held, values, 0, vdd, folder)))


# BOTH CELLS

def compare(bench, corner, header, netlist, kit_netlist, folder):
    ours, kit = BENCHES[bench]
    cell = CELLS[ours]
    kit_cell = KIT_DESCRIPTIONS.get(bench, cell)
    if len(kit_cell.pairs) != len(cell.pairs):
        raise BenchError(f"{kit} has {len(kit_cell.pairs)} input pairs and {ours} {len(cell.pairs)}, "
                         f"so the two would not be driven the same way")
    vdd = CORNERS[corner]["vdd"]
    mine, _ = measure(cell, ours, netlist, header, vdd, Path(folder) / ours)
    theirs, _ = measure(kit_cell, kit, kit_netlist, header, vdd, Path(folder) / kit)
    figures = dict(mine)
    figures.update({f"kit_{key}": value for key, value in theirs.items()})
    for key in ("tpd", "power", "leakage"):
        unit = {"tpd": "ps", "power": "uw", "leakage": "pw"}[key]
        figures[f"{key}_ratio"] = mine[f"{key}_{unit}"] / theirs[f"{key}_{unit}"]
    if "leakage_clk_low_pw" in mine:
        figures["leakage_clk_low_ratio"] = mine["leakage_clk_low_pw"] / theirs["leakage_clk_low_pw"]
    return figures


def signoff_settings():
    """The corner, model header and netlist of signoff's run of a command bench, and the bench's run folder."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in CORNERS:
        raise BenchError(f"SIGNOFF_CORNER is {corner!r}, not one of {', '.join(CORNERS)}")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' and '.join(missing)} not set, so there is nothing to simulate")
    return (corner, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            Path(os.environ.get("SIGNOFF_DIR", ".")) / "bench")


def own_header(corner, folder):
    """The models, temperature and supply of a corner, for a run outside signoff."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    settings = CORNERS[corner]
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    models = Path(root) / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    path.write_text(f"* {corner}\n.lib {models} {settings['section']}\n.temp {settings['temp']:g}\n"
                    f".param vdd={settings['vdd']:g}\n")
    return path


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.bench")
    parser.add_argument("benches", nargs="*", help=f"one of {', '.join(BENCHES)}; all when --out is given")
    parser.add_argument("--out", help="write build/bench/CELL.json at both corners instead of running for signoff")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)
    try:
        if options.out is None:
            # signoff's run: one bench at the corner it sets
            if len(options.benches) != 1 or options.benches[0] not in BENCHES:
                raise BenchError(f"name one bench of {', '.join(BENCHES)}")
            corner, header, netlist, folder = signoff_settings()
            bench = options.benches[0]
            figures = compare(bench, corner, header, netlist, Path(options.extracted) / f"{BENCHES[bench][1]}.spice",
                              folder)
            for key, value in figures.items():
                print(f"{key} = {value:.6g}")
            return
        benches = options.benches or list(BENCHES)
        for bench in benches:
            if bench not in BENCHES:
                raise BenchError(f"no bench {bench}; the benches are {', '.join(BENCHES)}")
        jobs = {}
        with ProcessPoolExecutor(max_workers=options.jobs) as pool:
            for bench in benches:
                ours, kit = BENCHES[bench]
                for corner in CORNERS:
                    folder = Path(options.out) / "runs" / bench / corner
                    jobs[(bench, corner)] = pool.submit(compare, bench, corner, own_header(corner, folder),
                                                        Path(options.extracted) / f"{ours}.spice",
                                                        Path(options.extracted) / f"{kit}.spice", folder)
            results = {key: job.result() for key, job in jobs.items()}
        for bench in benches:
            ours, kit = BENCHES[bench]
            corners = {}
            for corner, settings in CORNERS.items():
                corners[corner] = {"vdd": settings["vdd"], "temp": settings["temp"],
                                   **{key: float(f"{value:.6g}") for key, value in results[(bench, corner)].items()}}
            target = Path(options.out) / f"{ours}.json"
            target.write_text(json.dumps({"cell": ours, "kit": kit, "bench": bench,
                                          "command": f"{COMMAND} --out {options.out}", "corners": corners},
                                         indent=1, sort_keys=True) + "\n")
            print(f"wrote {target}")
    except (BenchError, KeyError) as error:
        sys.exit(f"bench: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
