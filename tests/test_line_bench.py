import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from peral import bench, line_bench
from peral.bench import BenchError, own_header, ports_of
from peral.line_bench import ROM_BITS, WORDS, bit
from spice_runs import ngspice, printed

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
KIT_LIBERTY_SS = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
CODES = [0x5, 0xA, 0x3, 0xC]
VDD = 1.2


# HELPERS

def netlists(cells):
    return {cell: EXTRACTED / f"{cell}.spice" for cell in cells}


def inputs(side):
    return line_bench.our_inputs() if side == "ours" else line_bench.kit_inputs()


def canned(side, delays=None, power=2.0, leakages=(400.0, 400.0, 400.0, 400.0), clock=0.5):
    """What ngspice would print for a port that reads every word right: delays in ps in the order
    of timed_edges, power in uW and the leakage of each state in pW, with no current in any input."""
    values = {}
    for index, (number, _, word) in enumerate(line_bench.checked_levels()):
        values[f"b0_level{index}_{number}"] = VDD * bit(CODES[word], number)
    edges = line_bench.timed_edges(CODES)
    for (number, cycle, _), delay in zip(edges, delays or [500.0] * len(edges), strict=True):
        values[f"b0_delay_{number}_{cycle}"] = delay * 1e-12
    values["b0_supply"] = -power * 1e-6 / VDD
    if side == "ours":
        values["b0_clock"] = -clock * 1e-6 / VDD
    for word, leakage in enumerate(leakages):
        index = word + 1
        values[f"b{index}_supply"] = -leakage * 1e-12 / VDD
        values.update({f"b{index}_input_{name.lower()}": 0.0 for name in inputs(side)})
        if side == "ours":
            values[f"b{index}_clkb"] = 0.0
        values.update({f"b{index}_output{number}": VDD * bit(CODES[word], number) for number in range(ROM_BITS)})
    return values


def connections(lines):
    """{instance: (cell, {port: net})} of a port's instance lines, by the ports of each netlist."""
    found = {}
    for line in lines:
        if not line.startswith("x"):
            continue
        label, *nets, cell = line.split()
        ports = ports_of(EXTRACTED / f"{cell}.spice", cell)
        found[label] = (cell, dict(zip(ports, nets, strict=True)))
    return found


# THE ROM AND ITS CYCLES

def test_sequence_reads_each_word_in_turn_and_times_both_edges():
    assert line_bench.sequence() == [1, 0, 1, 0, 1]
    edges = line_bench.timed_edges(CODES)

    # words 5 and A differ in every bit, so each output rises once and falls once
    assert sorted((number, out_edge) for number, _, out_edge in edges) == sorted(
        (number, out_edge) for number in range(ROM_BITS) for out_edge in ("rise", "fall"))
    assert (0, 1, "rise") in edges and (1, 1, "fall") in edges


def test_words_with_one_value_in_a_bit_leave_that_bit_untimed():
    edges = line_bench.timed_edges([0x5, 0x4, 0x3, 0xC])
    assert [number for number, *_ in edges] == [0, 0]


