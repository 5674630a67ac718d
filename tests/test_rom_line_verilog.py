import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "rom_line_tb.v"
LINE_END = ROOT / "build" / "verilog" / "peral_pchg_1.v"
ROM = ROOT / "build" / "verilog" / "peral_rom4_5.v"
KEEPER = "  bufif1 (weak1, highz0) keeper (LINE, 1'b1, keep);\n"
PASSED = re.compile(r"^rom line passed$", re.MULTILINE)


def simulate(folder, line_end):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    for model in (LINE_END, ROM):
        assert model.is_file(), f"{model}: no model (run python -m peral.verilog)"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / LINE_END.name).write_text(line_end)
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", "rom_line_tb.vvp", str(BENCH), str(ROM), LINE_END.name],
                              cwd=folder, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "rom_line_tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_line_reads_both_words(tmp_path):
    output = simulate(tmp_path, LINE_END.read_text())
    assert PASSED.search(output), output
    assert "mismatch" not in output


def test_line_without_the_keeper_reads_word_1_as_x(tmp_path):
    text = LINE_END.read_text()
    assert text.count(KEEPER) == 1, f"{KEEPER!r} matches {text.count(KEEPER)} times in {LINE_END}"
    output = simulate(tmp_path, text.replace(KEEPER, ""))
    assert not PASSED.search(output), output
    assert "mismatch reading word 1: Y = x" in output
    assert "mismatch reading word 0" not in output
