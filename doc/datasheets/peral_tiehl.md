# peral_tiehl

peral_tiehl is a tie cell with a high output HI and a low output LO, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | `HI = 1`, `LO = 0` |
| Nearest kit cells | sg13g2_tiehi and sg13g2_tielo |
| Size | 1.92 by 5.04 um |
| Area | 9.677 um2 |
| Sites | 4 |

![layout](peral_tiehl.svg)

## Pins

| Pin | Direction |
|---|---|
| HI | output |
| LO | output |
| VDD | power |
| VSS | ground |

## Bench figures

HI is compared with the output of sg13g2_tiehi and LO with that of sg13g2_tielo, under the same load. The kit's leakage is the sum of both cells.

| Figure | Corner | peral_tiehl | sg13g2_tiehi and sg13g2_tielo |
|---|---|---|---|
| HI with 1 uA drawn from it (% of VDD) | tt (1.2 V, 25 C) | 99.52 | 99.86 |
| HI with 1 uA drawn from it (% of VDD) | ss (1.08 V, 125 C) | 99.20 | 99.77 |
| LO with 1 uA driven into it (% of VDD) | tt (1.2 V, 25 C) | 0.2019 | 0.06680 |
| LO with 1 uA driven into it (% of VDD) | ss (1.08 V, 125 C) | 0.3601 | 0.1142 |
| Standby leakage, outputs unloaded (pW) | tt (1.2 V, 25 C) | 9.552 | 107.5 |
| Standby leakage, outputs unloaded (pW) | ss (1.08 V, 125 C) | 2.084 | 24.12 |

Our leakage is 0.08888 times the pair's at tt (1.2 V, 25 C) and 0.08640 times at ss (1.08 V, 125 C).

Started with no load from HI low and LO high, both low or both high, the cell ends a run of 5000 steps of 1 ps with HI at 100.0 % of VDD or more and LO at 0.000001094 % or less at both corners.

The figures were measured by `.venv/bin/python -m peral.tie_bench --out build/bench` (build/bench/peral_tiehl.json). The pins are checked against build/lib/peral_tt.lib and build/lib/peral_ss.lib.
