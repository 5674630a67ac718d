import dataclasses
import os
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy
import pytest

from peral import bench, expression
from peral.bench import BenchError, arcs, measure, own_header
from peral.cells import A22OI_1, A222OI_1, CELLS, CMP_1, DLCLKP_1, DLHQ_1, INV_1
from peral.liberty import parse
from peral.study.latch import interpolate

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY_TT = ROOT / "lib" / "peral_tt.lib"


# HELPERS

def liberty_group(library, cell, pin, kind, related=None):
    cell_group, = [group for group in library["groups"] if group["name"] == "cell" and group["args"] == [cell]]
    pin_group, = [group for group in cell_group["groups"] if group["name"] == "pin" and group["args"] == [pin]]
    found, = [group for group in pin_group["groups"] if group["name"] == kind
              and (related is None or group["attributes"].get("related_pin") == related)]
    return cell_group, found


def table(group, kind):
    found, = [child for child in group["groups"] if child["name"] == kind]
    return found


def canned(cell, delays, powers, leakages):
    """What ngspice would print for the inverter: delays per arc and edge, powers and leakage runs,
    each leakage run with its output at the level of its state."""
    values = {}
    for index, (rise, fall) in enumerate(delays):
        values.update({f"b{index}_delay_rise": rise * 1e-12, f"b{index}_delay_fall": fall * 1e-12,
                       f"b{index}_time_rise": 50e-12, f"b{index}_time_fall": 40e-12})
    base = len(delays)
    for offset, power in enumerate(powers):
        values[f"b{base + offset}_supply"] = -power * 1e-6 / 1.2
    base += len(powers)
    for offset, (leakage, (state, stored)) in enumerate(zip(leakages, bench.leakage_states(cell), strict=True)):
        values[f"b{base + offset}_supply"] = -leakage * 1e-12 / 1.2
        values[f"b{base + offset}_output"] = 1.2 * bench.output_level(cell, state, stored)
        for pin in cell.inputs:
            values[f"b{base + offset}_input_{pin.lower()}"] = 0.0
    return values


# WHAT IS MEASURED

def test_arcs_of_the_aoi_are_its_sensitizing_states():
    found = arcs(A22OI_1)
    assert len(found) == 12
    assert ("A1", {"A2": 1, "B1": 0, "B2": 1}) in found
    assert ("A1", {"A2": 0, "B1": 0, "B2": 0}) not in found


def test_latch_arcs_are_d_with_gate_high_and_gate():
    assert arcs(DLHQ_1) == [("D", {"GATE": 1}), ("GATE", {})]


def test_latch_leakage_states_are_the_six_that_exist():
    found = bench.leakage_states(DLHQ_1)
    assert len(found) == 6
    assert all(stored == state["D"] for state, stored in found if state["GATE"])
    assert sum(1 for state, _ in found if not state["GATE"]) == 4


def test_clock_gate_arc_is_clk_with_gate_high():
    assert arcs(DLCLKP_1) == [("CLK", {"GATE": 1})]
    waves, end, starts, output = bench.arc_run(DLCLKP_1, "CLK", {"GATE": 1}, 1.2)
    assert waves["GATE"] == [(0.0, 1.2)]
    assert [level for _, level in waves["CLK"]] == [0.0, 0.0, 1.2, 1.2, 0.0]
    assert output == "GCLK" and starts == (0.2, 0.2 + bench.SETTLE)


def test_clock_gate_leakage_states_are_the_six_that_exist():
    found = bench.leakage_states(DLCLKP_1)
    assert found == [({"CLK": 0, "GATE": 0}, 0), ({"CLK": 0, "GATE": 1}, 1),
                     ({"CLK": 1, "GATE": 0}, 0), ({"CLK": 1, "GATE": 0}, 1),
                     ({"CLK": 1, "GATE": 1}, 0), ({"CLK": 1, "GATE": 1}, 1)]
    assert [state for state, _ in found if not state["CLK"]] == [{"CLK": 0, "GATE": 0}, {"CLK": 0, "GATE": 1}]
    assert [bench.output_level(DLCLKP_1, state, stored) for state, stored in found] == [0, 0, 0, 1, 0, 1]


