import itertools
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from peral import bench, tie_bench
from peral.bench import BenchError, own_header
from peral.cells import TIEHL
from peral.tie_bench import CELL, KIT_HIGH, KIT_LOW, compare, judge, levels
from spice_runs import ngspice, printed

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
NETLIST = EXTRACTED / f"{CELL}.spice"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
VDD = 1.2

# What ngspice prints for the level deck of peral_tiehl at tt
LEVELS_LOG = """b0_supply = -7.96035e-12
b0_high = 1.200000e+00
b0_low = 1.313275e-08
b1_high = 1.194277e+00
b2_low = 2.422757e-03
"""


# HELPERS

def kit_netlists():
    return EXTRACTED / f"{KIT_HIGH}.spice", EXTRACTED / f"{KIT_LOW}.spice"


def fake_ngspice(monkeypatch, log):
    def fake(command, **_):
        return subprocess.CompletedProcess(command, 0, stdout=log, stderr="")
    monkeypatch.setattr(bench.subprocess, "run", fake)


def signoff_command(tmp_path, netlist, corner="tt"):
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_HEADER=str(own_header("tt", tmp_path)),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "signoff"))
    return subprocess.run([sys.executable, "-m", "peral.tie_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def on_currents(folder):
    """Drain currents of a lone PMOS and NMOS of MP1's and MN1's size, fully on, with 5 mV
    across the channel, from a deck that shares nothing with the bench."""
    widths = {device.name: device.width for device in TIEHL.stages[0].devices}
    deck = "\n".join([
        "* on-resistance of the tie cell's output devices",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        f"vsupply vdd 0 {VDD}",
        f"vpdrain pd 0 {VDD - 0.005}",
        f"xp pd 0 vdd vdd sg13_lv_pmos w={widths['MP1']}u l=0.13u",
        "vndrain nd 0 0.005",
        f"xn nd vdd 0 0 sg13_lv_nmos w={widths['MN1']}u l=0.13u",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vpdrain)",
        "print i(vndrain)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    currents = printed(ngspice(deck, folder, timeout=60), ("i(vpdrain)", "i(vndrain)"))
    return abs(currents["i(vpdrain)"]), abs(currents["i(vndrain)"])


# START-UP JUDGEMENT

@pytest.mark.parametrize("high, low, fails", [
    (98.0, 0.0, False), (97.99, 0.0, True), (100.0, 2.0, False), (100.0, 2.01, True),
], ids=["HI at 98", "HI just below 98", "LO at 2", "LO just above 2"])
def test_start_limits(high, low, fails):
    finals = {"HI low and LO high": (high, low), "both low": (100.0, 0.0), "both high": (100.0, 0.0)}
    if fails:
        with pytest.raises(BenchError, match="from HI low and LO high, HI ends at"):
            judge(finals)
    else:
        assert judge(finals) == (high, low)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_start_in_any_order(order):
    # the least HI and the highest LO come from different starts
    finals = [("HI low and LO high", (99.1, 0.2)), ("both low", (99.9, 0.7)), ("both high", (99.5, 0.1))]
    assert judge(dict(finals[index] for index in order)) == (99.1, 0.7)


def test_no_start_is_an_error():
    with pytest.raises(BenchError, match="no start-up run"):
        judge({})


def test_a_start_cut_short_fails(monkeypatch, tmp_path):
    # five steps of 1 ps leave the outputs near where .ic held them
    monkeypatch.setattr(tie_bench, "STEPS", 5)
    finals = tie_bench.starts(NETLIST, own_header("tt", tmp_path), VDD, tmp_path / "run")
    high, low = finals["HI low and LO high"]
    assert high < 50 and low > 50
    with pytest.raises(BenchError, match="within 5 steps of 1 ps.*from HI low and LO high"):
        judge(finals)


# MISSING INPUT

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist of peral_tiehl"):
        compare("tt", own_header("tt", tmp_path), tmp_path / "absent.spice", *kit_netlists(), tmp_path / "run")


def test_missing_kit_netlist_fails(tmp_path):
    high, _ = kit_netlists()
    with pytest.raises(BenchError, match="no netlist of sg13g2_tielo"):
        compare("tt", own_header("tt", tmp_path), NETLIST, high, tmp_path / "nokit.spice", tmp_path / "run")


def test_signoff_run_without_netlist_prints_no_figure(tmp_path):
    result = signoff_command(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "no netlist of peral_tiehl" in result.stderr


def test_unknown_corner_fails(tmp_path):
    result = signoff_command(tmp_path, NETLIST, corner="ff")
    assert result.returncode != 0 and "SIGNOFF_CORNER" in result.stderr


def test_netlist_of_other_ports_fails(tmp_path):
    netlist = tmp_path / "peral_tiehl.spice"
    netlist.write_text(NETLIST.read_text().replace(".subckt peral_tiehl HI LO VDD VSS",
                                                   ".subckt peral_tiehl HI VDD VSS"))
    with pytest.raises(BenchError, match="are not HI LO VDD VSS"):
        levels(CELL, netlist, tmp_path / "header.spice", VDD, tmp_path / "run")


# GARBLED NGSPICE OUTPUT

@pytest.mark.parametrize("log, message", [
    (LEVELS_LOG.replace("b1_high = 1.194277e+00\n", ""), "no b1_high, so a measurement failed"),
    (LEVELS_LOG.replace("b1_high = 1.194277e+00", "b1_high = 1.19.4277"), "unreadable b1_high"),
    (LEVELS_LOG.replace("b2_low = 2.422757e-03", "b2_low = nan"), "b2_low is nan, not a number"),
    (LEVELS_LOG.replace("b0_supply = -7.96035e-12", "b0_supply = inf"), "b0_supply is inf"),
    (LEVELS_LOG + "Error: no such vector v(lo)\n", "ngspice says: Error"),
    (LEVELS_LOG.replace("b0_high = 1.200000e+00", "b0_high = 0.9"), "high output of peral_tiehl is at 0.9 V"),
    (LEVELS_LOG.replace("b0_supply = -7.96035e-12", "b0_supply = 2e-12"), "draws -2.4 pW"),
], ids=["missing", "unreadable", "nan", "inf", "error line", "unloaded HI off its rail", "negative leakage"])
def test_garbled_value_fails(log, message, monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, log)
    with pytest.raises(BenchError, match=message):
        levels(CELL, NETLIST, tmp_path / "header.spice", VDD, tmp_path / "run")


def test_canned_levels_are_read(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, LEVELS_LOG)
    figures = levels(CELL, NETLIST, tmp_path / "header.spice", VDD, tmp_path / "run")
    assert figures == pytest.approx({"leakage_pw": 9.55242, "hi_pct": 99.52308, "lo_pct": 0.2018964})


# UNLOADED LEVELS

@pytest.mark.parametrize("high, low, off", [
    (1.125, 0.0, None), (1.124, 0.0, "high"), (1.25, 0.125, None), (1.25, 0.126, "low"),
], ids=["HI at the limit", "HI just past it", "LO at the limit", "LO just past it"])
def test_unloaded_level_limit(high, low, off, monkeypatch, tmp_path):
    # An unloaded output may lie up to RAIL_SHARE of VDD from its rail, the limit included, as a
    # signoff min or max is. At 1.25 V the limit is 0.125 V, which a binary float holds exactly.
    vdd = 1.25
    if off is None:
        assert max(vdd - high, low) == tie_bench.RAIL_SHARE * vdd
    log = (f"b0_supply = -7.96035e-12\nb0_high = {high!r}\nb0_low = {low!r}\n"
           "b1_high = 1.194277e+00\nb2_low = 2.422757e-03\n")
    fake_ngspice(monkeypatch, log)
    if off:
        with pytest.raises(BenchError, match=f"unloaded, the {off} output of peral_tiehl"):
            levels(CELL, NETLIST, tmp_path / "header.spice", vdd, tmp_path / "run")
    else:
        assert levels(CELL, NETLIST, tmp_path / "header.spice", vdd, tmp_path / "run")["leakage_pw"] > 0


# A REAL RUN

def test_levels_agree_with_the_on_resistance(tmp_path):
    # With 1 uA, MP1 and MN1 are deep in the linear region, so each output moves by 1 uA times the
    # on-resistance that a lone device shows with 5 mV across it (about 5.7 and 2.4 kohm at tt).
    # Twice the current, or HI and LO swapped, misses by far more than the 5 percent allowed.
    figures = compare("tt", own_header("tt", tmp_path), NETLIST, *kit_netlists(), tmp_path / "run")
    pmos, nmos = on_currents(tmp_path / "hand")
    high_drop = 1e-6 * 0.005 / pmos
    low_rise = 1e-6 * 0.005 / nmos
    assert VDD * (1 - figures["hi_pct"] / 100) == pytest.approx(high_drop, rel=0.05)
    assert VDD * figures["lo_pct"] / 100 == pytest.approx(low_rise, rel=0.05)
    assert abs(high_drop - low_rise) > 0.5 * low_rise

    assert figures["hi_pct"] >= 98 and figures["lo_pct"] <= 2
    assert figures["leakage_ratio"] == pytest.approx(figures["leakage_pw"] / figures["kit_leakage_pw"])
    assert figures["start_hi_pct"] >= 98 and figures["start_lo_pct"] <= 2
    assert 98 <= figures["kit_hi_pct"] <= 100 and 0 <= figures["kit_lo_pct"] <= 2


# DATASHEET RESULTS

def test_results_are_written_for_both_corners(tmp_path):
    figures = {"hi_pct": 99.5, "lo_pct": 0.2, "leakage_pw": 9.5, "kit_hi_pct": 99.9, "kit_lo_pct": 0.07,
               "kit_leakage_pw": 107.0, "leakage_ratio": 9.5 / 107.0, "start_hi_pct": 100.0, "start_lo_pct": 1e-6}
    target = tie_bench.write({"tt": figures, "ss": figures}, tmp_path)
    data = json.loads(target.read_text())
    assert target == tmp_path / "peral_tiehl.json"
    assert data["kit"] == ["sg13g2_tiehi", "sg13g2_tielo"] and data["bench"] == "tiehl"
    assert data["command"] == f".venv/bin/python -m peral.tie_bench --out {tmp_path}"
    assert sorted(data["corners"]) == ["ss", "tt"]
    assert data["corners"]["ss"]["vdd"] == 1.08 and data["corners"]["tt"]["leakage_ratio"] == 0.088785
