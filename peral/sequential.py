from pathlib import Path

from peral.cells import CELLS
from peral.simulation import (CAPACITANCE_POINT, CORNERS, LOADS, QUIET, SLEW_HIGH, SLEW_LOW, SLEWS, START,
                              CharacteriseError, deck_header, need, output_figures, read_netlist, run, step,
                              table_task, window)

# GRID AND SEARCH
CONSTRAINT_SLEWS = SLEWS[::3]    # ns, the first, middle and last slew of the delay grid
RESOLUTION = 0.002               # ns, the widest bracket a search may end on
FINEST = 0.0002                  # ns, the narrowest bracket a result near zero needs
WIDENINGS = 4                    # times a range is widened before the search gives up
STEPS = 30                       # secant or bisection steps after the bracket
INFORMATIVE = 0.45               # a margin below this size still says how far the boundary is
WARM_SHARE = 0.25                # a warm search's first half bracket, as a share of its neighbours' spread
WARM_FLOOR = 0.005               # ns, the least first half bracket of a warm search
SEARCH_LOAD = LOADS[0]           # Q is an inverter off the storage node, so its load does not move a boundary
SEARCH_STEP = 0.005              # ns
CONSTRAINT_STEP = 0.02           # ns, the longest time step of a constraint search's run
RAMP_STEPS = 10                  # time steps at least along the slower input ramp of such a run
PREPARE = 0.02                   # ns, full ramp of the edges that put the latch into a state
SETTLE = 2.0                     # ns after the last edge before the stored level is read
PASSIVE_WINDOW = 2.0             # ns after an input ramp whose energy moves no output
TAIL = 0.05                      # ns simulated past the last reading, so that it falls inside the run
LEAKAGE_END = 1e-3               # s, long enough that every node between off devices has settled
LEAKAGE_AVERAGE = 0.1            # last share of the run over which the supply current is averaged


def ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def constraint_step(*slews):
    """Longest time step of a constraint run whose inputs have these slews. The boundary moves with the
    step by about 2 ps only where every input ramp is fast, so those runs keep the step that the
    other runs use, and a run with a slow ramp takes up to 20 ps between its edges."""
    return min(CONSTRAINT_STEP, max(SEARCH_STEP, max(ramp(slew) for slew in slews) / RAMP_STEPS))


# SEARCH

def search(low, high, resolution=RESOLUTION, widenings=WIDENINGS, steps=STEPS, floor=None):
    """The least offset at which the latch works, as a generator.

    It yields lists of offsets and is sent a list of (works, margin) for them, margin > 0 where the
    latch works. A larger offset must be safer. It returns the ends of the last bracket, where it
    works and where it fails, and the number of runs."""
    if not high > low:
        raise CharacteriseError(f"search range {low:.6g} to {high:.6g} ns is empty")
    runs = 2
    (low_works, low_margin), (high_works, high_margin) = yield [low, high]

    # bracket
    widened = 0
    while low_works or not high_works:
        if low_works and not high_works:
            raise CharacteriseError(f"works at {low:.6g} ns but not at {high:.6g} ns, so the boundary is not single")
        if widened == widenings:
            side = "works at both ends" if low_works else "fails at both ends"
            raise CharacteriseError(f"no boundary between {low:.6g} and {high:.6g} ns after {widenings} "
                                    f"widenings: it {side}")
        widened += 1
        span = high - low
        if low_works:
            if floor is not None and low <= floor:
                raise CharacteriseError(f"works even at {low:.6g} ns, the least offset that can be drawn")
            high, high_works, high_margin = low, low_works, low_margin
            low = low - 2 * span if floor is None else max(floor, low - 2 * span)
            (low_works, low_margin), = yield [low]
        else:
            low, low_works, low_margin = high, high_works, high_margin
            high = high + 2 * span
            (high_works, high_margin), = yield [high]
        runs += 1

    # Secant inside the bracket, bisection whenever the last step did not halve it. Where both
    # margins are off their limits the secant point is good, so the next round straddles it.
    halved = True
    for _ in range(steps):
        span = high - low
        if precise(low, high, resolution):
            return high, low, runs
        points = [(low + high) / 2]
        if halved and high_margin != low_margin:
            secant = low + span * (-low_margin) / (high_margin - low_margin)
            if low + 0.05 * span < secant < high - 0.05 * span:
                points = [secant]
                if max(abs(low_margin), abs(high_margin)) < INFORMATIVE:
                    nudge = max(FINEST, min(resolution, 0.1 * abs(secant))) / 4
                    points = [max(low + nudge, secant - nudge), min(high - nudge, secant + nudge)]
        outcomes = yield points
        runs += len(points)
        for point, (works, margin) in zip(points, outcomes):
            if works and point < high:
                high, high_margin = point, margin
            elif not works and point > low:
                low, low_margin = point, margin
        if not low < high:
            raise CharacteriseError(f"works at {high:.6g} ns but not at {low:.6g} ns, so the boundary is not single")
        halved = high - low <= span / 2
    if precise(low, high, resolution):
        return high, low, runs
    raise CharacteriseError(f"no {resolution * 1000:g} ps bracket after {steps} steps "
                            f"({low:.6g} to {high:.6g} ns)")


