import argparse
import json
import math
import sys
from pathlib import Path

from peral import bench
from peral.bench import (CORNERS, LOAD, PERIOD, STEP, BenchError, edge, mean, own_header, ports_of, run,
                         signoff_settings, vector, worst)
from peral.cells import ROM_BITS, DescriptionError, read_rom, rom_name

# LINE AND CONDITIONS
LINES = ("rom_line",)
WORDS = 4
READ = (0, 1)                    # words read in turn, which differ in every bit
CYCLES = 5                       # clock cycles of the timing and power run
TIMED = (1, 2)                   # cycles whose evaluation is timed, one reading each word
FIRST_FALL = 1.0                 # ns, first falling edge of CLK, and the kit's first address cycle
SELECT_DELAY = 0.2               # ns after CLK rises that a select moves, as from a rising-edge flop
LEVEL_SHARE = 0.1                # of VDD, how far an output may sit from its level
TIMING_STEP = 0.005              # ns, largest step of the timing and power run
HOLD_TIME = bench.HOLD_TIME      # ns that a leakage state is held before it is read

# CELLS
DRIVER = "peral_nor2_0"
LINE_END = "peral_pchg_1"
LATCH = "peral_dlhq_1"
CLOCK_INVERTER = "peral_inv_1"
KIT_DECODE = "sg13g2_nor2_1"
KIT_MUX = "sg13g2_a22oi_1"
KIT_JOIN = "sg13g2_nand2_1"
KIT_HIGH = "sg13g2_tiehi"
KIT_LOW = "sg13g2_tielo"
KIT_CELLS = (KIT_DECODE, KIT_MUX, KIT_JOIN, KIT_HIGH, KIT_LOW)


# THE ROM AND ITS CYCLES

def rom_codes(path=None):
    try:
        codes = read_rom() if path is None else read_rom(path)
    except (DescriptionError, OSError) as error:
        raise BenchError(f"ROM table: {error}") from None
    if len(codes) != WORDS:
        raise BenchError(f"the ROM table has {len(codes)} words, and the line has {WORDS}")
    return codes


def our_cells(codes):
    return [DRIVER, LINE_END, LATCH, CLOCK_INVERTER] + [rom_name(code) for code in dict.fromkeys(codes) if code]


def bit(code, number):
    return code >> number & 1


def address_bits():
    return (WORDS - 1).bit_length()


def sequence():
    """The word that each clock cycle reads: the second word of READ first, then in turn."""
    return [READ[(cycle + 1) % len(READ)] for cycle in range(CYCLES)]


def falls():
    """ns at which CLK starts to fall, which is also where the kit's address moves."""
    return [FIRST_FALL + cycle * PERIOD for cycle in range(CYCLES)]


def power_window():
    """From the first rising edge of CLK over whole periods, each word read equally often."""
    start = FIRST_FALL + PERIOD / 2
    return start, start + (CYCLES - 1) * PERIOD


def run_end():
    return power_window()[1] + 0.5


# NETLISTS

def instance(label, cell, connections, netlists):
    """One instance line, its nets in the order of the cell's ports in its netlist."""
    if cell not in netlists:
        raise BenchError(f"no netlist is given for {cell}")
    ports = ports_of(netlists[cell], cell)
    missing = [port for port in ports if port not in connections]
    unknown = [pin for pin in connections if pin not in ports]
    if missing or unknown:
        raise BenchError(f"{netlists[cell]}: ports {' '.join(ports)} of {cell} do not match the pins "
                         f"{' '.join(connections)} that the line connects")
    return f"x{label} {' '.join(connections[port] for port in ports)} {cell}"


