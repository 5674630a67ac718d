# peral_dlhq_1

peral_dlhq_1 is a D latch, transparent while its gate is high, with a Q output of unit drive strength, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | Q follows D while GATE is high, and holds while GATE is low |
| Nearest kit cell | sg13g2_dlhq_1 |
| Size | 5.76 by 5.04 um |
| Area | 29.03 um2 |
| Sites | 12 |

![layout](peral_dlhq_1.svg)

## Pins

Input capacitance is given in fF at each corner.

| Pin | Direction | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|---|
| D | input | 1.674 | 1.633 |
| GATE | input | 3.099 | 3.029 |
| Q | output | | |
| VDD | power | | |
| VSS | ground | | |

## Bench figures

Every figure is set beside the same measurement of sg13g2_dlhq_1, and the ratio is ours over the kit's.

| Figure | Corner | peral_dlhq_1 | sg13g2_dlhq_1 | Ratio |
|---|---|---|---|---|
| Propagation delay tpd, worst arc (ps) | tt (1.2 V, 25 C) | 299.0 | 217.4 | 1.376 |
| Propagation delay tpd, worst arc (ps) | ss (1.08 V, 125 C) | 481.7 | 335.9 | 1.434 |
| Output rise time tr, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 257.6 | 75.91 | 3.393 |
| Output rise time tr, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 414.0 | 117.3 | 3.530 |
| Output fall time tf, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 156.9 | 59.92 | 2.619 |
| Output fall time tf, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 257.6 | 97.41 | 2.644 |
| Average power, 100 MHz into 10 fF (uW) | tt (1.2 V, 25 C) | 2.909 | 5.241 | 0.5550 |
| Average power, 100 MHz into 10 fF (uW) | ss (1.08 V, 125 C) | 2.369 | 4.241 | 0.5587 |
| Standby leakage (pW) | tt (1.2 V, 25 C) | 48.82 | 334.7 | 0.1458 |
| Standby leakage (pW) | ss (1.08 V, 125 C) | 243.6 | 1693 | 0.1439 |

Standby leakage is the mean of the four hold states. The mean of all six states is 57.19 pW at tt (1.2 V, 25 C) and 266.0 pW at ss (1.08 V, 125 C), against 336.7 and 1700 pW for sg13g2_dlhq_1.

The figures were measured by `.venv/bin/python -m peral.bench --out build/bench` (build/bench/peral_dlhq_1.json). The pin capacitances are read from build/lib/peral_tt.lib and build/lib/peral_ss.lib.
