# peral_pchg_1

peral_pchg_1 is the line-end cell of a precharged line: precharge device, keeper and sense inverter, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | `Y = !LINE`. LINE is driven to 1 while PRE_B is low, and a keeper holds it at 1 while Y is low |
| Nearest kit cell | none, because the kit has no dynamic cell |
| Size | 2.88 by 5.04 um |
| Area | 14.52 um2 |
| Sites | 6 |

![layout](peral_pchg_1.svg)

## Pins

Capacitance is given in fF at each corner. That of an inout or a pull-down output is measured with its driver off.

| Pin | Direction | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|---|
| Y | output |  |  |
| LINE | inout | 3.474 | 3.285 |
| PRE_B | input | 0.6915 | 0.6764 |
| VDD | power | | |
| VSS | ground | | |

## Liberty figures

Delays are read at 96.60 ps of input transition and 23.40 fF of load.

| Figure | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|
| LINE to Y delay, rise and fall (ps) | 227.6 and 192.0 | 337.5 and 298.5 |
| LINE max capacitance (fF) | 10.00 | 10.00 |
| PRE_B low pulse width at 18.60 ps of transition, max capacitance on LINE (ps) | 265.1 | 437.8 |
| PRE_B low pulse width at 329.4 ps of transition, max capacitance on LINE (ps) | 479.6 | 640.8 |
| PRE_B low pulse width at 2507 ps of transition, max capacitance on LINE (ps) | 1150 | 1770 |
| Leakage with `LINE&!PRE_B&!Y` (pW) | 39.69 | 184.0 |
| Leakage with `LINE&PRE_B&!Y` (pW) | 36.20 | 183.0 |
| Leakage with `!LINE&PRE_B&Y` (pW) | 29.13 | 170.9 |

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
