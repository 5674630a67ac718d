# peral_rom4_C

peral_rom4_C is a ROM word cell whose bit lines are pulled low while its word line is high, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | `BL2` and `BL3` are pulled to 0 while WL is high, and released while it is low |
| Nearest kit cell | none, because the kit has no dynamic cell |
| Size | 1.92 by 5.04 um |
| Area | 9.677 um2 |
| Sites | 4 |

![layout](peral_rom4_C.svg)

## Pins

Capacitance is given in fF at each corner. That of an inout or a pull-down output is measured with its driver off.

| Pin | Direction | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|---|
| BL2 | output | 0.2735 | 0.2896 |
| BL3 | output | 0.2735 | 0.2896 |
| WL | input | 0.9835 | 0.9578 |
| VDD | power | | |
| VSS | ground | | |

## Liberty figures

Delays are read at 96.60 ps of input transition and 23.40 fF of load.

| Figure | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|
| WL to BL2 delay, fall (ps) | 223.5 | 346.9 |
| WL to BL3 delay, fall (ps) | 223.5 | 346.9 |
| Leakage with `!WL` (pW) | 7.312 | 49.49 |
| Leakage with `WL` (pW) | 2.240 | 0.5024 |

The figures are read from build/lib/peral_tt.lib and build/lib/peral_ss.lib.

## Line bench

The cell is benched in a ROM read line of four words, with the word-line drivers' share and the output latch, against the same read built from the kit's static cells with its decode's share. The ratio is ours over the kit's.

| Figure | Corner | ours | kit's static read | Ratio |
|---|---|---|---|---|
| Delay from the select, through one evaluation (ps) | tt (1.2 V, 25 C) | 437.2 | 267.2 | 1.636 |
| Delay from the select, through one evaluation (ps) | ss (1.08 V, 125 C) | 719.2 | 416.0 | 1.729 |
| Power at 100 MHz, two words that differ in every bit (uW) | tt (1.2 V, 25 C) | 2.650 | 2.065 | 1.283 |
| Power at 100 MHz, two words that differ in every bit (uW) | ss (1.08 V, 125 C) | 2.152 | 1.671 | 1.288 |
| Standby leakage with CLK low (pW) | tt (1.2 V, 25 C) | 129.8 | 519.7 | 0.2497 |
| Standby leakage with CLK low (pW) | ss (1.08 V, 125 C) | 606.3 | 1826 | 0.3319 |

The line figures were measured by `.venv/bin/python -m peral.line_bench rom_line --corner CORNER --json build/bench/rom_line.json` (build/bench/rom_line.json).
