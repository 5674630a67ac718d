import json
import os
import re
import sys
from pathlib import Path

import pytest

from peral import characterise, line_end, liberty, verilog
from peral.cells import LINE_CAPACITANCE, PCHG_1
from peral.line_end import (OUTPUT_LOAD, combine, judge, leakage_task, line_states, precharge_task, pulse,
                            width_task)
from peral.sequential import CONSTRAINT_SLEWS
from peral.simulation import CAPACITANCE_POINT, CORNERS, GRID, LOADS, SLEWS, CharacteriseError
from spice_runs import InlinePool, ngspice, printed

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_sequential import crossing  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "peral_pchg_1.spice"
LEF = ROOT / "build" / "lef" / "peral_pchg_1.lef"
CHAR = ROOT / "build" / "char"
LIBERTY = ROOT / "build" / "lib"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
VDD = 1.0


def characterised(corner):
    return json.loads((CHAR / corner / "peral_pchg_1.json").read_text())


def runs_in(deck):
    return len(re.findall(r"^tran ", deck, re.MULTILINE))


# JUDGING A PULSE

@pytest.mark.parametrize("highest, final, works", [
    (0.099, 0.901, True),
    (0.101, 0.901, False),
    (0.099, 0.899, False),
], ids=["inside", "Y past", "LINE past"])
def test_pulse_works_within_a_tenth_of_each_rail(highest, final, works):
    assert judge(highest, final, VDD)[0] is works


@pytest.mark.parametrize("highest, final, margin", [
    (0.08, 0.99, 0.02),
    (0.01, 0.92, 0.02),
    (0.3, 0.95, -0.2),
    (0.05, 0.6, -0.3),
], ids=["Y worse", "LINE worse", "Y fails", "LINE fails"])
def test_margin_is_the_worse_of_y_and_line(highest, final, margin):
    assert judge(highest, final, VDD)[1] == pytest.approx(margin)


# WAVEFORMS

@pytest.mark.parametrize("slew, width", [(0.0186, 0.4), (2.5074, 1.2)], ids=["trapezoid", "triangle"])
def test_pulse_is_width_between_half_supply_points(slew, width):
    wave, rise, end = pulse(slew, width, VDD)
    assert wave[0] == (0.0, VDD) and wave[-1][1] == VDD
    fall = crossing(wave, VDD / 2, rising=False)
    assert crossing(wave, VDD / 2, rising=True) == pytest.approx(rise, abs=1e-4)
    assert rise - fall == pytest.approx(width, abs=1e-4)
    assert end > wave[-1][0]
    # the discharge switch has let go before PRE_B starts to fall
    assert line_end.discharged()[-1] == (pytest.approx(line_end.START + line_end.PREPARE), 0.0)
    assert wave[1][0] > line_end.START + line_end.PREPARE


# STATES

def test_three_leakage_states_exist():
    states = line_states(PCHG_1)
    assert states == [{"PRE_B": 0, "LINE": 1, "Y": 0}, {"PRE_B": 1, "LINE": 1, "Y": 0},
                      {"PRE_B": 1, "LINE": 0, "Y": 1}]
    assert all(state["Y"] != state["LINE"] for state in states)


# MISSING AND GARBLED RESULTS

TASKS = [("precharge", precharge_task), ("width", width_task), ("leakage", leakage_task)]


