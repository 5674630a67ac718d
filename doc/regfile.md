# Register file block

The register file (block/regfile/regfile.v) is a 4-word by 4-bit latch array with a write port, a read port and a compare port. It is structural Verilog, and every cell of the library but those listed under Layout has a job in it.

A write is sampled at the rising edge of CLK, as the users' flops drive it. WE, WADDR and WDATA each pass through an inverter pair into an input latch that is open while CLK is low, and peral_inv_4 drives the input latches' GATE. The write decode gives each word an enable from the held WE and WADDR, and the word's clock gate latches that enable while CLK is low. Its GCLK opens the word's storage latches while CLK is high in a cycle that writes the word.

Reads and searches are combinational. The storage latch has no QN, so the complement of each stored bit comes from an inverter, and peral_cmp_1 compares the bit and its complement with the SKEY bit and its complement. A word matches when all of its bits do. The match lines' mask bit is tied high, so that every word is compared.

| port | direction | width | meaning |
|---|---|---|---|
| CLK | input | 1 | write clock, a word is written while CLK is high |
| WE | input | 1 | write enable, sampled at the rising edge of CLK |
| WADDR | input | 2 | write word, sampled at the rising edge of CLK |
| WDATA | input | 4 | write data, sampled at the rising edge of CLK |
| RADDR | input | 2 | read word |
| RDATA | output | 4 | the word at RADDR, combinational from the storage latches |
| SKEY | input | 4 | search key, compared with every word |
| MATCH | output | 4 | one bit for each word, high where the word equals SKEY |

The ports and their widths are read from the routed database that `make block` writes.

## Layout

Yosys flattens the netlist, and OpenROAD-flow-scripts places and routes it on the PERAL platform (block/platform/peral) with every instance of the flattened netlist kept with dont_touch. The flow's repair, tie and clock tree steps run, but OpenROAD places no buffer between a port and a dont_touch pin, and the clock tree step skips the block's own clock nets (CLK, the input latches' GATE and the word clock gates' GCLK). The rows end in peral_tap and are filled with peral_fill_1.

| cell | job in the block | instances | added by the flow | area each (um2) |
|---|---|---|---|---|
| peral_inv_1 | hold delay pairs on the write inputs, address complements, and the complements of the stored bits and of SKEY | 39 | 0 | 7.2576 |
| peral_dlhq_1 | input latches on WE, WADDR and WDATA, and the storage latches | 23 | 0 | 29.0304 |
| peral_a22oi_1 | write and read decode, the read mux's last word and output NAND, and the match lines' NAND and NOR terms | 32 | 0 | 14.5152 |
| peral_tap | row ends | 26 | 26 | 2.4192 |
| peral_inv_4 | CLK inverter that drives the input latches' GATE | 1 | 0 | 14.5152 |
| peral_buf_4 | drives RDATA and MATCH off the block | 8 | 0 | 19.3536 |
| peral_tiehl | holds the match lines' mask bit (care) high and the unused term of their NAND2 gates low | 1 | 0 | 9.6768 |
| peral_fill_1 | filler | 944 | 944 | 2.4192 |
| peral_dlclkp_1 | one clock gate for each word, whose GCLK opens the word's storage latches | 4 | 0 | 43.5456 |
| peral_a222oi_1 | read mux over words 0 to 2 | 4 | 0 | 21.7728 |
| peral_cmp_1 | compares one stored bit and its complement with SKEY and its complement | 16 | 0 | 14.5152 |

These cells of the library are not in the block yet, as signoff/pending lists them:

| cell | reason |
|---|---|
| peral_nor2_0 | the register file has no precharged port yet, so no word-line driver is placed in it |
| peral_pchg_1 | the register file has no precharged port yet, so no line-end cell is placed in it |
| peral_rom4_5 | the register file has no ROM port yet, so no ROM word cell is placed in it |
| peral_rom4_A | the register file has no ROM port yet, so no ROM word cell is placed in it |
| peral_rom4_3 | the register file has no ROM port yet, so no ROM word cell is placed in it |
| peral_rom4_C | the register file has no ROM port yet, so no ROM word cell is placed in it |

