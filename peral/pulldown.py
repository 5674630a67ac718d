import math
from pathlib import Path

from peral.cells import CELLS, input_states
from peral.simulation import (CAPACITANCE_POINT, CORNERS, GRID, LOADS, QUIET, SLEW_HIGH, SLEW_LOW, SLEWS, START,
                              CharacteriseError, deck_header, need, read_netlist, run, step, window)

CHARGE_WINDOW = 1.0              # ns after a ramp on a released output, for its charge
RELEASED = 0.1                   # share of the supply that a released output may move off 0
PRECHARGED = 0.9                 # share of the supply that an output holds before its enable rises
HOLD_LEVEL = 0.1                 # share of the supply at which an output is held while it is released
LET_GO = 0.1                     # share of the on current below which a pull-down has let go
RELEASE_SETTLE = 1.0             # ns after the enable's ramp in a release run


def ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def enable_of(cell):
    """The one input that turns every pull-down of the cell on. A stack of several inputs is not
    characterised here yet, so it fails."""
    if not cell.pulldowns or set(cell.pulldowns) != set(cell.outputs):
        raise CharacteriseError(f"{cell.name}: every output must be a pull-down, and only those")
    enables = set(cell.pulldowns.values())
    if len(enables) != 1 or enables != set(cell.inputs):
        raise CharacteriseError(f"{cell.name}: pull-downs enabled by {' '.join(sorted(enables))}, "
                                f"not by its one input")
    return cell.inputs[0]


def held_lines(cell, state):
    """The level at which a precharged line holds each output in an input state: 0 where the
    output's pull-down is on, 1 where it is off."""
    return {output: 0 if state[enable] else 1 for output, enable in cell.pulldowns.items()}


# DECKS