@pytest.mark.parametrize("name, function", TASKS, ids=[name for name, _ in TASKS])
def test_missing_netlist_fails(name, function, tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        function((PCHG_1.name, "tt", str(tmp_path / "peral_pchg_1.spice"), str(tmp_path / name)))


def plausible(deck):
    """Results that every measurement of a deck accepts: a precharged line and a low Y."""
    values = {}
    for name in re.findall(r"^meas tran (r\d+_\w+)", deck, re.MULTILINE):
        kind = name.split("_", 1)[1]
        if kind in ("lowest", "final", "line"):
            values[name] = 1.2
        elif kind in ("highest", "output"):
            values[name] = 0.0
        elif kind.startswith(("static", "supply", "input")):
            values[name] = -1e-12
        else:
            values[name] = 1e-10
    # the leakage deck's last state has LINE held low
    if deck.startswith("* peral_pchg_1 leakage"):
        values["r2_line"], values["r2_output"] = 0.0, 1.2
    return values


@pytest.mark.parametrize("name, function", [TASKS[0], TASKS[2]], ids=["precharge", "leakage"])
def test_plausible_results_are_read(name, function, monkeypatch, tmp_path):
    monkeypatch.setattr(line_end, "run", lambda deck, folder: plausible(deck))
    assert function((PCHG_1.name, "tt", str(NETLIST), str(tmp_path)))


@pytest.mark.parametrize("name, function", TASKS, ids=[name for name, _ in TASKS])
def test_missing_result_fails(name, function, monkeypatch, tmp_path):
    def lose_one(deck, folder):
        values = plausible(deck)
        del values[sorted(values)[len(values) // 2]]
        return values

    monkeypatch.setattr(line_end, "run", lose_one)
    with pytest.raises(CharacteriseError, match="no result"):
        function((PCHG_1.name, "tt", str(NETLIST), str(tmp_path)))


def spoiled(key, value):
    """A stand-in for ngspice whose plausible results have one figure replaced."""
    def spoil(deck, folder):
        values = plausible(deck)
        assert key in values
        values[key] = value
        return values
    return spoil


@pytest.mark.parametrize("key, value", [("r3_delay", float("nan")), ("r3_slew", -1e-11), ("r5_delay", 0.0),
                                        ("r7_supply_rise", float("inf"))],
                         ids=["nan delay", "negative slew", "zero delay", "infinite supply"])
def test_garbled_precharge_result_fails(key, value, monkeypatch, tmp_path):
    monkeypatch.setattr(line_end, "run", spoiled(key, value))
    with pytest.raises(CharacteriseError, match=key):
        precharge_task((PCHG_1.name, "tt", str(NETLIST), str(tmp_path)))


@pytest.mark.parametrize("key, value", [("r2_lowest", 1.0), ("r2_highest", 0.2)], ids=["LINE drooped", "Y rose"])
def test_precharged_line_that_moves_after_fails(key, value, monkeypatch, tmp_path):
    monkeypatch.setattr(line_end, "run", spoiled(key, value))
    with pytest.raises(CharacteriseError, match="after the precharge"):
        precharge_task((PCHG_1.name, "tt", str(NETLIST), str(tmp_path)))


@pytest.mark.parametrize("key, value", [("r1_line", 0.9), ("r2_output", 0.5)], ids=["keeper lost", "Y off"])
def test_leakage_state_that_did_not_hold_fails(key, value, monkeypatch, tmp_path):
    monkeypatch.setattr(line_end, "run", spoiled(key, value))
    with pytest.raises(CharacteriseError, match="did not hold"):
        leakage_task((PCHG_1.name, "tt", str(NETLIST), str(tmp_path)))


def test_width_search_fails_when_no_width_works(monkeypatch, tmp_path):
    # every pulse leaves Y high and LINE low, however long
    monkeypatch.setattr(line_end, "run", lambda deck, folder: {
        f"r{index}_{name}": level for index in range(runs_in(deck)) for name, level in (("highest", 1.2),
                                                                                         ("final", 0.0))})
    with pytest.raises(CharacteriseError, match="fails at both ends"):
        width_task((PCHG_1.name, "tt", str(NETLIST), str(tmp_path)))


def test_width_search_finds_a_planted_boundary(monkeypatch, tmp_path):
    # each run works when its pulse is at least 0.37 ns, read back from the PRE_B wave of the deck
    def planted(deck, folder):
        values = {}
        waves = re.findall(r"alter @vin_pre_b\[pwl\] = \[ (.*) \]", deck)
        for index, text in enumerate(waves):
            numbers = [float(value) for value in text.split()]
            wave = [(numbers[k] * 1e9, numbers[k + 1]) for k in range(0, len(numbers), 2)]
            width = crossing(wave, 0.6, rising=True) - crossing(wave, 0.6, rising=False)
            values[f"r{index}_highest"] = 0.0 if width >= 0.37 else 1.2
            values[f"r{index}_final"] = 1.2 if width >= 0.37 else 0.0
        return values

    monkeypatch.setattr(line_end, "run", planted)
    found = width_task((PCHG_1.name, "tt", str(NETLIST), str(tmp_path)))
    assert len(found["low"]) == len(CONSTRAINT_SLEWS)
    for width in found["low"]:
        assert 0.37 <= width <= 0.37 + 0.002


# COMBINING

def outcomes(line_charge=(3e-15, 4e-15), precharge_charge=(0.8e-15, 0.9e-15)):
    sense = [{"delay_rise": 0.2, "slew_rise": 0.1, "energy_rise": 0.01, "delay_fall": 0.15, "slew_fall": 0.08,
              "energy_fall": 0.02, "charge_rise": line_charge[0], "charge_fall": line_charge[1]} for _ in GRID]
    precharged = [{"delay_rise": 0.3, "slew_rise": 0.4, "energy_rise": 0.004, "passive_rise": -0.0005,
                   "passive_fall": 0.0005, "charge_rise": precharge_charge[0], "charge_fall": precharge_charge[1]}
                  for _ in GRID]
    return {"sense": {"arc": {}, "table": sense}, "precharge": {"table": precharged, "runs": len(GRID)},
            "width": {"low": [0.3, 0.5, 1.2], "searches": {}, "runs": 40, "decks": 20},
            "leakage": [{"state": state, "power": 100.0 + index} for index, state in enumerate(line_states(PCHG_1))]}


def test_capacitances_are_charge_over_swing():
    data = combine(PCHG_1, "ss", outcomes())
    vdd = CORNERS["ss"]["vdd"]
    assert data["pins"]["LINE"] == {"rise_capacitance": pytest.approx(3e-3 / vdd),
                                    "fall_capacitance": pytest.approx(4e-3 / vdd)}
    assert data["pins"]["PRE_B"] == {"rise_capacitance": pytest.approx(0.8e-3 / vdd),
                                     "fall_capacitance": pytest.approx(0.9e-3 / vdd)}
    assert data["line_capacitance"] == LINE_CAPACITANCE
    assert len(data["passive"]["PRE_B"]) == len(SLEWS)
    assert "charge_rise" not in data["arcs"]["LINE"][0]


@pytest.mark.parametrize("key", ["sense", "precharge", "width", "leakage"])
def test_combine_without_a_run_fails(key):
    found = outcomes()
    del found[key]
    with pytest.raises(CharacteriseError, match=key):
        combine(PCHG_1, "tt", found)


def test_combine_with_other_leakage_states_fails():
    found = outcomes()
    found["leakage"][2]["state"] = {"PRE_B": 0, "LINE": 0, "Y": 1}
    with pytest.raises(CharacteriseError, match="leakage states"):
        combine(PCHG_1, "tt", found)


# DISPATCH

def test_characterise_hands_the_line_end_to_its_module(monkeypatch, tmp_path):
    found = outcomes()
    asked = []
    monkeypatch.setattr(characterise, "ProcessPoolExecutor", InlinePool)
    monkeypatch.setattr(characterise, "read_netlist", lambda netlist, cell: None)

    def tasks(name, corner, netlist, base):
        asked.append((name, corner, netlist))
        return [(key, lambda argument, key=key: found[key], None) for key in found]

    monkeypatch.setattr(line_end, "tasks", tasks)
    summary, _ = characterise.characterise([PCHG_1.name], ["tt"], 1, out=tmp_path)
    assert asked == [(PCHG_1.name, "tt", str(Path("build/extracted") / "peral_pchg_1.spice"))]
    data = json.loads((tmp_path / "tt" / "peral_pchg_1.json").read_text())
    assert data["line_end"] == {"line": "LINE", "precharge": "PRE_B", "output": "Y"}
    assert summary[(PCHG_1.name, "tt")] == f"23 ngspice decks, {40 + 2 * len(GRID) + 3} transient runs"


# LIBERTY

@pytest.fixture(scope="module")
def group():
    data = characterised("ss")
    library = liberty.parse(liberty.library("ss", [data], {PCHG_1.name: LEF}))
    cell, = [group for group in library["groups"] if group["name"] == "cell"]
    return data, cell


def pin_group(cell, name):
    found, = [group for group in cell["groups"] if group["name"] == "pin" and group["args"] == [name]]
    return found


def subgroup(group, name):
    found, = [child for child in group["groups"] if child["name"] == name]
    return found


def test_line_is_an_inout_driven_high_while_pre_b_is_low(group):
    _, cell = group
    line = pin_group(cell, "LINE")["attributes"]
    assert (line["direction"], line["function"], line["three_state"]) == ("inout", "1", "PRE_B")
    timing = subgroup(pin_group(cell, "LINE"), "timing")["attributes"]
    assert (timing["related_pin"], timing["timing_type"], timing["timing_sense"]) == \
        ("PRE_B", "three_state_enable", "negative_unate")
    sense = subgroup(pin_group(cell, "Y"), "timing")["attributes"]
    assert (sense["related_pin"], sense["timing_sense"]) == ("LINE", "negative_unate")
    assert pin_group(cell, "Y")["attributes"]["function"] == "!LINE"


def test_line_capacitance_and_its_bound(group):
    data, cell = group
    line = pin_group(cell, "LINE")["attributes"]
    measured = data["pins"]["LINE"]
    assert float(line["rise_capacitance"]) == pytest.approx(measured["rise_capacitance"], rel=1e-5)
    assert float(line["fall_capacitance"]) == pytest.approx(measured["fall_capacitance"], rel=1e-5)
    assert float(line["max_capacitance"]) == LINE_CAPACITANCE == 0.010


def test_pre_b_low_pulse_width(group):
    data, cell = group
    timing = subgroup(pin_group(cell, "PRE_B"), "timing")
    assert timing["attributes"]["timing_type"] == "min_pulse_width"
    table = subgroup(timing, "fall_constraint")
    values = [float(value) for value in subgroup(table, "values")["args"][0].split(",")]
    assert values == pytest.approx(data["width"]["low"], rel=1e-5)
    assert not [child for child in timing["groups"] if child["name"] == "rise_constraint"]


def test_leakage_groups_hold_the_three_states(group):
    data, cell = group
    found = {subgroup_item["attributes"]["when"]: float(subgroup_item["attributes"]["value"])
             for subgroup_item in cell["groups"] if subgroup_item["name"] == "leakage_power"}
    assert set(found) == {"LINE&!PRE_B&!Y", "LINE&PRE_B&!Y", "!LINE&PRE_B&Y"}
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(sum(found.values()) / 3, rel=1e-5)


def test_liberty_with_a_missing_leakage_state_fails():
    data = characterised("tt")
    data["leakage"] = data["leakage"][:2]
    with pytest.raises(liberty.LibertyError, match="three that exist"):
        liberty.library("tt", [data], {PCHG_1.name: LEF})


# VERILOG

def verilog_text(widths=None):
    data = characterised("tt")
    if widths is not None:
        data["width"]["low"] = widths
    library = liberty.parse(liberty.library("tt", [data], {PCHG_1.name: LEF}))
    return line_end.verilog_module(PCHG_1, library), library


def test_verilog_keeper_is_a_weak_one_while_y_is_low():
    text, library = verilog_text()
    lines = text.splitlines()
    assert "  inout LINE;" in lines
    assert "  not (keep, Y);" in lines
    assert "  bufif1 (weak1, highz0) keeper (LINE, 1'b1, keep);" in lines
    cell = verilog.liberty_cell(library, PCHG_1)
    enable, where = verilog.timing(verilog.liberty_pin(cell, PCHG_1, "LINE"), PCHG_1, "PRE_B", "three_state_enable")
    delay = verilog.nanoseconds(verilog.delay(enable, "cell_rise", where))
    assert f"  bufif0 (strong1, highz0) #({delay}, {delay}, 0) precharge (LINE, 1'b1, PRE_B);" in lines
    sense, where = verilog.timing(verilog.liberty_pin(cell, PCHG_1, "Y"), PCHG_1, "LINE", "combinational")
    rise, fall = (verilog.nanoseconds(verilog.delay(sense, kind, where)) for kind in ("cell_rise", "cell_fall"))
    assert rise != fall
    assert f"    (LINE => Y) = ({rise}, {fall});" in lines


@pytest.mark.parametrize("widths", [[0.3, 0.9, 0.5], [0.9, 0.3, 0.5], [0.3, 0.5, 0.9]])
def test_verilog_width_is_the_largest_of_the_table(widths):
    text, _ = verilog_text(widths)
    assert "    $width(negedge PRE_B, 0.9000);" in text.splitlines()


# AGAINST A SECOND DECK

def pulse_deck(width):
    """A PRE_B low pulse at the fastest constraint slew on a 10 fF line that .ic starts at 0 V, at ss,
    with its own waves and a fixed step. Y carries the characterisation's output load."""
    vdd, full, begin, settle = 1.08, CONSTRAINT_SLEWS[0] / 0.6, 0.3, 2.0
    assert width > full
    rise = begin + full / 2 + width
    end = begin + width + full + settle
    ports = re.search(r"^\.subckt\s+peral_pchg_1\s+(.*)$", NETLIST.read_text(), re.MULTILINE).group(1).split()
    nodes = {"Y": "y", "LINE": "line", "PRE_B": "pre_b", "VDD": "vdd", "VSS": "vss"}
    return "\n".join([
        "* line-end precharge pulse",
        ".lib cornerMOSlv.lib mos_ss",
        ".temp 125",
        f".include {NETLIST}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vpre pre_b 0 pwl(0 {vdd} {begin}n {vdd} {begin + full:.6g}n 0 {begin + width:.6g}n 0 "
        f"{begin + width + full:.6g}n {vdd})",
        f"xline {' '.join(nodes[port] for port in ports)} peral_pchg_1",
        f"cline line 0 {LINE_CAPACITANCE}p",
        f"cy y 0 {OUTPUT_LOAD}p",
        ".ic v(line)=0",
        ".control",
        "set num_threads=1",
        f"tran 1p {end + 0.05:.6g}n",
        f"meas tran y_highest max v(y) from={rise:.6g}n to={end:.6g}n",
        f"meas tran line_final find v(line) at={end:.6g}n",
        "meas tran line_start find v(line) at=0.2n",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def precharges(width, folder):
    values = printed(ngspice(pulse_deck(width), folder), ("y_highest", "line_final", "line_start"))
    assert values["line_start"] < 0.05, "the line was not discharged"
    return values["y_highest"] <= 0.108 and values["line_final"] >= 0.972


def test_ss_pulse_width_precharges_by_own_deck_and_fails_short_of_it(tmp_path):
    # The search steps 5 ps and ends on a 2 ps bracket, where this deck steps 1 ps, so the boundary
    # here lies up to a few picoseconds later. 2 percent over the width covers that.
    width = characterised("ss")["width"]["low"][0]
    assert precharges(1.02 * width, tmp_path / "at")
    assert not precharges(0.7 * width, tmp_path / "short")


# AGAINST OWN DECKS AT ONE GRID POINT
# signoff's arcs check cannot drive LINE, so it simulates none of the cell's delays, LINE's
# capacitance, the energies or the leakage states. Each is run here on its own deck against the
# written Liberty.

def shipped(corner):
    path = LIBERTY / f"peral_{corner}.lib"
    assert path.is_file(), f"{path}: no Liberty (run python -m peral.liberty)"
    library = liberty.parse(path.read_text())
    cell, = [group for group in library["groups"] if group["name"] == "cell" and group["args"] == [PCHG_1.name]]
    return cell


def entry(cell, pin, related, kind, i, j=None):
    timing = [group for group in pin_group(cell, pin)["groups"] if group["name"] in ("timing", "internal_power")
              and group["attributes"].get("related_pin") == related and
              (kind.endswith("power") or group["name"] == "timing")]
    table = [group for owner in timing for group in owner["groups"] if group["name"] == kind]
    assert len(table) == 1, f"{pin} {related} {kind}"
    values = [[float(value) for value in row.replace("\\", " ").split(",")]
              for row in subgroup(table[0], "values")["args"]]
    return values[i][j] if j is not None else values[0][i]


def own_run(lines, folder, names):
    """ngspice on a deck of our own in folder, returning the named results."""
    return printed(ngspice("\n".join(lines) + "\n", folder, timeout=300), names)


def own_header(corner):
    section = {"tt": "mos_tt", "ss": "mos_ss"}[corner]
    ports = re.search(r"^\.subckt\s+peral_pchg_1\s+(.*)$", NETLIST.read_text(), re.MULTILINE).group(1).split()
    nodes = {"Y": "y", "LINE": "line", "PRE_B": "pre_b", "VDD": "vdd", "VSS": "vss"}
    return [f"* line end at {corner}", f".lib cornerMOSlv.lib {section}", f".temp {CORNERS[corner]['temp']}",
            f".include {NETLIST}", f"vdd vdd 0 {CORNERS[corner]['vdd']}", "vss vss 0 0",
            f"xline {' '.join(nodes[port] for port in ports)} peral_pchg_1"]


def close(table, own, share=0.05, floor=0.002):
    return abs(table - own) <= max(share * own, floor)


def test_sense_delays_and_energy_by_own_deck(tmp_path):
    # LINE falls, then rises, at 0.3294 ns into 39 fF on Y, with PRE_B high
    corner, i, j = "tt", 3, 2
    vdd, slew, load = CORNERS[corner]["vdd"], SLEWS[i], LOADS[j]
    full, start, settle = slew / 0.6, 0.2, 4.0
    back = start + full + settle
    end = back + full + settle
    lines = own_header(corner) + [
        f"vpre pre_b 0 {vdd}",
        f"vline line 0 pwl(0 {vdd} {start}n {vdd} {start + full:.6g}n 0 {back:.6g}n 0 {back + full:.6g}n {vdd})",
        f"cy y 0 {load}p",
        ".control", "set num_threads=1", f"tran 1p {end + 0.05:.6g}n",
        f"meas tran rise_delay trig v(line) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1",
        f"meas tran fall_delay trig v(line) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1",
        f"meas tran rise_supply integ i(vdd) from={start}n to={back}n",
        f"meas tran rise_static avg i(vdd) from={back - 0.5:.6g}n to={back}n",
        f"meas tran fall_supply integ i(vdd) from={back}n to={end}n",
        f"meas tran fall_static avg i(vdd) from={end - 0.5:.6g}n to={end}n",
        "quit", ".endc", ".end"]
    own = own_run(lines, tmp_path, ["rise_delay", "fall_delay", "rise_supply", "rise_static", "fall_supply",
                                    "fall_static"])
    cell = shipped(corner)
    for edge in ("rise", "fall"):
        assert close(entry(cell, "Y", "LINE", f"cell_{edge}", i, j), own[f"{edge}_delay"] * 1e9), edge
    # the edges differ by more than the tolerance, so a swap would show
    assert not close(own["rise_delay"] * 1e9, own["fall_delay"] * 1e9)

    # energy from VDD, less leakage, less the load's CV2 on Y's rise
    span = settle + full
    energy = sum(-vdd * (own[f"{edge}_supply"] - own[f"{edge}_static"] * span * 1e-9) for edge in ("rise", "fall"))
    energy = (energy - load * 1e-12 * vdd * vdd) * 1e12
    table = entry(cell, "Y", "LINE", "rise_power", i, j) + entry(cell, "Y", "LINE", "fall_power", i, j)
    assert table == pytest.approx(energy, rel=0.1)


def test_precharge_delay_and_slew_by_own_deck(tmp_path):
    # PRE_B falls at 0.174 ns onto a 23.4 fF line that .ic starts at 0 V
    corner, i, j = "ss", 2, 1
    vdd, slew, load = CORNERS[corner]["vdd"], SLEWS[i], LOADS[j]
    full, start = slew / 0.6, 0.2
    end = start + full + 4.0
    lines = own_header(corner) + [
        f"vpre pre_b 0 pwl(0 {vdd} {start}n {vdd} {start + full:.6g}n 0)",
        f"cline line 0 {load}p", f"cy y 0 {OUTPUT_LOAD}p", ".ic v(line)=0",
        ".control", "set num_threads=1", f"tran 1p {end:.6g}n",
        f"meas tran delay trig v(pre_b) val={vdd / 2} fall=1 targ v(line) val={vdd / 2} rise=1",
        f"meas tran slew trig v(line) val={0.2 * vdd} rise=1 targ v(line) val={0.8 * vdd} rise=1",
        "quit", ".endc", ".end"]
    own = own_run(lines, tmp_path, ["delay", "slew"])
    cell = shipped(corner)
    assert close(entry(cell, "LINE", "PRE_B", "cell_rise", i, j), own["delay"] * 1e9)
    assert close(entry(cell, "LINE", "PRE_B", "rise_transition", i, j), own["slew"] * 1e9)


def test_line_capacitance_by_own_deck(tmp_path):
    # charge that a 96.6 ps ramp on LINE draws with PRE_B high and 1 fF on Y, both edges
    corner = "tt"
    vdd, full, start, settle = CORNERS[corner]["vdd"], SLEWS[CAPACITANCE_POINT[0]] / 0.6, 0.2, 3.0
    back = start + full + settle
    end = back + full + settle
    lines = own_header(corner) + [
        f"vpre pre_b 0 {vdd}",
        f"vline line 0 pwl(0 0 {start}n 0 {start + full:.6g}n {vdd} {back:.6g}n {vdd} {back + full:.6g}n 0)",
        f"cy y 0 {LOADS[CAPACITANCE_POINT[1]]}p",
        ".control", "set num_threads=1", f"tran 1p {end:.6g}n",
        f"meas tran rise_charge integ i(vline) from={start}n to={back}n",
        f"meas tran fall_charge integ i(vline) from={back}n to={end}n",
        "quit", ".endc", ".end"]
    own = own_run(lines, tmp_path, ["rise_charge", "fall_charge"])
    line = pin_group(shipped(corner), "LINE")["attributes"]
    assert float(line["rise_capacitance"]) == pytest.approx(-own["rise_charge"] / vdd * 1e12, rel=0.05)
    assert float(line["fall_capacitance"]) == pytest.approx(own["fall_charge"] / vdd * 1e12, rel=0.05)


@pytest.mark.parametrize("state", ["LINE&!PRE_B&!Y", "LINE&PRE_B&!Y", "!LINE&PRE_B&Y"])
def test_leakage_states_by_own_deck(state, tmp_path):
    # the keeper state found by the DC point from a high line, the stack's by a source on LINE
    corner = "ss"
    vdd = CORNERS[corner]["vdd"]
    level = 0.0 if "!PRE_B" in state else vdd
    held = [f".nodeset v(line)={vdd}"] if state.startswith("LINE") else ["vline line 0 0"]
    lines = own_header(corner) + [f"vpre pre_b 0 {level}", *held, ".control", "set num_threads=1", "op",
                                  f"let power = -({vdd} * i(vdd) + {level} * i(vpre))", "print power",
                                  "let line_level = v(line)", "print line_level", "quit", ".endc", ".end"]
    own = own_run(lines, tmp_path, ["power", "line_level"])
    assert abs(own["line_level"] - (vdd if state.startswith("LINE") else 0.0)) < 0.1 * vdd
    found = {group["attributes"]["when"]: float(group["attributes"]["value"])
             for group in shipped(corner)["groups"] if group["name"] == "leakage_power"}
    assert found[state] == pytest.approx(own["power"] * 1e12, rel=0.03)