def precise(low, high, resolution):
    """Within resolution, and within a tenth of the result or FINEST where the result is small, so
    that a check 30 percent short of it falls beyond the boundary."""
    span = high - low
    return span <= resolution and (span <= 0.1 * abs(high) or span <= FINEST)


# WARM STARTS

def phases(rows, columns):
    """The points of a table in the order in which they are searched, as lists of (point, lines).

    rows and columns are the table's index values. The corners come first and are searched cold,
    with no lines. Each other point of an edge follows, with the line between the two corners of
    its edge, and then each inner point, with the lines along its row and its column between edge
    points. A line is (first point, last point, share), where share is how far along the index,
    by value, from first to last the point lies."""
    last_row, last_column = len(rows) - 1, len(columns) - 1

    def along(index, i):
        return (index[i] - index[0]) / (index[-1] - index[0])

    corners, edges, inner = [], [], []
    for i in range(len(rows)):
        for j in range(len(columns)):
            on_row_end, on_column_end = i in (0, last_row), j in (0, last_column)
            if on_row_end and on_column_end:
                corners.append(((i, j), []))
            elif on_row_end:
                edges.append(((i, j), [((i, 0), (i, last_column), along(columns, j))]))
            elif on_column_end:
                edges.append(((i, j), [((0, j), (last_row, j), along(rows, i))]))
            else:
                inner.append(((i, j), [((i, 0), (i, last_column), along(columns, j)),
                                       ((0, j), (last_row, j), along(rows, i))]))
    return [phase for phase in (corners, edges, inner) if phase]


def warm_range(lines, floor=WARM_FLOOR, share=WARM_SHARE):
    """First bracket of a search from its finished neighbours, each line (first, last, share) of
    their results. It opens around the mean of the lines' interpolations by the expected error of
    an interpolation, and also covers every line's own guess where the lines disagree."""
    if not lines:
        raise CharacteriseError("a warm search needs at least one line of finished neighbours")
    guesses = [first + (last - first) * along for first, last, along in lines]
    guess = sum(guesses) / len(guesses)
    error = max(floor, share * max(abs(last - first) for first, last, _ in lines))
    error += (max(guesses) - min(guesses)) / 2
    return guess - error, guess + error


def search_tables(figures, rows, columns, cold, simulate, floor=None):
    """Setup, hold or width tables over the index values rows and columns, each point found by a
    search. The corners start from cold(figure, i, j), and the other points warm from their finished
    neighbours. Each phase's searches run side by side. Returns {(figure, i, j): (works, fails, runs)}
    and {(figure, i, j): first bracket}."""
    results = {}
    starts = {}
    for phase in phases(rows, columns):
        searches = {}
        for figure in figures:
            for (i, j), lines in phase:
                if lines:
                    low, high = warm_range([(results[(figure, *first)][0], results[(figure, *last)][0], along)
                                            for first, last, along in lines])
                    if floor is not None:
                        low = max(floor, low)
                        high = max(high, low + 2 * RESOLUTION)
                else:
                    low, high = cold(figure, i, j)
                starts[(figure, i, j)] = (low, high)
                searches[(figure, i, j)] = search(low, high, floor=floor)
        results.update(drive(searches, simulate))
    return results, starts


