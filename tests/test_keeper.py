import subprocess
from pathlib import Path

import pytest

from peral import keeper, simulation
from peral.cells import CELLS, KEEPER_LENGTH, KEEPER_WIDTH, LINE_CAPACITANCE, ROM_WIDTH
from peral.keeper import BIT_CELL, LINE_CELL, KeeperError, crossing, judge_margin, measure, stack_count, worst
from peral.simulation import CORNERS, CharacteriseError, run

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
NETLISTS = {name: EXTRACTED / f"{name}.spice" for name in (LINE_CELL, BIT_CELL)}
STATICS_LOG = (ROOT / "tests" / "cases" / "keeper_statics_ss.log.txt").read_text()


# HELPERS

def fake_ngspice(monkeypatch, log, code=0):
    def fake(command, **_):
        return subprocess.CompletedProcess(command, code, stdout=log, stderr="")
    monkeypatch.setattr(simulation.subprocess, "run", fake)


def replaced(name, text):
    """The statics log with one result's line replaced (None drops it)."""
    lines = [line for line in STATICS_LOG.splitlines() if not line.startswith(f"{name} ")]
    if text is not None:
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def ss_figures(tmp_path_factory):
    return measure("ss", NETLISTS, tmp_path_factory.mktemp("keeper"))


# MARGIN

def test_margin_just_below_ten_fails():
    with pytest.raises(KeeperError, match="margin of 9.99, below 10"):
        judge_margin(9.99, 1.0)


def test_margin_of_ten_passes():
    assert judge_margin(10.0, 1.0) == 10.0


@pytest.mark.parametrize("keeper_current, off", [(1e-6, 0.0), (1e-6, -1e-12), (0.0, 1e-12), (-1e-6, 1e-12)])
def test_currents_that_no_cell_gives_fail(keeper_current, off):
    with pytest.raises(KeeperError):
        judge_margin(keeper_current, off)


# WORST BIT AND STACK COUNT

@pytest.mark.parametrize("figures", [{"BL0": 2.0, "BL2": 3.0}, {"BL2": 3.0, "BL0": 2.0}, {"BL0": 3.0, "BL2": 2.0}])
def test_worst_bit_is_the_greatest_in_either_order(figures):
    name, found = worst(figures, "bit line capacitance")
    assert found == 3.0
    assert figures[name] == 3.0


def test_no_bit_fails():
    with pytest.raises(KeeperError, match="no bit off current"):
        worst({}, "bit off current")


def test_stack_count_by_hand():
    assert stack_count(0.010, 0.00029) == 34          # 34.48 bits
    assert stack_count(0.010, 0.001) == 10            # exactly ten, despite rounding
    assert stack_count(0.010 - 0.003, 0.00029) == 24  # 24.14 bits


@pytest.mark.parametrize("total, bit", [(0.010, 0.0), (0.010, -0.0003), (-0.001, 0.0003)])
def test_stack_count_from_nothing_fails(total, bit):
    with pytest.raises(KeeperError):
        stack_count(total, bit)


# CROSSING

def test_line_that_never_crosses_fails():
    values = {"r0_held": 1.08, "r0_lowest": 0.91}
    with pytest.raises(KeeperError, match="never crosses the sense threshold"):
        crossing(values, 0.547, 1.08, "run")


def test_line_that_stops_just_above_the_threshold_fails():
    values = {"r0_held": 1.08, "r0_lowest": 0.547, "r0_line_delay": 1e-10, "r0_output_delay": 2e-10}
    with pytest.raises(KeeperError, match="never crosses"):
        crossing(values, 0.547, 1.08, "run")


def test_line_that_sags_before_its_word_line_fails():
    values = {"r0_held": 0.95, "r0_lowest": 0.1, "r0_line_delay": 1e-10, "r0_output_delay": 2e-10}
    with pytest.raises(KeeperError, match="sags"):
        crossing(values, 0.547, 1.08, "run")


def test_crossing_without_its_delay_fails():
    with pytest.raises(KeeperError, match="no result for r0_line_delay"):
        crossing({"r0_held": 1.08, "r0_lowest": 0.1, "r0_output_delay": 2e-10}, 0.547, 1.08, "run")


def test_heavy_line_never_crosses_in_ngspice(tmp_path):
    # 1 nF on LINE moves it by far less than the threshold within the window.
    ports = keeper.netlist_ports(NETLISTS)
    bits = list(CELLS[BIT_CELL].outputs)
    values = run(keeper.pull_deck("ss", NETLISTS, ports, bits, 1000.0, 0.547), tmp_path / "pull")
    assert "r0_line_delay" not in values
    with pytest.raises(KeeperError, match="never crosses"):
        crossing(values, 0.547, CORNERS["ss"]["vdd"], tmp_path / "pull")


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("missing", [LINE_CELL, BIT_CELL])
def test_missing_netlist_fails(tmp_path, missing):
    netlists = dict(NETLISTS, **{missing: tmp_path / f"{missing}.spice"})
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        measure("ss", netlists, tmp_path / "runs")


def test_missing_result_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, replaced("r0_keeper", None))
    with pytest.raises(KeeperError, match="no result for r0_keeper"):
        measure("ss", NETLISTS, tmp_path)


def test_nan_result_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, replaced("r1_threshold", "nan"))
    with pytest.raises(KeeperError, match="r1_threshold is nan"):
        measure("ss", NETLISTS, tmp_path)


def test_unparsed_result_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, replaced("r0_off_bl2", "2.29e-11x"))
    with pytest.raises(CharacteriseError, match="unreadable result r0_off_bl2"):
        measure("ss", NETLISTS, tmp_path)


