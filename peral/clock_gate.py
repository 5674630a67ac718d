from pathlib import Path

from peral.cells import CELLS
from peral.simulation import (CAPACITANCE_POINT, CORNERS, LOADS, QUIET, SLEW_HIGH, SLEW_LOW, SLEWS, START,
                              CharacteriseError, need, read_netlist, run, table_task)
from peral.sequential import (CONSTRAINT_SLEWS, LEAKAGE_AVERAGE, LEAKAGE_END, PASSIVE_WINDOW, PREPARE, SEARCH_LOAD,
                              SEARCH_STEP, SETTLE, constraint_step, deck, edge, level_measurements, ramp,
                              read_levels, seconds, tabulate)

STORE = 0.5                      # ns from a CLK edge that stores the enable to the next input edge


def pins(cell):
    enable, clock = cell.clock_gate
    (output,) = cell.outputs
    return enable, clock, output


def clock_deck(cell, ports, netlist, corner, title, runs):
    enable, clock, output = pins(cell)
    return deck(cell, ports, netlist, corner, title, runs, inputs=(enable, clock), output=output)


# CLOCK TO GCLK AT LIGHT LOAD

def clock_probe(cell, ports, netlist, corner, folder):
    """GCLK's rise after CLK's, with the enable stored high, at each constraint slew: when GCLK has
    settled high, which is where a hold search starts to watch it."""
    enable, clock, output = pins(cell)
    vdd = CORNERS[corner]["vdd"]
    middle = vdd / 2
    runs = []
    for slew in CONSTRAINT_SLEWS:
        full = ramp(slew)
        waves = {enable: [(0.0, vdd)], clock: [(0.0, 0.0)] + edge(START, full, 0.0, vdd)}
        measurements = [f"delay trig v({clock}) val={middle} rise=1 targ v({output}) val={middle} rise=1",
                        f"slew trig v({output}) val={SLEW_LOW * vdd} rise=1 targ v({output}) val={SLEW_HIGH * vdd} rise=1"]
        runs.append((waves, START + full + SETTLE, measurements, SEARCH_LOAD, SEARCH_STEP))
    values = run(clock_deck(cell, ports, netlist, corner, "CLK to GCLK probe", runs), folder)
    settled = []
    for index, slew in enumerate(CONSTRAINT_SLEWS):
        delay = need(values, f"r{index}_delay", folder) * 1e9
        rise = need(values, f"r{index}_slew", folder) * 1e9
        settled.append(ramp(slew) / 2 + delay + ramp(rise))
    return settled


# WAVEFORMS

def capture_run(cell, enable_edge, enable_slew, clock_slew, offset, vdd):
    """One run in which GATE moves offset ns before CLK rises, and the level that it moves to.

    CLK starts low, so the latch is transparent and the DC point holds GATE's first level."""
    enable, clock, _ = pins(cell)
    enable_full, clock_full = ramp(enable_slew), ramp(clock_slew)
    first, second = (0.0, vdd) if enable_edge == "rise" else (vdd, 0.0)
    close = START + max(clock_full / 2, enable_full / 2 + offset)
    middle = close - offset
    waves = {enable: [(0.0, first)] + edge(middle - enable_full / 2, enable_full, first, second),
             clock: [(0.0, 0.0)] + edge(close - clock_full / 2, clock_full, 0.0, vdd)}
    end = max(close + clock_full / 2, middle + enable_full / 2) + SETTLE
    return waves, close, end, second


def width_run(cell, phase, clock_slew, width, vdd):
    """A CLK pulse of width ns between its 50 percent points, and the GCLK level that it must leave.

    A high pulse with the enable stored high must carry GCLK to the supply. A low pulse after GATE has
    risen with the enable stored low must store the new enable, so GCLK rises once CLK returns high.
    When the pulse is shorter than its ramps it becomes a triangle of the same slopes."""
    enable, clock, _ = pins(cell)
    full = ramp(clock_slew)
    if phase == "high":
        base, top = 0.0, vdd
        enable_wave = [(0.0, vdd)]
        begin = START
        clock_wave = [(0.0, 0.0)]
    else:
        base, top = vdd, 0.0
        stored = START + PREPARE
        begin = stored + PREPARE + STORE
        enable_wave = [(0.0, 0.0)] + edge(stored + PREPARE + STORE / 2, PREPARE, 0.0, vdd)
        clock_wave = [(0.0, 0.0)] + edge(START, PREPARE, 0.0, vdd)
    if width >= full:
        pulse = [(begin, base), (begin + full, top), (begin + width, top), (begin + width + full, base)]
    else:
        peak_time = begin + (full + width) / 2
        peak = base + (top - base) * (full + width) / (2 * full)
        pulse = [(begin, base), (peak_time - 0.00005, peak), (peak_time + 0.00005, peak),
                 (begin + width + full, base)]
    waves = {enable: enable_wave, clock: clock_wave + pulse}
    return waves, begin + width + full + SETTLE


