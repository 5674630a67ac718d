import subprocess

import pytest

from peral.cells import DLHQ_1, FIRST_LATCH, latch
from peral.study import sizing


def item(label, delay_tt, delay_ss, leakage_ss, leakage_tt=0.2):
    return {"label": label, "delay_ratio": {"tt": delay_tt, "ss": delay_ss},
            "leakage_ratio": {"tt": leakage_tt, "ss": leakage_ss}}


# CHOICE

@pytest.mark.parametrize("order", [1, -1])
def test_least_leakage_wins_in_either_order(order):
    items = [item("a", 1.2, 1.3, 0.20), item("b", 1.2, 1.3, 0.15)][::order]
    assert sizing.choose(items, bound=0.25)["label"] == "b"


def test_delay_at_the_limit_is_kept_and_just_past_it_is_dropped():
    assert sizing.choose([item("a", 1.2, 1.5, 0.15)], bound=0.25)["label"] == "a"
    assert sizing.choose([item("a", 1.2, 1.5001, 0.15)], bound=0.25) is None
    assert sizing.choose([item("a", 1.5001, 1.2, 0.15)], bound=0.25) is None


def test_leakage_at_the_bound_is_kept_and_just_past_it_is_dropped():
    assert sizing.choose([item("a", 1.2, 1.3, 0.25)], bound=0.25)["label"] == "a"
    assert sizing.choose([item("a", 1.2, 1.3, 0.2501)], bound=0.25) is None


@pytest.mark.parametrize("order", [1, -1])
def test_near_leakage_goes_to_the_faster_in_either_order(order):
    items = [item("slow", 1.4, 1.45, 0.150), item("fast", 1.2, 1.25, 0.152)][::order]
    assert sizing.choose(items, bound=0.25)["label"] == "fast"


def test_leakage_past_the_margin_is_not_near():
    items = [item("slow", 1.4, 1.45, 0.150), item("fast", 1.2, 1.25, 0.1531)]
    assert sizing.choose(items, bound=0.25)["label"] == "slow"


def test_nothing_to_choose_from_fails():
    with pytest.raises(sizing.SizingError):
        sizing.choose([], bound=0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_on_each_side(order):
    items = [item("fast_leaky", 1.2, 1.3, 0.30), item("faster_leakier", 1.1, 1.2, 0.40),
             item("slow_frugal", 1.6, 1.7, 0.20), item("slower_frugal", 1.8, 1.9, 0.10)][::order]
    fast, frugal = sizing.nearest(items, bound=0.25)
    assert fast["label"] == "fast_leaky"
    assert frugal["label"] == "slow_frugal"


def test_nearest_without_a_side_gives_none():
    fast, frugal = sizing.nearest([item("a", 1.6, 1.7, 0.30)], bound=0.25)
    assert fast is None and frugal is None


# CANDIDATES

def test_candidate_widths_change_only_their_group():
    sizes = sizing.widths(loop=0.15, output_n=0.45)
    changed = {name for name in sizes if sizes[name] != FIRST_LATCH[name]}
    assert changed == {"MN4", "MP4", "MN5", "MP5", "MN6", "MP6", "MN7"}


def test_one_gate_inverter_form_drops_gate_bb():
    cell = latch("x", FIRST_LATCH, single_gate=True)
    devices = [device for stage in cell.stages for device in stage.devices]
    assert {device.name for device in devices} == set(FIRST_LATCH) - {"MN1", "MP1"}
    assert all("GATE_BB" not in (device.drain, device.gate, device.source) for device in devices)
    gates = {device.name: device.gate for device in devices}
    assert (gates["MN2"], gates["MP2"], gates["MN5"], gates["MP5"]) == ("GATE", "GATE_B", "GATE_B", "GATE")


def test_labels_are_unique_and_the_pair_is_listed():
    labels = [candidate.label for candidate in sizing.CANDIDATES] + [sizing.TWIN.label]
    assert len(labels) == len(set(labels))
    assert set(sizing.PAIR) <= set(labels)


def test_library_latch_is_checked_against_the_choice():
    found = {"chosen": {"label": "one_loop_out_n"}, "listed": list(sizing.CANDIDATES)}
    assert sizing.drawn_failures(found, DLHQ_1) == []
    failures = sizing.drawn_failures(found, latch("peral_dlhq_1", FIRST_LATCH, single_gate=True))
    assert failures and "not the drawn candidate" in failures[0]


def test_one_width_apart_is_not_the_same_latch():
    sizes = dict(FIRST_LATCH)
    other = dict(sizes, MN7=0.31)
    assert sizing.same_devices(latch("a", sizes), latch("b", sizes))
    assert not sizing.same_devices(latch("a", sizes), latch("a", other))
    assert not sizing.same_devices(latch("a", sizes), latch("a", sizes, single_gate=True))


# RUNS

def test_configuration_lists_every_cell_and_corner(tmp_path):
    text = sizing.config_text(["sizing_a", "sizing_b"], tmp_path)
    assert 'cells = ["sizing_a", "sizing_b"]' in text
    assert f'layout = "{tmp_path}/gds/{{cell}}.gds"' in text
    assert text.count("[[corner]]") == 2 and 'process = "ss"' in text and "vdd = 1.08" in text


def test_a_failed_extraction_fails(tmp_path, monkeypatch):
    def refused(command, **_):
        return subprocess.CompletedProcess(command, 1, "", "no such cell")
    monkeypatch.setattr(sizing.subprocess, "run", refused)
    with pytest.raises(sizing.SizingError, match="signoff extract failed"):
        sizing.draw([sizing.candidate_cell(sizing.CANDIDATES[0])], tmp_path)


def test_an_extraction_that_writes_nothing_fails(tmp_path, monkeypatch):
    def silent(command, **_):
        return subprocess.CompletedProcess(command, 0, "", "")
    monkeypatch.setattr(sizing.subprocess, "run", silent)
    with pytest.raises(sizing.SizingError, match="wrote no sizing_first.spice"):
        sizing.draw([sizing.candidate_cell(sizing.CANDIDATES[0])], tmp_path)


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="extract-kit"):
        sizing.study(tmp_path, kit_netlist=tmp_path / "none.spice")


