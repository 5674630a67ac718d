import math
import os

import pytest

from peral.study import leakage
from peral.study.leakage import (HOLD_STATES, StudyError, check_log, choose, compare_stack, crossing,
                                 extracted_netlists, latch, latch_results, mean, netlist_from_text, read_table,
                                 read_values, worst)

KIT_LIKE = """* a cell
.SUBCKT sg13g2_dlhq_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MP8 Q qint_b VDD VDD sg13_lv_pmos m=1 w=1.12u
+ l=130.00n ng=1
MN8 Q qint_b VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 qint_b qint VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
"""


# PARSING

def test_values_read():
    log = "i(vsupply0) = -1.5e-09\nd_rise              =  2.06e-10 targ=  9.2e-09 trig=  9.04e-09\n"
    assert read_values(log, ["i(vsupply0)", "d_rise"], "log") == {"i(vsupply0)": -1.5e-09, "d_rise": 2.06e-10}


def test_garbled_value_fails():
    with pytest.raises(StudyError, match="unreadable"):
        read_values("i(vsupply0) = -1.5e-0x9\n", ["i(vsupply0)"], "log")


def test_missing_value_fails():
    with pytest.raises(StudyError, match="printed no d_fall"):
        read_values("d_rise = 2e-10\n", ["d_rise", "d_fall"], "log")


def test_repeated_value_fails():
    with pytest.raises(StudyError, match="twice"):
        read_values("d_rise = 2e-10\nd_rise = 3e-10\n", ["d_rise"], "log")


def test_ngspice_complaint_fails():
    with pytest.raises(StudyError, match="could not find"):
        check_log("Circuit: x\ncould not find a valid modelname\n", "log")
    check_log("Circuit: x\nNo. of Data Rows : 1\n", "log")


def test_table_read():
    text = "v(middle) i(vtop)\n0 -1e-12\n0.001 -2e-12\n"
    assert read_table(text, ["i(vtop)", "v(middle)"], "t") == [(-1e-12, 0.0), (-2e-12, 0.001)]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(middle) i(vtop)\n0 -1e-12\n", "fewer than two"),
    ("v(middle) i(vtop)\n0 -1e-12\n0.001 nan?\n", "not numeric"),
    ("v(middle) i(vtop)\n0 -1e-12\n0.001\n", "fields"),
    ("v(other) i(vtop)\n0 -1e-12\n0.001 -2e-12\n", "columns"),
])
def test_bad_table_fails(text, message):
    with pytest.raises(StudyError, match=message):
        read_table(text, ["v(middle)", "i(vtop)"], "t")


# SPLIT STACK

def test_crossing_interpolates():
    rows = [(0.0, -10e-12, 4e-12, 0.0), (0.1, -12e-12, 2e-12, 1e-12), (0.2, -14e-12, 1e-12, 3e-12)]
    supply, middle = crossing(rows)
    # difference goes 1e-12 to -2e-12 between 0.1 and 0.2 V, so a third of the way
    assert middle == pytest.approx(0.1 + 0.1 / 3)
    assert supply == pytest.approx(12e-12 + 2e-12 / 3)


def test_no_crossing_fails():
    with pytest.raises(StudyError, match="never cross"):
        crossing([(0.0, -1e-12, 2e-12, 0.0), (0.1, -1e-12, 2e-12, 1e-12)])


def test_stack_tolerance_edges():
    assert compare_stack(1.099, 1.0, 0.10)[1]
    assert not compare_stack(1.101, 1.0, 0.10)[1]
    assert compare_stack(0.901, 1.0, 0.10)[1]
    assert not compare_stack(0.899, 1.0, 0.10)[1]
    assert not compare_stack(2.0, 1.0, 0.10)[1]
    with pytest.raises(StudyError):
        compare_stack(0.0, 1.0)


# FIGURES

def test_worst_either_order():
    assert worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    with pytest.raises(StudyError):
        worst({})


def test_mean():
    assert mean([1.0, 2.0, 3.0, 6.0]) == 3.0
    with pytest.raises(StudyError):
        mean([])


def summary(label, leakage_ss, delay_tt, delay_ss):
    return {"label": label, "leakage_ratio": {"tt": 0.5, "ss": leakage_ss},
            "delay_ratio": {"tt": delay_tt, "ss": delay_ss}}


def test_choose_least_leakage_either_order():
    low, high = summary("low", 0.20, 1.4, 1.4), summary("high", 0.30, 1.0, 1.0)
    assert choose([low, high])["label"] == "low"
    assert choose([high, low])["label"] == "low"


def test_choose_drops_delay_just_past_limit():
    slow_tt, slow_ss = summary("slow_tt", 0.10, 1.501, 1.0), summary("slow_ss", 0.10, 1.0, 1.501)
    fits = summary("fits", 0.30, 1.5, 1.5)
    assert choose([slow_tt, slow_ss, fits])["label"] == "fits"
    assert choose([fits, slow_ss, slow_tt])["label"] == "fits"
    assert choose([slow_tt, slow_ss]) is None


def test_choose_near_leakage_goes_to_faster():
    leaner, faster = summary("leaner", 0.200, 1.48, 1.48), summary("faster", 0.203, 1.40, 1.44)
    assert choose([leaner, faster], margin=0.02)["label"] == "faster"
    assert choose([faster, leaner], margin=0.02)["label"] == "faster"
    # just past the margin the leaner one wins
    apart = summary("apart", 0.2041, 1.40, 1.44)
    assert choose([leaner, apart], margin=0.02)["label"] == "leaner"
    assert choose([apart, leaner], margin=0.02)["label"] == "leaner"


# NETLISTS

