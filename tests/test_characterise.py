import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from peral import characterise, leakage_bench, simulation, tie_bench
from peral.bench import own_header
from peral.cells import (A22OI_1, A222OI_1, CELLS, CMP_1, DLHQ_1, INV_1, NMOS, PCHG_1, PMOS, ROM_WORDS, TIEHL,
                         input_states, legal, network)
from peral.characterise import (CharacteriseError, arcs, chosen, kept_tables, leakage_deck, mirrored, read_netlist,
                                 run, slowest, table_task)
from peral.liberty import parse
from spice_runs import InlinePool, ngspice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CHAR = ROOT / "build" / "char"
LIBERTY_TT = ROOT / "build" / "lib" / "peral_tt.lib"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
INV_HEADER = ".subckt peral_inv_1 Y A VDD VSS"
INV_DEVICES = ("X0 VSS A Y VSS sg13_lv_nmos w=0.56u l=0.13u\n"
               "X1 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u\n")


# HELPERS

def numbers(text):
    return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]


def liberty_cell(library, name):
    return next(group for group in library["groups"] if group["name"] == "cell" and group["args"] == [name])


def characterised(name, corner="tt"):
    return json.loads((CHAR / corner / f"{name}.json").read_text())


def subgroups(group, name):
    return [child for child in group["groups"] if child["name"] == name]


def timing_table(cell, related, kind):
    """index_1, index_2 and rows of one table of the arc from related to the output."""
    output = next(pin for pin in subgroups(cell, "pin") if pin["attributes"]["direction"] == "output")
    timing = next(group for group in subgroups(output, "timing") if group["attributes"]["related_pin"] == related)
    table, = subgroups(timing, kind)
    index_1, = subgroups(table, "index_1")
    index_2, = subgroups(table, "index_2")
    values, = subgroups(table, "values")
    return numbers(index_1["args"][0]), numbers(index_2["args"][0]), [numbers(row) for row in values["args"]]


def bench_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "peral.leakage_bench", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


# NETLIST

@pytest.mark.parametrize("text", [
    "lorem ipsum dolor sit amet\nconsectetur adipiscing\n",
    f".subckt sg13g2_inv_1 Y A VDD VSS\n{INV_DEVICES}.ends\n",
    f".subckt peral_inv_1 Y A VDD GND\n{INV_DEVICES}.ends\n",
    f".subckt peral_inv_1 Y B VDD VSS\n{INV_DEVICES}.ends\n",
    f".subckt peral_inv_1 Y A VDD\n{INV_DEVICES}.ends\n",
    f"{INV_HEADER}\nCw0 A VDD 1.6e-16\nCw1 A Y 1.2e-16\n.ends\n",
    f"{INV_HEADER}\n{INV_DEVICES}",
], ids=["random text", "other subckt", "ground renamed", "input renamed", "pin missing", "no device",
        "no ends"])
def test_garbled_netlist_raises(text, tmp_path):
    path = tmp_path / "peral_inv_1.spice"
    path.write_text(text)
    with pytest.raises(CharacteriseError):
        read_netlist(path, INV_1)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(CharacteriseError):
        read_netlist(tmp_path / "peral_inv_1.spice", INV_1)


def test_extracted_netlists_read():
    assert read_netlist(EXTRACTED / "peral_inv_1.spice", INV_1) == ["Y", "A", "VDD", "VSS"]
    assert sorted(read_netlist(EXTRACTED / "peral_a22oi_1.spice", A22OI_1)) == sorted(A22OI_1.pins)


# FAILED RUNS

@pytest.mark.parametrize("side", [{"A2": 0, "B1": 0, "B2": 0}, {"A2": 1, "B1": 1, "B2": 1}],
                         ids=["output held high", "output held low"])
def test_unsensitized_arc_raises(side, tmp_path):
    # one point (96.6 ps, 23.4 fF) keeps the run short
    arc = {"pin": "A1", "output": "Y", "side": side, "inverting": True}
    task = (A22OI_1.name, "tt", str(EXTRACTED / "peral_a22oi_1.spice"), arc, str(tmp_path / "arc"), [(1, 1)])
    with pytest.raises(CharacteriseError, match="measurement failed"):
        table_task(task)


def test_deck_ngspice_rejects_raises(tmp_path):
    deck = f"* broken\n.include {tmp_path / 'absent.spice'}\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(CharacteriseError):
        run(deck, tmp_path / "run")


# KIT NAME

def test_leakage_ignores_callers_kit_name(monkeypatch, tmp_path):
    netlist = EXTRACTED / "peral_inv_1.spice"
    deck = leakage_deck(INV_1, read_netlist(netlist, INV_1), netlist, "tt")
    results = {}
    for kit in ("nokit", "ihp-sg13g2"):
        monkeypatch.setenv("PDK", kit)
        results[kit] = run(deck, tmp_path / kit)
    assert results["nokit"] == results["ihp-sg13g2"]
    assert sorted(results["nokit"]) == ["r0_power", "r1_power"]
    assert all(power > 0 for power in results["nokit"].values())


