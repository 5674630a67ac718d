import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "rom_line_sta.v"
LIBERTY = ROOT / "build" / "lib" / "peral_ss.lib"
THROUGH = ("u_driver0/Y", "u_word0/WL", "u_word0/BL0", "u_end/LINE", "u_end/Y", "u_latch/D")


def timed(folder, liberty):
    assert shutil.which("sta"), "OpenSTA is needed for this test"
    assert liberty.is_file(), "make models writes the Liberty first"
    script = folder / "line.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {NETLIST}",
        "link_design rom_line",
        "create_clock -name CLK -period 10 [get_ports CLK]",
        "set_input_delay 0 -clock CLK [get_ports SEL_B*]",
        "report_checks -from [get_ports {SEL_B[0]}] -to [get_pins u_latch/D] -format full -fields {input_pins}",
        "",
    ]))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def path_pins(report):
    return re.findall(r"^\s+\S+\s+\S+\s+[\^v]\s+(\S+)\s+\(", report, re.MULTILINE)


def test_a_read_is_timed_from_the_select_through_the_line(tmp_path):
    report = timed(tmp_path, LIBERTY)
    pins = path_pins(report)
    assert pins[pins.index("u_driver0/Y"):] == list(THROUGH), report
    assert re.search(r"slack \(MET\)", report), report


def test_line_as_an_output_loses_the_path(tmp_path):
    # DR-25's failure: with LINE an output pin, OpenSTA takes no arc from the stacks through the line
    text = LIBERTY.read_text()
    changed = re.sub(r'(pin \(LINE\) \{\s*direction : )"inout";', r'\1"output";', text)
    assert changed != text
    liberty = tmp_path / "line_as_output.lib"
    liberty.write_text(changed)
    report = timed(tmp_path, liberty)
    assert "No paths found." in report and not path_pins(report), report