def test_kit_form_is_converted():
    netlist = netlist_from_text("kit", KIT_LIKE, "sg13g2_dlhq_1", "cdl", convert=True)
    assert netlist.ports == ["Q", "D", "GATE", "VDD", "VSS"]
    lines = [line.split() for line in netlist.text.splitlines()]
    assert "xMP8 Q qint_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1".split() in lines
    assert "PININFO" not in netlist.text
    assert netlist.nets == ["qint_b", "qint"]


@pytest.mark.parametrize("text, message", [
    (KIT_LIKE.replace(".ENDS", ""), "no .ends"),
    (KIT_LIKE.replace("sg13g2_dlhq_1", "sg13g2_dlhq_2"), "no .subckt"),
    (KIT_LIKE.replace("Q D GATE VDD VSS", "Q D G VDD VSS"), "ports"),
    ("\n".join(line for line in KIT_LIKE.splitlines() if not line.startswith(("M", "+"))), "no MOS"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(StudyError, match=message):
        netlist_from_text("kit", text, "sg13g2_dlhq_1", "cdl", convert=True)


def test_extracted_mode_needs_our_netlist(tmp_path):
    (tmp_path / "sg13g2_dlhq_1.spice").write_text(KIT_LIKE)
    with pytest.raises(StudyError, match="peral_dlhq_1.spice"):
        extracted_netlists(tmp_path)


# LATCH

def test_base_latch():
    devices = [device for _, device in latch()]
    assert len(devices) == 16
    assert all(device.width >= 0.30 for device in devices)
    assert all(device.length == 0.13 for device in devices if device.kind == "n")
    assert [device.name for device in devices if device.gate == "D"] == ["MN2", "MP2"]


def test_stacked_storage_adds_two_devices():
    devices = [device for stage, device in latch(stacked=("storage",)) if stage == "storage"]
    assert len(devices) == 4
    assert {device.gate for device in devices} == {"qint"}


def test_unknown_stage_fails():
    with pytest.raises(StudyError, match="no latch stage"):
        latch(stacked=("keeper",))


def bench_values(vdd, shift=None):
    values = {}
    for index, (data, stored) in enumerate(HOLD_STATES):
        values[f"v(q{index})"] = vdd * stored
        values[f"i(vsupply{index})"] = -1e-10
        values[f"i(vdata{index})"] = 0.0
        values[f"i(vgate{index})"] = 0.0
    values.update({"q_held_low": 0.0, "q_held_high": vdd, "q_end": 0.0})
    values.update({edge: 2e-10 for edge in leakage.EDGES})
    if shift:
        values.update(shift)
    return values


def test_latch_results():
    hold, delays = latch_results(bench_values(1.08), "ss", "deck")
    assert hold[(0, 0)] == pytest.approx(1.08e-10)
    assert delays["d_rise"] == 2e-10


@pytest.mark.parametrize("shift, message", [
    ({"v(q1)": 0.0}, "settled with Q"),
    ({"i(vsupply2)": 1e-12}, "draws"),
    ({"q_held_high": 0.5}, "not 1.08"),
    ({"gate_fall": -1e-12}, "out of the window"),
    ({"gate_fall": math.nan}, "out of the window"),
])
def test_latch_results_fail(shift, message):
    with pytest.raises(StudyError, match=message):
        latch_results(bench_values(1.08, shift), "ss", "deck")


# NGSPICE

def test_narrow_nmos_off_current(tmp_path, monkeypatch):
    # another kit's name in PDK must not reach the deck
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setattr(leakage, "sweep_points", lambda: [("n", 0.15, 0.13, 1), ("p", 0.15, 0.13, 1)])
    currents, bulks = leakage.sweep("ss", tmp_path)
    assert 15e-12 < currents[("n", 0.15, 0.13, 1)] < 35e-12
    assert 0 < bulks[("p", 0.15, 0.13, 1)] < currents[("p", 0.15, 0.13, 1)]
    assert os.environ["PDK"] == "nokit"


# EXTRACTED FINDING

@pytest.mark.parametrize("tt, ss, slow", [
    (1.49, 1.51, True),
    (1.51, 1.49, True),
    (1.49, 1.50, False),
], ids=["ss past", "tt past", "at the limit"])
def test_extracted_finding_names_a_delay_past_the_limit(tt, ss, slow):
    text = leakage.extracted_finding({"tt": 0.3, "ss": 0.258}, {"tt": tt, "ss": ss})
    assert ("over the 1.5" in text) == slow
    assert "0.258 of the kit's hold-state leakage at ss, below the kit" in text
    assert "2.58 times the stretch" in text


def test_extracted_finding_names_a_leakage_past_the_kit():
    text = leakage.extracted_finding({"tt": 1.2, "ss": 1.01}, {"tt": 1.0, "ss": 1.0})
    assert "misses the bound" in text


# AREA

LEF = """MACRO cell_a
  CLASS CORE ;
  SIZE 7.68 BY 5.04 ;
END cell_a
MACRO cell_b
  SIZE 8.16 BY 3.78 ;
END cell_b
"""


def test_lef_size_reads_the_named_macro(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)
    assert leakage.lef_size(path, "cell_b") == (8.16, 3.78)
    assert leakage.lef_size(path, "cell_a") == (7.68, 5.04)


@pytest.mark.parametrize("text, name", [
    (LEF, "cell_c"),
    (LEF.replace("SIZE 7.68 BY 5.04 ;", "SIZE 7.68 5.04 ;"), "cell_a"),
    ("", "cell_a"),
], ids=["no macro", "garbled size", "empty"])
def test_lef_size_of_a_missing_or_garbled_macro_fails(text, name, tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(text)
    with pytest.raises(StudyError):
        leakage.lef_size(path, name)


def test_lef_size_of_a_missing_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no LEF"):
        leakage.lef_size(tmp_path / "none.lef", "cell_a")