def test_clock_gate_leakage_runs_write_the_enable_before_clk_rises():
    held = [({"CLK": 1, "GATE": 0}, 1), ({"CLK": 0, "GATE": 1}, 1)]
    (high, end, _, _), (low, _, _, _) = bench.leakage_runs(DLCLKP_1, held, 1.2)
    assert end == pytest.approx(bench.HOLD_TIME * 1.001)

    # GATE holds 1 through the rise of CLK and falls only once CLK is high
    assert high["GATE"][:2] == [(0.0, 1.2), (0.5, 1.2)] and high["GATE"][-1][1] == 0.0
    assert high["CLK"][:2] == [(0.0, 0.0), (0.2, 0.0)] and high["CLK"][-1] == (0.2 + bench.ramp(), 1.2)
    assert high["CLK"][-1][0] < high["GATE"][1][0]
    assert {level for _, level in low["CLK"]} == {0.0}
    assert {level for _, level in low["GATE"]} == {1.2}


def test_clock_gate_power_runs():
    runs = bench.power_runs(DLCLKP_1, 1.2)
    assert [(pin, side) for pin, side, _ in runs] == [("CLK", {"GATE": 1}), ("CLK", {"GATE": 0}), ("GATE", {"CLK": 0})]
    for pin, side, waves in runs:
        (other,) = side
        assert waves[other] == [(0.0, 1.2 * side[other])]
        rises = [time for (time, low), (_, high) in zip(waves[pin], waves[pin][1:]) if high > low]
        assert rises == pytest.approx([0.2, 0.2 + bench.PERIOD, 0.2 + 2 * bench.PERIOD])


def test_power_runs_toggle_each_input_in_its_following_states():
    runs = bench.power_runs(A22OI_1, 1.2)
    assert len(runs) == 12
    assert {pin for pin, _, _ in runs} == set(A22OI_1.inputs)
    gate = [side for pin, side, _ in bench.power_runs(DLHQ_1, 1.2) if pin == "GATE"]
    assert gate == [{"D": 0}, {"D": 1}]


# PAIRED INPUTS

KIT_COMPARE = bench.KIT_DESCRIPTIONS["cmp_1"]
KIT_PINS = {"D": "A1", "SN": "A2", "DN": "B1", "S": "B2"}


def complementary(first, second, vdd):
    """Two PWL waveforms sum to vdd at every corner of either, and so everywhere between."""
    times = sorted({time for time, _ in first} | {time for time, _ in second})
    level = [numpy.interp(times, *zip(*points)) for points in (first, second)]
    return numpy.allclose(level[0] + level[1], vdd, rtol=0, atol=1e-12)


def cmp_deck(arc_delays, powers, leakages, monkeypatch, tmp_path):
    decks = []

    def canned_run(text, folder):
        decks.append(text)
        return canned(CMP_1, arc_delays, powers, leakages)

    monkeypatch.setattr(bench, "run", canned_run)
    figures, details = measure(CMP_1, "peral_cmp_1", EXTRACTED / "peral_cmp_1.spice", tmp_path / "h", 1.2, tmp_path)
    return figures, details, decks[0]


def test_compare_cell_moves_each_true_line_in_its_legal_states():
    assert arcs(CMP_1) == [("D", {"S": 0, "SN": 1}), ("D", {"S": 1, "SN": 0}),
                           ("S", {"D": 0, "DN": 1}), ("S", {"D": 1, "DN": 0})]
    assert bench.toggled(CMP_1) == arcs(CMP_1)


def test_kit_compare_cell_is_driven_as_ours():
    found = arcs(KIT_COMPARE)
    assert found == [("A1", {"A2": 0, "B2": 1}), ("A1", {"A2": 1, "B2": 0}),
                     ("B2", {"A1": 0, "B1": 1}), ("B2", {"A1": 1, "B1": 0})]
    translated = {(KIT_PINS[pin], tuple(sorted((KIT_PINS[name], level) for name, level in side.items())))
                  for pin, side in arcs(CMP_1)}
    assert translated == {(pin, tuple(sorted(side.items()))) for pin, side in found}
    ours, kit = (expression.parse(next(iter(cell.function.values()))) for cell in (CMP_1, KIT_COMPARE))
    for state, _ in bench.leakage_states(CMP_1):
        translated = {KIT_PINS[name]: level for name, level in state.items()}
        assert expression.evaluate(ours, state) == expression.evaluate(kit, translated)


