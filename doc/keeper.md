# Keeper of peral_pchg_1

This note is written by `.venv/bin/python -m peral.keeper --out build/doc/keeper.md`, which simulates the extracted netlists build/extracted/peral_pchg_1.spice and build/extracted/peral_rom4_5.spice with ngspice at tt and ss. Its decks and logs stay in build/keeper/CORNER/.

A precharged line ends in peral_pchg_1. MP0 pulls LINE to VDD while PRE_B is low, the keeper MP1 (0.15 by 0.5 um, gated by Y) holds it high once PRE_B rises, and the inverter MN2 and MP2 senses it to Y. Every word adds one stack from LINE to VSS, which for a ROM bit is one 0.15 um NMOS gated by WL. The keeper must hold a full line of off stacks with a margin of at least 10, and one on stack must still pull LINE through the sense threshold against it. The command exits non-zero when the margin is short or LINE never crosses.

| corner | VDD (V) | temperature (C) | keeper margin | WL to LINE at threshold (ps) | WL to Y at half VDD (ps) |
|---|---|---|---|---|---|
| tt | 1.2 | 25 | 29811 | 91.27 | 161.5 |
| ss | 1.08 | 125 | 2235 | 142.2 | 263 |

## Definitions

- Bit capacitance is the charge that a step of a bit line of peral_rom4_5 from 0 to VDD in 50 ps draws within 1050 ps, less the static current over that window, over VDD, with WL low and the other bit line held by its source. The larger of the cell's bit lines is taken. LINE capacitance is the same figure for LINE of peral_pchg_1 with PRE_B high, so it includes the Miller charge of Y over a full swing.
- Stacks is the number of whole ROM bits that fit in the line's max_capacitance of 10 fF (LINE_CAPACITANCE). The line-end cell's own LINE capacitance is not counted, which gives the larger count that the off current uses. The count with it subtracted follows in parentheses. Wiring is not counted either.
- Off current is the current drawn by a bit line held at VDD with WL at 0 (drain, junction and gate leakage), for the leakier bit line, times the stack count. The stacks sit in parallel at the same bias, so the product is their sum.
- Keeper current is the current that peral_pchg_1 sources into LINE held at 0.9 VDD with PRE_B high and Y driven by the cell's own inverter, which is the level where the line must still read as 1. The margin is the keeper current over the off current.
- The sense threshold is the LINE level where Y equals LINE, from a DC sweep of LINE in 1 mV steps with PRE_B high.
- For the pull-through, PRE_B is low until 0.2 ns and rises in 50 ps. WL of one ROM bit on LINE rises from 0 to VDD in 50 ps from 1 ns. LINE carries the cell's own capacitance, the on bit's own and a capacitor that makes up 10 fF in all. The other stacks of a full line are stood in for by the capacitor alone, so their off current, which would help the pull-down, is left out. The times run from WL at half VDD to LINE falling through the sense threshold, and to Y rising through half VDD, with a 1 ps time step. LINE must stay above 0.9 VDD until WL rises and cross within 4 ns.

## Figures

| corner | bit capacitance (fF) | LINE capacitance (fF) | stacks | off current of a bit (pA) | off current of the stacks (pA) | keeper current (uA) | Y at the read level (uV) | sense threshold (V) | capacitor (fF) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2736 | 3.032 | 36 (25) | 3.046 | 109.7 | 3.269 | 1.21 | 0.6032 | 6.694 |
| ss | 0.2897 | 2.972 | 34 (24) | 22.91 | 779 | 1.741 | 5.69 | 0.5474 | 6.739 |

The pull-through is set by the on stack's current less the keeper's. Both are read with WL at VDD, the bit line forced to the LINE level and LINE forced at the same level with the cell driving Y. At VDD the keeper has no drain voltage, so the cell draws a few pA from LINE instead, which shows as a negative figure.

| corner | stack at VDD (uA) | keeper at VDD (uA) | stack at threshold (uA) | keeper at threshold (uA) |
|---|---|---|---|---|
| tt | 82.33 | -7.21e-06 | 72.02 | 0.84 |
| ss | 45.27 | -1.71e-06 | 39.22 | 0.3343 |