# COMBINING SIDE STATES

def point(delay_rise, delay_fall, state):
    """Slew and energy carry the state's number, so the test sees whose figures were taken."""
    return {"delay_rise": delay_rise, "slew_rise": 10 + state, "energy_rise": 20 + state,
            "delay_fall": delay_fall, "slew_fall": 30 + state, "energy_fall": 40 + state}


def taken(delay_rise, rise_state, delay_fall, fall_state):
    return {"delay_rise": delay_rise, "slew_rise": 10 + rise_state, "energy_rise": 20 + rise_state,
            "delay_fall": delay_fall, "slew_fall": 30 + fall_state, "energy_fall": 40 + fall_state}


def test_slowest_first_state_slower():
    assert slowest([[point(2.0, 3.0, 1)], [point(1.0, 2.5, 2)]]) == [taken(2.0, 1, 3.0, 1)]


def test_slowest_second_state_slower():
    assert slowest([[point(1.0, 2.5, 1)], [point(2.0, 3.0, 2)]]) == [taken(2.0, 2, 3.0, 2)]


def test_slowest_rise_and_fall_from_different_states():
    assert slowest([[point(2.0, 1.0, 1)], [point(1.0, 2.0, 2)]]) == [taken(2.0, 1, 2.0, 2)]
    assert slowest([[point(1.0, 2.0, 1)], [point(2.0, 1.0, 2)]]) == [taken(2.0, 2, 2.0, 1)]


def test_slowest_per_grid_point():
    tables = [[point(2.0, 2.0, 1), point(1.0, 1.0, 1)], [point(1.0, 1.0, 2), point(2.0, 2.0, 2)]]
    assert slowest(tables) == [taken(2.0, 1, 2.0, 1), taken(2.0, 2, 2.0, 2)]


def test_slowest_equal_delays_keeps_one_state():
    combined, = slowest([[point(1.5, 1.5, 1)], [point(1.5, 1.5, 2)]])
    assert combined["delay_rise"] == combined["delay_fall"] == 1.5
    assert (combined["slew_rise"] - 10, combined["energy_rise"] - 20) in ((1, 1), (2, 2))
    assert (combined["slew_fall"] - 30, combined["energy_fall"] - 40) in ((1, 1), (2, 2))


def test_slowest_without_tables_raises():
    with pytest.raises(CharacteriseError):
        slowest([])


def test_slowest_tables_of_different_sizes_raise():
    with pytest.raises(CharacteriseError):
        slowest([[point(1.0, 1.0, 1), point(1.0, 1.0, 1)], [point(1.0, 1.0, 2)]])


# ARCS

def test_a22oi_arcs_are_the_sensitizing_states():
    pairs = {"A1": ("A2", "B1", "B2"), "A2": ("A1", "B1", "B2"), "B1": ("B2", "A1", "A2"), "B2": ("B1", "A1", "A2")}
    expected = set()
    for pin, (partner, *others) in pairs.items():
        # the partner enables the input, and the other pair must not hold Y low
        for values in ((0, 0), (0, 1), (1, 0)):
            side = dict(zip(others, values), **{partner: 1})
            expected.add((pin, tuple(sorted(side.items()))))
    found = arcs(A22OI_1)
    assert len(found) == 12
    assert {(arc["pin"], tuple(sorted(arc["side"].items()))) for arc in found} == expected
    assert all(arc["inverting"] and arc["output"] == "Y" for arc in found)


def test_inverter_arc():
    assert arcs(INV_1) == [{"pin": "A", "output": "Y", "side": {}, "inverting": True}]


def test_a222oi_has_nine_side_states_a_pin():
    found = arcs(A222OI_1)
    assert len(found) == 54
    for pin in A222OI_1.inputs:
        sides = [arc["side"] for arc in found if arc["pin"] == pin]
        assert len(sides) == 9
        # the pin's own partner in its AND term is always high
        term = {"A1": "A2", "A2": "A1", "B1": "B2", "B2": "B1", "C1": "C2", "C2": "C1"}[pin]
        assert all(side[term] == 1 for side in sides)
    assert all(arc["inverting"] for arc in found)


def test_compare_arcs_move_each_pair_together():
    found = arcs(CMP_1)
    assert len(found) == 8
    for arc in found:
        assert arc["partner"] == {"D": "DN", "DN": "D", "S": "SN", "SN": "S"}[arc["pin"]]
        assert arc["partner"] not in arc["side"] and arc["pin"] not in arc["side"]
        assert arc["side"] in input_states(CMP_1, list(arc["side"]))
        assert len(set(arc["side"].values())) == 2
    # with the search bit high, Y follows D, so each pin is inverting in one state and not in the other
    assert {"pin": "D", "output": "Y", "side": {"S": 1, "SN": 0}, "inverting": False, "partner": "DN"} in found
    assert {"pin": "D", "output": "Y", "side": {"S": 0, "SN": 1}, "inverting": True, "partner": "DN"} in found