def test_three_word_mux_and_its_kit_cell_arcs():
    found = arcs(A222OI_1)
    assert len(found) == 54
    assert all(sum(1 for pin, _ in found if pin == name) == 9 for name in A222OI_1.inputs)
    kit = arcs(bench.KIT_DESCRIPTIONS["a222oi_1"])
    assert len(kit) == 21
    assert sum(1 for pin, _ in kit if pin == "C1") == 9
    assert len(bench.leakage_states(A222OI_1)) == 64


def test_compare_cell_leaks_in_its_four_legal_states():
    for cell in (CMP_1, KIT_COMPARE):
        found = [state for state, _ in bench.leakage_states(cell)]
        assert len(found) == 4
        assert all(state[true] != state[complement] for state in found for true, complement in cell.pairs)


@pytest.mark.parametrize("cell", [CMP_1, KIT_COMPARE], ids=["ours", "kit"])
def test_a_pair_moves_on_complementary_ramps(cell):
    runs = [bench.arc_run(cell, pin, side, 1.2)[0] for pin, side in arcs(cell)]
    runs += [waves for _, _, waves in bench.power_runs(cell, 1.2)]
    assert len(runs) == 8
    for waves in runs:
        for true, complement in cell.pairs:
            assert complementary(waves[true], waves[complement], 1.2), (true, complement)
    moved = [pin for waves in runs for pin in cell.inputs if len(waves[pin]) > 1]
    assert sorted(moved) == sorted(4 * [pin for pair in cell.pairs for pin in pair])


def test_one_rail_alone_is_not_complementary():
    true = [(0.0, 0.0), (0.2, 0.0), (0.2 + bench.ramp(), 1.2)]
    assert complementary(true, bench.complement(true, 1.2), 1.2)
    assert not complementary(true, [(0.0, 1.2)], 1.2)
    assert not complementary(true, [(0.0, 1.2), (0.201, 1.2), (0.201 + bench.ramp(), 0.0)], 1.2)


def test_compare_deck_triggers_on_the_true_line(monkeypatch, tmp_path):
    # With S high the output follows D, and with D high it follows S, so the rise of the true line
    # times the rise of Y there.
    figures, details, text = cmp_deck([(60.0, 50.0), (70.0, 55.0), (65.0, 52.0), (58.0, 51.0)],
                                      [2.0, 2.5, 2.25, 2.1], [90.0, 110.0, 100.0, 120.0], monkeypatch, tmp_path)
    assert "meas tran b0_delay_fall trig v(D) val=0.6 rise=1 targ v(Y) val=0.6 fall=1" in text
    assert "meas tran b1_delay_rise trig v(D) val=0.6 rise=1 targ v(Y) val=0.6 rise=1" in text
    assert "meas tran b2_delay_fall trig v(S) val=0.6 rise=1 targ v(Y) val=0.6 fall=1" in text
    assert "meas tran b3_delay_rise trig v(S) val=0.6 rise=1 targ v(Y) val=0.6 rise=1" in text
    assert "trig v(DN)" not in text and "trig v(SN)" not in text
    assert figures["tpd_ps"] == pytest.approx(70.0)
    assert figures["power_uw"] == pytest.approx(2.5)
    assert figures["leakage_pw"] == pytest.approx(105.0)
    assert [pin for pin, _, _ in details["powers"]] == ["D", "D", "S", "S"]


@pytest.mark.parametrize("pairs", [(("D", "DX"), ("S", "SN")), (("D",), ("S", "SN")), ("D", "DN"),
                                   (("D", "D"), ("S", "SN")), (("D", "DN"), ("DN", "S"))],
                         ids=["pin the cell lacks", "one pin", "not nested", "same pin twice", "pin in two pairs"])
def test_garbled_pair_stops_the_bench(pairs):
    cell = dataclasses.replace(CMP_1, pairs=pairs)
    with pytest.raises(BenchError, match="pair"):
        arcs(cell)
    with pytest.raises(BenchError, match="pair"):
        bench.leakage_states(cell)