Every instance of the flattened netlist is in the routed block as the same cell, and every other cell of the library is placed. The flow added no buffer, tie or other device cell, only the row ends and fillers.

| figure | value |
|---|---|
| die | 77.72 by 77.72 um, 6039.6 um2 |
| core | 67.68 by 65.52 um, 4434.4 um2, 13 rows |
| area of the device cells | 2087.8 um2 |
| utilisation of the core by device cells | 47.1 percent |
| routed wire length | 2445.3 um |
| bits per square millimetre of die | 2649 |

The device cells are every cell but peral_tap and peral_fill_1. The wire length is OpenDB's length of the routed wire of every net, the supply nets included.

Made by `make block`.

## Timing

OpenSTA times the routed netlist at each corner with parasitics that OpenRCX extracts with the kit platform's RC rules, and with the constraints of block/regfile/regfile.sdc:

- a 10 ns clock on CLK, propagated, because every latch's GATE is reached through the CLK inverter or a word clock gate
- 3 ns input and output budgets
- a minimum input delay on WE, WADDR and WDATA, the fastest CLK to Q of the kit's flop less clock skew, against which the input latches' hold is timed
- the setup and hold of each word clock gate's GATE against the rising edge of CLK, which OpenSTA takes from peral_dlclkp_1's Liberty, so the SDC states no data check

The storage latches must close at the falling edge of GCLK before the next data passes the input latches, which open as CLK falls. That race is timed as the storage latches' hold.

| corner | setup slack (ns) | hold slack (ns) | clock gate setup slack (ns) | clock gate hold slack (ns) |
|---|---|---|---|---|
| tt | 2.005 | 0.199 | 4.101 | 5.551 |
| ss | 2.000 | 0.346 | 3.538 | 5.914 |

The first two slacks are the worst of the block, and the others the worst over the word clock gates' GATE pins.

Made by `make block`, which runs `python -m peral.regfile_bench --corner CORNER` at each corner.

## Standby leakage

The standby leakage is the sum over the instances of each cell's leakage in the state that the Icarus testbench dumps at its end, with CLK low, from ngspice runs on the extracted cells. The same netlist on the kit's cells takes each instance's state from the same dump, with each of our cells replaced by the kit cells listed for it below. Where the kit has no counterpart, those kit cells compute the same function together.

| corner | leakage (nW) | on kit cells (nW) | ratio |
|---|---|---|---|
| tt | 9.92 | 21.26 | 0.467 |
| ss | 48.35 | 104.55 | 0.462 |

| cell | kit cells | instances | tt (nW) | kit, tt (nW) | ss (nW) | kit, ss (nW) |
|---|---|---|---|---|---|---|
| peral_inv_1 | sg13g2_inv_1 | 39 | 1.714 | 2.159 | 8.778 | 10.977 |
| peral_dlhq_1 | sg13g2_dlhq_1 | 23 | 1.293 | 7.872 | 5.961 | 40.279 |
| peral_a22oi_1 | sg13g2_a22oi_1 | 32 | 2.891 | 3.557 | 11.642 | 14.068 |
| peral_inv_4 | sg13g2_inv_4 | 1 | 0.070 | 0.150 | 0.228 | 0.527 |
| peral_buf_4 | sg13g2_buf_4 | 8 | 1.407 | 2.680 | 7.542 | 14.683 |
| peral_tiehl | sg13g2_tiehi and sg13g2_tielo | 1 | 0.010 | 0.107 | 0.002 | 0.024 |
| peral_dlclkp_1 | sg13g2_lgcp_1 | 4 | 0.570 | 1.366 | 2.196 | 6.369 |
| peral_a222oi_1 | sg13g2_a22oi_1 and sg13g2_nand2_1 into sg13g2_and2_1 | 4 | 0.406 | 1.280 | 1.983 | 5.429 |
| peral_cmp_1 | sg13g2_a22oi_1 with D on A1, SN on A2, DN on B1 and S on B2 | 16 | 1.560 | 2.092 | 10.018 | 12.196 |

Made by `make block`, which runs `python -m peral.regfile_bench --corner CORNER` at each corner. signoff runs the same bench for the regfile rows, with the latch taken from its own extraction.