def tabulate(kind, moving, figures, cold, simulate, rounds, probes):
    """The tables of one constraint task, found by search_tables, with the runs and decks it took.
    moving is the edge of the constrained input, rounds the list to which simulate adds each deck's
    run count, and probes the runs made before the searches."""
    count = len(CONSTRAINT_SLEWS)
    rows = CONSTRAINT_SLEWS[:1] if kind == "width" else CONSTRAINT_SLEWS
    results, _ = search_tables(figures, rows, CONSTRAINT_SLEWS, cold, simulate,
                               floor=RESOLUTION if kind == "width" else None)
    found = {"kind": kind, "edge": moving, "runs": sum(rounds) + probes, "decks": len(rounds) + 1,
             "searches": {f"{figure} {i},{j}": result[2] for (figure, i, j), result in sorted(results.items())}}
    for figure in figures:
        if kind == "width":
            found[figure] = [results[(figure, 0, j)][0] for j in range(count)]
        else:
            found[figure] = [[results[(figure, i, j)][0] for j in range(count)] for i in range(count)]
    return found


def drive(searches, simulate):
    """Runs searches side by side, one simulate(points) call per round, and returns their results.

    searches maps a key to a search generator; simulate takes [(key, offset)] and returns
    [(works, margin)] in the same order."""
    results = {}
    pending = {}
    for key, generator in searches.items():
        pending[key] = next(generator)
    while pending:
        requests = [(key, offset) for key, offsets in pending.items() for offset in offsets]
        outcomes = simulate(requests)
        if len(outcomes) != len(requests):
            raise CharacteriseError(f"{len(outcomes)} outcomes for {len(requests)} runs")
        replies = {}
        for (key, _), outcome in zip(requests, outcomes):
            replies.setdefault(key, []).append(outcome)
        following = {}
        for key, reply in replies.items():
            try:
                following[key] = searches[key].send(reply)
            except StopIteration as stop:
                results[key] = stop.value
        pending = following
    return results


# WAVEFORMS

def edge(start, full, low, high):
    """PWL points of one straight ramp from low to high over full ns, from start."""
    return [(start, low), (start + full, high)]


def capture_run(data_edge, data_slew, gate_slew, offset, vdd):
    """Waveforms, closing time and read time of one run in which D moves offset ns before GATE
    closes, and the level D moves to. GATE starts high with D at its first level, so the DC point
    fixes the state."""
    data_full, gate_full = ramp(data_slew), ramp(gate_slew)
    first, second = (0.0, vdd) if data_edge == "rise" else (vdd, 0.0)
    close = START + max(gate_full / 2, data_full / 2 + offset)
    data_middle = close - offset
    data = [(0.0, first)] + edge(data_middle - data_full / 2, data_full, first, second)
    gate = [(0.0, vdd)] + edge(close - gate_full / 2, gate_full, vdd, 0.0)
    end = max(close + gate_full / 2, data_middle + data_full / 2) + SETTLE
    return {"D": data, "GATE": gate}, close, end, second


def width_run(gate_slew, width, vdd):
    """A GATE pulse of width ns between its 50 percent points, writing the opposite of the stored 0.

    When the pulse is shorter than its ramps it becomes a triangle of the same slopes."""
    full = ramp(gate_slew)
    store = START + PREPARE                      # GATE falls here with D low, so Q holds 0
    data_at = store + 0.2
    rise = data_at + PREPARE + 0.2
    peak_time = rise + (full + width) / 2
    peak = min(vdd, vdd * (full + width) / (2 * full))
    if width >= full:
        gate_points = [(rise, 0.0), (rise + full, vdd), (rise + width, vdd), (rise + width + full, 0.0)]
    else:
        gate_points = [(rise, 0.0), (peak_time - 0.00005, peak), (peak_time + 0.00005, peak),
                       (rise + width + full, 0.0)]
    gate = [(0.0, vdd)] + edge(START, PREPARE, vdd, 0.0) + gate_points
    data = [(0.0, 0.0)] + edge(data_at, PREPARE, 0.0, vdd)
    end = rise + width + full + SETTLE
    return {"D": data, "GATE": gate}, end, vdd


