import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "block" / "regfile" / "regfile_tb.v"
RTL = ROOT / "block" / "regfile" / "regfile.v"
FAULTS = ROOT / "tests" / "faults"
CELLS = ("peral_inv_1", "peral_inv_4", "peral_a22oi_1", "peral_a222oi_1", "peral_dlhq_1", "peral_dlclkp_1",
         "peral_cmp_1", "peral_tiehl", "peral_buf_4")
MODELS = [ROOT / "verilog" / f"{name}.v" for name in CELLS]
PASSED = re.compile(r"^regfile testbench passed: [1-9]\d* checks$", re.MULTILINE)
MISMATCH = re.compile(r"regfile mismatch at \d+\.\d{3} ns: word [0-3] expected [01]{4}, read [01xz]{4}")
COMPARE_MISMATCH = re.compile(r"regfile compare mismatch at \d+\.\d{3} ns: key [01]{4} expected [01]{4}, "
                              r"matched [01xz]{4}")
COMPARE_BUGS = ["compare_lines_swapped.patch", "match_line_stuck.patch"]

# PLANTED BUGS
# Each pair is a whole line of the RTL, replaced in a copy, and must match exactly once.
BUGS = {
    "wdata_bits_swapped": [
        ("  peral_dlhq_1 u_bit2_1 (.Q(q2[1]), .D(wdata_l[1]), .GATE(gclk[2]));\n",
         "  peral_dlhq_1 u_bit2_1 (.Q(q2[1]), .D(wdata_l[2]), .GATE(gclk[2]));\n"),
        ("  peral_dlhq_1 u_bit2_2 (.Q(q2[2]), .D(wdata_l[2]), .GATE(gclk[2]));\n",
         "  peral_dlhq_1 u_bit2_2 (.Q(q2[2]), .D(wdata_l[1]), .GATE(gclk[2]));\n"),
    ],
    "word2_gate_on_word1_enable": [
        ("  peral_dlclkp_1 u_gate2 (.GCLK(gclk[2]), .GATE(enable[2]), .CLK(CLK));\n",
         "  peral_dlclkp_1 u_gate2 (.GCLK(gclk[2]), .GATE(enable[1]), .CLK(CLK));\n"),
    ],
    "read_selects_swapped": [
        ("  peral_a222oi_1 u_first2 (.Y(first_n[2]), .A1(q0[2]), .A2(read[0]), .B1(q1[2]), .B2(read[1]), "
         ".C1(q2[2]), .C2(read[2]));\n",
         "  peral_a222oi_1 u_first2 (.Y(first_n[2]), .A1(q0[2]), .A2(read[1]), .B1(q1[2]), .B2(read[0]), "
         ".C1(q2[2]), .C2(read[2]));\n"),
    ],
    "write_enable_ignored_by_word3": [
        ("  peral_a22oi_1 u_enable3 (.Y(enable[3]), .A1(we_n), .A2(we_n), .B1(select_n[3]), .B2(select_n[3]));\n",
         "  peral_a22oi_1 u_enable3 (.Y(enable[3]), .A1(select_n[3]), .A2(select_n[3]), .B1(select_n[3]), "
         ".B2(select_n[3]));\n"),
    ],
    # An inverter between word 0's clock gate and its latches opens word 0 whenever it is not written.
    "word0_clock_inverted": [
        ("  peral_dlclkp_1 u_gate0 (.GCLK(gclk[0]), .GATE(enable[0]), .CLK(CLK));\n",
         "  peral_dlclkp_1 u_gate0 (.GCLK(gclk_n0), .GATE(enable[0]), .CLK(CLK));\n"
         "  peral_inv_4 u_gclk_n0 (.Y(gclk[0]), .A(gclk_n0));\n"),
    ],
}
NO_INPUT_LATCHES = [(f"peral_dlhq_1 u_wdata_l{bit} (.Q(wdata_l[{bit}]), .D(wdata_d[{bit}]), .GATE(clk_n));",
                     f"assign wdata_l[{bit}] = wdata_d[{bit}];") for bit in range(4)]


# HELPERS

def planted(replacements, text=None):
    text = RTL.read_text() if text is None else text
    for old, new in replacements:
        assert text.count(old) == 1, f"{old!r} matches {text.count(old)} times in {RTL}"
        text = text.replace(old, new)
    return text


