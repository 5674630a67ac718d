# peral_inv_4

peral_inv_4 is an inverter of four parallel fingers, the library's driver, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | `Y = !A` |
| Nearest kit cell | sg13g2_inv_4 |
| Size | 2.88 by 5.04 um |
| Area | 14.52 um2 |
| Sites | 6 |

![layout](peral_inv_4.svg)

## Pins

Input capacitance is given in fF at each corner.

| Pin | Direction | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|---|
| A | input | 7.371 | 7.114 |
| Y | output | | |
| VDD | power | | |
| VSS | ground | | |

## Bench figures

Every figure is set beside the same measurement of sg13g2_inv_4, and the ratio is ours over the kit's.

| Figure | Corner | peral_inv_4 | sg13g2_inv_4 | Ratio |
|---|---|---|---|---|
| Propagation delay tpd, worst arc (ps) | tt (1.2 V, 25 C) | 43.01 | 35.04 | 1.227 |
| Propagation delay tpd, worst arc (ps) | ss (1.08 V, 125 C) | 56.34 | 45.49 | 1.239 |
| Output rise time tr, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 43.54 | 33.60 | 1.296 |
| Output rise time tr, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 59.52 | 41.84 | 1.422 |
| Output fall time tf, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 34.84 | 26.94 | 1.293 |
| Output fall time tf, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 49.43 | 33.60 | 1.471 |
| Average power, 100 MHz into 10 fF (uW) | tt (1.2 V, 25 C) | 2.090 | 2.510 | 0.8329 |
| Average power, 100 MHz into 10 fF (uW) | ss (1.08 V, 125 C) | 1.724 | 2.067 | 0.8340 |
| Standby leakage (pW) | tt (1.2 V, 25 C) | 121.2 | 232.0 | 0.5226 |
| Standby leakage (pW) | ss (1.08 V, 125 C) | 616.4 | 1214 | 0.5079 |

The figures were measured by `.venv/bin/python -m peral.bench --out build/bench` (build/bench/peral_inv_4.json). The pin capacitances are read from build/lib/peral_tt.lib and build/lib/peral_ss.lib.