def test_latch_with_a_pair_stops_the_bench():
    with pytest.raises(BenchError, match="only a logic cell of one output can have paired inputs"):
        arcs(dataclasses.replace(DLHQ_1, pairs=(("D", "GATE"),)))


def test_illegal_leakage_state_is_refused(tmp_path):
    with pytest.raises(BenchError, match="is not a leakage state of the cell"):
        bench.leakage(CMP_1, "peral_cmp_1", EXTRACTED / "peral_cmp_1.spice", tmp_path / "h", 1.2, tmp_path,
                      [({"D": 1, "DN": 1, "S": 0, "SN": 1}, None)])


def described(cell, name, netlist, header, vdd, folder):
    """A stand-in for measure that only connects the description and lists its arcs."""
    bench.checked_ports(cell, netlist, name)
    return {"tpd_ps": 10.0 * len(arcs(cell)), "power_uw": 1.0, "leakage_pw": 1.0}, {}


def test_compare_bench_drives_the_kit_by_its_own_description(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "measure", described)
    figures = bench.compare("cmp_1", "tt", tmp_path / "h", EXTRACTED / "peral_cmp_1.spice",
                            EXTRACTED / "sg13g2_a22oi_1.spice", tmp_path)
    assert figures["tpd_ps"] == figures["kit_tpd_ps"] == 40.0
    figures = bench.compare("a22oi_1", "tt", tmp_path / "h", EXTRACTED / "peral_a22oi_1.spice",
                            EXTRACTED / "sg13g2_a22oi_1.spice", tmp_path)
    assert figures["kit_tpd_ps"] == 120.0


def test_kit_without_its_pairs_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "measure", described)
    unpaired = dataclasses.replace(KIT_COMPARE, pairs=())
    monkeypatch.setitem(bench.KIT_DESCRIPTIONS, "cmp_1", unpaired)
    with pytest.raises(BenchError, match="has 0 input pairs and peral_cmp_1 2"):
        bench.compare("cmp_1", "tt", tmp_path / "h", EXTRACTED / "peral_cmp_1.spice",
                      EXTRACTED / "sg13g2_a22oi_1.spice", tmp_path)

    # with no description the kit cell would be connected by our pin names
    monkeypatch.delitem(bench.KIT_DESCRIPTIONS, "cmp_1")
    with pytest.raises(BenchError, match="are not the pins Y D DN S SN VDD VSS"):
        bench.compare("cmp_1", "tt", tmp_path / "h", EXTRACTED / "peral_cmp_1.spice",
                      EXTRACTED / "sg13g2_a22oi_1.spice", tmp_path)


# PICKING THE WORST

@pytest.mark.parametrize("delays, expected", [
    ([(61.0, 52.0), (48.0, 70.5)], 70.5),
    ([(48.0, 70.5), (61.0, 52.0)], 70.5),
    ([(80.25, 52.0), (48.0, 70.5)], 80.25),
], ids=["second arc falls slowest", "first arc falls slowest", "a rise is slowest"])
def test_worst_delay_of_unequal_arcs(delays, expected, monkeypatch, tmp_path):
    cell = A22OI_1
    timed = arcs(cell)[:len(delays)]
    monkeypatch.setattr(bench, "arcs", lambda _: timed)
    toggles = bench.power_runs(cell, 1.2)[:2]
    monkeypatch.setattr(bench, "power_runs", lambda *_: toggles)
    monkeypatch.setattr(bench, "run", lambda *_: canned(cell, delays, [2.5, 3.25], [100.0] * 16))
    figures, details = measure(cell, "peral_a22oi_1", EXTRACTED / "peral_a22oi_1.spice", tmp_path / "h", 1.2, tmp_path)
    assert figures["tpd_ps"] == pytest.approx(expected)
    assert len(details["delays"]) == 2 * len(delays)


