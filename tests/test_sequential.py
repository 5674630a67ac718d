import json
import subprocess
import sys
from pathlib import Path

import pytest

from peral import sequential
from peral.cells import DLHQ_1
from peral.simulation import CORNERS, CharacteriseError, read_netlist
from peral.sequential import (CONSTRAINT_SLEWS, FINEST, RESOLUTION, WARM_FLOOR, WARM_SHARE, WIDENINGS, capture_run,
                              drive, judge, latch_states, phases, search, search_tables, warm_range, width_run)

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "peral_dlhq_1.spice"
CHAR = ROOT / "build" / "char"


# HELPERS

def boundary(at, steep=0.05):
    """An ideal latch that works from offset at upward, with a margin that grows across it."""
    def evaluate(offset):
        margin = max(-0.5, min(0.5, (offset - at) / steep))
        return offset >= at, margin
    return evaluate


def settle(generator, evaluate, rounds=None):
    """Runs one search against evaluate and returns its result and every offset it asked for."""
    asked = []
    points = next(generator)
    while True:
        asked += points
        if rounds is not None:
            rounds.append(points)
        try:
            points = generator.send([evaluate(point) for point in points])
        except StopIteration as stop:
            return stop.value, asked


def crossing(points, level, rising):
    """Time at which a PWL waveform first crosses level in the given direction."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"no crossing of {level}")


# SEARCH

def test_boundary_inside_the_first_range():
    (works, fails, runs), asked = settle(search(-0.1, 0.3), boundary(0.0731))
    assert fails < 0.0731 <= works
    assert works - fails <= RESOLUTION
    assert asked[:2] == [-0.1, 0.3]
    assert runs == len(asked)


@pytest.mark.parametrize("at", [0.95, -0.62], ids=["above", "below"])
def test_boundary_outside_the_first_range_is_found(at):
    (works, fails, _), asked = settle(search(-0.1, 0.3), boundary(at))
    assert fails < at <= works
    assert works - fails <= RESOLUTION
    assert min(asked) < -0.1 or max(asked) > 0.3


def test_boundary_found_by_the_last_widening():
    # each widening moves the range past its far end and doubles it: up to 1.1, 2.7, 5.9, then 12.3
    (works, fails, _), _ = settle(search(-0.1, 0.3), boundary(12.29))
    assert fails < 12.29 <= works


def test_boundary_below_found_by_the_last_downward_widening():
    # downward the range doubles past its near end: down to -0.9, -2.5, -5.7, then -12.1
    (works, fails, _), asked = settle(search(-0.1, 0.3), boundary(-12.09))
    assert fails < -12.09 <= works
    assert min(asked) == pytest.approx(-12.1)


def test_boundary_below_one_widening_too_far_fails():
    with pytest.raises(CharacteriseError, match=f"after {WIDENINGS} widenings: it works at both ends"):
        settle(search(-0.1, 0.3), boundary(-12.11))


def test_boundary_one_widening_too_far_fails():
    with pytest.raises(CharacteriseError, match=f"after {WIDENINGS} widenings: it fails at both ends"):
        settle(search(-0.1, 0.3), boundary(12.31))


def test_latch_that_always_works_fails():
    with pytest.raises(CharacteriseError, match="works at both ends"):
        settle(search(-0.1, 0.3), lambda offset: (True, 0.5))


def test_latch_that_never_works_fails():
    with pytest.raises(CharacteriseError, match="fails at both ends"):
        settle(search(-0.1, 0.3), lambda offset: (False, -0.5))


def test_latch_that_works_below_but_not_above_fails():
    with pytest.raises(CharacteriseError, match="boundary is not single"):
        settle(search(-0.1, 0.3), lambda offset: (offset < 0.1, 0.1 - offset))


def test_width_that_works_at_the_floor_fails():
    with pytest.raises(CharacteriseError, match="least offset that can be drawn"):
        settle(search(0.01, 0.3, floor=RESOLUTION), boundary(0.0))


def test_empty_range_fails():
    with pytest.raises(CharacteriseError, match="empty"):
        settle(search(0.3, 0.3), boundary(0.1))


def test_search_out_of_steps_fails():
    with pytest.raises(CharacteriseError, match="after 3 steps"):
        settle(search(-0.1, 0.3, steps=3), boundary(0.0731))


def test_small_result_is_found_to_a_tenth_of_itself():
    (works, fails, _), _ = settle(search(-0.1, 0.3), boundary(0.0031))
    assert works - fails <= 0.1 * abs(works) or works - fails <= FINEST
    # a check 30 percent short of the result lies beyond the boundary
    assert not boundary(0.0031)(works - 0.3 * abs(works))[0]


def test_secant_takes_fewer_rounds_than_bisection_on_a_smooth_margin():
    smooth, step = [], []
    (works, fails, _), _ = settle(search(-0.1, 0.3), boundary(0.0731, steep=1.0), smooth)
    assert fails < 0.0731 <= works
    settle(search(-0.1, 0.3), lambda offset: (offset >= 0.0731, 0.5 if offset >= 0.0731 else -0.5), step)
    assert len(smooth) < len(step)


def test_latch_that_fails_inside_the_bracket_above_a_working_point_fails():
    # a smooth margin leads the secant to 0.0731, and the two points around it disagree with it
    def evaluate(offset):
        works = offset >= 0.075 or 0.072 <= offset < 0.0733
        return works, (offset - 0.0731) / 1.0
    with pytest.raises(CharacteriseError, match="not single"):
        settle(search(-0.1, 0.3), evaluate)


def test_searches_run_side_by_side():
    calls = []

    def simulate(requests):
        calls.append(len(requests))
        evaluators = {"a": boundary(0.02), "b": boundary(0.2)}
        return [evaluators[key](offset) for key, offset in requests]

    results = drive({"a": search(-0.1, 0.3), "b": search(-0.1, 0.3)}, simulate)
    assert results["a"][1] < 0.02 <= results["a"][0]
    assert results["b"][1] < 0.2 <= results["b"][0]
    assert calls[0] == 4
    assert sum(calls) == results["a"][2] + results["b"][2]


def test_simulation_that_drops_a_run_fails():
    with pytest.raises(CharacteriseError, match="1 outcomes for 2 runs"):
        drive({"a": search(-0.1, 0.3)}, lambda requests: [(True, 0.5)])


# WARM STARTS

def test_phases_of_a_three_by_three_table():
    corners, edges, inner = phases([0, 1, 2], [0, 1, 2])
    assert [point for point, lines in corners] == [(0, 0), (0, 2), (2, 0), (2, 2)]
    assert all(not lines for _, lines in corners)
    assert dict(edges) == {(0, 1): [((0, 0), (0, 2), 0.5)], (1, 0): [((0, 0), (2, 0), 0.5)],
                           (1, 2): [((0, 2), (2, 2), 0.5)], (2, 1): [((2, 0), (2, 2), 0.5)]}
    assert inner == [((1, 1), [((1, 0), (1, 2), 0.5), ((0, 1), (2, 1), 0.5)])]


def test_phases_of_a_row():
    ends, middle = phases([0], [0, 1, 2])
    assert [point for point, _ in ends] == [(0, 0), (0, 2)]
    assert middle == [((0, 1), [((0, 0), (0, 2), 0.5)])]


def test_phases_interpolate_along_the_index_values():
    _, edges, inner = phases(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)
    share = (CONSTRAINT_SLEWS[1] - CONSTRAINT_SLEWS[0]) / (CONSTRAINT_SLEWS[2] - CONSTRAINT_SLEWS[0])
    assert share == pytest.approx(0.1249, abs=1e-4)
    assert dict(edges)[(0, 1)] == [((0, 0), (0, 2), pytest.approx(share))]
    assert [along for _, _, along in inner[0][1]] == [pytest.approx(share)] * 2


def test_warm_range_opens_at_a_share_of_the_neighbours_spread():
    low, high = warm_range([(0.1, 0.3, 0.5)])
    assert (low + high) / 2 == pytest.approx(0.2)
    assert (high - low) / 2 == pytest.approx(WARM_SHARE * 0.2)
    low, high = warm_range([(0.3, 0.1, 0.5)])
    assert (low, high) == pytest.approx((0.2 - WARM_SHARE * 0.2, 0.2 + WARM_SHARE * 0.2))


def test_warm_range_of_close_neighbours_opens_at_the_floor():
    low, high = warm_range([(0.100, 0.104, 0.5)])
    assert (high - low) / 2 == pytest.approx(WARM_FLOOR)


def test_warm_range_of_disagreeing_lines_covers_both_guesses():
    row, column = (0.1, 0.3, 0.5), (0.3, 0.5, 0.5)      # guesses 0.2 and 0.4
    for lines in ([row, column], [column, row]):
        low, high = warm_range(lines)
        assert (low + high) / 2 == pytest.approx(0.3)
        assert (high - low) / 2 == pytest.approx(WARM_SHARE * 0.2 + 0.1)
        assert low < 0.2 - WARM_SHARE * 0.2 + 1e-9 and high > 0.4 + WARM_SHARE * 0.2 - 1e-9


def test_warm_range_needs_a_line():
    with pytest.raises(CharacteriseError, match="at least one line"):
        warm_range([])


def table_of(boundaries):
    """simulate() for search_tables over ideal latches, one boundary for each (figure, i, j)."""
    calls = []

    def simulate(requests):
        calls.append(len(requests))
        return [boundary(boundaries[key])(offset) for key, offset in requests]
    return simulate, calls


def cold_range(figure, i, j):
    return -0.1, 0.3


def settle_table(values):
    boundaries = {("setup", i, j): value for (i, j), value in values.items()}
    simulate, calls = table_of(boundaries)
    results, starts = search_tables(("setup",), [0, 1, 2], [0, 1, 2], cold_range, simulate)
    for key, at in boundaries.items():
        works, fails, _ = results[key]
        assert fails < at <= works, key
    return results, starts, calls


def linear_table(edge=0.0):
    values = {(i, j): 0.05 + 0.04 * i + 0.02 * j for i in range(3) for j in range(3)}
    values[(0, 1)] += edge
    return values


def test_warm_guess_that_brackets_takes_fewer_runs():
    results, starts, _ = settle_table(linear_table())
    low, high = starts[("setup", 0, 1)]
    assert low < 0.07 < high and high - low < 0.4
    assert starts[("setup", 0, 0)] == (-0.1, 0.3)
    cold = max(results[("setup", i, j)][2] for i in (0, 2) for j in (0, 2))
    warm = max(results[("setup", i, j)][2] for i, j in [(0, 1), (1, 0), (1, 2), (2, 1), (1, 1)])
    assert warm < cold


@pytest.mark.parametrize("wrong", [0.5, -0.5], ids=["above", "below"])
def test_warm_guess_wrong_past_the_first_widening_still_finds_the_boundary(wrong):
    values = linear_table(edge=wrong)
    results, starts, _ = settle_table(values)
    low, high = starts[("setup", 0, 1)]
    span = high - low
    # the first widening reaches two spans past the far end, and the boundary lies beyond it
    assert values[(0, 1)] > high + 2 * span or values[(0, 1)] < low - 2 * span
    # a wrong guess costs runs, never a wrong answer
    right, _, _ = settle_table(linear_table())
    assert results[("setup", 0, 1)][2] > right[("setup", 0, 1)][2]


def test_table_whose_neighbours_disagree_opens_over_both():
    # the row through the centre rises, the column through it falls, so their guesses differ
    values = {(i, j): 0.1 for i in range(3) for j in range(3)}
    values.update({(1, 0): 0.02, (1, 2): 0.22, (0, 1): 0.30, (2, 1): 0.26, (1, 1): 0.2})
    _, starts, _ = settle_table(values)
    low, high = starts[("setup", 1, 1)]
    assert low < 0.12 and high > 0.28


def test_phases_run_one_after_the_other():
    _, _, calls = settle_table(linear_table())
    # corners first, four searches of two runs each, alone in their first round
    assert calls[0] == 8


# JUDGING A RUN

def test_setup_works_within_a_tenth_of_the_supply():
    assert judge("setup", 1.08, 1.2, 0.0, 1.2, 1.2)[0]
    assert not judge("setup", 1.079, 1.2, 0.0, 1.2, 1.2)[0]
    assert judge("width", 0.12, 1.2, 0.0, 0.0, 1.2)[0]
    assert not judge("width", 0.121, 1.2, 0.0, 0.0, 1.2)[0]


def test_setup_margin_follows_q_read_early_while_q_read_late_decides():
    # Q still on its way at the early read: works, with a margin that says how near the boundary is
    works, margin = judge("setup", 1.2, 1.2, 0.0, 1.2, 1.2, early=0.84)
    assert works and margin == pytest.approx(0.2)
    works, margin = judge("setup", 0.0, 0.7, 0.0, 1.2, 1.2, early=0.48)
    assert not works and margin == pytest.approx(-0.1)
    assert judge("hold", 0.0, 0.5, 0.0, 1.2, 1.2, early=1.2) == judge("hold", 0.0, 0.5, 0.0, 1.2, 1.2)


@pytest.mark.parametrize("new, highest, lowest, works", [
    (1.2, 0.599, 0.0, True),
    (1.2, 0.6, 0.0, False),
    (0.0, 1.2, 0.601, True),
    (0.0, 1.2, 0.6, False),
], ids=["rise kept", "rise half", "fall kept", "fall half"])
def test_hold_fails_when_q_moves_half_its_swing(new, highest, lowest, works):
    final = 1.2 - new
    assert judge("hold", final, highest, lowest, new, 1.2)[0] is works


# WAVEFORMS

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [0.137, -0.052])
def test_capture_run_moves_d_offset_before_gate_closes(edge, offset):
    vdd = 1.2
    waves, close, end, new = capture_run(edge, 0.51636, 0.0186, offset, vdd)
    gate_close = crossing(waves["GATE"], vdd / 2, rising=False)
    data_move = crossing(waves["D"], vdd / 2, rising=edge == "rise")
    assert gate_close - data_move == pytest.approx(offset, abs=1e-9)
    assert new == (vdd if edge == "rise" else 0.0)
    assert waves["D"][0][1] == vdd - new and waves["GATE"][0][1] == vdd
    assert end > max(time for time, _ in waves["D"] + waves["GATE"])
    # the D ramp is the slew over 20 to 80 percent
    assert (waves["D"][2][0] - waves["D"][1][0]) * 0.6 == pytest.approx(0.51636)


@pytest.mark.parametrize("width", [0.9, 0.25], ids=["trapezoid", "triangle"])
def test_width_run_pulse_is_width_at_half_supply(width):
    vdd = 1.2
    waves, end, new = width_run(0.3294, width, vdd)
    gate = waves["GATE"]
    opening = [point for point in gate if point[0] > 0.3]
    rise = crossing(opening, vdd / 2, rising=True)
    fall = crossing(opening[1:], vdd / 2, rising=False)
    assert fall - rise == pytest.approx(width, abs=2e-4)
    assert new == vdd
    assert end > gate[-1][0]


def test_latch_has_six_states():
    states = latch_states(DLHQ_1)
    assert len(states) == 6
    assert all(state["D"] == state["Q"] for state in states if state["GATE"])
    assert len({tuple(state.values()) for state in states}) == 6


# AGAINST NGSPICE

def run_pair(kind, corner, tmp_path):
    """Our Liberty's setup or hold at the smallest slews, and 30 percent short of it, simulated again."""
    data = json.loads((CHAR / corner / "peral_dlhq_1.json").read_text())
    value = data[kind]["rise"][0][0]
    vdd = CORNERS[corner]["vdd"]
    ports = read_netlist(NETLIST, DLHQ_1)
    runs = []
    for offset in (value, value - 0.3 * abs(value)):
        lead = offset if kind == "setup" else -offset
        waves, _, end, _ = capture_run("rise", CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0], lead, vdd)
        runs.append((waves, end, [f"q find v(Q) at={sequential.seconds(end)}",
                                  f"highest max v(Q) from=0 to={sequential.seconds(end)}",
                                  f"lowest min v(Q) from=0 to={sequential.seconds(end)}"],
                     sequential.SEARCH_LOAD, sequential.SEARCH_STEP))
    values = sequential.run(sequential.deck(DLHQ_1, ports, NETLIST, corner, kind, runs), tmp_path)
    return [judge(kind, values[f"r{index}_q"], values[f"r{index}_highest"], values[f"r{index}_lowest"], vdd, vdd)[0]
            for index in range(2)]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_characterised_constraint_works_and_fails_short_of_it(kind, tmp_path):
    assert run_pair(kind, "tt", tmp_path) == [True, False]


# MODULES

@pytest.mark.parametrize("module", ["peral.sequential", "peral.clock_gate", "peral.simulation"])
def test_sequential_code_sits_below_the_characteriser(module):
    # the characteriser imports the sequential cells' tasks, so they may not import it back
    code = f"import sys, {module}; sys.exit('peral.characterise' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr or f"{module} imports peral.characterise"
