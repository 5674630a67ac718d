import dataclasses
import math
from pathlib import Path
from string import Template

import pytest

from peral import leakage_bench
from peral.cells import A22OI_1, A222OI_1, CMP_1, DLCLKP_1, DLHQ_1, Cell
from peral.leakage_bench import BenchError, bench, cell_states, compare, deck, label, simulate

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
NETLIST = EXTRACTED / "peral_dlhq_1.spice"
LIBERTY = Template((ROOT / "tests" / "cases" / "leakage_bench_latch_tt.lib").read_text())
SIX = ["!D&!GATE&!Q", "!D&!GATE&Q", "D&!GATE&!Q", "D&!GATE&Q", "!D&GATE&!Q", "D&GATE&Q"]
GATE_NETLIST = EXTRACTED / "peral_dlclkp_1.spice"
GATE_SIX = ["!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&!GATE&!GCLK", "CLK&!GATE&GCLK", "CLK&GATE&!GCLK",
            "CLK&GATE&GCLK"]
GATE_LIBERTY = """library (peral_tt) {
  leakage_power_unit : "1pW";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (peral_dlclkp_1) {
$groups
  }
}
"""


# HELPERS

def latch(storage, inputs=("D", "GATE"), pins=("D", "GATE")):
    return Cell(name="peral_dlhq_1", outputs=("Q",), inputs=inputs, latch=pins, storage=storage)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The bench's own leakage of the extracted latch at tt, in pW by state."""
    results = simulate(DLHQ_1, NETLIST, "tt", tmp_path_factory.mktemp("latch_tt"))
    return {label(state): power * 1e12 for state, power in results}


@pytest.fixture
def latch_only(monkeypatch):
    monkeypatch.setattr(leakage_bench, "CELLS", {DLHQ_1.name: DLHQ_1})


def liberty(folder, groups):
    """A tt Liberty of the latch alone with one leakage_power group per (when, pW)."""
    text = "\n".join(f'    leakage_power () {{\n      value : {value:.6f};\n      when : "{when}";\n    }}'
                     for when, value in groups)
    path = folder / "latch_tt.lib"
    path.write_text(LIBERTY.substitute(groups=text))
    return path


def run_bench(folder, groups):
    return bench(liberty(folder, groups), "tt", extracted=EXTRACTED, out=folder / "run")


def as_bench(figures):
    """Figures in pW by state as the (state, W) list simulate returns."""
    return [(state, figures[label(state)] * 1e-12) for state in cell_states(DLHQ_1)]


# STATES

def test_latch_has_the_six_states():
    assert [label(state) for state in cell_states(DLHQ_1)] == SIX


def test_deck_holds_each_state_by_nodeset():
    text = deck(DLHQ_1, ["Q", "D", "GATE", "VDD", "VSS"], NETLIST, "tt", cell_states(DLHQ_1))
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodesets[0] == ".nodeset v(x0.qint_b)=0 v(x0.qint)=1.2"
    assert nodesets[1] == ".nodeset v(x1.qint_b)=1.2 v(x1.qint)=0"
    assert len(nodesets) == 6
    commands = {line.split()[0].lower() for line in text.splitlines() if line.split()}
    assert not commands & {".ic", ".tran", "tran"}
    assert "vinput0_q" not in text


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_states_hold(corner, tmp_path):
    results = simulate(DLHQ_1, NETLIST, corner, tmp_path)
    assert [label(state) for state, _ in results] == SIX
    for state, power in results:
        print(f"{corner} {label(state)}: {power * 1e12:.4f} pW")
        assert power > 0
    log = (tmp_path / "bench.log").read_text()
    assert "x3.qint_b" in log and "x3.qint" in log


# LIBERTY

def test_own_figures_pass(figures, latch_only, tmp_path):
    lines, worst, failed = run_bench(tmp_path, figures.items())
    assert not failed
    assert worst < 1e-5
    assert len(lines) == 7
    assert all(f"peral_dlhq_1 tt {when}: bench" in "\n".join(lines) for when in SIX)


@pytest.mark.parametrize("factor, fails", [(1.0201, True), (1.0199, False), (0.9799, True), (0.9801, False)])
def test_limit(factor, fails, figures, latch_only, tmp_path):
    groups = dict(figures)
    groups["D&!GATE&Q"] *= factor
    lines, worst, failed = run_bench(tmp_path, groups.items())
    assert failed is fails
    assert worst == pytest.approx(abs(factor - 1), rel=1e-3)
    assert "at peral_dlhq_1 D&!GATE&Q" in lines[-1]


