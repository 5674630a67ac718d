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


# KIT LIBERTY

LIBERTY = """library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (sg13g2_dlhq_1) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.03, 0.07");
          index_2 ("0.005, 0.015");
          values ("0.20, 0.30", \\
                  "0.24, 0.36");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.03, 0.07");
          index_2 ("0.005, 0.015");
          values ("0.16, 0.20", "0.18, 0.26");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.03, 0.07");
          index_2 ("0.005, 0.015");
          values ("0.10, 0.20", "0.30, 0.40");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.03, 0.07");
          index_2 ("0.005, 0.015");
          values ("0.12, 0.22", "0.32, 0.42");
        }
      }
    }
  }
}
"""


def small_liberty(text=LIBERTY):
    return leakage.read_liberty(text, "sg13g2_dlhq_1", "lib")


def test_liberty_read():
    liberty = small_liberty()
    assert liberty.time == 1e-9 and liberty.capacitance == 1e-12
    assert liberty.slew == {"rise": (20.0, 80.0), "fall": (20.0, 80.0)} and liberty.derate == 1.0
    table = liberty.tables[("D", "cell_rise")]
    assert table.transitions == [0.03, 0.07] and table.loads == [0.005, 0.015]
    assert table.values == [[0.20, 0.30], [0.24, 0.36]]


def test_interpolation_at_a_grid_point():
    table = small_liberty().tables[("D", "cell_rise")]
    assert leakage.interpolate(table, 0.07, 0.005, "t") == pytest.approx(0.24)
    assert leakage.interpolate(table, 0.03, 0.015, "t") == pytest.approx(0.30)


def test_interpolation_between_points():
    table = small_liberty().tables[("D", "cell_rise")]
    # a quarter along the transitions and a half along the loads:
    # 0.25 at 0.03 ns and 0.30 at 0.07 ns, so 0.25 + 0.25 * 0.05 = 0.2625
    assert leakage.interpolate(table, 0.04, 0.010, "t") == pytest.approx(0.2625)


@pytest.mark.parametrize("transition, load", [(0.0299, 0.01), (0.0701, 0.01), (0.05, 0.00499), (0.05, 0.0151)])
def test_interpolation_just_outside_the_grid_fails(transition, load):
    with pytest.raises(StudyError, match="outside"):
        leakage.interpolate(small_liberty().tables[("D", "cell_rise")], transition, load, "t")


def test_threshold_conversion_by_hand():
    ramp = 0.05e-9 / 0.6            # our 50 ps 20 to 80 percent ramp, full swing
    assert leakage.table_transition(ramp, 20, 80, 1.0) == pytest.approx(50e-12)
    # 30 to 70 percent is 0.4 of 83.33 ps, 33.33 ps, and a derate of 0.5 makes the index 66.67 ps
    assert leakage.table_transition(ramp, 30, 70, 0.5) == pytest.approx(66.6667e-12, rel=1e-5)


def test_thresholds_move_the_table_point():
    text = LIBERTY.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")
    for edge in ("rise", "fall"):
        text = text.replace(f"slew_lower_threshold_pct_{edge} : 20;", f"slew_lower_threshold_pct_{edge} : 30;")
        text = text.replace(f"slew_upper_threshold_pct_{edge} : 80;", f"slew_upper_threshold_pct_{edge} : 70;")
    delays = leakage.liberty_delays(small_liberty(text), ramp=0.05e-9 / 0.6, load=10e-15)
    # index 0.06667 ns is 0.9167 of the way from 0.03 to 0.07, load 0.01 pF is halfway:
    # 0.25 + 0.9167 * 0.05 = 0.29583 ns
    assert delays["d_rise"] == pytest.approx(0.295833e-9, rel=1e-5)
    # at 20 to 80 percent and no derate the index is 0.05 ns, halfway: 0.25 + 0.5 * 0.05
    assert leakage.liberty_delays(small_liberty(), ramp=0.05e-9 / 0.6, load=10e-15)["d_rise"] == \
        pytest.approx(0.275e-9)


def test_missing_derate_is_one():
    text = LIBERTY.replace("  slew_derate_from_library : 1;\n", "")
    assert small_liberty(text).derate == 1.0


@pytest.mark.parametrize("old, new, message", [
    ("""        cell_fall (delay_2x2) {
          index_1 ("0.03, 0.07");
          index_2 ("0.005, 0.015");
          values ("0.16, 0.20", "0.18, 0.26");
        }
""", "", "0 groups cell_fall"),
    ('related_pin : "GATE";', 'related_pin : "EN";', "related_pin GATE: 0 timing groups"),
    ('"0.16, 0.20", "0.18, 0.26"', '"0.16, 0.2O", "0.18, 0.26"', "not a number"),
    ('"0.16, 0.20", "0.18, 0.26"', '"0.16, 0.20"', "1 rows of values"),
    ('"0.16, 0.20", "0.18, 0.26"', '"0.16, 0.20", "0.18"', "row 2 has 1 values"),
    ('"0.16, 0.20", "0.18, 0.26"', '"0.16, 0.20", "0.18, nan"', "not a number"),
    ('index_1 ("0.03, 0.07");\n          index_2 ("0.005, 0.015");\n          values ("0.16',
     'index_1 ("0.07, 0.03");\n          index_2 ("0.005, 0.015");\n          values ("0.16', "does not rise"),
    ("sg13g2_dlhq_1", "sg13g2_dlhq_2", "cell \\(sg13g2_dlhq_1\\)"),
    ("pin (Q)", "pin (QN)", "pin \\(Q\\)"),
    ("timing_sense : positive_unate;", "timing_sense : negative_unate;", "not positive_unate"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "not rising_edge"),
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;", "variables"),
    ("  slew_lower_threshold_pct_rise : 20;\n", "", "no slew_lower_threshold_pct_rise"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;", "times delays at 50"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "not 1.2"),
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "time_unit"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);", "capacitive_load_unit"),
    ("timing_type : rising_edge;", "timing_type rising_edge;", "unexpected"),
], ids=["missing table", "missing arc", "garbled value", "missing row", "short row", "nan", "falling axis",
        "missing cell", "missing pin", "wrong sense", "wrong edge", "swapped axes", "missing threshold",
        "other delay threshold", "other voltage", "unknown time unit", "unknown load unit", "garbled syntax"])
