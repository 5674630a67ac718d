# peral_a222oi_1

peral_a222oi_1 is a three-by-two AND-OR-invert gate of unit drive strength, the read mux over three words, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | `Y = !(A1&A2 \| B1&B2 \| C1&C2)` |
| Nearest kit cell | sg13g2_a221oi_1 |
| Size | 4.32 by 5.04 um |
| Area | 21.77 um2 |
| Sites | 9 |

![layout](peral_a222oi_1.svg)

## Pins

Input capacitance is given in fF at each corner.

| Pin | Direction | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|---|
| A1 | input | 2.254 | 2.169 |
| A2 | input | 2.277 | 2.190 |
| B1 | input | 2.335 | 2.252 |
| B2 | input | 2.279 | 2.194 |
| C1 | input | 2.485 | 2.405 |
| C2 | input | 2.345 | 2.262 |
| Y | output | | |
| VDD | power | | |
| VSS | ground | | |

## Bench figures

Every figure is set beside the same measurement of sg13g2_a221oi_1, and the ratio is ours over the kit's.

| Figure | Corner | peral_a222oi_1 | sg13g2_a221oi_1 | Ratio |
|---|---|---|---|---|
| Propagation delay tpd, worst arc (ps) | tt (1.2 V, 25 C) | 267.4 | 199.2 | 1.342 |
| Propagation delay tpd, worst arc (ps) | ss (1.08 V, 125 C) | 412.9 | 305.7 | 1.351 |
| Output rise time tr, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 409.7 | 294.7 | 1.390 |
| Output rise time tr, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 634.0 | 454.9 | 1.394 |
| Output fall time tf, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 196.7 | 144.7 | 1.359 |
| Output fall time tf, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 325.8 | 237.3 | 1.373 |
| Average power, 100 MHz into 10 fF (uW) | tt (1.2 V, 25 C) | 2.619 | 2.929 | 0.8942 |
| Average power, 100 MHz into 10 fF (uW) | ss (1.08 V, 125 C) | 2.131 | 2.391 | 0.8916 |
| Standby leakage (pW) | tt (1.2 V, 25 C) | 106.6 | 143.6 | 0.7426 |
| Standby leakage (pW) | ss (1.08 V, 125 C) | 482.9 | 546.0 | 0.8845 |

The figures were measured by `.venv/bin/python -m peral.bench --out build/bench` (build/bench/peral_a222oi_1.json). The pin capacitances are read from build/lib/peral_tt.lib and build/lib/peral_ss.lib.
