import json
import sys
from pathlib import Path

import pytest

from peral import clock_gate, sequential
from peral.cells import DLCLKP_1
from peral.simulation import CAPACITANCE_POINT, CORNERS, LOADS, SLEWS, read_netlist
from peral.clock_gate import (PASSIVE, capture_run, combine, gate_states, judge, start_range, stored_enables,
                              width_run)
from peral.sequential import CONSTRAINT_SLEWS

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_sequential import crossing  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "peral_dlclkp_1.spice"
CHAR = ROOT / "build" / "char"
VDD = 1.2


# JUDGING A RUN

def test_setup_works_within_a_tenth_of_the_supply():
    assert judge("setup", 1.08, 1.2, 0.0, VDD, VDD)[0]
    assert not judge("setup", 1.079, 1.2, 0.0, VDD, VDD)[0]
    assert judge("setup", 0.12, 0.12, 0.0, 0.0, VDD)[0]
    assert not judge("setup", 0.121, 0.121, 0.0, 0.0, VDD)[0]


def test_setup_of_a_low_enable_fails_on_a_half_glitch():
    assert judge("setup", 0.0, 0.599, 0.0, 0.0, VDD)[0]
    assert not judge("setup", 0.0, 0.6, 0.0, 0.0, VDD)[0]


@pytest.mark.parametrize("new, highest, lowest, works", [
    (VDD, 0.599, 0.0, True),
    (VDD, 0.6, 0.0, False),
    (0.0, VDD, 0.601, True),
    (0.0, VDD, 0.6, False),
], ids=["low kept", "low half", "high kept", "high half"])
def test_hold_fails_when_gclk_moves_half_its_swing(new, highest, lowest, works):
    assert judge("hold", VDD - new, highest, lowest, new, VDD)[0] is works


def test_setup_margin_follows_gclk_read_early():
    works, margin = judge("setup", 1.2, 1.2, 0.0, VDD, VDD, early=0.84)
    assert works and margin == pytest.approx(0.2)
    # a low enable takes the smaller of the early distance and the glitch
    works, margin = judge("setup", 0.0, 0.36, 0.0, 0.0, VDD, early=0.12)
    assert works and margin == pytest.approx(0.2)
    works, margin = judge("setup", 0.0, 0.12, 0.0, 0.0, VDD, early=0.36)
    assert works and margin == pytest.approx(0.2)


def test_margins_grow_toward_working():
    assert judge("setup", 1.2, 1.2, 0.0, VDD, VDD)[1] > judge("setup", 1.0, 1.2, 0.0, VDD, VDD)[1]
    assert judge("hold", 0.0, 0.1, 0.0, VDD, VDD)[1] > judge("hold", 0.0, 0.5, 0.0, VDD, VDD)[1]


def test_start_ranges_are_ordered():
    for figure in ("setup", "hold"):
        low, high = start_range(figure, 0.3, 0.03, 4.2)
        assert low < high


# WAVEFORMS

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [0.137, -0.052])
def test_capture_run_moves_gate_offset_before_clk_rises(edge, offset):
    waves, close, end, new = capture_run(DLCLKP_1, edge, 0.51636, 0.0186, offset, VDD)
    clock_rise = crossing(waves["CLK"], VDD / 2, rising=True)
    gate_move = crossing(waves["GATE"], VDD / 2, rising=edge == "rise")
    assert clock_rise == pytest.approx(close, abs=1e-9)
    assert clock_rise - gate_move == pytest.approx(offset, abs=1e-9)
    assert new == (VDD if edge == "rise" else 0.0)
    assert waves["GATE"][0][1] == VDD - new and waves["CLK"][0][1] == 0.0
    assert end > max(time for time, _ in waves["GATE"] + waves["CLK"])
    assert (waves["GATE"][2][0] - waves["GATE"][1][0]) * 0.6 == pytest.approx(0.51636)


@pytest.mark.parametrize("phase", ["high", "low"])
@pytest.mark.parametrize("width", [0.9, 0.25], ids=["trapezoid", "triangle"])
def test_width_run_pulse_is_width_at_half_supply(phase, width):
    waves, end = width_run(DLCLKP_1, phase, 0.3294, width, VDD)
    clock = waves["CLK"]
    pulse = clock[-4:]
    first = crossing(pulse, VDD / 2, rising=phase == "high")
    second = crossing(pulse[1:], VDD / 2, rising=phase == "low")
    assert second - first == pytest.approx(width, abs=2e-4)
    assert end > clock[-1][0]
    if phase == "low":
        # the enable is stored low by a first CLK rise, then GATE rises before the low pulse
        assert crossing(clock, VDD / 2, rising=True) < crossing(waves["GATE"], VDD / 2, rising=True) < pulse[0][0]
    else:
        assert waves["GATE"] == [(0.0, VDD)]


# STATES

def test_clock_gate_has_six_states():
    states = gate_states(DLCLKP_1)
    assert len(states) == 6
    assert len({tuple(sorted(state.items())) for state in states}) == 6
    assert [state for state in states if not state["CLK"]] == [{"CLK": 0, "GATE": 0, "GCLK": 0},
                                                               {"CLK": 0, "GATE": 1, "GCLK": 0}]
    assert all(state["GCLK"] == stored for state, stored in zip(states, stored_enables(DLCLKP_1)) if state["CLK"])
    assert all(state["GATE"] == stored for state, stored in zip(states, stored_enables(DLCLKP_1))
               if not state["CLK"])


def test_passive_cases_leave_gclk_still():
    assert set(PASSIVE) == {"GATE_low", "GATE_stored0", "GATE_stored1", "CLK_disabled"}
    assert PASSIVE["CLK_disabled"][2] == 0


# COMBINING