def test_power_window_is_whole_periods_with_each_word_read_equally_often():
    begin, end = line_bench.power_window()
    cycles = (end - begin) / bench.PERIOD
    assert cycles == pytest.approx(round(cycles)) and round(cycles) % len(line_bench.READ) == 0
    reads = [word for word, fall in zip(line_bench.sequence(), line_bench.falls()) if begin <= fall < end]
    assert sorted(reads) == sorted(line_bench.READ * (len(reads) // 2))


@pytest.mark.parametrize("case, message", [("line_bench_rom_three_words.txt", "has 3 words, and the line has 4"),
                                           ("line_bench_rom_garbled.txt", "'G' is not a hexadecimal code")],
                         ids=["three words", "garbled"])
def test_a_rom_table_that_does_not_fit_stops_the_bench(case, message):
    with pytest.raises(BenchError, match=message):
        line_bench.rom_codes(CASES / case)


def test_missing_rom_table_stops_the_bench(tmp_path):
    with pytest.raises(BenchError, match="ROM table"):
        line_bench.rom_codes(tmp_path / "rom.txt")


# NETLISTS

def test_our_port_wires_drivers_words_line_ends_and_latches():
    found = connections(line_bench.our_port(CODES, netlists(line_bench.our_cells(CODES))))
    clock_cell, clock = found["xclock"]
    assert clock_cell == "peral_inv_1" and clock == {"Y": "CLKB_DRIVEN", "A": "CLK", "VDD": "VDDCLK", "VSS": "VSS"}
    for word in range(WORDS):
        assert found[f"xdriver{word}"] == ("peral_nor2_0", {"Y": f"WL{word}", "A": "CLK", "B": f"SELB{word}",
                                                            "VDD": "VDD", "VSS": "VSS"})
    on_lines = {number: [] for number in range(ROM_BITS)}
    for word, code in enumerate(CODES):
        cell, pins = found[f"xword{word}"]
        assert cell == f"peral_rom4_{code:X}" and pins["WL"] == f"WL{word}"
        for pin, net in pins.items():
            if pin.startswith("BL"):
                assert net == f"LINE{pin[2:]}"
                on_lines[int(pin[2:])].append(word)
    for number in range(ROM_BITS):
        assert on_lines[number] == [word for word, code in enumerate(CODES) if bit(code, number)]
        assert found[f"xend{number}"][1] == {"Y": f"Y{number}", "LINE": f"LINE{number}", "PRE_B": "CLKB",
                                             "VDD": "VDD", "VSS": "VSS"}
        assert found[f"xlatch{number}"][1] == {"Q": f"OUT{number}", "D": f"Y{number}", "GATE": "CLKB",
                                               "VDD": "VDD", "VSS": "VSS"}


def test_a_word_of_zero_has_no_cell():
    found = connections(line_bench.our_port([0x5, 0x0, 0x3, 0xC], netlists(line_bench.our_cells(CODES))))
    assert "xword1" not in found and "xdriver1" in found


def kit_logic(found, address):
    """The level of every net of the kit's port at an address, gate by gate."""
    nets = {"VDD": 1, "VSS": 0}
    for number in range(line_bench.address_bits()):
        nets[f"A{number}"] = bit(address, number)
        nets[f"A{number}B"] = 1 - bit(address, number)
    pending = dict(found)
    while pending:
        for label, (cell, pins) in list(pending.items()):
            given = {pin: nets.get(net) for pin, net in pins.items() if pin not in ("Y", "L_HI", "L_LO")}
            if None in given.values():
                continue
            if cell == "sg13g2_tiehi":
                nets[pins["L_HI"]] = 1
            elif cell == "sg13g2_tielo":
                nets[pins["L_LO"]] = 0
            elif cell == "sg13g2_nor2_1":
                nets[pins["Y"]] = 1 - (given["A"] | given["B"])
            elif cell == "sg13g2_a22oi_1":
                nets[pins["Y"]] = 1 - (given["A1"] & given["A2"] | given["B1"] & given["B2"])
            elif cell == "sg13g2_nand2_1":
                nets[pins["Y"]] = 1 - (given["A"] & given["B"])
            del pending[label]
    return nets


def test_kit_port_reads_every_word_at_its_address():
    found = connections(line_bench.kit_port(CODES, netlists(line_bench.KIT_CELLS)))
    for address in range(WORDS):
        nets = kit_logic(found, address)
        assert [nets[f"W{word}"] for word in range(WORDS)] == [int(word == address) for word in range(WORDS)]
        assert [nets[f"OUT{number}"] for number in range(ROM_BITS)] == [bit(CODES[address], number)
                                                                      for number in range(ROM_BITS)]


def test_kit_selects_arrive_next_to_the_aoi_output():
    found = connections(line_bench.kit_port(CODES, netlists(line_bench.KIT_CELLS)))
    for number in range(ROM_BITS):
        for half in range(2):
            _, pins = found[f"xmux{number}_{half}"]
            assert pins["A1"] == f"W{2 * half}" and pins["B2"] == f"W{2 * half + 1}"
            assert {pins["A2"], pins["B1"]} <= {f"H{number}", f"L{number}"}


def test_missing_cell_or_wrong_ports_stop_the_bench(tmp_path):
    cells = netlists(line_bench.our_cells(CODES))
    only_line_end = dict.fromkeys(cells, EXTRACTED / "peral_pchg_1.spice")
    with pytest.raises(BenchError, match="no .subckt peral_inv_1"):
        line_bench.our_port(CODES, only_line_end)
    with pytest.raises(BenchError, match="no netlist is given for peral_dlhq_1"):
        line_bench.our_port(CODES, {cell: path for cell, path in cells.items() if cell != "peral_dlhq_1"})
    wrong = tmp_path / "peral_nor2_0.spice"
    wrong.write_text(".subckt peral_nor2_0 Y A C VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="ports Y A C VDD VSS of peral_nor2_0 do not match"):
        line_bench.our_port(CODES, {**cells, "peral_nor2_0": wrong})


# WAVEFORMS

def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start) if end > start else high
    return points[-1][1]


def test_selects_move_only_while_clk_is_high():
    waves = line_bench.timing_waves("ours", VDD)
    clock = waves["CLK"]
    moved = 0
    for word in range(WORDS):
        points = waves[f"SELB{word}"]
        for (start, low), (end, high) in zip(points, points[1:]):
            if low != high:
                moved += 1
                assert level_at(clock, start) == VDD and level_at(clock, end) == VDD
    assert moved == 2 * (line_bench.CYCLES - 1)


def test_each_evaluation_selects_its_word():
    waves = line_bench.timing_waves("ours", VDD)
    kit = line_bench.timing_waves("kit", VDD)
    for word, fall in zip(line_bench.sequence(), line_bench.falls()):
        middle = fall + bench.PERIOD / 4
        assert level_at(waves["CLK"], middle) == 0.0
        assert [level_at(waves[f"SELB{other}"], middle) for other in range(WORDS)] == [
            0.0 if other == word else VDD for other in range(WORDS)]
        assert level_at(kit["A0"], middle) == VDD * bit(word, 0) and level_at(kit["A1"], middle) == 0.0
        assert level_at(kit["A0B"], middle) == VDD - level_at(kit["A0"], middle)


def test_kit_address_moves_where_clk_falls():
    kit = line_bench.timing_waves("kit", VDD)
    starts = [start for (start, low), (_, high) in zip(kit["A0"], kit["A0"][1:]) if low != high]
    assert starts == pytest.approx(line_bench.falls()[1:])
    assert line_bench.trigger("kit", 1) == ("A0", "fall") and line_bench.trigger("kit", 2) == ("A0", "rise")
    assert line_bench.trigger("ours", 1) == ("CLK", "fall")


def test_leakage_states_rest_with_clk_low_after_a_precharge():
    for word in range(WORDS):
        ours = line_bench.leakage_waves("ours", word, VDD)
        assert ours["CLK"][0] == (0.0, VDD) and ours["CLK"][-1][1] == 0.0
        assert [ours[f"SELB{other}"] for other in range(WORDS)] == [[(0.0, 0.0 if other == word else VDD)]
                                                                    for other in range(WORDS)]


def test_leakage_runs_integrate_with_gear():
    text = line_bench.deck("ours", [], [], "h", line_bench.our_inputs(), line_bench.runs("ours", CODES, VDD), VDD)
    methods = re.findall(r"^option method=(\w+)\ntran \S+ (\S+)", text, re.MULTILINE)
    assert methods == [("trap", f"{line_bench.run_end() * 1e-9:.9g}")] + [
        ("gear", f"{line_bench.HOLD_TIME * 1.001e-9:.9g}")] * WORDS


# READING

def read(side, values, tmp_path):
    return line_bench.figures_of(side, CODES, values, VDD, tmp_path)


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_worst_delay_in_either_order(side, tmp_path):
    count = len(line_bench.timed_edges(CODES))
    delays = [400.0 + 10 * index for index in range(count)]
    for order in (delays, delays[::-1]):
        figures, details = read(side, canned(side, delays=order), tmp_path)
        assert figures["tpd_ps"] == pytest.approx(400.0 + 10 * (count - 1))
        assert [delay for *_, delay in details["delays"]] == pytest.approx(order)


def test_leakage_is_the_mean_of_the_states_with_the_inputs_that_deliver(tmp_path):
    # Word 2 is selected, so SELB0 is high and delivers 2 pA; SELB2 is low and its current
    # delivers nothing. CLKB delivers 1 pA into the port.
    values = canned("ours", leakages=(100.0, 200.0, 300.0, 600.0))
    values["b3_input_selb0"] = -2e-12
    values["b3_input_selb2"] = -5e-12
    values["b3_clkb"] = 1e-12
    figures, details = read("ours", values, tmp_path)
    assert details["leakages"] == pytest.approx([100.0, 200.0, 300.0 + 2.4 + 1.2, 600.0])
    assert figures["leakage_pw"] == pytest.approx((1200.0 + 3.6) / 4)
    assert figures["power_uw"] == pytest.approx(2.0) and figures["clock_uw"] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["b0_delay_0_1", "b0_supply", "b0_clock", "b2_clkb", "b4_output3", "b0_level5_0",
                                  "b1_input_selb3"])
def test_missing_figure_stops_the_bench(name, tmp_path):
    values = canned("ours")
    del values[name]
    with pytest.raises(BenchError, match=f"no {name}, so a measurement failed"):
        read("ours", values, tmp_path)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_figure_that_is_no_number_stops_the_bench(value, tmp_path):
    values = canned("kit")
    values["b0_delay_2_2"] = value
    with pytest.raises(BenchError, match="b0_delay_2_2 is .*, not a number"):
        read("kit", values, tmp_path)


def test_garbled_ngspice_line_stops_the_bench(monkeypatch, tmp_path):
    log = "b0_supply = -1.2e-06\nb0_delay_0_1 = 4.1e-10x3\n"
    monkeypatch.setattr(bench.subprocess, "run",
                        lambda command, **_: subprocess.CompletedProcess(command, 0, stdout=log, stderr=""))
    with pytest.raises(BenchError, match="unreadable b0_delay_0_1"):
        bench.run("* deck\n", tmp_path / "run")


@pytest.mark.parametrize("index, share, fails", [(0, 0.0999, False), (0, 0.1001, True), (1, 0.0999, False),
                                                 (1, 0.1001, True)],
                         ids=["low output within", "low output past it", "high output within",
                              "high output past it"])
def test_output_off_its_level_in_a_cycle_fails(index, share, fails, tmp_path):
    # checked level 0 is OUT0 reading word 1 (0), checked level 1 is OUT1 reading word 1 (1)
    values = canned("ours")
    expected = VDD * bit(CODES[1], index)
    values[f"b0_level{index}_{index}"] = expected + share * VDD * (1 if expected == 0 else -1)
    if fails:
        with pytest.raises(BenchError, match=f"ours OUT{index} at 6 ns, reading word 1 is at"):
            read("ours", values, tmp_path)
    else:
        read("ours", values, tmp_path)


@pytest.mark.parametrize("share, fails", [(0.0999, False), (0.1001, True)])
def test_output_off_its_level_at_rest_fails(share, fails, tmp_path):
    values = canned("kit")
    values["b3_output2"] = share * VDD   # word 2 is 3, so bit 2 is 0
    if fails:
        with pytest.raises(BenchError, match="kit OUT2 resting with word 2 selected is at 0.12 V, not 0 V"):
            read("kit", values, tmp_path)
    else:
        read("kit", values, tmp_path)


# BOTH PORTS

def test_compare_shares_power_and_leakage_over_the_lines(monkeypatch, tmp_path):
    def measured(side, codes, netlists, header, vdd, folder):
        if side == "ours":
            return {"tpd_ps": 800.0, "power_uw": 8.0, "leakage_pw": 2000.0, "clock_uw": 2.0}, {}
        return {"tpd_ps": 400.0, "power_uw": 4.0, "leakage_pw": 8000.0}, {}

    monkeypatch.setattr(line_bench, "measure", measured)
    figures, _ = line_bench.compare("tt", tmp_path / "h", {}, {}, tmp_path, CODES)
    assert figures == pytest.approx({"tpd_ps": 800.0, "kit_tpd_ps": 400.0, "power_uw": 2.0, "kit_power_uw": 1.0,
                                     "leakage_pw": 500.0, "kit_leakage_pw": 2000.0, "clock_uw": 0.5,
                                     "tpd_ratio": 2.0, "power_ratio": 2.0, "leakage_ratio": 0.25})


def test_signoff_netlist_without_every_cell_prints_no_figure(tmp_path):
    # signoff's netlist holds the cells that the bench entry lists; here only the line end
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_HEADER=str(own_header("tt", tmp_path)),
                       SIGNOFF_NETLIST=str(EXTRACTED / "peral_pchg_1.spice"), SIGNOFF_DIR=str(tmp_path / "signoff"))
    result = subprocess.run([sys.executable, "-m", "peral.line_bench", "rom_line"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "no .subckt peral_inv_1" in result.stderr


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_CORNER": "ff", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, "SIGNOFF_CORNER is 'ff'"),
    ({"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": "h"}, "SIGNOFF_NETLIST not set"),
    ({}, "SIGNOFF_CORNER is None"),
], ids=["unknown corner", "no netlist", "no corner"])
def test_signoff_run_without_its_settings_fails(environment, message):
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "peral.line_bench", "rom_line"], cwd=ROOT,
                            env={**clean, **environment}, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "=" not in result.stdout
    assert message in result.stderr