@pytest.mark.parametrize("powers", [[2.5, 3.25], [3.25, 2.5]], ids=["second", "first"])
def test_largest_power_in_either_order(powers, monkeypatch, tmp_path):
    cell = A22OI_1
    timed = arcs(cell)[:1]
    toggles = bench.power_runs(cell, 1.2)[:2]
    monkeypatch.setattr(bench, "arcs", lambda _: timed)
    monkeypatch.setattr(bench, "power_runs", lambda *_: toggles)
    monkeypatch.setattr(bench, "run", lambda *_: canned(cell, [(60.0, 50.0)], powers, [100.0] * 16))
    figures, _ = measure(cell, "peral_a22oi_1", EXTRACTED / "peral_a22oi_1.spice", tmp_path / "h", 1.2, tmp_path)
    assert figures["power_uw"] == pytest.approx(3.25)


def test_latch_leakage_is_the_mean_of_its_hold_states(monkeypatch, tmp_path):
    cell = DLHQ_1
    toggles = bench.power_runs(cell, 1.2)[:1]
    monkeypatch.setattr(bench, "arcs", lambda _: [("D", {"GATE": 1})])
    monkeypatch.setattr(bench, "power_runs", lambda *_: toggles)
    hold = [100.0, 200.0, 300.0, 400.0]
    monkeypatch.setattr(bench, "run", lambda *_: canned(cell, [(60.0, 50.0)], [3.0], hold + [1000.0, 1000.0]))
    figures, _ = measure(cell, "peral_dlhq_1", EXTRACTED / "peral_dlhq_1.spice", tmp_path / "h", 1.2, tmp_path)
    assert figures["leakage_pw"] == pytest.approx(250.0)
    assert figures["leakage_all_pw"] == pytest.approx(500.0)


@pytest.mark.parametrize("leakages, low, every", [
    ([100.0, 300.0, 1000.0, 2000.0, 4000.0, 8000.0], 200.0, 2566.6666667),
    ([8000.0, 4000.0, 2000.0, 1000.0, 300.0, 100.0], 6000.0, 2566.6666667),
], ids=["low states least", "low states most"])
def test_clock_gate_leakage_means(leakages, low, every, monkeypatch, tmp_path):
    cell = DLCLKP_1
    monkeypatch.setattr(bench, "run", lambda *_: canned(cell, [(120.0, 130.0)], [3.4, 0.4, 1.7], leakages))
    figures, details = measure(cell, "peral_dlclkp_1", EXTRACTED / "peral_dlclkp_1.spice", tmp_path / "h", 1.2,
                               tmp_path)
    assert figures["leakage_pw"] == pytest.approx(every)
    assert figures["leakage_clk_low_pw"] == pytest.approx(low)
    assert figures["tpd_ps"] == pytest.approx(130.0)
    assert figures["power_uw"] == pytest.approx(3.4)
    assert details["leakages"] == pytest.approx(leakages)


@pytest.mark.parametrize("index, level, expected", [(3, 0.05, "not 1.2 V"), (1, 1.15, "not 0 V"), (4, 0.2, "not 0 V")],
                         ids=["enable lost with CLK high", "GCLK high with CLK low", "GCLK partly up"])
def test_clock_gate_output_at_the_wrong_level_fails(index, level, expected, monkeypatch, tmp_path):
    values = canned(DLCLKP_1, [(120.0, 130.0)], [3.4, 0.4, 1.7], [150.0] * 6)
    first = len(arcs(DLCLKP_1)) + len(bench.toggled(DLCLKP_1))
    values[f"b{first + index}_output"] = level
    monkeypatch.setattr(bench, "run", lambda *_: values)
    with pytest.raises(BenchError, match=f"has its output at {level:.3g} V, {expected}"):
        measure(DLCLKP_1, "peral_dlclkp_1", EXTRACTED / "peral_dlclkp_1.spice", tmp_path / "h", 1.2, tmp_path)