def fall_deck(cell, ports, netlist, corner, output, points):
    """The enable rises with every output precharged and the grid load on output, then falls while
    output stays low, at each grid point."""
    vdd = CORNERS[corner]["vdd"]
    enable = enable_of(cell)
    middle, high, low = vdd / 2, SLEW_HIGH * vdd, SLEW_LOW * vdd
    lines = deck_header(cell, netlist, corner, f"{enable} to {output} fall")
    lines += [".param ramp=0.1n t1=0.1n t2=1n t3=2n load=1f",
              f"vin {enable} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vsupply}} {{t2}} {{vsupply}} {{t2+ramp}} 0)",
              f"xcell {' '.join(ports)} {cell.name}", f"cload {output} 0 {{load}}",
              # the lines start precharged and float until the enable rises
              ".ic " + " ".join(f"v({name})={vdd:g}" for name in cell.outputs),
              ".control", "set num_threads=1"]
    for index, (i, j) in enumerate(points):
        slew, load = SLEWS[i], LOADS[j]
        span = window(slew, load)
        t1 = START
        t2 = t1 + span
        t3 = t2 + span
        tag = f"r{index}"
        lines += [f"alterparam ramp={ramp(slew):.6g}n", f"alterparam t1={t1:.6g}n", f"alterparam t2={t2:.6g}n",
                  f"alterparam t3={t3:.6g}n", f"alterparam load={load * 1000:.6g}f", "reset",
                  f"tran {step(load):.6g}n {t3:.6g}n",
                  f"meas tran {tag}_start find v({output}) at={t1:.6g}n",
                  f"meas tran {tag}_delay trig v({enable}) val={middle} rise=1 targ v({output}) val={middle} fall=1",
                  f"meas tran {tag}_slew trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1",
                  f"meas tran {tag}_released max v({output}) from={t2:.6g}n to={t3:.6g}n"]
        for edge, begin, end in (("rise", t1, t2), ("fall", t2, t3)):
            lines += [f"meas tran {tag}_supply_{edge} integ i(vvdd) from={begin:.6g}n to={end:.6g}n",
                      f"meas tran {tag}_static_{edge} avg i(vvdd) from={end - QUIET:.6g}n to={end:.6g}n",
                      f"meas tran {tag}_input_{edge} integ i(vin) from={begin:.6g}n to={end:.6g}n"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(cell, ports, netlist, corner, output):
    """output driven up and down with its enable low and the other outputs held precharged."""
    vdd = CORNERS[corner]["vdd"]
    enable = enable_of(cell)
    full = ramp(SLEWS[CAPACITANCE_POINT[0]])
    t1 = START
    t2 = t1 + full + CHARGE_WINDOW
    t3 = t2 + full + CHARGE_WINDOW
    lines = deck_header(cell, netlist, corner, f"{output} capacitance with {enable} low")
    lines += [f"vin {enable} 0 0",
              f"vline {output} 0 pwl(0 0 {t1:.6g}n 0 {t1 + full:.6g}n {vdd:g} {t2:.6g}n {vdd:g} "
              f"{t2 + full:.6g}n 0)"]
    lines += [f"vheld_{name} {name} 0 {vdd:g}" for name in cell.outputs if name != output]
    lines += [f"xcell {' '.join(ports)} {cell.name}", ".control", "set num_threads=1",
              f"tran {step(0):.6g}n {t3:.6g}n",
              f"meas tran r0_charge_rise integ i(vline) from={t1:.6g}n to={t2:.6g}n",
              f"meas tran r0_charge_fall integ i(vline) from={t2:.6g}n to={t3:.6g}n",
              f"meas tran r0_enable max v({enable}) from=0 to={t3:.6g}n",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def release_deck(cell, ports, netlist, corner, output):
    """The enable falls at each grid slew while output is held a little above VSS, so that the
    pull-down's current shows when it lets go. The other outputs are held at 0."""
    vdd = CORNERS[corner]["vdd"]
    enable = enable_of(cell)
    lines = deck_header(cell, netlist, corner, f"{enable} to {output} release")
    lines += [f".param ramp=0.1n t1={START:g}n", f"vin {enable} 0 pwl(0 {{vsupply}} {{t1}} {{vsupply}} {{t1+ramp}} 0)",
              f"vline {output} 0 {HOLD_LEVEL * vdd:g}"]
    lines += [f"vheld_{name} {name} 0 0" for name in cell.outputs if name != output]
    lines += [f"xcell {' '.join(ports)} {cell.name}", ".control", "set num_threads=1"]
    for index, slew in enumerate(SLEWS):
        full = ramp(slew)
        tag = f"r{index}"
        end = START + full + RELEASE_SETTLE
        # the run goes on a little past the last reading, which ngspice cannot take at its very end
        lines += [f"alterparam ramp={full:.6g}n", "reset", f"tran {step(0):.6g}n {end + 0.05:.6g}n",
                  f"meas tran {tag}_on find i(vline) at={START:.6g}n"]
        # the source sinks the pull-down's current, so it climbs from a negative on value toward 0
        for name, share in (("let_go", LET_GO), ("high", SLEW_HIGH), ("low", SLEW_LOW)):
            lines.append(f"let {tag}_{name}_current = {share} * {tag}_on")
        lines += [f"meas tran {tag}_delay trig v({enable}) val={vdd / 2} fall=1 "
                  f"targ i(vline) val=$&{tag}_let_go_current rise=1",
                  f"meas tran {tag}_slew trig i(vline) val=$&{tag}_high_current rise=1 "
                  f"targ i(vline) val=$&{tag}_low_current rise=1",
                  f"meas tran {tag}_off find i(vline) at={end:.6g}n"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, ports, netlist, corner):
    """Each input state at DC, with every output held where its precharged line would hold it."""
    vdd = CORNERS[corner]["vdd"]
    lines = deck_header(cell, netlist, corner, "leakage")
    lines += [f"vin_{name} {name} 0 0" for name in cell.inputs]
    lines += [f"vline_{name} {name} 0 0" for name in cell.outputs]
    lines += [f"xcell {' '.join(ports)} {cell.name}", ".control", "set num_threads=1"]
    for index, state in enumerate(input_states(cell)):
        levels = dict(state, **held_lines(cell, state))
        sources = [f"vin_{name}" for name in cell.inputs] + [f"vline_{name}" for name in cell.outputs]
        names = list(cell.inputs) + list(cell.outputs)
        lines += [f"alter {source} dc={vdd if levels[name] else 0}" for source, name in zip(sources, names)]
        # the held lines' power counts, because a keeper supplies an off stack from VDD
        delivered = " + ".join([f"{vdd} * i(vvdd)"] + [f"{vdd if levels[name] else 0} * i({source})"
                                                     for source, name in zip(sources, names)])
        lines += ["op", f"let r{index}_power = -({delivered})", f"print r{index}_power"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING

def fall_task(task):
    """The enable to output fall over the grid, with the enable's charge and the supplies' energy on
    both of its edges."""
    cell_name, corner, netlist, output, folder, *rest = task
    points = rest[0] if rest else GRID
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    values = run(fall_deck(cell, ports, netlist, corner, output, points), folder)
    table = []
    for index, (i, j) in enumerate(points):
        tag = f"r{index}"
        span = window(SLEWS[i], LOADS[j])
        start = need(values, f"{tag}_start", folder)
        if start < PRECHARGED * vdd:
            raise CharacteriseError(f"{folder}: {output} starts at {start:.3g} V, not precharged")
        released = need(values, f"{tag}_released", folder)
        if released > RELEASED * vdd:
            raise CharacteriseError(f"{folder}: {output} rose to {released:.3g} V after its pull-down turned off")
        point = {"delay_fall": need(values, f"{tag}_delay", folder) * 1e9,
                 "slew_fall": need(values, f"{tag}_slew", folder) * 1e9}
        for edge in ("rise", "fall"):
            supply = -need(values, f"{tag}_supply_{edge}", folder)
            static = -need(values, f"{tag}_static_{edge}", folder)
            point[f"energy_{edge}"] = vdd * (supply - static * span * 1e-9) * 1e12
            charge = -need(values, f"{tag}_input_{edge}", folder)
            point[f"charge_{edge}"] = charge * (1 if edge == "rise" else -1)
        # a slow enable may pull a light line through half the supply before it gets there itself,
        # so only a delay may be negative
        for name, value in point.items():
            if not math.isfinite(value) or (name.startswith(("slew", "charge")) and value <= 0):
                raise CharacteriseError(f"{folder}: {name} of {value!r} at point {i},{j}")
        table.append(point)
    return {"output": output, "table": table}


def capacitance_task(task):
    cell_name, corner, netlist, output, folder = task
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    vdd = CORNERS[corner]["vdd"]
    values = run(capacitance_deck(cell, ports, netlist, corner, output), folder)
    if need(values, "r0_enable", folder) != 0:
        raise CharacteriseError(f"{folder}: the enable moved while {output} was measured")
    found = {}
    for edge, sign in (("rise", -1), ("fall", 1)):
        charge = sign * need(values, f"r0_charge_{edge}", folder)
        if not charge > 0:
            raise CharacteriseError(f"{folder}: {output} took a charge of {charge:.4g} C on its {edge}")
        found[f"{edge}_capacitance"] = charge / vdd * 1e12
    return {"output": output, **found}


def release_task(task):
    """When the pull-down lets go of output after its enable falls, at each grid slew: the delay to a
    tenth of its on current and the current's 80 to 20 percent fall."""
    cell_name, corner, netlist, output, folder = task
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    values = run(release_deck(cell, ports, netlist, corner, output), folder)
    table = []
    for index, slew in enumerate(SLEWS):
        tag = f"r{index}"
        on, off = -need(values, f"{tag}_on", folder), -need(values, f"{tag}_off", folder)
        if not on > 0 or not abs(off) < LET_GO * on:
            raise CharacteriseError(f"{folder}: {output} carries {on:.4g} A on and {off:.4g} A off at slew {slew}")
        point = {"delay_rise": need(values, f"{tag}_delay", folder) * 1e9,
                 "slew_rise": need(values, f"{tag}_slew", folder) * 1e9}
        if not math.isfinite(point["delay_rise"]) or not point["slew_rise"] > 0:
            raise CharacteriseError(f"{folder}: release of {output} at slew {slew} is {point}")
        table.append(point)
    return {"output": output, "table": table}


def leakage_task(task):
    cell_name, corner, netlist, folder = task
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    values = run(leakage_deck(cell, ports, netlist, corner), folder)
    leakage = []
    for index, state in enumerate(input_states(cell)):
        power = need(values, f"r{index}_power", folder) * 1e12
        if not math.isfinite(power):
            raise CharacteriseError(f"{folder}: leakage of state {state} is {power}")
        leakage.append({"state": state, "lines": held_lines(cell, state), "power": power})
    return leakage


# TASKS AND COMBINING

def tasks(name, corner, netlist, base):
    """(key, function, argument) of every run of one pull-down cell at one corner."""
    cell = CELLS[name]
    enable_of(cell)
    base = Path(base)
    found = [(f"fall_{output}", fall_task, (name, corner, netlist, output, str(base / f"fall_{output}")))
             for output in cell.outputs]
    found += [(f"{kind}_{output}", function, (name, corner, netlist, output, str(base / f"{kind}_{output}")))
              for kind, function in (("release", release_task), ("capacitance", capacitance_task))
              for output in cell.outputs]
    found.append(("leakage", leakage_task, (name, corner, netlist, str(base / "leakage"))))
    return found


def combine(cell, corner, found):
    enable = enable_of(cell)
    vdd = CORNERS[corner]["vdd"]
    point = CAPACITANCE_POINT[0] * len(LOADS) + CAPACITANCE_POINT[1]
    size = len(SLEWS) * len(LOADS)
    arcs, releases, pins, released, charges = {}, {}, {}, [], []
    for output in cell.outputs:
        for key in (f"fall_{output}", f"release_{output}", f"capacitance_{output}"):
            if not isinstance(found.get(key), dict) or found[key].get("output") != output:
                raise CharacteriseError(f"{cell.name} at {corner}: no {key.replace('_', ' of ')}")
        table = found[f"fall_{output}"]["table"]
        if len(table) != size:
            raise CharacteriseError(f"{cell.name}: {output} has {len(table)} points, not {size}")
        # Every output falls on the same enable edge, so each arc carries an equal share of the
        # cell's energy and a tool that sums the arcs counts it once.
        arcs[output] = [{"delay_fall": entry["delay_fall"], "slew_fall": entry["slew_fall"],
                         "energy_fall": entry["energy_rise"] / len(cell.outputs)} for entry in table]
        released.append([table[i * len(LOADS)]["energy_fall"] for i in range(len(SLEWS))])
        # The release is read with the output held, so it is the same at every load.
        letting_go = found[f"release_{output}"]["table"]
        if len(letting_go) != len(SLEWS):
            raise CharacteriseError(f"{cell.name}: the release of {output} has {len(letting_go)} slews")
        releases[output] = [dict(letting_go[i]) for i in range(len(SLEWS)) for _ in LOADS]
        charges.append(table[point])
        rise = found[f"capacitance_{output}"]["rise_capacitance"]
        fall = found[f"capacitance_{output}"]["fall_capacitance"]
        pins[output] = {"rise_capacitance": rise, "fall_capacitance": fall}
    pins[enable] = {f"{edge}_capacitance": sum(entry[f"charge_{edge}"] for entry in charges) / len(charges)
                    / vdd * 1e12 for edge in ("rise", "fall")}

    leakage = found.get("leakage")
    if not isinstance(leakage, list) or len(leakage) != len(input_states(cell)):
        raise CharacteriseError(f"{cell.name} at {corner}: no leakage of every state")
    # the released edge's energy at the lightest load, by slew, as the enable's passive power
    passive = [{"energy_fall": sum(values[i] for values in released) / len(released)} for i in range(len(SLEWS))]
    return {"cell": cell.name, "corner": corner, "vdd": vdd, "temp": CORNERS[corner]["temp"],
            "slews": list(SLEWS), "loads": list(LOADS), "pulldowns": dict(cell.pulldowns),
            "pins": pins, "arcs": arcs, "releases": releases, "passive": {enable: passive}, "leakage": leakage,
            "runs": {key: len(outcome["table"]) if "table" in outcome else 1 for key, outcome in found.items()
                     if isinstance(outcome, dict)}}


# LIBERTY

def liberty_group(data, lef):
    """A cell whose outputs are only pulled low: each output three-state with function 0, enabled
    while its pull-down is on. The enable arc is the fall of a precharged line, and the disable arc
    is the pull-down letting go."""
    # liberty.py and verilog.py call in here, so they are imported late
    from peral import liberty

    cell = CELLS[data["cell"]]
    width, height = liberty.cell_size(lef)
    try:
        enable = enable_of(cell)
    except CharacteriseError as error:
        raise liberty.LibertyError(str(error)) from None
    if liberty.characterised(data, "pulldowns") != cell.pulldowns:
        raise liberty.LibertyError(f"{cell.name}: characterised with pull-downs {data['pulldowns']}, "
                                   f"not {cell.pulldowns}")
    leakage = liberty.characterised(data, "leakage")
    states = input_states(cell)
    if sorted(map(liberty.when, (state["state"] for state in leakage))) != sorted(map(liberty.when, states)):
        raise liberty.LibertyError(f"{cell.name}: leakage states "
                                   f"{', '.join(liberty.when(state['state']) for state in leakage)}, "
                                   f"not every state of {', '.join(cell.inputs)}")
    if not all(state["power"] > 0 for state in leakage):
        raise liberty.LibertyError(f"{cell.name}: a leakage state is not positive")
    slews, loads = data["slews"], data["loads"]
    lines = liberty.cell_head(cell.name, width * height, leakage)

    # outputs
    for output in cell.outputs:
        points = liberty.characterised(data, "arcs", output)
        lines += [f"    pin ({output}) {{", '      direction : "output";', '      function : "0";',
                  f'      three_state : "!{enable}";',
                  *output_capacitance(data, output),
                  f"      max_capacitance : {liberty.number(loads[-1])};",
                  "      timing () {", f'        related_pin : "{enable}";', "        timing_sense : positive_unate;",
                  "        timing_type : three_state_enable;"]
        for kind, figure in (("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
            lines += liberty.table(kind, "delay_7x7", liberty.grid(data, output, figure, points), slews, loads)
        # 0 to Z is a rise in a disable arc
        lines += ["      }", "      timing () {", f'        related_pin : "{enable}";',
                  "        timing_sense : negative_unate;", "        timing_type : three_state_disable;"]
        releases = liberty.characterised(data, "releases", output)
        for kind, figure in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise")):
            lines += liberty.table(kind, "delay_7x7", liberty.grid(data, output, figure, releases), slews, loads)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{enable}";']
        lines += liberty.table("fall_power", "energy_7x7", liberty.grid(data, output, "energy_fall", points),
                               slews, loads)
        lines += ["      }", "    }"]

    # enable
    passive = liberty.characterised(data, "passive", enable)
    lines += [f"    pin ({enable}) {{", '      direction : "input";', *liberty.capacitances(data, enable),
              "      internal_power () {"]
    lines += liberty.row_table("fall_power", "passive_7", [point["energy_fall"] for point in passive], slews)
    lines += ["      }", "    }", "  }"]
    return lines


def output_capacitance(data, output):
    from peral import liberty

    rise = liberty.characterised(data, "pins", output, "rise_capacitance")
    fall = liberty.characterised(data, "pins", output, "fall_capacitance")
    if not (rise > 0 and fall > 0):
        raise liberty.LibertyError(f"{data['cell']}: {output} has capacitance {rise} and {fall}")
    return [f"      capacitance : {liberty.number((rise + fall) / 2)};",
            f"      rise_capacitance : {liberty.number(rise)};", f"      fall_capacitance : {liberty.number(fall)};"]


# VERILOG

def verilog_module(cell, library):
    """A bufif1 of 0 on each output, enabled by its pull-down's input, with the delays of the enable
    and disable arcs from the Liberty."""
    from peral import verilog

    try:
        enable = enable_of(cell)
    except CharacteriseError as error:
        raise verilog.VerilogError(str(error)) from None
    group = verilog.liberty_cell(library, cell)
    paths = []
    for output in cell.outputs:
        pin = verilog.liberty_pin(group, cell, output)
        attributes = pin["attributes"]
        if attributes.get("function") != "0" or attributes.get("three_state") != f"!{enable}":
            raise verilog.VerilogError(f"{cell.name}: the Liberty gives {output} function "
                                       f"{attributes.get('function')!r} and three_state "
                                       f"{attributes.get('three_state')!r}, not \"0\" and \"!{enable}\"")
        enabling, enabling_where = verilog.timing(pin, cell, enable, "three_state_enable")
        disabling, disabling_where = verilog.timing(pin, cell, enable, "three_state_disable")
        paths.append((output, verilog.delay(disabling, "cell_rise", disabling_where),
                      verilog.delay(enabling, "cell_fall", enabling_where)))
    lines = verilog.module_head(cell, cell.outputs + cell.inputs) + [
             f"  output {', '.join(cell.outputs)};",
             f"  input {', '.join(cell.inputs)};",
             ""]
    lines += [f"  bufif1 ({output}, 1'b0, {enable});" for output in cell.outputs]
    lines += ["", "  specify"]
    # Of two path delays, Verilog takes the first for 0 to z and the second for z to 0, as Liberty
    # takes cell_rise of the disable arc and cell_fall of the enable arc.
    lines += [f"    ({enable} => {output}) = ({verilog.nanoseconds(release)}, {verilog.nanoseconds(fall)});"
              for output, release, fall in paths]
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"