def our_port(codes, netlists):
    """Four lines, each with its line-end cell and output latch, the ROM word cells on them and one
    word-line driver a word. A peral_inv_1 on its own supply makes PRE_B and GATE from CLK, and a
    zero-volt source after it measures what it delivers into the port."""
    rails = {"VDD": "VDD", "VSS": "VSS"}
    lines = [instance("clock", CLOCK_INVERTER, {"Y": "CLKB_DRIVEN", "A": "CLK", "VDD": "VDDCLK", "VSS": "VSS"},
                      netlists),
             "vclkb CLKB_DRIVEN CLKB 0"]
    for word, code in enumerate(codes):
        lines.append(instance(f"driver{word}", DRIVER, {"Y": f"WL{word}", "A": "CLK", "B": f"SELB{word}", **rails},
                              netlists))
        if code:
            pins = {f"BL{number}": f"LINE{number}" for number in range(ROM_BITS) if bit(code, number)}
            lines.append(instance(f"word{word}", rom_name(code), {**pins, "WL": f"WL{word}", **rails}, netlists))
    for number in range(ROM_BITS):
        lines.append(instance(f"end{number}", LINE_END,
                              {"Y": f"Y{number}", "LINE": f"LINE{number}", "PRE_B": "CLKB", **rails}, netlists))
        lines.append(instance(f"latch{number}", LATCH,
                              {"Q": f"OUT{number}", "D": f"Y{number}", "GATE": "CLKB", **rails}, netlists))
    return lines


def kit_literal(word, number):
    """The address literal that is low when the word is selected."""
    return f"A{number}B" if bit(word, number) else f"A{number}"