@pytest.mark.parametrize("first, second", [(1.01, 1.015), (1.015, 1.01)])
def test_worst_of_two_states(first, second, figures, latch_only, tmp_path):
    groups = dict(figures)
    groups["!D&!GATE&Q"] *= first
    groups["D&GATE&Q"] *= second
    lines, worst, failed = run_bench(tmp_path, groups.items())
    larger = "!D&!GATE&Q" if first > second else "D&GATE&Q"
    assert not failed
    assert worst == pytest.approx(0.015, rel=1e-3)
    assert lines[-1].startswith(f"worst difference 1.500% at peral_dlhq_1 {larger},")


def test_impossible_state_fails(figures, latch_only, tmp_path):
    groups = list(figures.items()) + [("D&GATE&!Q", figures["D&GATE&Q"])]
    lines, worst, failed = run_bench(tmp_path, groups)
    assert failed and worst == math.inf
    assert "peral_dlhq_1 tt D&GATE&!Q: in the Liberty but no state of the cell" in lines


def test_missing_state_fails(figures, latch_only, tmp_path):
    groups = [(when, value) for when, value in figures.items() if when != "D&!GATE&Q"]
    lines, _, failed = run_bench(tmp_path, groups)
    assert failed
    assert any(line.startswith("peral_dlhq_1 tt D&!GATE&Q:") and "missing" in line for line in lines)


def test_latch_absent_from_the_liberty_fails(latch_only, tmp_path):
    lines, _, failed = run_bench(tmp_path, [])
    assert failed
    assert sum("missing or repeated" in line for line in lines) == 6


@pytest.mark.parametrize("dropped", SIX)
def test_each_missing_state_fails(dropped, figures):
    entries = [(when, value * 1e-12) for when, value in figures.items() if when != dropped]
    rows, failed = compare(DLHQ_1, as_bench(figures), entries)
    assert failed
    assert [row[0] for row in rows if row[3] == math.inf] == [dropped]


def test_when_in_any_order_passes(figures):
    orders = {"!D&!GATE&!Q": "!Q&!GATE&!D", "!D&!GATE&Q": "Q&!D&!GATE", "D&!GATE&!Q": "!GATE&D&!Q",
              "D&!GATE&Q": "!GATE&Q&D", "!D&GATE&!Q": "GATE & !Q & !D", "D&GATE&Q": "Q&GATE&D"}
    entries = [(orders[when], value * 1e-12) for when, value in figures.items()]
    rows, failed = compare(DLHQ_1, as_bench(figures), entries)
    assert not failed
    assert len(rows) == 6


@pytest.mark.parametrize("when", ["D&GATE", "D&GATE&Q&Q", "D&!GATE&QN", "D&!GATE&!Q&!D", "IQ&D&GATE", "", "!D&GATE&Q"])
def test_odd_when_fails(when, figures):
    entries = [(text, value * 1e-12) for text, value in figures.items()] + [(when, 1e-10)]
    rows, failed = compare(DLHQ_1, as_bench(figures), entries)
    assert failed
    assert (when, None, 1e-10, math.inf) in rows


def test_logic_cell_when_in_any_order_passes():
    states = leakage_bench.input_states(A22OI_1)
    results = [(state, (10 + index) * 1e-12) for index, state in enumerate(states)]
    entries = [("&".join(reversed(label(state).split("&"))), power) for state, power in results]
    rows, failed = compare(A22OI_1, results, entries)
    assert not failed
    assert len(rows) == 16


# STORAGE NODES

def test_wrong_storage_name_fails(tmp_path):
    with pytest.raises(BenchError, match="no storage node nonode in .subckt peral_dlhq_1"):
        simulate(latch(("nonode", "qint")), NETLIST, "tt", tmp_path)


def test_wrong_storage_name_fails_the_bench(figures, monkeypatch, tmp_path):
    monkeypatch.setattr(leakage_bench, "CELLS", {DLHQ_1.name: latch(("qint_b", "nonode"))})
    with pytest.raises(BenchError, match="no storage node nonode"):
        run_bench(tmp_path, figures.items())


def test_swapped_storage_flips_q(tmp_path):
    with pytest.raises(BenchError, match=r"!D&!GATE&!Q: Q sits at 1\.2 V, not 0 V, so the latch did not hold"):
        simulate(latch(("qint", "qint_b")), NETLIST, "tt", tmp_path)