def test_unknown_line_fails():
    result = subprocess.run([sys.executable, "-m", "peral.line_bench", "cam_line", "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "no line cam_line; the lines are rom_line" in result.stderr


def test_kit_netlist_missing_prints_no_figure(tmp_path):
    for cell in line_bench.our_cells(CODES):
        shutil.copy(EXTRACTED / f"{cell}.spice", tmp_path)
    result = subprocess.run([sys.executable, "-m", "peral.line_bench", "rom_line", "--corner", "tt", "--extracted",
                             str(tmp_path), "--out", str(tmp_path / "run")], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "no netlist of sg13g2_nor2_1" in result.stderr


# AGAINST THE CELLS ALONE

def isolated_deck(codes, word, header, vdd):
    """Every cell of our port on its own, each input and line pin held by its own source at its level
    with the word selected and CLK low, and every output left open. The CLK inverter is not part of
    the line."""
    line = {number: 0.0 if bit(codes[word], number) else vdd for number in range(ROM_BITS)}
    placed = []
    for other, code in enumerate(codes):
        placed.append(("peral_nor2_0", {"A": 0.0, "B": 0.0 if other == word else vdd}))
        if code:
            pins = {f"BL{number}": line[number] for number in range(ROM_BITS) if bit(code, number)}
            placed.append((f"peral_rom4_{code:X}", {**pins, "WL": vdd if other == word else 0.0}))
    for number in range(ROM_BITS):
        placed.append(("peral_pchg_1", {"LINE": line[number], "PRE_B": vdd}))
        placed.append(("peral_dlhq_1", {"D": vdd - line[number], "GATE": vdd}))
    lines = ["* our port's cells one by one", f".include {header}"]
    lines += [f".include {EXTRACTED / cell}.spice" for cell in dict.fromkeys(cell for cell, _ in placed)]
    lines += [f"vsupply VDD 0 {vdd}", "vground VSS 0 0"]
    held = {}
    for index, (cell, pins) in enumerate(placed):
        nets = []
        for port in ports_of(EXTRACTED / f"{cell}.spice", cell):
            if port in ("VDD", "VSS"):
                nets.append(port)
                continue
            nets.append(f"n{index}_{port.lower()}")
            if port in pins:
                held[f"v{index}_{port.lower()}"] = pins[port]
                lines.append(f"v{index}_{port.lower()} n{index}_{port.lower()} 0 {pins[port]:g}")
        lines.append(f"x{index} {' '.join(nets)} {cell}")
    lines += [".control", "set num_threads=1", "op", "print i(vsupply)"]
    lines += [f"print i({name})" for name in held]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", held


def isolated_leakage(codes, word, header, vdd, folder):
    """pW that the supply and the held pins deliver, from one operating point."""
    text, held = isolated_deck(codes, word, header, vdd)
    currents = printed(ngspice(text, folder), [f"i({name})" for name in ["vsupply", *held]])
    power = -vdd * currents["i(vsupply)"] - sum(level * currents[f"i({name})"] for name, level in held.items())
    return power * 1e12


@pytest.fixture(scope="module")
def line_at_ss(tmp_path_factory):
    """The bench's own run at ss, and our port's leakage in each state from the cells alone."""
    folder = tmp_path_factory.mktemp("line_ss")
    header = own_header("ss", folder)
    codes = line_bench.rom_codes()
    figures, details = line_bench.compare("ss", header, netlists(line_bench.our_cells(codes)),
                                          netlists(line_bench.KIT_CELLS), folder / "bench", codes)
    alone = [isolated_leakage(codes, word, header.resolve(), 1.08, folder / f"alone{word}") for word in range(WORDS)]
    return figures, details, alone


def test_line_leakage_is_the_sum_of_its_cells_alone(line_at_ss):
    # The line's figure is its port's mean over the states, shared over four lines. A latch left
    # closed, a wrong word selected or a share over two lines would each miss by far more than 1 %.
    figures, details, alone = line_at_ss
    print("port leakage by state, bench against cells alone (pW):",
          [(round(found), round(expected)) for found, expected in zip(details["ours"]["leakages"], alone)])
    for found, expected in zip(details["ours"]["leakages"], alone, strict=True):
        assert found == pytest.approx(expected, rel=0.01)
    assert figures["leakage_pw"] == pytest.approx(sum(alone) / WORDS / ROM_BITS, rel=0.01)


def test_line_bench_reads_the_rom_at_ss(line_at_ss):
    figures, details, _ = line_at_ss
    for side in ("ours", "kit"):
        assert len(details[side]["delays"]) == 2 * ROM_BITS
        assert {out_edge for *_, out_edge, _ in details[side]["delays"]} == {"rise", "fall"}
    assert figures["tpd_ps"] > figures["kit_tpd_ps"] > 0
    assert all(value > 0 for value in figures.values())
    assert list(figures) == [
        "tpd_ps", "kit_tpd_ps", "power_uw", "kit_power_uw", "leakage_pw", "kit_leakage_pw", "clock_uw", "tpd_ratio",
        "power_ratio", "leakage_ratio"]


def kit_liberty_leakage(text, cell, levels):
    """pW of a kit cell in one state from the kit's Liberty: the leakage_power group whose when
    holds, or cell_leakage_power for a cell without such groups."""
    start = text.index(f"cell ({cell})")
    body = text[start:text.find("cell (", start + 1)]
    groups = re.findall(r'leakage_power \(\) \{\s*value : ([-\d.e]+);\s*when : "([^"]*)";', body)
    if not groups:
        return float(re.search(r"cell_leakage_power : ([-\d.e]+)", body).group(1))
    held = []
    for value, when in groups:
        terms = when.replace("*", "&").split("&")
        if all(levels[term.lstrip("!")] == (0 if term.startswith("!") else 1) for term in terms):
            held.append(float(value))
    assert len(held) == 1, (cell, levels, groups)
    return held[0]


def test_kit_leakage_is_the_kit_liberty_sum(line_at_ss):
    # The kit's own Liberty at 1.08 V and 125 C gives each state's leakage from the same cells in
    # the same states. The states differ by about 8 % between words 0 and 1, and the bench has
    # read 1.5 % below the Liberty in each.
    figures, details, _ = line_at_ss
    text = KIT_LIBERTY_SS.read_text()
    found = connections(line_bench.kit_port(CODES, netlists(line_bench.KIT_CELLS)))
    expected = []
    for address in range(WORDS):
        nets = kit_logic(found, address)
        expected.append(sum(kit_liberty_leakage(text, cell, {pin: nets[net] for pin, net in pins.items()})
                            for cell, pins in found.values()))
    print("kit port leakage by state, bench against the kit's Liberty (pW):",
          [(round(measured), round(value)) for measured, value in zip(details["kit"]["leakages"], expected)])
    assert abs(expected[0] - expected[1]) > 0.05 * expected[0]
    for measured, value in zip(details["kit"]["leakages"], expected, strict=True):
        assert measured == pytest.approx(value, rel=0.03)
    assert figures["kit_leakage_pw"] == pytest.approx(sum(expected) / WORDS / ROM_BITS, rel=0.03)


# RECORD FOR THE DATASHEETS

def test_record_keeps_both_corners(tmp_path):
    path = tmp_path / "rom_line.json"
    line_bench.record(path, "rom_line", "tt", {"tpd_ps": 437.0}, "command")
    line_bench.record(path, "rom_line", "ss", {"tpd_ps": 719.0}, "command")
    data = json.loads(path.read_text())
    assert data["corners"]["tt"]["tpd_ps"] == 437.0 and data["corners"]["ss"]["tpd_ps"] == 719.0
    assert data["corners"]["ss"]["vdd"] == 1.08 and data["command"] == "command"


@pytest.mark.parametrize("text", ["{not json", '{"line": "read_line", "corners": {}}', "[]"])
def test_garbled_or_other_record_fails(tmp_path, text):
    path = tmp_path / "rom_line.json"
    path.write_text(text)
    with pytest.raises(line_bench.BenchError):
        line_bench.record(path, "rom_line", "tt", {"tpd_ps": 437.0}, "command")