def kit_port(codes, netlists):
    """A NOR2 decode of the address, a tie-high and a tie-low cell a bit, two AOI22s of select and
    constant and a NAND2 joining them. The selects go on A1 and B2, the AOI22's inputs next to its
    output, because they arrive last."""
    rails = {"VDD": "VDD", "VSS": "VSS"}
    lines = []
    for word in range(WORDS):
        lines.append(instance(f"decode{word}", KIT_DECODE,
                              {"Y": f"W{word}", "A": kit_literal(word, 1), "B": kit_literal(word, 0), **rails},
                              netlists))
    for number in range(ROM_BITS):
        lines.append(instance(f"high{number}", KIT_HIGH, {"L_HI": f"H{number}", **rails}, netlists))
        lines.append(instance(f"low{number}", KIT_LOW, {"L_LO": f"L{number}", **rails}, netlists))

        def constant(word):
            return f"H{number}" if bit(codes[word], number) else f"L{number}"

        for half in range(WORDS // 2):
            first, second = 2 * half, 2 * half + 1
            lines.append(instance(f"mux{number}_{half}", KIT_MUX,
                                  {"Y": f"N{number}_{half}", "A1": f"W{first}", "A2": constant(first),
                                   "B1": constant(second), "B2": f"W{second}", **rails}, netlists))
        lines.append(instance(f"join{number}", KIT_JOIN, {"Y": f"OUT{number}", "A": f"N{number}_0",
                                                          "B": f"N{number}_1", **rails}, netlists))
    return lines


# WAVEFORMS

def our_inputs():
    return ["CLK"] + [f"SELB{word}" for word in range(WORDS)]


def kit_inputs():
    return [f"A{number}{suffix}" for number in range(address_bits()) for suffix in ("", "B")]


def levels_of(word, vdd):
    """Input levels of each port while the word is selected."""
    ours = {f"SELB{other}": 0.0 if other == word else vdd for other in range(WORDS)}
    kit = {}
    for number in range(address_bits()):
        kit[f"A{number}"] = vdd * bit(word, number)
        kit[f"A{number}B"] = vdd - kit[f"A{number}"]
    return ours, kit


def stepped(levels, times):
    """PWL points that start at levels[0] and ramp to levels[n] at times[n - 1]."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        if after != before:
            points += edge(time, before, after)
    return points


def timing_waves(side, vdd):
    """CLK and the selects of ours, or the kit's address, over the cycles of sequence()."""
    words = sequence()
    states = [levels_of(word, vdd)[0 if side == "ours" else 1] for word in words]
    waves = {}
    if side == "ours":
        clock = [(0.0, vdd)]
        for fall in falls():
            clock += edge(fall, vdd, 0.0) + edge(fall + PERIOD / 2, 0.0, vdd)
        waves["CLK"] = clock
        moves = [fall - PERIOD / 2 + SELECT_DELAY for fall in falls()[1:]]
    else:
        moves = falls()[1:]
    for name in states[0]:
        waves[name] = stepped([state[name] for state in states], moves)
    return waves


def leakage_waves(side, word, vdd):
    """The word selected, CLK falling after a precharge for ours, and everything held."""
    state = levels_of(word, vdd)[0 if side == "ours" else 1]
    waves = {name: [(0.0, level)] for name, level in state.items()}
    if side == "ours":
        waves["CLK"] = [(0.0, vdd)] + edge(FIRST_FALL, vdd, 0.0)
    return waves


# MEASUREMENTS

def trigger(side, cycle):
    """(input, edge) that starts the evaluation of a cycle: CLK falling for ours, the lowest address
    bit that moves for the kit."""
    if side == "ours":
        return "CLK", "fall"
    before, after = sequence()[cycle - 1], sequence()[cycle]
    moved = [number for number in range(address_bits()) if bit(before, number) != bit(after, number)]
    if not moved:
        raise BenchError(f"words {before} and {after} have one address, so the kit's read has no edge")
    return f"A{moved[0]}", "rise" if bit(after, moved[0]) else "fall"


def timed_edges(codes):
    """(bit, cycle, output edge) of every output that moves in a timed cycle."""
    words = sequence()
    found = []
    for cycle in TIMED:
        before, after = codes[words[cycle - 1]], codes[words[cycle]]
        for number in range(ROM_BITS):
            if bit(before, number) != bit(after, number):
                found.append((number, cycle, "rise" if bit(after, number) else "fall"))
    return found


def checked_levels():
    """(bit, time in ns, word whose bit the output must hold there): the end of each evaluation, and
    for ours the end of each precharge, where the latch still holds the word before."""
    words = sequence()
    found = []
    for cycle, fall in enumerate(falls()):
        for number in range(ROM_BITS):
            if cycle:
                found.append((number, fall, words[cycle - 1]))
            found.append((number, fall + PERIOD / 2, words[cycle]))
    return found


def timing_measurements(side, codes, vdd):
    middle = vdd / 2
    lines = []
    for number, cycle, out_edge in timed_edges(codes):
        pin, in_edge = trigger(side, cycle)
        start = falls()[cycle] * 1e-9
        lines.append(f"delay_{number}_{cycle} trig v({pin}) val={middle:g} {in_edge}=1 td={start:.9g} "
                     f"targ v(OUT{number}) val={middle:g} {out_edge}=1 td={start:.9g}")
    for index, (number, time, _) in enumerate(checked_levels()):
        lines.append(f"level{index}_{number} find v(OUT{number}) at={time * 1e-9:.9g}")
    begin, end = power_window()
    window = f"from={begin * 1e-9:.9g} to={end * 1e-9:.9g}"
    lines.append(f"supply avg i(vvdd) {window}")
    if side == "ours":
        lines.append(f"clock avg i(vvddclk) {window}")
    return lines


def leakage_measurements(side):
    begin, end = 0.9 * HOLD_TIME, HOLD_TIME
    window = f"from={begin * 1e-9:.9g} to={end * 1e-9:.9g}"
    inputs = our_inputs() if side == "ours" else kit_inputs()
    lines = [f"supply avg i(vvdd) {window}"]
    lines += [f"input_{name.lower()} avg i(vin_{name.lower()}) {window}" for name in inputs]
    if side == "ours":
        lines.append(f"clkb avg i(vclkb) {window}")
    lines += [f"output{number} avg v(OUT{number}) {window}" for number in range(ROM_BITS)]
    return lines


def runs(side, codes, vdd):
    """The timing and power run, then one leakage run a word. The leakage runs integrate with gear,
    because the trapezoidal rule rings on their long steps: on our port it read the supply current
    3 % off its operating point, and 10 uA the wrong way at single points."""
    found = [(timing_waves(side, vdd), run_end(), timing_measurements(side, codes, vdd), TIMING_STEP, "trap")]
    for word in range(WORDS):
        found.append((leakage_waves(side, word, vdd), HOLD_TIME * 1.001, leakage_measurements(side),
                      HOLD_TIME / 50, "gear"))
    return found


# DECK

def deck(side, body, includes, header, inputs, the_runs, vdd):
    lines = [f"* rom_line bench, {side}", f".include {Path(header).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in dict.fromkeys(str(path) for path in includes)]
    lines += [f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    if side == "ours":
        lines.append(f"vvddclk VDDCLK 0 {vdd}")
    lines += [f"vin_{name.lower()} {name} 0 pwl(0 0 1 0)" for name in inputs]
    lines += body
    lines += [f"cload{number} OUT{number} 0 {LOAD:g}" for number in range(ROM_BITS)]
    lines += [".control", "set num_threads=1"]
    for index, (waves, end, measurements, tmax, method) in enumerate(the_runs):
        for name in inputs:
            lines.append(f"alter @vin_{name.lower()}[pwl] = [ {vector(waves[name])} ]")
        lines.append(f"option method={method}")
        lines.append(f"tran {min(STEP, tmax) * 1e-9:.6g} {end * 1e-9:.9g} 0 {tmax * 1e-9:.6g}")
        lines += [f"meas tran b{index}_{text}" for text in measurements]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING

def need(values, name, folder):
    """A figure that ngspice printed. A missing one, nan or inf is no figure."""
    found = bench.need(values, name, folder)
    if not math.isfinite(found):
        raise BenchError(f"{folder}: {name} is {found}, not a number")
    return found


def check_level(found, expected, vdd, where):
    if abs(found - expected) > LEVEL_SHARE * vdd:
        raise BenchError(f"{where} is at {found:.3g} V, not {expected:g} V")


def figures_of(side, codes, values, vdd, folder):
    """Worst delay in ps, power in uW and the mean leakage in pW of one port, and the delays and the
    leakage of each state that they come from. An output away from its level in any checked cycle or
    leakage state is an error, because the port read the wrong word.

    Power is the VDD supply's alone, as on the cell benches, so what CLK, the selects, the address
    and the clock inverter deliver is left out. Leakage adds what the high inputs and CLKB deliver."""
    words = sequence()
    for index, (number, time, word) in enumerate(checked_levels()):
        found = need(values, f"b0_level{index}_{number}", folder)
        check_level(found, vdd * bit(codes[word], number), vdd,
                    f"{folder}: {side} OUT{number} at {time:g} ns, reading word {word}")
    delays = []
    for number, cycle, out_edge in timed_edges(codes):
        delay = need(values, f"b0_delay_{number}_{cycle}", folder) * 1e12
        delays.append((number, cycle, out_edge, delay))
    power = -vdd * need(values, "b0_supply", folder) * 1e6

    leakages = []
    inputs = our_inputs() if side == "ours" else kit_inputs()
    for word in range(WORDS):
        index = word + 1
        for number in range(ROM_BITS):
            found = need(values, f"b{index}_output{number}", folder)
            check_level(found, vdd * bit(codes[word], number), vdd,
                        f"{folder}: {side} OUT{number} resting with word {word} selected")
        state = levels_of(word, vdd)[0 if side == "ours" else 1]
        leakage = -vdd * need(values, f"b{index}_supply", folder)
        leakage -= sum(state.get(name, 0.0) * need(values, f"b{index}_input_{name.lower()}", folder)
                       for name in inputs)
        if side == "ours":
            leakage += vdd * need(values, f"b{index}_clkb", folder)
        leakages.append(leakage * 1e12)

    figures = {"tpd_ps": worst([delay for *_, delay in delays], f"{side} delay"), "power_uw": power,
               "leakage_pw": mean(leakages, f"{side} leakage")}
    if side == "ours":
        figures["clock_uw"] = -vdd * need(values, "b0_clock", folder) * 1e6
    return figures, {"delays": delays, "leakages": leakages, "words": words}


# BOTH PORTS

def measure(side, codes, netlists, header, vdd, folder):
    body = our_port(codes, netlists) if side == "ours" else kit_port(codes, netlists)
    inputs = our_inputs() if side == "ours" else kit_inputs()
    text = deck(side, body, netlists.values(), header, inputs, runs(side, codes, vdd), vdd)
    values = run(text, Path(folder) / side)
    return figures_of(side, codes, values, vdd, Path(folder) / side)


def compare(corner, header, our_netlists, kit_netlists, folder, codes=None):
    """Figures of one line, each port's divided by its ROM_BITS lines, and the ratios ours over the
    kit's. tpd is the worst bit and edge, not divided."""
    codes = rom_codes() if codes is None else codes
    vdd = CORNERS[corner]["vdd"]
    mine, our_details = measure("ours", codes, our_netlists, header, vdd, folder)
    theirs, kit_details = measure("kit", codes, kit_netlists, header, vdd, folder)
    figures = {}
    for key in ("tpd_ps", "power_uw", "leakage_pw"):
        share = 1 if key == "tpd_ps" else ROM_BITS
        figures[key] = mine[key] / share
        figures[f"kit_{key}"] = theirs[key] / share
    figures["clock_uw"] = mine["clock_uw"] / ROM_BITS
    for key in ("tpd_ps", "power_uw", "leakage_pw"):
        figures[f"{key.split('_')[0]}_ratio"] = figures[key] / figures[f"kit_{key}"]
    return figures, {"ours": our_details, "kit": kit_details}


def netlist_files(cells, folder):
    return {cell: Path(folder) / f"{cell}.spice" for cell in cells}


def record(path, line, corner, figures, command):
    """Adds one corner's figures to the line's record for the datasheets, keeping the other corner's."""
    path = Path(path)
    data = {"line": line, "command": command, "corners": {}}
    if path.is_file():
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchError(f"{path}: unreadable record ({error})") from None
        if not isinstance(data, dict) or data.get("line") != line or not isinstance(data.get("corners"), dict):
            raise BenchError(f"{path}: not a record of {line}")
    data["command"] = command
    settings = CORNERS[corner]
    data["corners"][corner] = dict(figures, vdd=settings["vdd"], temp=settings["temp"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.line_bench")
    parser.add_argument("line", help=f"one of {', '.join(LINES)}")
    parser.add_argument("--corner", choices=CORNERS,
                        help="run on build/extracted with our own header instead of signoff's netlist and corner")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR/bench, or build/bench/runs/LINE/CORNER)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--json", help="with --corner: add the corner's figures to this record for the datasheets")
    options = parser.parse_args(arguments)
    try:
        if options.line not in LINES:
            raise BenchError(f"no line {options.line}; the lines are {', '.join(LINES)}")
        codes = rom_codes()
        kit_netlists = netlist_files(KIT_CELLS, options.extracted)
        if options.corner:
            corner = options.corner
            folder = Path(options.out or Path("build") / "bench" / "runs" / options.line / corner)
            header = own_header(corner, folder)
            our_netlists = netlist_files(our_cells(codes), options.extracted)
        else:
            # Under signoff every cell of ours comes from the one netlist that it extracted for the bench.
            corner, header, netlist, folder = signoff_settings()
            folder = Path(options.out or folder)
            our_netlists = {cell: Path(netlist) for cell in our_cells(codes)}
        if options.json and not options.corner:
            raise BenchError("--json needs --corner")
        figures, _ = compare(corner, header, our_netlists, kit_netlists, folder, codes)
        if options.json:
            record(options.json, options.line, corner, figures,
                   f".venv/bin/python -m peral.line_bench {options.line} --corner CORNER --json {options.json}")
    except BenchError as error:
        sys.exit(f"line bench: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