def test_node_outside_the_loop_fails(tmp_path):
    with pytest.raises(BenchError, match=r"!D&!GATE&!Q: x0\.gate_b sits at 1\.2 V, not 0 V"):
        simulate(latch(("gate_b", "qint")), NETLIST, "tt", tmp_path)


@pytest.mark.parametrize("cell", [latch(()), latch(("qint",)), latch(("qint", "qint")),
                                  latch(("qint_b", "qint"), pins=("D",)),
                                  latch(("qint_b", "qint"), pins=("D", "EN"))],
                         ids=["no storage", "one node", "same node", "no enable", "enable not an input"])
def test_garbled_latch_fails(cell, tmp_path):
    with pytest.raises(BenchError, match="a latch needs"):
        simulate(cell, NETLIST, "tt", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no extracted netlist"):
        simulate(DLHQ_1, tmp_path / "peral_dlhq_1.spice", "tt", tmp_path / "run")


def test_absorbed_power_fails(monkeypatch, tmp_path):
    def run(text, folder):
        values = {}
        for copy, state in enumerate(cell_states(DLHQ_1)):
            high = 1.2 if state["Q"] else 0.0
            values.update({f"i(vsupply{copy})": 1e-10 if copy == 3 else -1e-10, f"i(vground{copy})": 1e-10,
                           f"i(vinput{copy}_d)": 0.0, f"i(vinput{copy}_gate)": 0.0, f"v(q_{copy})": high,
                           f"v(x{copy}.qint_b)": high, f"v(x{copy}.qint)": 1.2 - high})
        return values

    monkeypatch.setattr(leakage_bench, "run", run)
    with pytest.raises(BenchError, match="D&!GATE&Q: the sources deliver -1.2e-10 W"):
        simulate(DLHQ_1, NETLIST, "tt", tmp_path)


# CLOCK GATE

def clock_gate(storage=("en", "en_b"), inputs=("GATE", "CLK"), pins=("GATE", "CLK")):
    return Cell(name="peral_dlclkp_1", outputs=("GCLK",), inputs=inputs, clock_gate=pins, storage=storage)


@pytest.fixture(scope="module")
def gate_figures(tmp_path_factory):
    """The bench's own leakage of the extracted clock gate at tt, in pW by state."""
    results = simulate(DLCLKP_1, GATE_NETLIST, "tt", tmp_path_factory.mktemp("clock_gate_tt"))
    return {label(state): power * 1e12 for state, power in results}


def gate_bench(folder, groups):
    text = "\n".join(f'    leakage_power () {{\n      value : {value:.6f};\n      when : "{when}";\n    }}'
                     for when, value in groups)
    path = folder / "clock_gate_tt.lib"
    path.write_text(Template(GATE_LIBERTY).substitute(groups=text))
    return bench(path, "tt", extracted=EXTRACTED, out=folder / "run")


def test_clock_gate_has_the_six_states():
    assert [label(state) for state in cell_states(DLCLKP_1)] == GATE_SIX
    assert leakage_bench.state_pins(DLCLKP_1) == ("CLK", "GATE", "GCLK")


def test_clock_gate_deck_forces_the_stored_enable():
    # With CLK low the stored enable is GATE, and with CLK high it is GCLK.
    text = deck(DLCLKP_1, ["GCLK", "GATE", "CLK", "VDD", "VSS"], GATE_NETLIST, "tt", cell_states(DLCLKP_1))
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    enables = [0, 1, 0, 1, 0, 1]
    assert nodesets == [f".nodeset v(x{copy}.en)={1.2 * level:g} v(x{copy}.en_b)={1.2 * (1 - level):g}"
                        for copy, level in enumerate(enables)]
    assert "vinput0_gclk" not in text


def test_clock_gate_states_hold_and_match_their_liberty(gate_figures, monkeypatch, tmp_path):
    monkeypatch.setattr(leakage_bench, "CELLS", {DLCLKP_1.name: DLCLKP_1})
    for when, power in gate_figures.items():
        print(f"tt {when}: {power:.4f} pW")
        assert power > 0
    lines, worst, failed = gate_bench(tmp_path, gate_figures.items())
    assert not failed and worst < 1e-5
    assert [line.split(":")[0] for line in lines[:-1]] == [f"peral_dlclkp_1 tt {when}" for when in GATE_SIX]

    # one CLK-high state 3 percent off, and an impossible one
    groups = dict(gate_figures)
    groups["CLK&GATE&!GCLK"] *= 1.03
    lines, worst, failed = gate_bench(tmp_path, list(groups.items()) + [("!CLK&GATE&GCLK", 100.0)])
    assert failed and worst == math.inf
    assert "peral_dlclkp_1 tt !CLK&GATE&GCLK: in the Liberty but no state of the cell" in lines
    assert any(line.startswith("peral_dlclkp_1 tt CLK&GATE&!GCLK:") and "difference 3.000%" in line
               for line in lines)


def test_clock_gate_when_in_any_order_passes(gate_figures):
    results = [(state, gate_figures[label(state)] * 1e-12) for state in cell_states(DLCLKP_1)]
    entries = [("&".join(reversed(label(state).split("&"))), power) for state, power in results]
    rows, failed = compare(DLCLKP_1, results, entries)
    assert not failed and len(rows) == 6


def test_clock_gate_swapped_storage_fails(tmp_path):
    # With CLK low the latch drives en_b to !GATE, so the forced enable cannot stay.
    with pytest.raises(BenchError, match=r"!CLK&!GATE&!GCLK: x0\.en_b sits at 1\.2 V, not 0 V, "
                                         r"so the clock gate did not hold its state"):
        simulate(clock_gate(("en_b", "en")), GATE_NETLIST, "tt", tmp_path)


@pytest.mark.parametrize("cell", [clock_gate(("en",)), clock_gate(("en", "nonode")),
                                  clock_gate(pins=("GATE",)), clock_gate(pins=("GATE", "CK"))],
                         ids=["one node", "no such node", "no clock", "clock not an input"])
def test_garbled_clock_gate_fails(cell, tmp_path):
    with pytest.raises(BenchError, match="a clock gate needs|no storage node nonode"):
        simulate(cell, GATE_NETLIST, "tt", tmp_path)


# PAIRED INPUTS

COMPARE_NETLIST = EXTRACTED / "peral_cmp_1.spice"
COMPARE_FOUR = ["!D&DN&!S&SN", "!D&DN&S&!SN", "D&!DN&!S&SN", "D&!DN&S&!SN"]


def test_compare_cell_has_its_four_legal_states():
    assert [label(state) for state in cell_states(CMP_1)] == COMPARE_FOUR
    text = deck(CMP_1, ["Y", "D", "DN", "S", "SN", "VDD", "VSS"], COMPARE_NETLIST, "tt", cell_states(CMP_1))
    assert [line for line in text.splitlines() if line.startswith("* state")] == [f"* state {when}"
                                                                                 for when in COMPARE_FOUR]


def test_three_word_mux_has_every_state():
    found = cell_states(A222OI_1)
    assert len(found) == 64 and len({label(state) for state in found}) == 64


def test_compare_cell_states_against_a_liberty_of_them(tmp_path):
    # the Liberty here is written from the run itself, so only the matching of states is tested
    results = simulate(CMP_1, COMPARE_NETLIST, "tt", tmp_path / "run")
    assert [label(state) for state, _ in results] == COMPARE_FOUR
    assert all(power > 0 for _, power in results)
    entries = [(label(state), power) for state, power in results]
    rows, failed = compare(CMP_1, results, entries)
    assert not failed and len(rows) == 4

    # an illegal state in the Liberty is no state of the cell
    rows, failed = compare(CMP_1, results, entries + [("D&DN&!S&SN", 1e-10)])
    assert failed and ("D&DN&!S&SN", None, 1e-10, math.inf) in rows


@pytest.mark.parametrize("pairs", [(("D", "DX"), ("S", "SN")), (("D",), ("S", "SN")), ("D", "DN"),
                                   (("D", "D"), ("S", "SN")), (("D", "DN"), ("DN", "S"))],
                         ids=["pin the cell lacks", "one pin", "not nested", "same pin twice", "pin in two pairs"])
def test_garbled_pair_fails(pairs, tmp_path):
    with pytest.raises(BenchError, match="are not distinct pairs of its inputs"):
        simulate(dataclasses.replace(CMP_1, pairs=pairs), COMPARE_NETLIST, "tt", tmp_path)


def test_latch_with_a_pair_fails():
    with pytest.raises(BenchError, match="only a logic cell of one output can have paired inputs"):
        cell_states(dataclasses.replace(DLHQ_1, pairs=(("D", "GATE"),)))