def test_bad_liberty_fails(old, new, message):
    assert old in LIBERTY
    with pytest.raises(StudyError, match=message):
        small_liberty(LIBERTY.replace(old, new, 1))


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no Liberty"):
        leakage.liberty_check([], tmp_path / "none.lib")


def test_delay_tolerance_edges():
    assert leakage.compare_delay(1.0599, 1.0, 0.06)[1]
    assert not leakage.compare_delay(1.0601, 1.0, 0.06)[1]
    assert leakage.compare_delay(0.9401, 1.0, 0.06)[1]
    assert not leakage.compare_delay(0.9399, 1.0, 0.06)[1]
    assert not leakage.compare_delay(2.0, 1.0, 0.06)[1]
    assert not leakage.compare_delay(0.5, 1.0, 0.06)[1]
    with pytest.raises(StudyError):
        leakage.compare_delay(0.0, 1.0, 0.06)


KIT_DELAYS = {"d_rise": 200e-12, "d_fall": 180e-12, "gate_rise": 190e-12, "gate_fall": 196e-12}


def test_rows_and_swapped_ratios():
    study = {"d_rise": 210e-12, "d_fall": 171e-12, "gate_rise": 190e-12, "gate_fall": 196e-12}
    rows = {row.edge: row for row in leakage.liberty_rows("cell", study, KIT_DELAYS)}
    assert rows["d_rise"].ratio == pytest.approx(1.05) and rows["d_fall"].ratio == pytest.approx(0.95)
    assert rows["d_rise"].swapped == pytest.approx(171 / 200) and rows["d_fall"].swapped == pytest.approx(210 / 180)
    assert rows["gate_fall"].swapped == pytest.approx(190 / 196)
    assert all(row.within for row in rows.values())


def test_swap_caught_on_either_row_in_either_order():
    # D rise and fall of the Liberty differ by 11 percent, so a swap shows at 6 percent
    rows = leakage.liberty_rows("cell", dict(KIT_DELAYS), KIT_DELAYS)
    assert leakage.swap_caught(rows, "D")
    assert leakage.swap_caught(rows[::-1], "D")
    # GATE rise and fall differ by 3 percent, so a swap stays inside 8 percent
    assert not leakage.swap_caught(rows, "GATE")
    assert not leakage.swap_caught(rows[::-1], "GATE")
    with pytest.raises(StudyError):
        leakage.swap_caught(rows[:1], "D")


def test_failures_name_a_row_past_its_tolerance():
    study = dict(KIT_DELAYS, d_fall=180e-12 * 1.0601)
    failures = leakage.liberty_failures(leakage.liberty_rows("cell", study, KIT_DELAYS))
    assert failures == ["cell D to Q fall is 1.060 of the kit's Liberty, past 6 percent"]
    assert leakage.liberty_failures(leakage.liberty_rows("cell", dict(KIT_DELAYS, d_fall=180e-12 * 1.0599),
                                                         KIT_DELAYS)) == []


def test_failures_name_a_tolerance_that_no_longer_catches_a_swap():
    close = {"d_rise": 200e-12, "d_fall": 196e-12, "gate_rise": 190e-12, "gate_fall": 196e-12}
    failures = leakage.liberty_failures(leakage.liberty_rows("cell", close, close))
    assert failures == ["cell: the D to Q tolerance no longer catches a swapped rise and fall"]


def test_kit_liberty_against_a_hand_interpolation():
    liberty = leakage.read_liberty(leakage.kit_liberty_path().read_text(), "sg13g2_dlhq_1", "kit")
    delays = leakage.liberty_delays(liberty)
    # D to Q cell_rise between 0.0186 and 0.0966 ns and 0.001 and 0.0234 pF:
    # load 0.4018 along, 0.17648 + 0.4018 * 0.066772 = 0.20331 and 0.210095 + 0.4018 * 0.066749 = 0.23691,
    # transition 0.4026 along, 0.20331 + 0.4026 * 0.03361 = 0.21684 ns
    assert delays["d_rise"] == pytest.approx(216.84e-12, rel=2e-4)
    assert delays["d_fall"] < delays["d_rise"]


def test_a_failed_check_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(leakage, "study", lambda extracted: ("note\n", ["cell D to Q fall is 1.060 of the kit's"]))
    with pytest.raises(SystemExit) as exit:
        leakage.main(["--out", str(tmp_path / "note.md")])
    assert "D to Q fall" in str(exit.value.code)
    assert (tmp_path / "note.md").read_text() == "note\n"