def judge(figure, final, highest, lowest, new, vdd, early=None):
    """(works, margin) of one constraint run, margin > 0 where it works.

    Setup works when GCLK settles within a tenth of the supply of CLK & the new enable, and a new
    enable of 0 also may not lift GCLK half way. Hold works when GCLK, which must keep the old
    enable's level, never moves half its swing toward the new one while CLK is high. Where GCLK is
    also read early, once it would have settled after CLK's rise, setup's margin takes its distance
    from the new level then, which moves with the offset where the settled level only steps."""
    if figure == "hold":
        moved = (highest if new > vdd / 2 else vdd - lowest) / vdd
        return moved < 0.5, 0.5 - moved
    error = abs(final - new) / vdd
    glitch = highest / vdd if new < vdd / 2 else 0.0
    margin = min(0.5 - (error if early is None else abs(early - new) / vdd), 0.5 - glitch)
    return error <= 0.1 and glitch < 0.5, margin


def start_range(figure, settled, enable_full, clock_full):
    if figure == "setup":
        return -clock_full / 2, enable_full / 2 + clock_full / 2 + 0.1
    return -(enable_full / 2 + 0.1), settled


# CONSTRAINTS

def constraint_task(task):
    """Setup and hold of one GATE edge against the rising CLK edge over the constraint grid, or the
    least CLK pulse width of both phases. The searches of a table run side by side."""
    cell_name, corner, netlist, kind, enable_edge, folder = task
    cell = CELLS[cell_name]
    enable, clock, output = pins(cell)
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    folder = Path(folder)
    settled = clock_probe(cell, ports, netlist, corner, folder / "probe")

    figures = ("high", "low") if kind == "width" else ("setup", "hold")

    def cold(figure, i, j):
        if kind == "width":
            return 0.02, ramp(CONSTRAINT_SLEWS[j]) + 0.3
        return start_range(figure, settled[j], ramp(CONSTRAINT_SLEWS[i]), ramp(CONSTRAINT_SLEWS[j]))

    rounds = []

    def simulate(requests):
        runs = []
        levels = []
        for (figure, i, j), offset in requests:
            if kind == "width":
                waves, end = width_run(cell, figure, CONSTRAINT_SLEWS[j], offset, vdd)
                watch, new = 0.0, vdd
                test = "pulse" if figure == "high" else "setup"
            else:
                # a hold offset is how long after CLK rises GATE moves
                lead = offset if figure == "setup" else -offset
                waves, close, end, new = capture_run(cell, enable_edge, CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j],
                                                     lead, vdd)
                # GCLK is low until CLK rises, so a held high enable is watched once GCLK has risen
                watch = close + settled[j] if figure == "hold" and new < vdd / 2 else 0.0
                test = figure
            early = min(end, close + settled[j]) if kind != "width" else end
            measurements = level_measurements(output, end, watch, early)
            slews = (CONSTRAINT_SLEWS[j],) if kind == "width" else (CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j])
            runs.append((waves, end, measurements, SEARCH_LOAD, constraint_step(*slews)))
            levels.append((test, new))
        where = folder / f"round{len(rounds)}"
        values = run(clock_deck(cell, ports, netlist, corner, f"{kind} {enable_edge} round {len(rounds)}", runs),
                     where)
        rounds.append(len(runs))
        outcomes = []
        for index, (test, new) in enumerate(levels):
            final, highest, lowest, early = read_levels(values, index, where)
            if test == "pulse":
                reached = highest / vdd
                outcomes.append((reached >= 0.9, reached - 0.9))
            else:
                outcomes.append(judge(test, final, highest, lowest, new, vdd, None if kind == "width" else early))
        return outcomes

    return tabulate(kind, enable_edge, figures, cold, simulate, rounds, len(settled))


# PASSIVE POWER

PASSIVE = {
    # name: (moving pin, CLK level while it moves, stored enable)
    "GATE_low": ("enable", 0, None),
    "GATE_stored0": ("enable", 1, 0),
    "GATE_stored1": ("enable", 1, 1),
    "CLK_disabled": ("clock", None, 0),
}