def outcomes(charge_clock=6e-15, charge_gate=(2e-15, 1.4e-15, 1.6e-15)):
    point = {"delay_rise": 0.1, "slew_rise": 0.08, "energy_rise": 0.01, "delay_fall": 0.12, "slew_fall": 0.06,
             "energy_fall": 0.012, "charge_rise": charge_clock, "charge_fall": charge_clock}
    found = {"clock": {"table": [dict(point) for _ in range(len(SLEWS) * len(LOADS))]}}
    for case, charge in zip(("GATE_low", "GATE_stored0", "GATE_stored1"), charge_gate):
        found[f"passive_{case}"] = {"table": [{"energy_rise": 0.001, "energy_fall": 0.002, "charge_rise": charge,
                                               "charge_fall": charge} for _ in SLEWS], "runs": len(SLEWS)}
    found["passive_CLK_disabled"] = {"table": [{"energy_rise": -0.002, "energy_fall": 0.007, "charge_rise": 7e-15,
                                                "charge_fall": 7e-15} for _ in SLEWS], "runs": len(SLEWS)}
    size = len(CONSTRAINT_SLEWS)
    square = [[0.1] * size for _ in range(size)]
    for edge in ("rise", "fall"):
        found[f"capture_{edge}"] = {"setup": square, "hold": square, "runs": 40, "searches": {}}
    found["width"] = {"high": [0.06] * size, "low": [0.13] * size, "runs": 20, "searches": {}}
    found["leakage"] = [{"state": state, "power": 100.0 + index} for index, state in enumerate(gate_states(DLCLKP_1))]
    return found


def test_combined_pin_capacitance_is_charge_over_swing():
    data = combine(DLCLKP_1, "tt", outcomes())
    assert data["pins"]["CLK"]["rise_capacitance"] == pytest.approx(6e-15 / VDD * 1e12)
    assert data["pins"]["GATE"]["fall_capacitance"] == pytest.approx(1.666667e-15 / VDD * 1e12)
    assert data["clock_gate"] == {"enable": "GATE", "clock": "CLK", "output": "GCLK"}
    assert set(data["passive"]["GATE"]) == {"low", "stored0", "stored1"}
    assert set(data["passive"]["CLK"]) == {"disabled"}
    assert "charge_rise" not in data["arcs"]["CLK"][0]
    assert len(data["leakage"]) == 6


def test_combined_tables_keep_their_grid():
    data = combine(DLCLKP_1, "ss", outcomes())
    assert data["vdd"] == CORNERS["ss"]["vdd"]
    assert len(data["arcs"]["CLK"]) == len(SLEWS) * len(LOADS)
    assert data["constraint_slews"] == list(CONSTRAINT_SLEWS)
    assert data["width"]["low"] == [0.13] * len(CONSTRAINT_SLEWS)


def test_missing_outcome_fails():
    found = outcomes()
    del found["passive_GATE_stored1"]
    with pytest.raises(KeyError):
        combine(DLCLKP_1, "tt", found)


# AGAINST NGSPICE

def simulate(kind, value, tmp_path):
    """GCLK after GATE rises value ns before (setup) or after (hold) CLK rises at the smallest slews."""
    ports = read_netlist(NETLIST, DLCLKP_1)
    probe = clock_gate.clock_probe(DLCLKP_1, ports, NETLIST, "tt", tmp_path / "probe")
    lead = value if kind == "setup" else -value
    edge = "rise" if kind == "setup" else "fall"
    waves, close, end, new = capture_run(DLCLKP_1, edge, CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0], lead, VDD)
    watch = close + probe[0] if kind == "hold" else 0.0
    runs = [(waves, end, [f"gclk find v(GCLK) at={sequential.seconds(end)}",
                          f"highest max v(GCLK) from={sequential.seconds(watch)} to={sequential.seconds(end)}",
                          f"lowest min v(GCLK) from={sequential.seconds(watch)} to={sequential.seconds(end)}"],
             sequential.SEARCH_LOAD, sequential.SEARCH_STEP)]
    values = sequential.run(clock_gate.clock_deck(DLCLKP_1, ports, NETLIST, "tt", kind, runs), tmp_path / kind)
    return judge(kind, values["r0_gclk"], values["r0_highest"], values["r0_lowest"], new, VDD)[0]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_characterised_constraint_works_and_fails_short_of_it(kind, tmp_path):
    data = json.loads((CHAR / "tt" / "peral_dlclkp_1.json").read_text())
    value = data[kind]["rise" if kind == "setup" else "fall"][0][0]
    assert simulate(kind, value, tmp_path / "at")
    assert not simulate(kind, value - 0.3 * abs(value), tmp_path / "short")


def pulse_reaches(width, tmp_path):
    """The highest GCLK of a CLK high pulse of width ns at the smallest slew, with the enable high."""
    ports = read_netlist(NETLIST, DLCLKP_1)
    waves, end = width_run(DLCLKP_1, "high", CONSTRAINT_SLEWS[0], width, VDD)
    runs = [(waves, end, [f"highest max v(GCLK) from=0 to={sequential.seconds(end)}"], sequential.SEARCH_LOAD,
             sequential.SEARCH_STEP)]
    values = sequential.run(clock_gate.clock_deck(DLCLKP_1, ports, NETLIST, "tt", "pulse", runs), tmp_path)
    return values["r0_highest"] / VDD


def test_characterised_high_pulse_reaches_the_rail_and_falls_short_of_it(tmp_path):
    # signoff's arcs check shows no sequence for the high pulse, so it is simulated here
    width = json.loads((CHAR / "tt" / "peral_dlclkp_1.json").read_text())["width"]["high"][0]
    assert pulse_reaches(width, tmp_path / "at") >= 0.9
    assert pulse_reaches(0.7 * width, tmp_path / "short") < 0.9
