import argparse
import json
import math
import os
import sys
import time
from collections import Counter
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from peral import clock_gate, line_end, pulldown, sequential
from peral.cells import CELLS, input_states, partner
from peral.expression import evaluate, parse
from peral.simulation import (CAPACITANCE_POINT, CORNERS, LEVEL_SHARE, LOADS, SLEWS, CharacteriseError,
                              GRID_CORNERS, deck_header, need, read_netlist, run, table_task)

# ARCS

WIDE = 4                         # cells with more inputs choose their side states at the grid's corners
CHOICE_STEP = 4                  # time step scale of the runs that only rank side states
ALIKE = 0.01                     # side states this close in every delay and slew at the corners share one table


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


def timing(result, number):
    """Delay and slew at each point and output edge of side state number's run, delays at even places."""
    table = result.get("table") if isinstance(result, dict) else None
    if not isinstance(table, list) or not table:
        raise CharacteriseError(f"side state {number} has no table")
    figures = []
    for point in table:
        for out_edge in ("rise", "fall"):
            for figure in ("delay", "slew"):
                value = point.get(f"{figure}_{out_edge}") if isinstance(point, dict) else None
                if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise CharacteriseError(f"side state {number} has {figure}_{out_edge} {value!r}")
                figures.append(value)
    return figures


def alike(first, second):
    return all(abs(one - other) <= ALIKE * max(one, other) for one, other in zip(first, second))


def chosen(results):
    """Indices of the side states to tabulate, from every state's run at the same points. Each state
    that is slowest at some point for either output edge is a candidate, and a candidate is dropped
    when a slower kept one is within ALIKE of it in every delay and slew. Energies are not compared,
    because a table holds the slowest state's energy and not the largest."""
    if not results:
        raise CharacteriseError("no side state to choose from")
    figures = [timing(result, number) for number, result in enumerate(results)]
    if any(len(figure) != len(figures[0]) for figure in figures):
        raise CharacteriseError("side states were simulated at different points")
    count = len(figures)
    delays = range(0, len(figures[0]), 2)

    # slower first, by the sum of delays over the slowest at each point and edge, then by the figures
    slowest_delay = {place: max(figure[place] for figure in figures) for place in delays}
    ranks = [(sum(figure[place] / slowest_delay[place] for place in delays), figure) for figure in figures]
    order = sorted(range(count), key=lambda number: ranks[number], reverse=True)

    candidates = {max(range(count), key=lambda number: (figures[number][place], ranks[number])) for place in delays}
    kept = []
    for number in order:
        if number in candidates and not any(alike(figures[number], figures[other]) for other in kept):
            kept.append(number)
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


def timed(function, argument):
    started = time.perf_counter()
    outcome = function(argument)
    return outcome, time.perf_counter() - started


def decks(outcome):
    """ngspice decks that one task ran: a constraint search counts its own, and every other task runs one."""
    return outcome.get("decks", 1) if isinstance(outcome, dict) else 1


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
    """Full-grid table tasks of a wide cell: for each pin, the side states that chosen keeps from the
    corner runs in found."""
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
    wide = {}
    for corner in corners:
        for name in names:
            cell = CELLS[name]
            netlist = Path(extracted) / f"{name}.spice"
            read_netlist(netlist, cell)
            base = Path(out) / corner / name
            if cell.pulldowns:
                tasks += [(name, corner, key, function, argument)
                          for key, function, argument in pulldown.tasks(name, corner, str(netlist), base)]
                continue
            if cell.latch or cell.clock_gate or cell.precharge:
                module = sequential if cell.latch else clock_gate if cell.clock_gate else line_end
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
                wide[(name, corner)] = (cell, corner, str(netlist), base)
            tasks.append((name, corner, "leakage", leakage_task, (name, corner, str(netlist), str(base / "leakage"))))

    # A wide cell's corner runs go first, so that its chosen tables can join the queue early.
    # The constraint searches are the longest runs, so they start next.
    tasks.sort(key=lambda task: (not task[2].startswith("corners"), not task[2].startswith("capture")))
    waiting = Counter((name, corner) for name, corner, key, _, _ in tasks if key.startswith("corners"))
    planned = Counter((name, corner) for name, corner, *_ in tasks)
    done, busy, tables = Counter(), Counter(), Counter()
    outcomes = [None] * len(tasks)
    started = time.perf_counter()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(timed, function, argument): index
                   for index, (_, _, _, function, argument) in enumerate(tasks)}
        while pending:
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in sorted(finished, key=pending.get):
                index = pending.pop(future)
                name, corner, key, _, _ = tasks[index]
                unit = (name, corner)
                outcomes[index], seconds = future.result()
                # a search plans one deck and reports the ones it ran
                done[unit] += decks(outcomes[index])
                planned[unit] += decks(outcomes[index]) - 1
                busy[unit] += seconds

                # the last corner run of a wide cell queues its chosen tables
                if key.startswith("corners"):
                    waiting[unit] -= 1
                    if not waiting[unit]:
                        found = {task[2]: outcome for task, outcome in zip(tasks, outcomes)
                                 if task[:2] == unit and task[2].startswith("corners")}
                        for task in kept_tables(*wide[unit], found):
                            pending[pool.submit(timed, task[3], task[4])] = len(tasks)
                            tasks.append(task)
                            outcomes.append(None)
                            planned[unit] += 1
                            tables[unit] += 1

                if done[unit] == planned[unit]:
                    extra = f" ({tables[unit]} chosen tables)" if tables[unit] else ""
                    print(f"{name} at {corner}: {done[unit]} of {planned[unit]} decks{extra} in {busy[unit]:.1f} s "
                          f"of runs, done at {time.perf_counter() - started:.1f} s", flush=True)
    elapsed = time.perf_counter() - started

    summary = {}
    for corner in corners:
        for name in names:
            cell = CELLS[name]
            found = {key: outcome for (task_name, task_corner, key, _, _), outcome in zip(tasks, outcomes)
                     if task_name == name and task_corner == corner}
            if cell.pulldowns:
                data = pulldown.combine(cell, corner, found)
                runs = f"{len(found)} ngspice decks"
            elif cell.latch or cell.clock_gate or cell.precharge:
                data = (sequential if cell.latch else clock_gate if cell.clock_gate else line_end).combine(
                    cell, corner, found)
                count = sum(decks(outcome) for outcome in found.values())
                runs = f"{count} ngspice decks, {sum(data['runs'].values())} transient runs"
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
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1, sort_keys=True))
            summary[(name, corner)] = runs
    return summary, elapsed


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)
    names = options.cells or [name for name, cell in CELLS.items() if cell.characterised]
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