def test_compare_leakage_deck_holds_only_legal_states(tmp_path):
    text = leakage_deck(CMP_1, ["Y", "D", "DN", "S", "SN", "VDD", "VSS"], tmp_path / "cell.spice", "tt")
    assert text.count("\nop\n") == 4
    assert legal(CMP_1) == "(D ^ DN) & (S ^ SN)"
    assert legal(CMP_1) in (ROOT / "signoff" / "peral.toml").read_text()


def test_ranking_runs_take_a_wider_step(tmp_path):
    arc = arcs(A222OI_1)[0]
    ports = ["Y", "A1", "A2", "B1", "B2", "C1", "C2", "VDD", "VSS"]
    plain = simulation.timing_deck(A222OI_1, ports, tmp_path / "cell.spice", "tt", arc, [(0, 0)])
    wide = simulation.timing_deck(A222OI_1, ports, tmp_path / "cell.spice", "tt", arc, [(0, 0)], 4)
    step = simulation.step(simulation.LOADS[0])
    assert f"tran {step:.6g}n " in plain and f"tran {4 * step:.6g}n " in wide


def test_pair_moves_the_other_way_in_the_timing_deck(tmp_path):
    arc = arcs(CMP_1)[0]
    text = simulation.timing_deck(CMP_1, ["Y", "D", "DN", "S", "SN", "VDD", "VSS"], tmp_path / "cell.spice", "tt",
                                  arc, [(0, 0)])
    rising, = [line for line in text.splitlines() if line.startswith("vin ")]
    falling, = [line for line in text.splitlines() if line.startswith("vpartner ")]
    assert rising.startswith("vin D 0 pwl(0 0 {t1} 0 {t1+ramp} {vsupply}")
    assert falling.startswith("vpartner DN 0 pwl(0 {vsupply} {t1} {vsupply} {t1+ramp} 0")
    assert "vside_DN" not in text and "vside_D " not in text


def test_complement_line_reads_its_partner_run():
    arc = {"pin": "D", "output": "Y", "side": {"S": 1, "SN": 0}, "inverting": False, "partner": "DN"}
    point = {"delay_rise": 1.0, "delay_fall": 2.0, "charge_rise": 3.0, "charge_fall": 4.0,
             "partner_charge_rise": 5.0, "partner_charge_fall": 6.0}
    result = mirrored({"arc": arc, "table": [point]})
    assert result["arc"] == {"pin": "DN", "output": "Y", "side": {"S": 1, "SN": 0}, "inverting": True, "partner": "D"}
    assert result["table"] == [{"delay_rise": 1.0, "delay_fall": 2.0, "charge_rise": 5.0, "charge_fall": 6.0}]
    del point["partner_charge_fall"]
    with pytest.raises(CharacteriseError):
        mirrored({"arc": arc, "table": [point]})


def test_partner_charge_is_read_for_its_own_edges(tmp_path, monkeypatch):
    # window 1: D rises and DN falls; window 2 the other way
    arc = arcs(CMP_1)[0]
    values = {}
    for index in range(len(simulation.GRID)):
        for edge in ("rise", "fall"):
            for figure in ("delay", "slew"):
                values[f"r{index}_{figure}_{edge}"] = 1e-10
            values.update({f"r{index}_supply_{edge}": 0.0, f"r{index}_static_{edge}": 0.0})
        values.update({f"r{index}_input_rise": -1e-15, f"r{index}_input_fall": 2e-15,
                       f"r{index}_partner_rise": 3e-15, f"r{index}_partner_fall": -4e-15})
    monkeypatch.setattr(simulation, "run", lambda deck, folder: values)
    monkeypatch.setattr(simulation, "read_netlist", lambda netlist, cell: ["Y", "D", "DN", "S", "SN", "VDD", "VSS"])
    point = table_task(("peral_cmp_1", "tt", "cell.spice", arc, str(tmp_path)))["table"][0]
    assert point["charge_rise"] == pytest.approx(1e-15) and point["charge_fall"] == pytest.approx(2e-15)
    assert point["partner_charge_fall"] == pytest.approx(3e-15) and point["partner_charge_rise"] == pytest.approx(4e-15)


# SIDE STATES OF A WIDE CELL

def corner_run(pin, delays, slews=None):
    """A state's run at the grid corners: (rise, fall) delay at each, and the slews, by default the delays."""
    slews = slews or delays
    return {"arc": {"pin": pin}, "table": [{"delay_rise": rise, "delay_fall": fall, "slew_rise": rise_slew,
                                            "slew_fall": fall_slew}
                                           for (rise, fall), (rise_slew, fall_slew) in zip(delays, slews)]}


def test_chosen_keeps_the_slowest_at_each_corner_and_edge():
    # state 0 is slowest rising at the first corner, state 2 falling at the last, state 1 nowhere
    runs = [corner_run("A1", [(5, 1), (3, 1)]), corner_run("A1", [(4, 2), (2, 2)]), corner_run("A1", [(1, 3), (1, 4)])]
    assert chosen(runs) == [0, 2]
    assert chosen(runs[::-1]) == [0, 2]