def passive_task(task):
    """Energy of input edges that move no output, by input slew, and the input charge for pin
    capacitance: GATE with CLK low, GATE with CLK high at either stored enable, and CLK with the
    enable low."""
    cell_name, corner, netlist, case, folder = task
    cell = CELLS[cell_name]
    enable, clock, output = pins(cell)
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    moving, clock_level, stored = PASSIVE[case]
    source = f"vin_{(enable if moving == 'enable' else clock).lower()}"
    expected = vdd if clock_level == 1 and stored == 1 else 0.0
    runs = []
    for slew in SLEWS:
        full = ramp(slew)
        span = full + PASSIVE_WINDOW
        if moving == "enable" and clock_level == 0:
            first = START
            enable_wave = [(0.0, 0.0)] + edge(first, full, 0.0, vdd) + edge(first + span, full, vdd, 0.0)
            clock_wave = [(0.0, 0.0)]
        elif moving == "enable":
            level = vdd * stored
            first = START + PREPARE + STORE
            clock_wave = [(0.0, 0.0)] + edge(START, PREPARE, 0.0, vdd)
            other = vdd - level
            enable_wave = [(0.0, level)] + edge(first, full, level, other) + edge(first + span, full, other, level)
        else:
            first = START
            enable_wave = [(0.0, 0.0)]
            clock_wave = [(0.0, 0.0)] + edge(first, full, 0.0, vdd) + edge(first + span, full, vdd, 0.0)
        moved = enable_wave if moving == "enable" else clock_wave
        measurements = []
        for number, begin in enumerate((first, first + span)):
            sense = "rise" if moved[-4 + 2 * number][1] < moved[-3 + 2 * number][1] else "fall"
            measurements += [f"supply_{sense} integ i(vvdd) from={seconds(begin)} to={seconds(begin + span)}",
                             f"static_{sense} avg i(vvdd) from={seconds(begin + span - QUIET)} to={seconds(begin + span)}",
                             f"input_{sense} integ i({source}) from={seconds(begin)} to={seconds(begin + span)}",
                             f"highest_{sense} max v({output}) from={seconds(begin)} to={seconds(begin + span)}",
                             f"lowest_{sense} min v({output}) from={seconds(begin)} to={seconds(begin + span)}"]
        runs.append(({enable: enable_wave, clock: clock_wave}, first + 2 * span, measurements, SEARCH_LOAD,
                     SEARCH_STEP))
    values = run(clock_deck(cell, ports, netlist, corner, f"{case} passive", runs), folder)
    table = []
    for index, slew in enumerate(SLEWS):
        span = ramp(slew) + PASSIVE_WINDOW
        point = {}
        for sense in ("rise", "fall"):
            for extreme in ("highest", "lowest"):
                level = need(values, f"r{index}_{extreme}_{sense}", folder)
                if abs(level - expected) > 0.1 * vdd:
                    raise CharacteriseError(f"{folder}: GCLK reached {level:.3g} V on a {case} {sense} "
                                            f"that must leave it at {expected:g} V")
            supply = -need(values, f"r{index}_supply_{sense}", folder)
            static = -need(values, f"r{index}_static_{sense}", folder)
            point[f"energy_{sense}"] = vdd * (supply - static * span * 1e-9) * 1e12
            charge = -need(values, f"r{index}_input_{sense}", folder)
            point[f"charge_{sense}"] = charge * (1 if sense == "rise" else -1)
        table.append(point)
    return {"case": case, "table": table, "runs": len(runs)}


# LEAKAGE

def gate_states(cell):
    """The six states that exist: CLK low with the enable following GATE, and CLK high with every
    GATE and stored enable. GCLK is CLK & the stored enable."""
    enable, clock, output = pins(cell)
    found = []
    for clock_level in (0, 1):
        for value in (0, 1):
            for stored in (0, 1):
                if not clock_level and stored != value:
                    continue
                found.append({clock: clock_level, enable: value, output: clock_level & stored})
    return found


def stored_enables(cell):
    """The stored enable of each of gate_states(), which GCLK shows only while CLK is high."""
    enable, clock, output = pins(cell)
    return [state[output] if state[clock] else state[enable] for state in gate_states(cell)]


