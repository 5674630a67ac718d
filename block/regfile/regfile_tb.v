// Writes, reads back and searches every word of the register file, with the write port driven as rising-edge flops drive it.
`timescale 1ns/1ps

module regfile_tb;
  localparam real PERIOD = 20.0;
  localparam real INPUT_DELAY = 0.2;  // CLK to Q of the flops that drive the write port
  localparam real SETTLE = PERIOD / 2;
  localparam real READ_OFFSET = 3.3;  // keeps RADDR and SKEY changes off the CLK edges

  reg CLK = 1'b0;
  reg WE = 1'b0;
  reg [1:0] WADDR = 2'd0;
  reg [3:0] WDATA = 4'd0;
  reg [1:0] RADDR = 2'd0;
  wire [3:0] RDATA;
  reg [3:0] SKEY = 4'd0;
  wire [3:0] MATCH;

  reg [3:0] memory [0:3];
  reg held_we = 1'b0;
  reg [1:0] held_address = 2'd0;
  reg [3:0] held_data = 4'd0;
  realtime last_store = 0.0;
  integer checks = 0;
  integer searches [0:4];  // by the number of words that match
  integer step, word;
  reg [8*256:1] state_file;

  regfile dut (.CLK(CLK), .WE(WE), .WADDR(WADDR), .WDATA(WDATA), .RADDR(RADDR), .RDATA(RDATA),
               .SKEY(SKEY), .MATCH(MATCH));

  // CLOCK
  always #(PERIOD / 2) CLK = ~CLK;

  // MEMORY MODEL
  // The input latches close at the rising edge on what was driven in the cycle before, and the
  // word is written in the high phase that follows, so the model stores at the falling edge.
  always @(posedge CLK) begin
    held_we = WE;
    held_address = WADDR;
    held_data = WDATA;
  end

  always @(negedge CLK)
    if (held_we) begin
      memory[held_address] = held_data;
      last_store = $realtime;
    end

  // WRITE PORT
  task cycle(input enable, input [1:0] address, input [3:0] data);
    begin
      @(posedge CLK);
      #(INPUT_DELAY);
      WE = enable;
      WADDR = address;
      WDATA = data;
    end
  endtask

  // A cycle with WE low and every write input inverted, which moves WDATA while the last word
  // written is still open. The task returns once that word has closed.
  task flush;
    begin
      cycle(1'b0, ~WADDR, ~WDATA);
      @(negedge CLK);
    end
  endtask

  // Words are written in the order given, one per cycle, values[4*w+3:4*w] going to word w
  task write_words(input [15:0] values, input [7:0] order);
    reg [1:0] address;
    integer position;
    begin
      for (position = 0; position < 4; position = position + 1) begin
        address = order >> (2 * position);
        cycle(1'b1, address, values >> (4 * address));
      end
      flush;
    end
  endtask

  // READ PORT
  task settle;
    begin
      #(SETTLE);
      if ($realtime < last_store + SETTLE)
        #(last_store + SETTLE - $realtime);
    end
  endtask

  task check(input [1:0] address);
    begin
      RADDR = address;
      settle;
      checks = checks + 1;
      if (RDATA !== memory[address])
        $fatal(1, "regfile mismatch at %.3f ns: word %0d expected %b, read %b",
               $realtime, address, memory[address], RDATA);
    end
  endtask

  // COMPARE PORT
  task search(input [3:0] key);
    reg [3:0] expected;
    integer position, hits;
    begin
      SKEY = key;
      settle;
      hits = 0;
      for (position = 0; position < 4; position = position + 1) begin
        expected[position] = memory[position] == key;
        hits = hits + expected[position];
      end
      searches[hits] = searches[hits] + 1;
      checks = checks + 1;
      if (MATCH !== expected)
        $fatal(1, "regfile compare mismatch at %.3f ns: key %b expected %b, matched %b",
               $realtime, key, expected, MATCH);
    end
  endtask

  // Every word with its own value, then the lowest key that no word holds
  task search_all;
    reg [3:0] key;
    integer position;
    begin
      for (position = 0; position < 4; position = position + 1)
        search(memory[position]);
      key = 4'd0;
      while (key === memory[0] || key === memory[1] || key === memory[2] || key === memory[3])
        key = key + 1;
      search(key);
    end
  endtask

  task check_all;
    begin
      #(READ_OFFSET);
      for (word = 0; word < 4; word = word + 1)
        check(word);
      check(2);
      check(0);
      check(3);
      check(1);
      search_all;
    end
  endtask

  // SEQUENCE
  initial begin
    for (step = 0; step <= 4; step = step + 1)
      searches[step] = 0;

    // all zeros, all ones, alternating
    write_words(16'h0000, 8'b11_10_01_00);
    check_all;
    write_words(16'hffff, 8'b11_10_01_00);
    check_all;
    write_words(16'h5555, 8'b11_10_01_00);
    check_all;
    write_words(16'haaaa, 8'b00_01_10_11);
    check_all;
    write_words(16'h5a5a, 8'b01_11_00_10);
    check_all;
    write_words(16'ha5a5, 8'b11_10_01_00);
    check_all;

    // walking one and walking zero, a different bit in each word
    for (step = 0; step < 4; step = step + 1) begin
      write_words({4'b0001 << ((step + 3) % 4), 4'b0001 << ((step + 2) % 4),
                   4'b0001 << ((step + 1) % 4), 4'b0001 << step}, 8'b11_10_01_00);
      check_all;
    end
    for (step = 0; step < 4; step = step + 1) begin
      write_words(~{4'b0001 << ((step + 3) % 4), 4'b0001 << ((step + 2) % 4),
                    4'b0001 << ((step + 1) % 4), 4'b0001 << step}, 8'b00_01_10_11);
      check_all;
    end

    // every word a different value
    write_words(16'hc963, 8'b11_10_01_00);
    check_all;
    write_words(16'h369c, 8'b10_00_11_01);
    check_all;
    write_words(16'hedb7, 8'b00_01_10_11);
    check_all;
    write_words(16'hfa50, 8'b01_11_00_10);
    check_all;

    // two words alike, the others apart
    write_words(16'h3c93, 8'b01_11_00_10);
    check_all;
    write_words(16'h7e7b, 8'b11_10_01_00);
    check_all;

    // two different words in consecutive cycles, in both orders
    cycle(1'b1, 2'd0, 4'h5);
    cycle(1'b1, 2'd1, 4'ha);
    flush;
    check_all;
    cycle(1'b1, 2'd1, 4'h5);
    cycle(1'b1, 2'd0, 4'ha);
    flush;
    check_all;

    // WE low aimed at each word with its inverted value
    for (step = 0; step < 4; step = step + 1) begin
      cycle(1'b0, step, ~memory[step]);
      flush;
      check_all;
    end

    // the same word twice in a row, then a neighbour
    cycle(1'b1, 2'd1, 4'h9);
    cycle(1'b1, 2'd1, 4'h6);
    cycle(1'b1, 2'd2, 4'h1);
    flush;
    check_all;

    // no match, one and two
    for (step = 0; step <= 2; step = step + 1)
      if (searches[step] == 0)
        $fatal(1, "regfile testbench made no search that matches %0d words", step);

    // STANDBY STATE
    // With +state=FILE every net of the block is dumped once, a quarter period after CLK falls,
    // which is the state that the block's leakage is summed over.
    if ($value$plusargs("state=%s", state_file)) begin
      @(negedge CLK);
      #(PERIOD / 4);
      $dumpfile(state_file);
      $dumpvars(1, dut);
      #(0.001);
    end

    $display("regfile testbench passed: %0d checks", checks);
    $finish;
  end

  initial begin
    #(2000 * PERIOD);
    $fatal(1, "regfile testbench timed out at %.3f ns", $realtime);
  end
endmodule
