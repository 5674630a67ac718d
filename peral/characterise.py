import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from peral import clock_gate, sequential
from peral.cells import CELLS, input_states, partner
from peral.expression import evaluate, parse
from peral.simulation import (CAPACITANCE_POINT, CORNERS, LEVEL_SHARE, LOADS, SLEWS, CharacteriseError,
                              GRID_CORNERS, deck_header, need, read_netlist, run, table_task)

# ARCS

WIDE = 4                         # cells with more inputs choose their side states at the grid's corners
CHOICE_STEP = 4                  # time step scale of the runs that only rank side states


def arcs(cell):
    """Every (input, side state) under which the input toggles the output. The other line of a pair
    moves with its pin, and only legal side states count."""
    (output, text), = cell.function.items()
    tree = parse(text)
    found = []
    for pin in cell.inputs:
        other = partner(cell, pin)
        moved = {pin} | ({other} if other else set())
        for side in input_states(cell, [name for name in cell.inputs if name not in moved]):
            low = dict(side, **{pin: 0})
            high = dict(side, **{pin: 1})
            if other:
                low[other], high[other] = 1, 0
            low, high = evaluate(tree, low), evaluate(tree, high)
            if low != high:
                arc = {"pin": pin, "output": output, "side": side, "inverting": high < low}
                if other:
                    arc["partner"] = other
                found.append(arc)
    return found


def mirrored(result):
    """The arc of a pair's other line, from its partner's run: the same transitions, with the other
    line's edges and input charge."""
    arc = dict(result["arc"], pin=result["arc"]["partner"], partner=result["arc"]["pin"],
               inverting=not result["arc"]["inverting"])
    table = []
    for point in result["table"]:
        entry = {key: value for key, value in point.items() if not key.startswith(("charge", "partner_charge"))}
        for edge in ("rise", "fall"):
            if f"partner_charge_{edge}" not in point:
                raise CharacteriseError(f"{arc['partner']} to {arc['output']}: no input charge of {arc['pin']}")
            entry[f"charge_{edge}"] = point[f"partner_charge_{edge}"]
        table.append(entry)
    return {"arc": arc, "table": table}


def chosen(results):
    """Indices of the side states to tabulate: each one that is slowest at some point for either
    output edge, from every state's run at the same points."""
    if not results:
        raise CharacteriseError("no side state to choose from")
    size = len(results[0]["table"])
    if size == 0 or any(len(result["table"]) != size for result in results):
        raise CharacteriseError("side states were simulated at different points")
    kept = set()
    for index in range(size):
        for out_edge in ("rise", "fall"):
            kept.add(max(range(len(results)), key=lambda number: results[number]["table"][index][f"delay_{out_edge}"]))
    return sorted(kept)


# DECKS

