import re
import shutil
import subprocess
from pathlib import Path

import pytest

from peral import block_timing
from peral.block_timing import read_report

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
DECODE_PERIOD = 3.02     # ns; half of it lies between the decode path's delay at ss with and without the pair
BUDGET = 0.3             # input and output budgets as a share of a short period
PLANTED = re.compile(r"^\+ peral_\w+ ", re.MULTILINE)


# COPIES
def planted_copy(patch, folder):
    """A copy of the routed netlist with a test patch applied, and the number of cells that it adds."""
    assert shutil.which("patch"), "patch is needed for this test"
    netlist = ROOT / block_timing.NETLIST
    assert netlist.is_file(), "make block writes the routed netlist first"
    copy = folder / block_timing.NETLIST
    copy.parent.mkdir(parents=True)
    shutil.copy(netlist, copy)
    text = (FAULTS / patch).read_text()
    result = subprocess.run(["patch", "-p1", "--forward", "-d", str(folder), "-i", str(FAULTS / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy, len(PLANTED.findall(text))


def replace_once(text, old, new):
    assert text.count(old) == 1, f"the SDC should hold '{old}' once"
    return text.replace(old, new)


def constraints(folder, period=None, ideal=False):
    """A copy of the block's SDC at another period, with the budgets scaled to it, or with ideal clocks."""
    text = (ROOT / block_timing.SDC).read_text()
    if period is not None:
        text = replace_once(text, "-period 10 ", f"-period {period:g} ")
        text = replace_once(text, "set_input_delay -max 3 ", f"set_input_delay -max {BUDGET * period:g} ")
        text = replace_once(text, "set_output_delay -max 3 ", f"set_output_delay -max {BUDGET * period:g} ")
    if ideal:
        text = replace_once(text, "set_propagated_clock [all_clocks]\n", "")
    path = folder / "regfile.sdc"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def spef(tmp_path_factory):
    assert (ROOT / block_timing.DATABASE).is_file(), "make block writes the routed database first"
    return block_timing.extract("ss", tmp_path_factory.mktemp("extraction"))


def timing(folder, netlist, spef, sdc, planted=0):
    return read_report(block_timing.run("ss", folder, netlist=netlist, spef=spef, sdc=sdc), planted)


def endpoints(log, section):
    body = log.split(f"== {section}\n")[1].split("\n== ")[0]
    return re.findall(r"^Endpoint: (\S+)", body, re.MULTILINE)


# PATCHES
@pytest.mark.parametrize("patch", ["word_line_delay.patch", "decode_delay.patch"])
def test_patch_says_that_it_is_a_deliberate_test_bug(patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug")


# WORD LINE
def test_word_line_chain_gives_negative_hold_at_ss(tmp_path, spef):
    copy, planted = planted_copy("word_line_delay.patch", tmp_path / "copy")
    assert planted == 16
    figures, paths = timing(tmp_path / "run", copy, spef, block_timing.SDC, planted)
    assert figures["hold_slack_ns"] < 0
    assert paths["storage latches"]["min"] == pytest.approx(figures["hold_slack_ns"], abs=1e-4)
    log = (tmp_path / "run" / "timing.log").read_text()
    assert endpoints(log, "storage latches")[0].startswith("u_bit1_")

    product, _ = timing(tmp_path / "product", block_timing.NETLIST, spef, block_timing.SDC)
    assert product["hold_slack_ns"] >= 0


def test_word_line_chain_is_missed_with_ideal_clocks(tmp_path, spef):
    copy, planted = planted_copy("word_line_delay.patch", tmp_path / "copy")
    figures, paths = timing(tmp_path / "run", copy, spef, constraints(tmp_path, ideal=True), planted)
    assert figures["hold_slack_ns"] >= 0
    assert paths["storage latches"]["min"] >= 0


# DECODE LINE
def test_decode_pair_gives_negative_clock_gate_setup_at_a_short_period(tmp_path, spef):
    sdc = constraints(tmp_path, period=DECODE_PERIOD)
    _, product = timing(tmp_path / "product", block_timing.NETLIST, spef, sdc)
    assert product["clock gates"]["max"] >= 0

    copy, planted = planted_copy("decode_delay.patch", tmp_path / "copy")
    assert planted == 2
    _, paths = timing(tmp_path / "run", copy, spef, sdc, planted)
    assert paths["clock gates"]["max"] < 0
    log = (tmp_path / "run" / "timing.log").read_text()
    assert endpoints(log, "clock gates")[1] == "u_gate1"
