import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "block" / "regfile" / "regfile_tb.v"
RTL = ROOT / "block" / "regfile" / "regfile.v"
MODELS = [ROOT / "verilog" / f"{name}.v" for name in ("peral_inv_1", "peral_a22oi_1", "peral_dlhq_1")]
PASSED = re.compile(r"^regfile testbench passed: [1-9]\d* checks$", re.MULTILINE)
MISMATCH = re.compile(r"regfile mismatch at \d+\.\d{3} ns: word [0-3] expected [01]{4}, read [01xz]{4}")

# PLANTED BUGS
# Each pair is replaced in a copy of the RTL and must match exactly once.
BUGS = {
    "wdata_bits_swapped": [
        ("u_bit2_1 (.Q(q2[1]), .D(wdata_l[1])", "u_bit2_1 (.Q(q2[1]), .D(wdata_l[2])"),
        ("u_bit2_2 (.Q(q2[2]), .D(wdata_l[2])", "u_bit2_2 (.Q(q2[2]), .D(wdata_l[1])"),
    ],
    "word2_on_word1_enable": [
        ("u_word2 (.Y(word[2]), .A1(clk_word_n), .A2(clk_word_n), .B1(enable_n[2]), .B2(enable_n[2]))",
         "u_word2 (.Y(word[2]), .A1(clk_word_n), .A2(clk_word_n), .B1(enable_n[1]), .B2(enable_n[1]))"),
    ],
    "read_selects_swapped": [
        ("u_low2 (.Y(low_pair[2]), .A1(q0[2]), .A2(read[0]), .B1(q1[2]), .B2(read[1]))",
         "u_low2 (.Y(low_pair[2]), .A1(q0[2]), .A2(read[1]), .B1(q1[2]), .B2(read[0]))"),
    ],
    "write_enable_ignored_by_word3": [
        ("u_enable_n3 (.Y(enable_n[3]), .A1(we_l), .A2(select[3]), .B1(we_l), .B2(select[3]))",
         "u_enable_n3 (.Y(enable_n[3]), .A1(select[3]), .A2(select[3]), .B1(select[3]), .B2(select[3]))"),
    ],
}
NO_INPUT_LATCHES = [(f"peral_dlhq_1 u_wdata_l{bit} (.Q(wdata_l[{bit}]), .D(wdata_d[{bit}]), .GATE(clk_n));",
                     f"assign wdata_l[{bit}] = wdata_d[{bit}];") for bit in range(4)]


# HELPERS

def planted(replacements):
    text = RTL.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"{old!r} matches {text.count(old)} times in {RTL}"
        text = text.replace(old, new)
    return text


def simulate(folder, rtl, *flags):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    design = folder / "regfile.v"
    design.write_text(rtl)
    sources = [str(path) for path in (BENCH, design, *MODELS)]
    compiled = subprocess.run(["iverilog", *flags, "-o", "regfile_tb.vvp", *sources], cwd=folder,
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", "regfile_tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)


def assert_fails_with_a_mismatch(run):
    output = run.stdout + run.stderr
    assert run.returncode != 0, output
    assert MISMATCH.search(output), output
    assert not PASSED.search(output), output


# INTACT RTL

# Without delays the word gates close and the input latches open in the same time step when CLK
# falls, so next cycle's data reaches the storage latches. The block relies on its cells' delays
# there, and its timing run judges the race, so the zero-delay case is a listed miss.
ZERO_DELAY_RACE = pytest.mark.xfail(strict=True, reason="zero-delay simulation races at the falling CLK edge")


@pytest.mark.parametrize("flags", [pytest.param((), marks=ZERO_DELAY_RACE, id="plain"),
                                   pytest.param(("-gspecify",), id="specify")])
def test_bench_passes_on_the_rtl(tmp_path, flags):
    run = simulate(tmp_path, RTL.read_text(), *flags)
    assert run.returncode == 0, run.stdout + run.stderr
    assert PASSED.search(run.stdout), run.stdout
    assert "mismatch" not in run.stdout + run.stderr


# PLANTED BUGS

# Only the specify compile is used, because without delays the storage latches lose the race at
# the falling edge of CLK even in the intact RTL.
@pytest.mark.parametrize("name", BUGS)
def test_bench_fails_on_a_planted_bug(tmp_path, name):
    assert_fails_with_a_mismatch(simulate(tmp_path, planted(BUGS[name]), "-gspecify"))


# WDATA moves just after the rising edge that opens the word, so without the input latches the
# storage latches take the next cycle's data.
def test_bench_fails_without_the_input_latches(tmp_path):
    assert_fails_with_a_mismatch(simulate(tmp_path, planted(NO_INPUT_LATCHES), "-gspecify"))


def test_replacement_that_no_longer_matches_fails():
    with pytest.raises(AssertionError, match="matches 0 times"):
        planted([("u_word4 (.Y(word[4])", "u_word4 (.Y(word[3])")])


# CELLS WITHOUT A MODEL

# A routed netlist may hold peral_tap instances, and with no module for them Icarus stops at elaboration.
def test_cell_without_a_model_stops_the_compile(tmp_path):
    rtl = planted([("endmodule", "  peral_tap TAP_0 ();\nendmodule")])
    with pytest.raises(AssertionError, match="Unknown module type: peral_tap"):
        simulate(tmp_path, rtl, "-gspecify")