def leakage_deck(cell, ports, netlist, corner):
    vdd = CORNERS[corner]["vdd"]
    lines = deck_header(cell, netlist, corner, "leakage")
    for name in cell.inputs:
        lines.append(f"vin_{name} {name} 0 0")
    lines += [f"xcell {' '.join(ports)} {cell.name}", ".control", "set num_threads=1"]
    for index, state in enumerate(input_states(cell)):
        for name, value in state.items():
            lines.append(f"alter vin_{name} dc={vdd if value else 0}")
        # every source's power, so gate leakage through a driven input counts too
        delivered = " + ".join([f"{vdd} * i(vvdd)"] + [f"{vdd if value else 0} * i(vin_{name})"
                                                     for name, value in state.items()])
        lines += ["op", f"let r{index}_power = -({delivered})", f"print r{index}_power"]
        for output in cell.levels:
            label = f"r{index}_level_{output.lower()}"
            lines += [f"let {label} = v({output})", f"print {label}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING

def leakage_task(task):
    cell_name, corner, netlist, folder = task
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    values = run(leakage_deck(cell, ports, netlist, corner), folder)
    vdd = CORNERS[corner]["vdd"]
    leakage = []
    for index, state in enumerate(input_states(cell)):
        # a tie cell's leakage is read only with its outputs at their levels
        for output, level in cell.levels.items():
            found = need(values, f"r{index}_level_{output.lower()}", folder)
            if abs(found - vdd * level) > LEVEL_SHARE * vdd:
                raise CharacteriseError(f"{folder}: {cell.name} has {output} at {found:.4g} V, not {vdd * level:g} V")
        leakage.append({"state": state, "power": need(values, f"r{index}_power", folder) * 1e12})
    return leakage


# COMBINING

def slowest(tables):
    """Per grid point and output edge, the figures of the side state with the longest delay."""
    if not tables:
        raise CharacteriseError("no side state to combine")
    size = len(tables[0])
    if any(len(table) != size for table in tables):
        raise CharacteriseError("tables of one arc differ in size")
    combined = []
    for index in range(size):
        point = {}
        for out_edge in ("rise", "fall"):
            worst = max(tables, key=lambda table: table[index][f"delay_{out_edge}"])[index]
            for figure in ("delay", "slew", "energy"):
                point[f"{figure}_{out_edge}"] = worst[f"{figure}_{out_edge}"]
        combined.append(point)
    return combined


def combine(cell, corner, results, leakage):
    vdd = CORNERS[corner]["vdd"]
    point = CAPACITANCE_POINT[0] * len(LOADS) + CAPACITANCE_POINT[1]
    pins = {}
    for pin in cell.inputs:
        runs = [result for result in results if result["arc"]["pin"] == pin]
        if not runs:
            raise CharacteriseError(f"{cell.name}: input {pin} has no arc")
        rise = [run["table"][point]["charge_rise"] / vdd * 1e12 for run in runs]      # pF
        fall = [run["table"][point]["charge_fall"] / vdd * 1e12 for run in runs]
        arc = runs[0]["arc"]
        pins[pin] = {
            "output": arc["output"],
            "inverting": arc["inverting"],
            "unate": all(run["arc"]["inverting"] == arc["inverting"] for run in runs),
            "rise_capacitance": sum(rise) / len(rise),
            "fall_capacitance": sum(fall) / len(fall),
            "side_states": len(runs),
            "table": slowest([run["table"] for run in runs]),
        }
    return {"cell": cell.name, "corner": corner, "vdd": vdd, "temp": CORNERS[corner]["temp"],
            "slews": list(SLEWS), "loads": list(LOADS), "pins": pins, "leakage": leakage}


def combine_tie(cell, corner, leakage):
    """A tie cell has no arc, so its data is its levels and its one leakage state."""
    if len(leakage) != 1:
        raise CharacteriseError(f"{cell.name}: {len(leakage)} leakage states, not the one of a cell with no input")
    return {"cell": cell.name, "corner": corner, "vdd": CORNERS[corner]["vdd"], "temp": CORNERS[corner]["temp"],
            "levels": dict(cell.levels), "leakage": leakage}


# COMMAND LINE

def kept_tables(cell, corner, netlist, base, found):
    """Full-grid table tasks of a wide cell: for each pin, every side state that is slowest at some
    grid corner for either output edge, from the corner runs in found."""
    tasks = []
    for pin in cell.inputs:
        numbers = sorted(int(key[len("corners"):]) for key, outcome in found.items()
                         if key.startswith("corners") and outcome["arc"]["pin"] == pin)
        if not numbers:
            raise CharacteriseError(f"{cell.name}: input {pin} has no arc")
        for index in chosen([found[f"corners{number}"] for number in numbers]):
            number = numbers[index]
            tasks.append((cell.name, corner, f"arc{number}", table_task,
                          (cell.name, corner, netlist, found[f"corners{number}"]["arc"], str(base / f"arc{number}"))))
    return tasks


def characterise(names, corners, jobs, extracted="build/extracted", out="build/char"):
    tasks = []
    wide = []
    for corner in corners:
        for name in names:
            cell = CELLS[name]
            netlist = Path(extracted) / f"{name}.spice"
            read_netlist(netlist, cell)
            base = Path(out) / corner / name
            if cell.latch or cell.clock_gate:
                module = sequential if cell.latch else clock_gate
                tasks += [(name, corner, key, function, argument)
                          for key, function, argument in module.tasks(name, corner, str(netlist), base)]
                continue
            if cell.levels:
                tasks.append((name, corner, "leakage", leakage_task,
                              (name, corner, str(netlist), str(base / "leakage"))))
                continue
            stage = "corners" if len(cell.inputs) > WIDE else "arc"
            complements = {complement for _, complement in cell.pairs}
            for number, arc in enumerate(arcs(cell)):
                # a complement line's arcs are its partner's runs, read the other way
                if arc["pin"] in complements:
                    continue
                argument = (name, corner, str(netlist), arc, str(base / f"{stage}{number}"))
                tasks.append((name, corner, f"{stage}{number}", table_task,
                              argument + ((GRID_CORNERS, CHOICE_STEP) if stage == "corners" else ())))
            if stage == "corners":
                wide.append((cell, corner, str(netlist), base))
            tasks.append((name, corner, "leakage", leakage_task, (name, corner, str(netlist), str(base / "leakage"))))

    # A wide cell's corner runs go first, so that its chosen tables can join the queue early.
    # The constraint searches are the longest runs, so they start next.
    tasks.sort(key=lambda task: (not task[2].startswith("corners"), not task[2].startswith("capture")))
    started = time.perf_counter()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, argument) for _, _, _, function, argument in tasks]
        later = []
        for cell, corner, netlist, base in wide:
            found = {key: future.result() for (task_name, task_corner, key, _, _), future in zip(tasks, futures)
                     if task_name == cell.name and task_corner == corner and key.startswith("corners")}
            later += kept_tables(cell, corner, netlist, base, found)
        futures += [pool.submit(function, argument) for _, _, _, function, argument in later]
        tasks += later
        outcomes = [future.result() for future in futures]
    elapsed = time.perf_counter() - started

    summary = {}
    for corner in corners:
        for name in names:
            cell = CELLS[name]
            found = {key: outcome for (task_name, task_corner, key, _, _), outcome in zip(tasks, outcomes)
                     if task_name == name and task_corner == corner}
            if cell.latch or cell.clock_gate:
                data = (sequential if cell.latch else clock_gate).combine(cell, corner, found)
                decks = sum(outcome.get("decks", 1) if isinstance(outcome, dict) else 1 for outcome in found.values())
                runs = f"{decks} ngspice decks, {sum(data['runs'].values())} transient runs"
            elif cell.levels:
                data = combine_tie(cell, corner, found["leakage"])
                runs = "1 ngspice deck"
            else:
                results = [outcome for key, outcome in found.items() if key.startswith("arc")]
                results += [mirrored(result) for result in results if result["arc"].get("partner")]
                data = combine(cell, corner, results, found["leakage"])
                simulated = [outcome for key, outcome in found.items() if key.startswith("corners")]
                for pin, entry in data["pins"].items():
                    entry["side_states_simulated"] = sum(outcome["arc"]["pin"] == pin for outcome in simulated) \
                        or entry["side_states"]
                    entry["tabulated"] = [result["arc"]["side"] for result in results if result["arc"]["pin"] == pin]
                runs = f"{len(found)} ngspice decks"
            path = Path(out) / corner / f"{name}.json"
            path.write_text(json.dumps(data, indent=1, sort_keys=True))
            summary[(name, corner)] = runs
    return summary, elapsed


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)
    names = options.cells or [name for name, cell in CELLS.items()
                               if cell.function or cell.latch or cell.clock_gate or cell.levels]
    corners = options.corners.split(",")
    for corner in corners:
        if corner not in CORNERS:
            sys.exit(f"no corner {corner}; the corners are {' '.join(CORNERS)}")
    try:
        summary, elapsed = characterise(names, corners, options.jobs)
    except CharacteriseError as error:
        sys.exit(f"characterise: {error}")
    for (name, corner), decks in summary.items():
        print(f"{name} at {corner}: {decks}")
    print(f"characterised in {elapsed:.1f} s with {options.jobs} workers")


if __name__ == "__main__":
    main(sys.argv[1:])
