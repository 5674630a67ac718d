// Two-word ROM line: word 0 pulls the line through peral_rom4_5's BL0, word 1 has no cell on it.
`timescale 1ns/1ps

module rom_line_tb;
  reg pre_b, word0, word1;
  wire line, y, other;
  integer errors;

  peral_rom4_5 rom0 (.BL0(line), .BL2(other), .WL(word0));
  peral_pchg_1 line_end (.Y(y), .LINE(line), .PRE_B(pre_b));

  // PRECHARGE, THEN ONE WORD
  task read(input integer word, input expected);
    begin
      pre_b = 1'b0;
      word0 = 1'b0;
      word1 = 1'b0;
      #5;
      if (y !== 1'b0) begin
        $display("mismatch after precharge: Y = %b, LINE = %v", y, line);
        errors = errors + 1;
      end
      pre_b = 1'b1;
      #1;
      if (word == 0)
        word0 = 1'b1;
      else
        word1 = 1'b1;
      #5;
      if (y !== expected) begin
        $display("mismatch reading word %0d: Y = %b, LINE = %v, expected %b", word, y, line, expected);
        errors = errors + 1;
      end
    end
  endtask

  initial begin
    errors = 0;
    read(0, 1'b1);
    read(1, 1'b0);
    read(0, 1'b1);
    read(1, 1'b0);
    if (errors == 0)
      $display("rom line passed");
    else
      $display("rom line failed with %0d mismatches", errors);
    $finish;
  end
endmodule