def test_chosen_corner_and_edge_winners_in_both_orders():
    # rise: the first state wins at one corner and the second at the other; fall: the second everywhere
    first = corner_run("A1", [(2, 1), (1, 1)])
    second = corner_run("A1", [(1, 2), (2, 2)])
    assert chosen([first, second]) == [0, 1]
    assert chosen([second, first]) == [0, 1]
    # and one state slowest at both corners for both edges leaves one table
    slow = corner_run("A1", [(3, 3), (3, 3)])
    assert chosen([first, slow, second]) == [1]
    assert chosen([slow, first, second]) == [0]


# The faster state leads rising at the first corner only, and every other delay of the slower one is
# 0.5 to 0.67 percent above it.
FASTER = [(100.0, 200.0), (300.0, 400.0)]


@pytest.mark.parametrize("slower, slews, dropped", [
    ([(99.05, 201.0), (302.0, 402.0)], None, True),
    ([(98.95, 201.0), (302.0, 402.0)], None, False),
    ([(99.5, 210.0), (302.0, 402.0)], None, False),
    ([(99.5, 201.0), (302.0, 402.0)], [(99.5, 205.0), (302.0, 402.0)], False),
], ids=["just inside", "just outside", "rise within and fall not", "delays within and a slew not"])
def test_chosen_drops_a_state_within_one_percent(slower, slews, dropped):
    faster, slower = corner_run("A1", FASTER), corner_run("A1", slower, slews)
    assert chosen([faster, slower]) == ([1] if dropped else [0, 1])
    assert chosen([slower, faster]) == ([0] if dropped else [0, 1])


def test_chosen_keeps_one_of_equal_states():
    state = corner_run("A1", FASTER)
    assert chosen([state, corner_run("A1", FASTER)]) == [0]


def test_chosen_compares_with_kept_states_only():
    # Each state leads somewhere, and the middle one is within 1 percent of both others, which are
    # further apart. The slowest is kept and the middle dropped, so the fastest is kept in any order.
    runs = {"slow": [(100.0, 101.6), (101.6, 100.9)], "middle": [(100.8, 100.8), (100.8, 101.0)],
            "fast": [(101.2, 100.0), (100.0, 100.5)]}
    for order in itertools.permutations(runs):
        kept = chosen([corner_run("A1", runs[name]) for name in order])
        assert sorted(order[number] for number in kept) == ["fast", "slow"], order


@pytest.mark.parametrize("runs", [
    [],
    [corner_run("A1", [(1, 1)]), corner_run("A1", [(1, 1), (2, 2)])],
    [corner_run("A1", [])],
    [{"arc": {"pin": "A1"}}],
    ["not a run"],
    [{"arc": {"pin": "A1"}, "table": [{"delay_rise": 1.0, "delay_fall": 1.0, "slew_rise": 1.0}]}],
    [corner_run("A1", [(1, 1)]), corner_run("A1", [(1, float("nan"))])],
    [corner_run("A1", [(1, 1)]), corner_run("A1", [(1, -1)])],
    [corner_run("A1", [(1, 1)]), corner_run("A1", [(1, None)])],
], ids=["no run", "uneven", "empty table", "no table", "text", "slew missing", "nan", "negative", "none"])
def test_chosen_fails_on_missing_or_garbled_runs(runs):
    with pytest.raises(CharacteriseError):
        chosen(runs)


def test_kept_tables_number_each_state_as_its_arc(tmp_path):
    found = {}
    for number, arc in enumerate(arcs(A222OI_1)):
        # state 4 of each pin slowest rising, state 7 slowest falling, everywhere
        rank = number % 9
        point = {"delay_rise": 1 + (rank == 4), "delay_fall": 1 + (rank == 7), "slew_rise": 1, "slew_fall": 1}
        found[f"corners{number}"] = {"arc": arc, "table": [point] * len(simulation.GRID_CORNERS)}
    tasks = kept_tables(A222OI_1, "tt", "cell.spice", tmp_path, found)
    assert [key for _, _, key, _, _ in tasks] == [f"arc{pin * 9 + rank}" for pin in range(6) for rank in (4, 7)]
    # whole tables at the table step
    assert all(len(argument) == 5 for *_, argument in tasks)
    del found["corners0"]
    with pytest.raises(CharacteriseError):
        kept_tables(A222OI_1, "tt", "cell.spice", tmp_path, {key: value for key, value in found.items()
                                                              if value["arc"]["pin"] != "A1"})


# PROGRESS

def fake_table(task):
    # rise slowest with the most side inputs high, fall with the fewest
    _, _, _, arc, _, *rest = task
    high = sum(arc["side"].values())
    table = []
    for i, j in (rest[0] if rest else simulation.GRID):
        scale = 1 + i + j
        table.append({"delay_rise": (1 + high / 10) * scale, "delay_fall": (2 - high / 10) * scale,
                      "slew_rise": scale, "slew_fall": scale, "energy_rise": 1.0, "energy_fall": 1.0,
                      "charge_rise": 1e-15, "charge_fall": 1e-15})
    return {"arc": arc, "table": table}