def test_leakage_alone_takes_the_clock_gate_states(monkeypatch, tmp_path):
    asked = [({"GATE": 0, "CLK": 1}, 1), ({"CLK": 0, "GATE": 1}, 1), ({"CLK": 1, "GATE": 0}, 1)]
    values = {}
    for index, (power, level) in enumerate([(150.0, 1.2), (140.0, 0.0)]):
        values.update({f"b{index}_supply": -power * 1e-12 / 1.2, f"b{index}_output": level,
                       f"b{index}_input_gate": 0.0, f"b{index}_input_clk": 0.0})
    monkeypatch.setattr(bench, "run", lambda *_: values)
    found = bench.leakage(DLCLKP_1, "peral_dlclkp_1", EXTRACTED / "peral_dlclkp_1.spice", tmp_path / "h", 1.2,
                          tmp_path, asked)
    assert found == pytest.approx({bench.state_key({"CLK": 1, "GATE": 0}, 1): 150.0,
                                   bench.state_key({"CLK": 0, "GATE": 1}, 1): 140.0})

    values["b0_output"] = 0.0
    with pytest.raises(BenchError, match="has its output at 0 V, not 1.2 V"):
        bench.leakage(DLCLKP_1, "peral_dlclkp_1", EXTRACTED / "peral_dlclkp_1.spice", tmp_path / "h", 1.2,
                      tmp_path, asked)
    with pytest.raises(BenchError, match="with stored 0 is not a leakage state"):
        bench.leakage(DLCLKP_1, "peral_dlclkp_1", EXTRACTED / "peral_dlclkp_1.spice", tmp_path / "h", 1.2,
                      tmp_path, [({"CLK": 0, "GATE": 1}, 0)])


def test_clock_gate_compare_prints_the_clk_low_ratio(monkeypatch, tmp_path):
    def measured(cell, name, netlist, header, vdd, folder):
        scale = 1.0 if name.startswith("peral_") else 2.0
        figures = {"tpd_ps": 100.0 * scale, "power_uw": 3.0 * scale, "leakage_pw": 150.0 * scale}
        if cell.clock_gate:
            figures["leakage_clk_low_pw"] = 140.0 * scale ** 2
        return figures, {}

    monkeypatch.setattr(bench, "measure", measured)
    figures = bench.compare("dlclkp_1", "tt", tmp_path / "h", tmp_path / "ours", tmp_path / "kit", tmp_path)
    assert figures["kit_leakage_clk_low_pw"] == pytest.approx(560.0)
    assert figures["leakage_clk_low_ratio"] == pytest.approx(0.25)
    assert figures["leakage_ratio"] == pytest.approx(0.5)
    assert "leakage_clk_low_ratio" not in bench.compare("inv_1", "tt", tmp_path / "h", tmp_path / "ours",
                                                        tmp_path / "kit", tmp_path)


def test_kit_clock_gate_is_connected_by_name():
    ports = bench.checked_ports(DLCLKP_1, EXTRACTED / "sg13g2_lgcp_1.spice", "sg13g2_lgcp_1")
    assert ports == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    text = bench.deck("sg13g2_lgcp_1", (["GATE", "CLK"], ["GCLK"]), ports, "h", "n", [], 1.2)
    assert "xdut GCLK CLK GATE VDD VSS sg13g2_lgcp_1" in text


def test_word_line_driver_and_its_kit_cell_share_pins_and_arcs():
    ours, kit = bench.BENCHES["nor2_0"]
    assert "nor2_0" not in bench.KIT_DESCRIPTIONS
    cell = CELLS[ours]
    for name, netlist in ((ours, EXTRACTED / f"{ours}.spice"), (kit, EXTRACTED / f"{kit}.spice")):
        assert bench.checked_ports(cell, netlist, name) == ["Y", "A", "B", "VDD", "VSS"]
    assert arcs(cell) == [("A", {"B": 0}), ("B", {"A": 0})]
    assert len(bench.leakage_states(cell)) == 4


def test_missing_figure_stops_the_bench(monkeypatch, tmp_path):
    values = canned(INV_1, [(60.0, 50.0)], [1.7], [30.0, 60.0])
    del values["b0_delay_fall"]
    monkeypatch.setattr(bench, "run", lambda *_: values)
    with pytest.raises(BenchError, match="no b0_delay_fall, so a measurement failed"):
        measure(INV_1, "peral_inv_1", EXTRACTED / "peral_inv_1.spice", tmp_path / "h", 1.2, tmp_path)


def test_nothing_measured_is_an_error():
    with pytest.raises(BenchError, match="no delay was measured"):
        bench.worst([], "delay")


# FAILURES IN NGSPICE