def patched(patch, folder, text=None):
    """The RTL with a test patch applied to a copy of it."""
    assert shutil.which("patch"), "patch is needed for this test"
    copy = folder / RTL.relative_to(ROOT)
    copy.parent.mkdir(parents=True)
    copy.write_text(RTL.read_text() if text is None else text)
    command = ["patch", "-p1", "--forward", "--fuzz=0", "-d", str(folder), "-i", str(FAULTS / patch)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy.read_text()


def simulate(folder, rtl, *flags, bench=None):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / "regfile.v"
    design.write_text(rtl)
    if bench is not None:
        (folder / BENCH.name).write_text(bench)
    sources = [str(path) for path in (BENCH if bench is None else folder / BENCH.name, design, *MODELS)]
    compiled = subprocess.run(["iverilog", *flags, "-o", "regfile_tb.vvp", *sources], cwd=folder,
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", "regfile_tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)


def assert_fails_with(run, mismatch):
    output = run.stdout + run.stderr
    assert run.returncode != 0, output
    assert mismatch.search(output), output
    assert not PASSED.search(output), output


# INTACT RTL

def test_models_cover_exactly_the_cells_of_the_rtl():
    used = set(re.findall(r"^\s*(peral_\w+)\s+u_\w+\s*\(", RTL.read_text(), re.MULTILINE))
    assert used == set(CELLS)
    assert all(model.is_file() for model in MODELS)


# Without delays the word clock gates close and the input latches open in the same time step when
# CLK falls. Icarus settles GCLK first, so the plain run passes, but Verilog leaves that order open.
# The block relies on its cells' delays there, and its timing run judges the race.
@pytest.mark.parametrize("flags", [pytest.param((), id="plain"), pytest.param(("-gspecify",), id="specify")])
def test_bench_passes_on_the_rtl(tmp_path, flags):
    run = simulate(tmp_path, RTL.read_text(), *flags)
    assert run.returncode == 0, run.stdout + run.stderr
    assert PASSED.search(run.stdout), run.stdout
    assert "mismatch" not in run.stdout + run.stderr


# SEARCH COUNTS
# The bench counts its searches by the number of words that match, and stops if it made none that
# matches no word, one word or two. Each count is held at zero and at one in a copy of the bench.
COUNTER = "      searches[hits] = searches[hits] + 1;\n"


def counted(hits, count):
    text = BENCH.read_text()
    assert text.count(COUNTER) == 1, f"{COUNTER!r} matches {text.count(COUNTER)} times in {BENCH}"
    return text.replace(COUNTER, f"      searches[hits] = hits == {hits} ? {count} : searches[hits] + 1;\n")


@pytest.mark.parametrize("hits", [0, 1, 2])
def test_bench_fails_without_a_search_of_each_kind(tmp_path, hits):
    run = simulate(tmp_path, RTL.read_text(), "-gspecify", bench=counted(hits, 0))
    output = run.stdout + run.stderr
    assert run.returncode != 0, output
    assert f"regfile testbench made no search that matches {hits} words" in output, output
    assert not PASSED.search(output), output


@pytest.mark.parametrize("hits", [0, 1, 2])
def test_bench_passes_with_one_search_of_a_kind(tmp_path, hits):
    run = simulate(tmp_path, RTL.read_text(), "-gspecify", bench=counted(hits, 1))
    assert run.returncode == 0, run.stdout + run.stderr
    assert PASSED.search(run.stdout), run.stdout


# PLANTED BUGS

@pytest.mark.parametrize("name", BUGS)
def test_bench_fails_on_a_planted_bug(tmp_path, name):
    assert_fails_with(simulate(tmp_path, planted(BUGS[name]), "-gspecify"), MISMATCH)


# WDATA moves just after the rising edge that opens the word, so without the input latches the
# storage latches take the next cycle's data.
def test_bench_fails_without_the_input_latches(tmp_path):
    assert_fails_with(simulate(tmp_path, planted(NO_INPUT_LATCHES), "-gspecify"), MISMATCH)


def test_replacement_that_no_longer_matches_fails():
    first_release = ("  peral_a22oi_1 u_word2 (.Y(word[2]), .A1(clk_word_n), .A2(clk_word_n), .B1(enable_n[2]), "
                     ".B2(enable_n[2]));\n")
    with pytest.raises(AssertionError, match="matches 0 times"):
        planted([(first_release, first_release.replace("enable_n[2]", "enable_n[1]"))])


# COMPARE BUGS

@pytest.mark.parametrize("patch", COMPARE_BUGS)
def test_patch_says_that_it_is_a_deliberate_test_bug(patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", COMPARE_BUGS)
def test_bench_fails_on_a_compare_bug(tmp_path, patch):
    rtl = patched(patch, tmp_path / "copy")
    assert rtl != RTL.read_text()
    assert_fails_with(simulate(tmp_path / "run", rtl, "-gspecify"), COMPARE_MISMATCH)


def test_patch_that_no_longer_applies_fails(tmp_path):
    stale = planted([(".DN(qn2[1]), .S(SKEY[1])", ".DN(qn2[0]), .S(SKEY[1])")])
    with pytest.raises(AssertionError, match="FAILED"):
        patched("compare_lines_swapped.patch", tmp_path, stale)


# CELLS WITHOUT A MODEL

# A routed netlist may hold peral_tap instances, and with no module for them Icarus stops at elaboration.
def test_cell_without_a_model_stops_the_compile(tmp_path):
    rtl = planted([("endmodule", "  peral_tap TAP_0 ();\nendmodule")])
    with pytest.raises(AssertionError, match="Unknown module type: peral_tap"):
        simulate(tmp_path, rtl, "-gspecify")