def test_progress_line_as_each_cell_and_corner_finishes(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(characterise, "ProcessPoolExecutor", InlinePool)
    monkeypatch.setattr(characterise, "read_netlist", lambda netlist, cell: None)
    monkeypatch.setattr(characterise, "table_task", fake_table)
    monkeypatch.setattr(characterise, "leakage_task", lambda task: [{"state": {}, "power": 1.0}])
    # the latch as one search of five decks and its leakage
    monkeypatch.setattr(characterise.sequential, "tasks", lambda name, corner, netlist, base: [
        ("capture_rise", lambda argument: {"decks": 5}, None), ("leakage", lambda argument: [], None)])
    monkeypatch.setattr(characterise.sequential, "combine", lambda cell, corner, found: {"runs": {"capture_rise": 9}})

    names = [INV_1.name, A222OI_1.name, DLHQ_1.name]
    summary, _ = characterise.characterise(names, ["tt", "ss"], 1, out=tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 6
    form = re.compile(r"(\S+) at (\w+): (\d+) of (\d+) decks( \((\d+) chosen tables\))? in \d+\.\d s of runs, "
                      r"done at \d+\.\d s")
    counts = {}
    for line in lines:
        match = form.fullmatch(line)
        assert match, line
        name, corner, done, planned, _, tables = match.groups()
        counts[(name, corner)] = (int(done), int(planned), tables and int(tables))

    # the wide cell: 54 corner runs, one table each for the slowest rise and fall of every pin, leakage
    for corner in ("tt", "ss"):
        assert counts[(INV_1.name, corner)] == (2, 2, None)
        assert counts[(A222OI_1.name, corner)] == (67, 67, 12)
        assert counts[(DLHQ_1.name, corner)] == (6, 6, None)
        assert summary[(A222OI_1.name, corner)] == "67 ngspice decks"
        assert summary[(DLHQ_1.name, corner)] == "6 ngspice decks, 9 transient runs"
        data = json.loads((tmp_path / corner / f"{A222OI_1.name}.json").read_text())
        assert [len(pin["tabulated"]) for pin in data["pins"].values()] == [2] * 6


# ONE-POINT COMPARISONS

def test_inverter_pin_capacitance_by_hand():
    # Kit values (sg13g2_moslv_parm.lib, PSP 103, factors 1 in mos_tt): epsroxo 3.9 and toxo = toxovo
    # 2.2404 nm (nmos) and 1.9704 nm (pmos), so Cox is 15.41 and 17.53 fF/um2. The model takes lap,
    # 29.423 nm (nmos) and 25.254 nm (pmos), off each end of the drawn gate, so the channel is
    # W (L - 2 lap); each end adds an overlap W lov, with lov = lap - 9 nm (nmos) and lap - 8.85 nm
    # (pmos) because the extracted netlist sets pre_layout=0.
    permittivity = 3.9 * 8.8541878e-12 * 1e9                   # fF/um
    kit = {NMOS: (2.2404e-3, 29.423e-3, 9.0e-3), PMOS: (1.9704e-3, 25.254e-3, 8.85e-3)}   # um
    assert "pre_layout=0" in (EXTRACTED / "peral_inv_1.spice").read_text()

    hand = 0.0
    for device in network(INV_1).devices:
        oxide, lap, reduction = kit[device.model]
        capacitance = permittivity / oxide                       # fF/um2
        channel = device.width * (device.length - 2 * lap) * capacitance
        overlap = 2 * device.width * (lap - reduction) * capacitance
        hand += channel + overlap
    assert hand == pytest.approx(2.817, abs=0.01)

    # The hand number leaves out the Miller effect on the drain overlap, about 0.5 fF of wiring on A,
    # fringe fields and the part of the swing where a channel is not inverted; they partly cancel.
    pin = characterised(INV_1.name)["pins"]["A"]
    for figure in ("rise_capacitance", "fall_capacitance"):
        assert pin[figure] * 1000 == pytest.approx(hand, rel=0.35)


def test_a222oi_liberty_holds_the_slowest_of_all_nine_states(tmp_path):
    # Every side state of A1 tabulated at slow slew and light load (1.263 ns, 1 fF), a point where
    # no corner run was made: the Liberty, built from the states chosen at the corners, must hold
    # the slowest of all nine.
    i, j = 5, 0
    cell = liberty_cell(parse(LIBERTY_TT.read_text()), A222OI_1.name)
    delays = {"rise": [], "fall": []}
    for number, arc in enumerate(arc for arc in arcs(A222OI_1) if arc["pin"] == "A1"):
        point, = table_task((A222OI_1.name, "tt", str(EXTRACTED / f"{A222OI_1.name}.spice"), arc,
                             str(tmp_path / f"state{number}"), [(i, j)]))["table"]
        for edge in delays:
            delays[edge].append(point[f"delay_{edge}"])
    assert len(delays["rise"]) == 9

    # the states spread far wider than the tolerance, and the slowest differs between the edges
    for edge in ("rise", "fall"):
        *_, rows = timing_table(cell, "A1", f"cell_{edge}")
        slowest_delay = max(delays[edge])
        assert rows[i][j] == pytest.approx(slowest_delay, rel=0.01), edge
        assert slowest_delay - min(delays[edge]) > 0.05 * slowest_delay
    assert (max(range(9), key=delays["rise"].__getitem__) != max(range(9), key=delays["fall"].__getitem__))


def test_inverter_delay_by_own_transient(tmp_path):
    library = parse(LIBERTY_TT.read_text())
    assert library["attributes"]["time_unit"] == "1ns"
    assert subgroups(library, "capacitive_load_unit")[0]["args"] == ["1", "pf"]
    cell = liberty_cell(library, INV_1.name)
    i, j = 6, 1
    slews, loads, rise_rows = timing_table(cell, "A", "cell_rise")
    *_, fall_rows = timing_table(cell, "A", "cell_fall")
    slew, load = slews[i], loads[j]
    table = {"rise": rise_rows[i][j], "fall": fall_rows[i][j]}

    # straight ramps whose 20 to 80 percent time is the slew
    ramp = slew / 0.6
    settle = 3.0 + 50.0 * load
    start = 0.2
    back = start + ramp + settle
    end = back + ramp + settle
    ports = re.search(r"^\.subckt\s+peral_inv_1\s+(.*)$", (EXTRACTED / "peral_inv_1.spice").read_text(),
                      re.MULTILINE).group(1).split()
    nodes = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    deck = "\n".join([
        "* inverter delay bench",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        f".include {EXTRACTED / 'peral_inv_1.spice'}",
        "vdd vdd 0 1.2",
        "vss vss 0 0",
        f"va a 0 pwl(0 0 {start}n 0 {start + ramp:.6g}n 1.2 {back:.6g}n 1.2 {back + ramp:.6g}n 0)",
        f"xinv {' '.join(nodes[port] for port in ports)} peral_inv_1",
        f"cload y 0 {load}p",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {end:.6g}n",
        "meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1",
        "meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    log = ngspice(deck, tmp_path)
    delays = {}
    for edge in ("rise", "fall"):
        match = re.search(rf"^{edge}_delay\s*=\s*(\S+)", log, re.MULTILINE)
        assert match, log
        delays[edge] = float(match.group(1)) * 1e9

    for edge in ("rise", "fall"):
        tolerance = max(0.05 * delays[edge], 0.002)
        assert table[edge] == pytest.approx(delays[edge], abs=tolerance), edge
    assert abs(delays["rise"] - delays["fall"]) > 2 * max(0.05 * delays["fall"], 0.002)


def test_leakage_bench_state_matches_liberty(tmp_path):
    results = leakage_bench.simulate(A22OI_1, EXTRACTED / "peral_a22oi_1.spice", "tt", tmp_path)
    bench = {leakage_bench.label(state): power for state, power in results}["A1&!A2&B1&!B2"]
    library = parse(LIBERTY_TT.read_text())
    assert library["attributes"]["leakage_power_unit"] == "1pW"
    groups = [group for group in subgroups(liberty_cell(library, A22OI_1.name), "leakage_power")
              if group["attributes"]["when"] == "A1&!A2&B1&!B2"]
    assert len(groups) == 1
    assert float(groups[0]["attributes"]["value"]) * 1e-12 == pytest.approx(bench, rel=0.02)
    assert bench > 0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_rom_word_leakage_by_one_device(corner, tmp_path):
    # with WL low each bit line leaks through one off 0.15 um NMOS, about 3 pA at tt and 23 pA at ss
    settings = leakage_bench.CORNERS[corner]
    vdd = settings["vdd"]
    deck = (f"* one off ROM device at {corner}\n.lib cornerMOSlv.lib {settings['section']}\n.temp {settings['temp']}\n"
            f"vdrain drain 0 {vdd}\nxdevice drain 0 0 0 sg13_lv_nmos w=0.15u l=0.13u\n"
            ".control\nset num_threads=1\nop\nprint i(vdrain)\nquit\n.endc\n.end\n")
    current = -float(re.search(r"i\(vdrain\) = (\S+)", ngspice(deck, tmp_path / "device"))[1])
    assert current == pytest.approx({"tt": 3e-12, "ss": 23e-12}[corner], rel=0.2)
    for cell in ROM_WORDS:
        results = leakage_bench.simulate(cell, EXTRACTED / f"{cell.name}.spice", corner, tmp_path / cell.name)
        power = {leakage_bench.label(state): power for state, power in results}["!WL"]
        assert power == pytest.approx(len(cell.outputs) * vdd * current, rel=0.05), cell.name


# TIE CELL

def test_tie_cell_is_characterised_by_its_leakage_alone(tmp_path):
    characterise.characterise([TIEHL.name], ["tt"], 1, extracted=EXTRACTED, out=tmp_path)
    data = json.loads((tmp_path / "tt" / f"{TIEHL.name}.json").read_text())
    assert data["levels"] == {"HI": 1, "LO": 0}
    assert [state["state"] for state in data["leakage"]] == [{}]
    assert "pins" not in data and "slews" not in data
    assert sorted(path.name for path in (tmp_path / "tt" / TIEHL.name).iterdir()) == ["leakage"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tie_leakage_matches_the_tie_bench(corner, tmp_path):
    # the bench writes its own deck, with the corner's own model header and its own supply source
    netlist = EXTRACTED / f"{TIEHL.name}.spice"
    (state,) = characterise.leakage_task((TIEHL.name, corner, str(netlist), str(tmp_path / "char")))
    vdd = characterise.CORNERS[corner]["vdd"]
    figures = tie_bench.levels(TIEHL.name, netlist, own_header(corner, tmp_path), vdd, tmp_path / "bench")
    assert state["power"] == pytest.approx(figures["leakage_pw"], rel=0.01)
    assert state["power"] > 0


def test_tie_cell_off_its_levels_raises(tmp_path):
    # HI and LO swapped inside the subcircuit, so the port named HI sits low
    title, subckt, body = (EXTRACTED / f"{TIEHL.name}.spice").read_text().split("\n", 2)
    body = body.replace("HI", "SWAP").replace("LO", "HI").replace("SWAP", "LO")
    netlist = tmp_path / f"{TIEHL.name}.spice"
    netlist.write_text(f"{title}\n{subckt}\n{body}")
    assert read_netlist(netlist, TIEHL) == ["HI", "LO", "VDD", "VSS"]
    with pytest.raises(CharacteriseError, match="has HI at .* V, not 1.2 V"):
        characterise.leakage_task((TIEHL.name, "tt", str(netlist), str(tmp_path / "run")))


def test_tie_data_with_two_states_raises():
    states = [{"state": {}, "power": 9.5}, {"state": {}, "power": 9.6}]
    with pytest.raises(CharacteriseError, match="2 leakage states"):
        characterise.combine_tie(TIEHL, "tt", states)


# LEAKAGE BENCH

@pytest.mark.parametrize("liberty, failed", [(102.1, True), (101.9, False), (97.9, True), (98.1, False)])
def test_bench_limit(liberty, failed):
    bench = [({"A": 0}, 100e-12), ({"A": 1}, 200e-12)]
    entries = [("!A", liberty * 1e-12), ("A", 200e-12)]
    rows, result = leakage_bench.compare(INV_1, bench, entries)
    assert result is failed
    assert max(row[3] for row in rows) == pytest.approx(abs(liberty - 100) / 100)


def test_bench_missing_state_fails():
    rows, failed = leakage_bench.compare(INV_1, [({"A": 0}, 1e-11), ({"A": 1}, 2e-11)], [("A", 2e-11)])
    assert failed
    assert ("!A", 1e-11, None, math.inf) in rows


@pytest.mark.parametrize("entries", [[("!A", 1e-11), ("A", 2e-11), ("A", 2e-11)],
                                     [("!A", 1e-11), ("A", 2e-11), ("B", 2e-11)],
                                     [("!A", 1e-11), ("A&!A", 2e-11)]],
                         ids=["repeated", "unknown pin", "pin twice"])
def test_bench_odd_state_fails(entries):
    _, failed = leakage_bench.compare(INV_1, [({"A": 0}, 1e-11), ({"A": 1}, 2e-11)], entries)
    assert failed


@pytest.mark.parametrize("cell, dropped", [(PCHG_1, "LINE&PRE_B&!Y"), (ROM_WORDS[0], "!WL")],
                         ids=["line end", "rom word"])
def test_bench_missing_line_state_fails(cell, dropped):
    bench = [(state, 1e-11) for state in leakage_bench.cell_states(cell)]
    entries = [(leakage_bench.label(state), 1e-11) for state, _ in bench]
    assert not leakage_bench.compare(cell, bench, entries)[1]
    rows, failed = leakage_bench.compare(cell, bench, [entry for entry in entries if entry[0] != dropped])
    assert failed
    assert (dropped, 1e-11, None, math.inf) in rows


# a stack pulling against the precharge device is no state of the line
@pytest.mark.parametrize("extra", [("LINE&PRE_B&!Y", 1e-11), ("!LINE&!PRE_B&Y", 1e-11), ("LINE&!PRE_B", 1e-11)],
                         ids=["repeated", "fight", "no output"])
def test_bench_odd_line_end_state_fails(extra):
    bench = [(state, 1e-11) for state in leakage_bench.cell_states(PCHG_1)]
    entries = [(leakage_bench.label(state), 1e-11) for state, _ in bench]
    assert leakage_bench.compare(PCHG_1, bench, entries + [extra])[1]


@pytest.mark.parametrize("cell", [replace(PCHG_1, function={"Y": "LINE"}), replace(PCHG_1, inouts=()),
                                  replace(ROM_WORDS[0], pulldowns={name: "VDD" for name in ROM_WORDS[0].outputs}),
                                  replace(ROM_WORDS[0], pulldowns={ROM_WORDS[0].outputs[0]: "WL"})],
                         ids=["line not inverted", "no line pin", "pull-down off a supply", "output left out"])
def test_bench_garbled_line_cell_raises(cell):
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.cell_states(cell)


def test_bench_line_end_off_its_state_raises(tmp_path):
    # Y and LINE swapped inside the subcircuit, so the source holds the sense output and the
    # precharged line shows on the port named Y
    title, subckt, body = (EXTRACTED / f"{PCHG_1.name}.spice").read_text().split("\n", 2)
    body = re.sub(r"\b(Y|LINE)\b", lambda match: {"Y": "LINE", "LINE": "Y"}[match[1]], body)
    netlist = tmp_path / f"{PCHG_1.name}.spice"
    netlist.write_text(f"{title}\n{subckt}\n{body}")
    with pytest.raises(leakage_bench.BenchError, match="LINE&!PRE_B&!Y: Y sits at"):
        leakage_bench.simulate(PCHG_1, netlist, "tt", tmp_path / "run")


def test_bench_passes_on_the_liberty(tmp_path):
    result = bench_cli(LIBERTY_TT, "--corner", "tt", "--out", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    # one line a leakage state of each logic cell, six each for the latch and the clock gate, three for
    # the line-end cell, two for each ROM word, and the summary
    states = sum(len(input_states(cell)) for cell in CELLS.values() if cell.function and not cell.precharge)
    words = [cell.name for cell in CELLS.values() if cell.pulldowns]
    assert words
    assert len(lines) == states + 6 + 6 + 3 + 2 * len(words) + 1
    assert sum(line.startswith(f"{PCHG_1.name} tt ") for line in lines) == 3
    assert sorted(line.split()[0] for line in lines if " tt !WL: " in line) == sorted(words)
    assert lines[-1].startswith("worst difference")


def test_bench_fails_on_an_edited_state(tmp_path):
    text = LIBERTY_TT.read_text()
    edited = text.replace("value : 28.4537;", "value : 29.31;")      # 3 percent up on !A
    assert edited != text
    path = tmp_path / "peral_tt.lib"
    path.write_text(edited)
    result = bench_cli(path, "--corner", "tt", "--out", tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1].startswith("worst difference 3.0")


def test_bench_fails_on_an_edited_line_end_state(tmp_path):
    text = LIBERTY_TT.read_text()
    block = re.compile(r'(      value : )(\S+)(;\n      when : "LINE&PRE_B&!Y";)')
    edited = block.sub(lambda match: f"{match[1]}{float(match[2]) * 1.03:.6g}{match[3]}", text)
    assert edited != text
    path = tmp_path / "peral_tt.lib"
    path.write_text(edited)
    result = bench_cli(path, "--corner", "tt", "--out", tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1].startswith("worst difference 3.0")
    assert f"at {PCHG_1.name} LINE&PRE_B&!Y" in result.stdout.splitlines()[-1]


@pytest.mark.parametrize("when", ["A1&!A2&B1&!B2", "LINE&PRE_B&!Y", "!WL"])
def test_bench_fails_on_a_missing_state(when, tmp_path):
    text = LIBERTY_TT.read_text()
    edited = re.sub(rf'    leakage_power \(\) \{{\n      value : \S+;\n      when : "{re.escape(when)}";\n    \}}\n',
                    "", text)
    assert edited != text
    path = tmp_path / "peral_tt.lib"
    path.write_text(edited)
    result = bench_cli(path, "--corner", "tt", "--out", tmp_path / "run")
    assert result.returncode != 0
    assert re.search(rf" tt {re.escape(when)}: bench \S+ pW, missing or repeated", result.stdout)


@pytest.mark.parametrize("garble", ["words", "truncated"])
def test_bench_fails_on_a_garbled_liberty(garble, tmp_path):
    text = LIBERTY_TT.read_text()
    path = tmp_path / "peral_tt.lib"
    path.write_text("not a Liberty at all\n" if garble == "words" else text[:text.index("  cell (peral_a22oi_1)")])
    result = bench_cli(path, "--corner", "tt", "--out", tmp_path / "run")
    assert result.returncode != 0


def test_bench_fails_at_the_wrong_corner(tmp_path):
    result = bench_cli(LIBERTY_TT, "--corner", "ss", "--out", tmp_path)
    assert result.returncode != 0


def test_bench_fails_without_netlists(tmp_path):
    result = bench_cli(LIBERTY_TT, "--corner", "tt", "--extracted", tmp_path, "--out", tmp_path / "run")
    assert result.returncode != 0


def test_bench_fails_when_ngspice_fails(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(EXTRACTED / "peral_a22oi_1.spice", extracted)
    text = (EXTRACTED / "peral_inv_1.spice").read_text().replace("sg13_lv_nmos", "sg13_lv_absent")
    (extracted / "peral_inv_1.spice").write_text(text)
    result = bench_cli(LIBERTY_TT, "--corner", "tt", "--extracted", extracted, "--out", tmp_path / "run")
    assert result.returncode != 0
    assert "ngspice" in result.stderr