def leakage_task(task):
    """Leakage of each state, held by writing it and letting it settle for a millisecond."""
    cell_name, corner, netlist, folder = task
    cell = CELLS[cell_name]
    enable, clock, output = pins(cell)
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    begin = LEAKAGE_END * (1 - LEAKAGE_AVERAGE) * 1e9
    end = LEAKAGE_END * 1e9
    runs = []
    states = gate_states(cell)
    for state, stored in zip(states, stored_enables(cell)):
        enable_wave = [(0.0, vdd * stored)]
        clock_wave = [(0.0, 0.0)]
        if state[clock]:
            clock_wave += edge(START, PREPARE, 0.0, vdd)
            enable_wave += edge(START + PREPARE + STORE, PREPARE, vdd * stored, vdd * state[enable])
        measurements = [f"supply avg i(vvdd) from={seconds(begin)} to={seconds(end)}",
                        f"enable avg i(vin_{enable.lower()}) from={seconds(begin)} to={seconds(end)}",
                        f"clock avg i(vin_{clock.lower()}) from={seconds(begin)} to={seconds(end)}",
                        f"gclk find v({output}) at={seconds(end)}"]
        runs.append(({enable: enable_wave, clock: clock_wave}, end, measurements, SEARCH_LOAD, end / 50))
    values = run(clock_deck(cell, ports, netlist, corner, "leakage", runs), folder)
    leakage = []
    for index, state in enumerate(states):
        level = need(values, f"r{index}_gclk", folder)
        if abs(level - vdd * state[output]) > 0.1 * vdd:
            raise CharacteriseError(f"{folder}: state {state} did not hold, GCLK is {level:.3g} V")
        power = -(vdd * need(values, f"r{index}_supply", folder)
                  + vdd * state[enable] * need(values, f"r{index}_enable", folder)
                  + vdd * state[clock] * need(values, f"r{index}_clock", folder))
        leakage.append({"state": state, "power": power * 1e12})
    return leakage


# TASKS AND TABLES

def tasks(name, corner, netlist, base):
    """(key, function, argument) of every run of one clock gate at one corner, the longest first."""
    cell = CELLS[name]
    enable, clock, output = pins(cell)
    base = Path(base)
    found = [(f"capture_{edge_name}", constraint_task,
              (name, corner, netlist, "capture", edge_name, str(base / f"capture_{edge_name}")))
             for edge_name in ("rise", "fall")]
    found.append(("width", constraint_task, (name, corner, netlist, "width", "rise", str(base / "width"))))
    arc = {"pin": clock, "output": output, "side": {enable: 1}, "inverting": False}
    found.append(("clock", table_task, (name, corner, netlist, arc, str(base / "clock"))))
    for case in PASSIVE:
        found.append((f"passive_{case}", passive_task, (name, corner, netlist, case, str(base / f"passive_{case}"))))
    found.append(("leakage", leakage_task, (name, corner, netlist, str(base / "leakage"))))
    return found


def energies(table):
    return [{key: value for key, value in point.items() if key.startswith("energy")} for point in table]


def combine(cell, corner, outcomes):
    enable, clock, output = pins(cell)
    vdd = CORNERS[corner]["vdd"]
    point = CAPACITANCE_POINT[0] * len(LOADS) + CAPACITANCE_POINT[1]
    table = outcomes["clock"]["table"]
    pins_data = {clock: {"rise_capacitance": table[point]["charge_rise"] / vdd * 1e12,
                         "fall_capacitance": table[point]["charge_fall"] / vdd * 1e12}}
    charges = [outcomes[f"passive_{case}"]["table"][CAPACITANCE_POINT[0]]
               for case, (moving, _, _) in PASSIVE.items() if moving == "enable"]
    pins_data[enable] = {f"{sense}_capacitance": sum(entry[f"charge_{sense}"] for entry in charges) / len(charges)
                         / vdd * 1e12 for sense in ("rise", "fall")}
    passive = {enable: {case.split("_", 1)[1]: energies(outcomes[f"passive_{case}"]["table"])
                        for case, (moving, _, _) in PASSIVE.items() if moving == "enable"},
               clock: {case.split("_", 1)[1]: energies(outcomes[f"passive_{case}"]["table"])
                       for case, (moving, _, _) in PASSIVE.items() if moving == "clock"}}
    arcs = {clock: [{key: value for key, value in entry.items() if not key.startswith("charge")} for entry in table]}
    runs = {key: outcome["runs"] for key, outcome in outcomes.items() if isinstance(outcome, dict) and "runs" in outcome}
    runs["clock"] = len(table)
    runs["leakage"] = len(outcomes["leakage"])
    return {"cell": cell.name, "corner": corner, "vdd": vdd, "temp": CORNERS[corner]["temp"],
            "slews": list(SLEWS), "loads": list(LOADS), "constraint_slews": list(CONSTRAINT_SLEWS),
            "clock_gate": {"enable": enable, "clock": clock, "output": output},
            "pins": pins_data, "arcs": arcs,
            "setup": {edge_name: outcomes[f"capture_{edge_name}"]["setup"] for edge_name in ("rise", "fall")},
            "hold": {edge_name: outcomes[f"capture_{edge_name}"]["hold"] for edge_name in ("rise", "fall")},
            "width": {phase: outcomes["width"][phase] for phase in ("high", "low")},
            "passive": passive, "leakage": outcomes["leakage"], "runs": runs,
            "searches": {key: outcome["searches"] for key, outcome in outcomes.items()
                         if isinstance(outcome, dict) and "searches" in outcome}}