def test_ngspice_that_fails_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, STATICS_LOG, code=1)
    with pytest.raises(CharacteriseError, match="ngspice exited with 1"):
        measure("ss", NETLISTS, tmp_path)


def test_empty_ngspice_output_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "")
    with pytest.raises(KeeperError, match="no result"):
        measure("ss", NETLISTS, tmp_path)


def test_command_exits_non_zero_and_writes_no_note(tmp_path):
    note = tmp_path / "keeper.md"
    with pytest.raises(SystemExit) as stop:
        keeper.main(["--extracted", str(tmp_path / "none"), "--runs", str(tmp_path / "runs"), "--out", str(note)])
    assert "no extracted netlist" in str(stop.value.code)
    assert not note.exists()


# FIGURES AGAINST HAND CALCULATIONS AND SECOND SIMULATIONS

def test_pull_through_against_hand_calculation(ss_figures):
    """C times the swing to the threshold over the mean of the stack's current less the keeper's, at
    VDD and at the threshold, from the module's own DC figures."""
    figures = ss_figures
    swing = figures["vdd"] - figures["threshold"]
    top = figures["stack_top"] - figures["keeper_top"]
    bottom = figures["stack_threshold"] - figures["keeper_threshold"]
    net = (top + bottom) / 2
    hand = LINE_CAPACITANCE * 1e-12 * swing / net * 1e12
    # The word line is only half up at the start of the time, so the run is a little slower.
    assert 0.8 < figures["line_ps"] / hand < 1.3, (figures["line_ps"], hand)
    assert figures["output_ps"] > figures["line_ps"]


def test_currents_and_threshold_against_second_simulation(ss_figures, tmp_path):
    """A lone NMOS of a ROM bit's size, off, a lone keeper PMOS at the read level, and the cell's Y
    with LINE forced just either side of the threshold."""
    figures = ss_figures
    vdd = figures["vdd"]
    threshold = figures["threshold"]
    deck = "\n".join([
        "* lone devices and the sense inverter at ss",
        ".lib cornerMOSlv.lib mos_ss",
        ".temp 125",
        f".include {NETLISTS[LINE_CELL]}",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vnd nd 0 {vdd}",
        f"xn nd 0 0 0 sg13_lv_nmos w={ROM_WIDTH}u l=0.13u",
        f"vpd pd 0 {0.9 * vdd:.6g}",
        f"vpg pg 0 {figures['sense_level']:.6g}",
        f"xp pd pg VDD VDD sg13_lv_pmos w={KEEPER_WIDTH}u l={KEEPER_LENGTH}u",
        f"vpre PRE_B 0 {vdd}",
        f"vline LINE 0 {threshold - 0.02:.6g}",
        "xcell Y LINE PRE_B VDD VSS peral_pchg_1",
        ".control",
        "set num_threads=1",
        "op",
        "let r0_off = -i(vnd)",
        "let r0_keeper = i(vpd)",
        "let r0_below = v(y)",
        "print r0_off r0_keeper r0_below",
        f"alter vline dc = {threshold + 0.02:.6g}",
        "op",
        "let r1_above = v(y)",
        "print r1_above",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    values = run(deck, tmp_path / "second")
    assert 0.67 < figures["bit_off"] / values["r0_off"] < 1.5, (figures["bit_off"], values["r0_off"])
    assert 0.67 < figures["keeper"] / values["r0_keeper"] < 1.5, (figures["keeper"], values["r0_keeper"])
    assert values["r0_below"] > threshold + 0.02
    assert values["r1_above"] < threshold - 0.02


def test_bit_capacitance_against_current_ramp(ss_figures, tmp_path):
    """1 uA into a bit line with WL low: the time from 20 to 80 percent of VDD gives C = I dt / dV."""
    figures = ss_figures
    vdd = figures["vdd"]
    current = 1e-6
    deck = "\n".join([
        "* ROM bit line charged by a current at ss",
        ".lib cornerMOSlv.lib mos_ss",
        ".temp 125",
        f".include {NETLISTS[BIT_CELL]}",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "vwl WL 0 0",
        f"vbl2 BL2 0 {vdd}",
        f"ibl 0 BL0 pwl(0 0 1p {current})",
        "xrom BL0 BL2 WL VDD VSS peral_rom4_5",
        ".ic v(BL0)=0",
        ".control",
        "set num_threads=1",
        "tran 0.1p 1n",
        f"meas tran r0_rise trig v(bl0) val={0.2 * vdd:.6g} rise=1 targ v(bl0) val={0.8 * vdd:.6g} rise=1",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    values = run(deck, tmp_path / "ramp")
    ramp = current * values["r0_rise"] / (0.6 * vdd) * 1e12
    assert 0.67 < figures["bit"] / ramp < 1.5, (figures["bit"], ramp)


# NOTE

def test_note_names_its_command_and_gives_both_corners():
    figures = {"vdd": 1.08, "margin": 2235.4, "line_ps": 142.2, "output_ps": 263.0, "bit": 0.00029,
               "line": 0.00297, "stacks": 34, "stacks_net": 24, "bit_off": 2.29e-11, "off": 7.79e-10,
               "keeper": 1.74e-6, "sense_level": 5.7e-6, "threshold": 0.547, "makeup": 0.00674,
               "stack_top": 4.5e-5, "keeper_top": -1.7e-12, "stack_threshold": 3.9e-5, "keeper_threshold": 3.3e-7}
    text = keeper.note({"tt": dict(figures, vdd=1.2), "ss": figures}, keeper.COMMAND, "build/extracted", "build/keeper")
    assert f"`{keeper.COMMAND}`" in text
    assert "| tt | 1.2 | 25 | 2235 | 142.2 | 263 |" in text
    assert "| ss | 1.08 | 125 | 2235 | 142.2 | 263 |" in text
