# peral_nor2_0

peral_nor2_0 is a two-input NOR gate sized for standby, the driver of word and search lines, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | `Y = !(A\|B)` |
| Nearest kit cell | sg13g2_nor2_1 |
| Size | 1.92 by 5.04 um |
| Area | 9.677 um2 |
| Sites | 4 |

![layout](peral_nor2_0.svg)

## Pins

Input capacitance is given in fF at each corner.

| Pin | Direction | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|---|
| A | input | 1.312 | 1.282 |
| B | input | 1.721 | 1.691 |
| Y | output | | |
| VDD | power | | |
| VSS | ground | | |

## Bench figures

Every figure is set beside the same measurement of sg13g2_nor2_1, and the ratio is ours over the kit's.

| Figure | Corner | peral_nor2_0 | sg13g2_nor2_1 | Ratio |
|---|---|---|---|---|
| Propagation delay tpd, worst arc (ps) | tt (1.2 V, 25 C) | 264.9 | 100.8 | 2.628 |
| Propagation delay tpd, worst arc (ps) | ss (1.08 V, 125 C) | 423.7 | 151.2 | 2.802 |
| Output rise time tr, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 468.7 | 149.2 | 3.142 |
| Output rise time tr, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 751.7 | 230.2 | 3.265 |
| Output fall time tf, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 168.1 | 59.30 | 2.835 |
| Output fall time tf, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 277.9 | 92.86 | 2.992 |
| Average power, 100 MHz into 10 fF (uW) | tt (1.2 V, 25 C) | 1.700 | 2.017 | 0.8425 |
| Average power, 100 MHz into 10 fF (uW) | ss (1.08 V, 125 C) | 1.382 | 1.646 | 0.8399 |
| Standby leakage (pW) | tt (1.2 V, 25 C) | 14.07 | 75.87 | 0.1855 |
| Standby leakage (pW) | ss (1.08 V, 125 C) | 90.77 | 404.8 | 0.2243 |

The figures were measured by `.venv/bin/python -m peral.bench --out build/bench` (build/bench/peral_nor2_0.json). The pin capacitances are read from build/lib/peral_tt.lib and build/lib/peral_ss.lib.