def test_choice_without_a_candidate_names_the_nearest():
    found = {"chosen": None, "bound": 0.25, "listed": list(sizing.CANDIDATES),
             "nearest": (item("a", 1.2, 1.3, 0.30), item("b", 1.6, 1.7, 0.20))}
    text = " ".join(sizing.choice_lines(found, {}))
    assert "No candidate meets both" in text
    assert "a meets the delay limit and leaks 0.300" in text
    assert "b meets the leakage bound and its worst arc is 1.70" in text


# SECOND SIMULATION

def crossed(bench_scale=1.0, swap=False):
    arcs = {("D", "rise"): 240.0, ("D", "fall"): 250.0, ("GATE", "rise"): 230.0, ("GATE", "fall"): 290.0}
    results = {corner: {"arcs": {key: value * bench_scale for key, value in arcs.items()}, "leakage_pw": 240.0}
               for corner in sizing.CORNERS}
    found = {"chosen": {"label": "x"}, "results": {"x": results}}
    delays = {"d_rise": 240e-12, "d_fall": 250e-12, "gate_rise": 230e-12, "gate_fall": 290e-12}
    if swap:
        delays["gate_rise"], delays["gate_fall"] = delays["gate_fall"], delays["gate_rise"]
    hold = {(0, 0): 200e-12, (0, 1): 280e-12, (1, 0): 240e-12, (1, 1): 240e-12}
    return found, {corner: (hold, delays) for corner in sizing.CORNERS}


def test_second_simulation_agrees():
    rows, failures = sizing.cross_check(*crossed())
    assert failures == []
    assert len(rows) == 2 * 5 and all(row[4] == pytest.approx(1.0) for row in rows)


@pytest.mark.parametrize("scale", [1.0 + sizing.CROSS_TOLERANCE * 0.99, 1.0 - sizing.CROSS_TOLERANCE * 0.99])
def test_second_simulation_within_tolerance_either_way(scale):
    assert sizing.cross_check(*crossed(scale))[1] == []


@pytest.mark.parametrize("scale", [1.0 + sizing.CROSS_TOLERANCE * 1.01, 1.0 - sizing.CROSS_TOLERANCE * 1.01, 2.0])
def test_second_simulation_past_tolerance_fails_either_way(scale):
    failures = sizing.cross_check(*crossed(scale))[1]
    assert len(failures) == 2 * 4 and "D to Q rise at tt" in failures[0]


def test_swapped_edge_is_caught():
    failures = sizing.cross_check(*crossed(swap=True))[1]
    assert any("GATE to Q rise" in line for line in failures)
    assert any("GATE to Q fall" in line for line in failures)


# SLOW GATE

def slow(setup_one, setup_two):
    def values(setup):
        found = {}
        for gate_slew in (sizing.FAST_DATA, sizing.SLOW_GATE):
            for edge in ("rise", "fall"):
                found[("setup", edge, gate_slew)] = setup
                found[("hold", edge, gate_slew)] = -setup + 0.01
        return found
    one, two = sizing.PAIR
    return {one: {"ss": values(setup_one)}, two: {"ss": values(setup_two)}}


def test_window_is_the_wider_edge():
    values = {("setup", "rise", 1.0): 0.5, ("hold", "rise", 1.0): -0.49,
              ("setup", "fall", 1.0): -0.2, ("hold", "fall", 1.0): 0.23}
    assert sizing.window(values, 1.0) == pytest.approx(0.03)
    values[("hold", "rise", 1.0)] = -0.46
    assert sizing.window(values, 1.0) == pytest.approx(0.04)


def test_slow_gate_finding_says_before_and_after():
    text = sizing.slow_gate_finding(slow(0.705, -0.653))
    assert "arrive 705 ps before GATE's 50 percent point, and two inverters 653 ps after it" in text
    text = sizing.slow_gate_finding(slow(-0.1, 0.2))
    assert "arrive 100 ps after GATE's 50 percent point, and two inverters 200 ps before it" in text
