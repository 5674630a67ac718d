import os
import subprocess
import sys
from pathlib import Path

import pytest

from peral import bench
from peral.bench import BenchError, arcs, measure, own_header
from peral.cells import A22OI_1, CELLS, DLHQ_1, INV_1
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
    """What ngspice would print for the inverter: delays per arc and edge, powers and leakage runs."""
    values = {}
    for index, (rise, fall) in enumerate(delays):
        values.update({f"b{index}_delay_rise": rise * 1e-12, f"b{index}_delay_fall": fall * 1e-12,
                       f"b{index}_time_rise": 50e-12, f"b{index}_time_fall": 40e-12})
    base = len(delays)
    for offset, power in enumerate(powers):
        values[f"b{base + offset}_supply"] = -power * 1e-6 / 1.2
    base += len(powers)
    for offset, leakage in enumerate(leakages):
        values[f"b{base + offset}_supply"] = -leakage * 1e-12 / 1.2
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


def test_power_runs_toggle_each_input_in_its_following_states():
    runs = bench.power_runs(A22OI_1, 1.2)
    assert len(runs) == 12
    assert {pin for pin, _, _ in runs} == set(A22OI_1.inputs)
    gate = [side for pin, side, _ in bench.power_runs(DLHQ_1, 1.2) if pin == "GATE"]
    assert gate == [{"D": 0}, {"D": 1}]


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

def test_bench_delays_equal_the_liberty_at_a_grid_point(monkeypatch, tmp_path):
    # At 96.6 ps and 23.4 fF, a point of the tables, each pin's slowest state per edge is the table
    # entry. The AOI's rise and fall differ by about a quarter there, so a swapped edge shows.
    monkeypatch.setattr(bench, "SLEW", 0.0966)
    monkeypatch.setattr(bench, "LOAD", 23.4e-15)
    _, details = measure(A22OI_1, "peral_a22oi_1", EXTRACTED / "peral_a22oi_1.spice", own_header("tt", tmp_path),
                         1.2, tmp_path / "run")
    library = parse(LIBERTY_TT.read_text())
    for pin in A22OI_1.inputs:
        _, timing = liberty_group(library, "peral_a22oi_1", "Y", "timing", pin)
        for out_edge in ("rise", "fall"):
            found = max(delay for arc_pin, _, edge, delay in details["delays"] if arc_pin == pin and edge == out_edge)
            values = table(timing, f"cell_{out_edge}")
            expected, _ = interpolate(values, (0.0966, 0.0234), pin)
            assert found == pytest.approx(expected * 1000, rel=0.02), (pin, out_edge)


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