def deck(cell, ports, netlist, corner, title, runs, inputs=("D", "GATE"), output="Q"):
    """One deck of several transient runs. Each run is (waves, end, measurements, load, tmax), and
    each input is driven by the source vin_ and its name in lower case."""
    lines = deck_header(cell, netlist, corner, title)
    lines += [f"vin_{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in inputs]
    lines += [f"xcell {' '.join(ports)} {cell.name}", f"cload {output} 0 1f", ".control", "set num_threads=1"]
    for index, (waves, end, measurements, load, tmax) in enumerate(runs):
        lines += [f"alter @vin_{pin.lower()}[pwl] = [ {vector(waves[pin])} ]" for pin in inputs]
        lines += [f"alter cload = {load * 1e-12:.6g}",
                  f"tran {seconds(min(tmax, SEARCH_STEP))} {seconds(end + TAIL)} 0 {seconds(tmax)}"]
        lines += [f"meas tran r{index}_{line}" for line in measurements]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seconds(time):
    return f"{time * 1e-9:.9g}"


def vector(points):
    return " ".join(f"{time * 1e-9:.9g} {level:.6g}" for time, level in points)


# CONSTRAINTS

def delay_probe(cell, ports, netlist, corner, folder):
    """D to Q delay with GATE high at each constraint slew, light load: where the ranges start."""
    vdd = CORNERS[corner]["vdd"]
    runs = []
    for slew in CONSTRAINT_SLEWS:
        full = ramp(slew)
        data = [(0.0, 0.0)] + edge(START, full, 0.0, vdd)
        end = START + full + SETTLE
        runs.append(({"D": data, "GATE": [(0.0, vdd)]}, end,
                     [f"delay trig v(D) val={vdd / 2} rise=1 targ v(Q) val={vdd / 2} rise=1"],
                     SEARCH_LOAD, SEARCH_STEP))
    values = run(deck(cell, ports, netlist, corner, "D to Q probe", runs), folder)
    return [need(values, f"r{index}_delay", folder) * 1e9 for index in range(len(runs))]


def level_measurements(output, end, watch, early):
    """The output's settled level at end, its extremes from watch on, and its level at early."""
    return [f"final find v({output}) at={seconds(end)}",
            f"highest max v({output}) from={seconds(watch)} to={seconds(end)}",
            f"lowest min v({output}) from={seconds(watch)} to={seconds(end)}",
            f"early find v({output}) at={seconds(early)}"]


def read_levels(values, index, where):
    """(final, highest, lowest, early) of run index, as level_measurements names them."""
    return tuple(need(values, f"r{index}_{name}", where) for name in ("final", "highest", "lowest", "early"))


def judge(figure, final, highest, lowest, new, vdd, early=None):
    """(works, margin) of one run, margin > 0 where it works.

    Setup and pulse width work when Q settles within a tenth of the supply of the new level. Hold
    works when Q, which must keep the old level, never moves as much as half its swing toward the new.
    Where Q is also read early, shortly after closing, setup's margin is Q's distance from the new
    level then, which moves with the offset near the boundary where the settled level only steps."""
    if figure == "hold":
        moved = (highest if new > vdd / 2 else vdd - lowest) / vdd
        return moved < 0.5, 0.5 - moved
    error = abs(final - new) / vdd
    margin = 0.5 - (error if early is None else abs(early - new) / vdd)
    return error <= 0.1, margin


def start_range(figure, delay, data_full, gate_full):
    if figure == "setup":
        return -gate_full / 2, delay + data_full / 2
    if figure == "hold":
        return -(delay + data_full / 2), gate_full / 2 + delay
    return delay / 4, gate_full + 2 * delay


def constraint_task(task):
    """Setup and hold of one D edge, or the GATE pulse width, over the constraint grid.

    The searches of a table run side by side, so each round of them is one ngspice deck."""
    cell_name, corner, netlist, kind, data_edge, folder = task
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    folder = Path(folder)
    delays = delay_probe(cell, ports, netlist, corner, folder / "probe")

    figures = ("width",) if kind == "width" else ("setup", "hold")

    def cold(figure, i, j):
        data_full = 0.0 if kind == "width" else ramp(CONSTRAINT_SLEWS[i])
        return start_range(figure, delays[i], data_full, ramp(CONSTRAINT_SLEWS[j]))

    rounds = []

    def simulate(requests):
        runs = []
        levels = []
        for (figure, i, j), offset in requests:
            if figure == "width":
                waves, end, new = width_run(CONSTRAINT_SLEWS[j], offset, vdd)
            else:
                # a hold offset is how long after closing D moves
                lead = offset if figure == "setup" else -offset
                waves, close, end, new = capture_run(data_edge, CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j], lead,
                                                     vdd)
            # Q once GATE has closed and a D to Q delay has passed
            early = end if figure == "width" else min(end, close + ramp(CONSTRAINT_SLEWS[j]) / 2 + delays[i])
            measurements = level_measurements("Q", end, 0.0, early)
            slews = (CONSTRAINT_SLEWS[j],) if figure == "width" else (CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j])
            runs.append((waves, end, measurements, SEARCH_LOAD, constraint_step(*slews)))
            levels.append((figure, new))
        where = folder / f"round{len(rounds)}"
        values = run(deck(cell, ports, netlist, corner, f"{kind} {data_edge} round {len(rounds)}", runs), where)
        rounds.append(len(runs))
        outcomes = []
        for index, (figure, new) in enumerate(levels):
            final, highest, lowest, early = read_levels(values, index, where)
            outcomes.append(judge(figure, final, highest, lowest, new, vdd, None if figure == "width" else early))
        return outcomes

    return tabulate(kind, data_edge, figures, cold, simulate, rounds, len(delays))