def test_measure_that_fails_in_ngspice_stops_the_bench(monkeypatch, tmp_path):
    # a 1 nF load keeps the output from reaching its measuring points inside the run
    monkeypatch.setattr(bench, "LOAD", 1e-9)
    header = own_header("tt", tmp_path)
    with pytest.raises(BenchError, match="failed"):
        measure(INV_1, "peral_inv_1", EXTRACTED / "peral_inv_1.spice", header, 1.2, tmp_path / "run")


def test_missing_kit_netlist_stops_the_bench(tmp_path):
    header = own_header("tt", tmp_path)
    with pytest.raises(BenchError, match="no netlist of sg13g2_inv_1"):
        bench.compare("inv_1", "tt", header, EXTRACTED / "peral_inv_1.spice", tmp_path / "nokit.spice", tmp_path)


def test_signoff_run_without_kit_netlist_prints_no_figure(tmp_path):
    header = own_header("tt", tmp_path)
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(EXTRACTED / "peral_inv_1.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "peral.bench", "inv_1", "--extracted", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "no netlist of sg13g2_inv_1" in result.stderr


def test_unknown_corner_stops_the_bench(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="ff", SIGNOFF_HEADER="x", SIGNOFF_NETLIST="x")
    result = subprocess.run([sys.executable, "-m", "peral.bench", "inv_1"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_CORNER" in result.stderr


@pytest.mark.parametrize("names", [["inv_1", "a22oi_1"], []], ids=["two benches", "no bench"])
def test_signoff_run_names_exactly_one_bench(names, tmp_path):
    header = own_header("tt", tmp_path)
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(EXTRACTED / "peral_inv_1.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "peral.bench", *names], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "name one bench of inv_1, a22oi_1, dlhq_1" in result.stderr


# AGAINST OUR LIBERTY

def slowest_at_grid_point(cell, monkeypatch, tmp_path):
    """The bench at 96.6 ps and 23.4 fF, a point of the tables: the slowest delay of each moved pin
    and output edge, and a function that reads a pin's Liberty entry there."""
    monkeypatch.setattr(bench, "SLEW", 0.0966)
    monkeypatch.setattr(bench, "LOAD", 23.4e-15)
    _, details = measure(cell, cell.name, EXTRACTED / f"{cell.name}.spice", own_header("tt", tmp_path), 1.2,
                         tmp_path / "run")
    found = {}
    for pin, _, out_edge, delay in details["delays"]:
        found[(pin, out_edge)] = max(delay, found.get((pin, out_edge), delay))
    library = parse(LIBERTY_TT.read_text())

    def entry(pin, out_edge):
        _, timing = liberty_group(library, cell.name, "Y", "timing", pin)
        expected, _ = interpolate(table(timing, f"cell_{out_edge}"), (0.0966, 0.0234), pin)
        return expected * 1000

    return found, entry


def test_bench_delays_equal_the_liberty_at_a_grid_point(monkeypatch, tmp_path):
    # Each pin's slowest state per edge is the table entry. The AOI's rise and fall differ by about
    # a quarter there, so a swapped edge shows.
    found, entry = slowest_at_grid_point(A22OI_1, monkeypatch, tmp_path)
    for pin in A22OI_1.inputs:
        for out_edge in ("rise", "fall"):
            assert found[(pin, out_edge)] == pytest.approx(entry(pin, out_edge), rel=0.02), (pin, out_edge)


def test_paired_bench_delays_equal_the_liberty_at_a_grid_point(monkeypatch, tmp_path):
    # The bench moves D with DN and S with SN, and the Liberty's tables of both lines of a pair
    # must hold the bench's slowest state per edge.
    found, entry = slowest_at_grid_point(CMP_1, monkeypatch, tmp_path)
    for pin, complement in CMP_1.pairs:
        for out_edge in ("rise", "fall"):
            for line in (pin, complement):
                assert found[(pin, out_edge)] == pytest.approx(entry(line, out_edge), rel=0.02), (line, out_edge)
        # a swapped edge would show
        assert abs(found[(pin, "rise")] - found[(pin, "fall")]) > 0.04 * found[(pin, "fall")], pin


def test_bench_power_is_cv2f_and_the_liberty_energy(tmp_path):
    # P = C V^2 f + (rise_power + fall_power) f + leakage, with the energies interpolated at the
    # bench's 50 ps and 10 fF. At tt the load's share is 1.44 uW and the cell's about 0.28 uW.
    figures, details = measure(INV_1, "peral_inv_1", EXTRACTED / "peral_inv_1.spice", own_header("tt", tmp_path),
                               1.2, tmp_path / "run")
    library = parse(LIBERTY_TT.read_text())
    cell, power = liberty_group(library, "peral_inv_1", "Y", "internal_power", "A")
    energy = sum(interpolate(table(power, kind), (0.05, 0.010), kind)[0] for kind in ("rise_power", "fall_power"))
    frequency = 1e8
    expected = (10e-15 * 1.2 ** 2 * frequency + energy * 1e-12 * frequency
                + float(cell["attributes"]["cell_leakage_power"]) * 1e-12) * 1e6
    assert figures["power_uw"] == pytest.approx(expected, rel=0.03)
    assert 10e-15 * 1.2 ** 2 * frequency * 1e6 < 0.9 * figures["power_uw"]


# CLOCK GATE AGAINST A HAND DECK

HAND_DECK = """* peral_dlclkp_1 by hand: GATE high, one CLK pulse of 50 ps edges into 10 fF
.include $header
.include $netlist
vvdd VDD 0 1.2
vvss VSS 0 0
vgate GATE 0 1.2
vclk CLK 0 pulse(0 1.2 1n 83.333p 83.333p 3n 20n)
xdut GCLK GATE CLK VDD VSS peral_dlclkp_1
cload GCLK 0 10f
.control
set num_threads=1
tran 1p 8n
meas tran b0_rise trig v(CLK) val=0.6 rise=1 targ v(GCLK) val=0.6 rise=1
meas tran b0_fall trig v(CLK) val=0.6 fall=1 targ v(GCLK) val=0.6 fall=1
meas tran b0_high integ i(vvdd) from=0.5n to=3.5n
meas tran b0_low integ i(vvdd) from=3.5n to=6.5n
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def clock_gate_tt(tmp_path_factory):
    """The bench's own figures of the extracted clock gate at tt, and the hand deck's."""
    folder = tmp_path_factory.mktemp("clock_gate_tt")
    header = own_header("tt", folder)
    netlist = EXTRACTED / "peral_dlclkp_1.spice"
    figures, details = measure(DLCLKP_1, "peral_dlclkp_1", netlist, header, 1.2, folder / "bench")
    text = Template(HAND_DECK).substitute(header=header.resolve(), netlist=netlist.resolve())
    return figures, details, bench.run(text, folder / "hand")


def test_clock_gate_delays_match_the_hand_deck(clock_gate_tt):
    # GCLK falls about 3.4 ps later than it rises at this point, more than twice the 1 percent
    # tolerance, so a swapped edge fails.
    figures, details, hand = clock_gate_tt
    found = {edge: delay for pin, side, edge, delay in details["delays"]}
    assert [(pin, side) for pin, side, *_ in details["delays"]] == [("CLK", {"GATE": 1})] * 2
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx(hand[f"b0_{edge}"] * 1e12, rel=0.01), edge
    assert abs(hand["b0_rise"] - hand["b0_fall"]) > 2.5e-12
    assert figures["tpd_ps"] == pytest.approx(max(found.values()))


def test_clock_gate_power_is_cv2f_and_the_hand_energy(clock_gate_tt):
    # One CLK cycle draws C V^2 for the load and the cell's own internal energy; the 100 MHz run with
    # GATE high must average to their sum times f. The cell's leakage adds under 0.2 nW.
    figures, details, hand = clock_gate_tt
    frequency = 1e8
    load = 10e-15 * 1.2 ** 2
    internal = -1.2 * (hand["b0_high"] + hand["b0_low"]) - load
    print(f"internal energy {internal * 1e15:.3f} fJ per cycle, load {load * 1e15:.3f} fJ")
    assert internal > 0.2 * load
    (toggling,) = [power for pin, side, power in details["powers"] if pin == "CLK" and side == {"GATE": 1}]
    assert toggling == pytest.approx((load + internal) * frequency * 1e6, rel=0.02)
    assert figures["power_uw"] == pytest.approx(toggling)
