import shutil
import subprocess

import pytest

from peral import verilog
from peral.cells import Cell
from peral.verilog import VerilogError

LATCH = Cell("test_latch", outputs=("Q",), inputs=("D", "GATE"), latch=("D", "GATE"))

BENCH = """`timescale 1ns/1ps
module bench;
  reg D, GATE;
  wire Q;
  test_latch dut (.Q(Q), .D(D), .GATE(GATE));
  initial begin
    GATE = 1; D = 1; #1 $display("open %b", Q);
    D = 0; #1 $display("follows %b", Q);
    GATE = 0; #1 D = 1; #1 $display("holds %b", Q);
    GATE = 1; #1 $display("opens %b", Q);
    $finish;
  end
endmodule
"""


def test_latch_follows_data_while_gate_is_high_and_holds_after(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    (tmp_path / "latch.v").write_text(verilog.latch_module(LATCH))
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-o", "bench.vvp", "latch.v", "bench.v"], cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if line.split()[0] in ("open", "follows", "holds", "opens")]
    assert lines == ["open 1", "follows 0", "holds 0", "opens 1"]


def test_latch_module_names_its_ports_in_the_schematic_order():
    text = verilog.latch_module(LATCH)
    assert "module test_latch (Q, D, GATE);" in text
    assert "specify" not in text


def test_latch_with_another_input_fails():
    cell = Cell("test_latch", outputs=("Q",), inputs=("D", "GATE", "RN"), latch=("D", "GATE"))
    with pytest.raises(VerilogError, match="exactly the inputs D and GATE"):
        verilog.latch_module(cell)