# GATE TO Q

def gate_task(task):
    """GATE to Q on the opening edge over the grid: Q rises, then falls, at every point."""
    cell_name, corner, netlist, folder = task
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    middle, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    runs = []
    points = [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    for i, j in points:
        slew, load = SLEWS[i], LOADS[j]
        full = ramp(slew)
        span = window(slew, load)
        gate = [(0.0, vdd)]
        data = [(0.0, 0.0)]
        opening = []
        time = START
        for first, second in ((0.0, vdd), (vdd, 0.0)):
            gate += edge(time, PREPARE, vdd, 0.0)
            data += edge(time + 0.2, PREPARE, first, second)
            time += 0.5
            gate += edge(time, full, 0.0, vdd)
            opening.append(time)
            time += span
        measurements = []
        for out_edge, begin in zip(("rise", "fall"), opening):
            start, finish = (low, high) if out_edge == "rise" else (high, low)
            number = 1 if out_edge == "rise" else 2
            measurements += [
                f"delay_{out_edge} trig v(GATE) val={middle} rise={number} targ v(Q) val={middle} {out_edge}=1",
                f"slew_{out_edge} trig v(Q) val={start} {out_edge}=1 targ v(Q) val={finish} {out_edge}=1",
                f"supply_{out_edge} integ i(vvdd) from={seconds(begin)} to={seconds(begin + span)}",
                f"static_{out_edge} avg i(vvdd) from={seconds(begin + span - QUIET)} to={seconds(begin + span)}",
            ]
        runs.append(({"D": data, "GATE": gate}, time, measurements, load, step(load)))
    values = run(deck(cell, ports, netlist, corner, "GATE to Q", runs), folder)
    table = [output_figures(values, f"r{index}", vdd, window(SLEWS[i], LOADS[j]), LOADS[j], folder)
             for index, (i, j) in enumerate(points)]
    return {"table": table, "runs": len(runs)}


# PASSIVE POWER

def passive_task(task):
    """Energy of an input edge that moves no output, by input slew: D with GATE low at either stored
    value, GATE with D equal to the stored value. Also the input charge for pin capacitance."""
    cell_name, corner, netlist, pin, stored, folder = task
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    level = vdd if stored else 0.0
    source = "vin_d" if pin == "D" else "vin_gate"
    runs = []
    for slew in SLEWS:
        full = ramp(slew)
        span = full + PASSIVE_WINDOW
        if pin == "D":
            gate = [(0.0, vdd)] + edge(START, PREPARE, vdd, 0.0)
            first = START + PREPARE + 0.3
            other = vdd - level
            data = [(0.0, level)] + edge(first, full, level, other) + edge(first + span, full, other, level)
            moving = data
        else:
            first = START
            gate = [(0.0, vdd)] + edge(first, full, vdd, 0.0) + edge(first + span, full, 0.0, vdd)
            data = [(0.0, level)]
            moving = gate
        edges = []
        for number, begin in enumerate((first, first + span)):
            sense = "rise" if moving[1 + 2 * number][1] < moving[2 + 2 * number][1] else "fall"
            edges.append((sense, begin))
        measurements = []
        for sense, begin in edges:
            measurements += [f"supply_{sense} integ i(vvdd) from={seconds(begin)} to={seconds(begin + span)}",
                             f"static_{sense} avg i(vvdd) from={seconds(begin + span - QUIET)} to={seconds(begin + span)}",
                             f"input_{sense} integ i({source}) from={seconds(begin)} to={seconds(begin + span)}",
                             f"q_{sense} find v(Q) at={seconds(begin + span)}"]
        runs.append(({"D": data, "GATE": gate}, first + 2 * span, measurements, SEARCH_LOAD, SEARCH_STEP))
    values = run(deck(cell, ports, netlist, corner, f"{pin} passive, stored {stored}", runs), folder)
    table = []
    for index, slew in enumerate(SLEWS):
        span = ramp(slew) + PASSIVE_WINDOW
        point = {}
        for sense in ("rise", "fall"):
            q = need(values, f"r{index}_q_{sense}", folder)
            if abs(q - level) > 0.1 * vdd:
                raise CharacteriseError(f"{folder}: Q moved to {q:.3g} V on a {pin} {sense} that must not move it")
            supply = -need(values, f"r{index}_supply_{sense}", folder)
            static = -need(values, f"r{index}_static_{sense}", folder)
            point[f"energy_{sense}"] = vdd * (supply - static * span * 1e-9) * 1e12
            charge = -need(values, f"r{index}_input_{sense}", folder)
            point[f"charge_{sense}"] = charge * (1 if sense == "rise" else -1)
        table.append(point)
    return {"pin": pin, "stored": stored, "table": table, "runs": len(runs)}


# LEAKAGE

def latch_states(cell):
    """The six states that exist: enable low with any data and stored value, enable high with them equal."""
    data, enable = cell.latch
    (output,) = cell.outputs
    found = []
    for gate in (0, 1):
        for value in (0, 1):
            for stored in (0, 1):
                if gate and stored != value:
                    continue
                found.append({data: value, enable: gate, output: stored})
    return found


def leakage_task(task):
    """Leakage of each state, held by writing it and letting it settle for a millisecond."""
    cell_name, corner, netlist, folder = task
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    begin = LEAKAGE_END * (1 - LEAKAGE_AVERAGE) * 1e9
    end = LEAKAGE_END * 1e9
    runs = []
    states = latch_states(cell)
    for state in states:
        stored = vdd if state["Q"] else 0.0
        gate = [(0.0, vdd)]
        data = [(0.0, stored)]
        if not state["GATE"]:
            gate += edge(START, PREPARE, vdd, 0.0)
            final = vdd if state["D"] else 0.0
            data += edge(START + 0.2, PREPARE, stored, final)
        measurements = [f"supply avg i(vvdd) from={seconds(begin)} to={seconds(end)}",
                        f"data avg i(vin_d) from={seconds(begin)} to={seconds(end)}",
                        f"gate avg i(vin_gate) from={seconds(begin)} to={seconds(end)}",
                        f"q find v(Q) at={seconds(end)}"]
        runs.append(({"D": data, "GATE": gate}, end, measurements, SEARCH_LOAD, end / 50))
    values = run(deck(cell, ports, netlist, corner, "leakage", runs), folder)
    leakage = []
    for index, state in enumerate(states):
        q = need(values, f"r{index}_q", folder)
        if abs(q - (vdd if state["Q"] else 0.0)) > 0.1 * vdd:
            raise CharacteriseError(f"{folder}: state {state} did not hold, Q is {q:.3g} V")
        power = -(vdd * need(values, f"r{index}_supply", folder)
                  + (vdd if state["D"] else 0.0) * need(values, f"r{index}_data", folder)
                  + (vdd if state["GATE"] else 0.0) * need(values, f"r{index}_gate", folder))
        leakage.append({"state": state, "power": power * 1e12})
    return leakage


# TASKS AND TABLES

def tasks(name, corner, netlist, base):
    """(key, function, argument) of every run of one latch at one corner, the longest first."""
    cell = CELLS[name]
    data, enable = cell.latch
    (output,) = cell.outputs
    base = Path(base)
    found = [(f"capture_{edge}", constraint_task, (name, corner, netlist, "capture", edge, str(base / f"capture_{edge}")))
             for edge in ("rise", "fall")]
    found.append(("width", constraint_task, (name, corner, netlist, "width", "rise", str(base / "width"))))
    arc = {"pin": data, "output": output, "side": {enable: 1}, "inverting": False}
    found.append(("data", table_task, (name, corner, netlist, arc, str(base / "data"))))
    found.append(("enable", gate_task, (name, corner, netlist, str(base / "enable"))))
    for pin in (data, enable):
        for stored in (0, 1):
            found.append((f"passive_{pin}_{stored}", passive_task,
                          (name, corner, netlist, pin, stored, str(base / f"passive_{pin}_{stored}"))))
    found.append(("leakage", leakage_task, (name, corner, netlist, str(base / "leakage"))))
    return found


def combine(cell, corner, outcomes):
    data, enable = cell.latch
    vdd = CORNERS[corner]["vdd"]
    point = CAPACITANCE_POINT[0] * len(LOADS) + CAPACITANCE_POINT[1]
    table = outcomes["data"]["table"]
    pins = {data: {"rise_capacitance": table[point]["charge_rise"] / vdd * 1e12,
                   "fall_capacitance": table[point]["charge_fall"] / vdd * 1e12}}
    passive = {}
    for pin in (data, enable):
        passive[pin] = {str(stored): [{key: value for key, value in entry.items() if key.startswith("energy")}
                                      for entry in outcomes[f"passive_{pin}_{stored}"]["table"]]
                        for stored in (0, 1)}
    charges = [outcomes[f"passive_{enable}_{stored}"]["table"][CAPACITANCE_POINT[0]] for stored in (0, 1)]
    pins[enable] = {f"{sense}_capacitance": sum(entry[f"charge_{sense}"] for entry in charges) / len(charges)
                    / vdd * 1e12 for sense in ("rise", "fall")}
    arcs = {data: [{key: value for key, value in entry.items() if not key.startswith("charge")} for entry in table],
            enable: outcomes["enable"]["table"]}
    runs = {key: outcome["runs"] for key, outcome in outcomes.items() if isinstance(outcome, dict) and "runs" in outcome}
    runs["data"] = len(table)
    runs["leakage"] = len(outcomes["leakage"])
    return {"cell": cell.name, "corner": corner, "vdd": vdd, "temp": CORNERS[corner]["temp"],
            "slews": list(SLEWS), "loads": list(LOADS), "constraint_slews": list(CONSTRAINT_SLEWS),
            "latch": {"data": data, "enable": enable, "output": cell.outputs[0]},
            "pins": pins, "arcs": arcs,
            "setup": {edge: outcomes[f"capture_{edge}"]["setup"] for edge in ("rise", "fall")},
            "hold": {edge: outcomes[f"capture_{edge}"]["hold"] for edge in ("rise", "fall")},
            "width": outcomes["width"]["width"], "passive": passive, "leakage": outcomes["leakage"], "runs": runs}
