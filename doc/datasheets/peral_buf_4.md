# peral_buf_4

peral_buf_4 is a two-stage buffer whose output inverter has three parallel fingers, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | `X = A` |
| Nearest kit cell | sg13g2_buf_4 |
| Size | 3.84 by 5.04 um |
| Area | 19.35 um2 |
| Sites | 8 |

![layout](peral_buf_4.svg)

## Pins

Input capacitance is given in fF at each corner.

| Pin | Direction | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|---|
| A | input | 2.925 | 2.829 |
| X | output | | |
| VDD | power | | |
| VSS | ground | | |

## Bench figures

Every figure is set beside the same measurement of sg13g2_buf_4, and the ratio is ours over the kit's.

| Figure | Corner | peral_buf_4 | sg13g2_buf_4 | Ratio |
|---|---|---|---|---|
| Propagation delay tpd, worst arc (ps) | tt (1.2 V, 25 C) | 95.36 | 83.44 | 1.143 |
| Propagation delay tpd, worst arc (ps) | ss (1.08 V, 125 C) | 141.4 | 122.6 | 1.153 |
| Output rise time tr, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 51.00 | 36.95 | 1.380 |
| Output rise time tr, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 79.98 | 57.77 | 1.384 |
| Output fall time tf, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 47.96 | 30.61 | 1.567 |
| Output fall time tf, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 77.62 | 48.36 | 1.605 |
| Average power, 100 MHz into 10 fF (uW) | tt (1.2 V, 25 C) | 3.696 | 4.636 | 0.7973 |
| Average power, 100 MHz into 10 fF (uW) | ss (1.08 V, 125 C) | 3.023 | 3.744 | 0.8074 |
| Standby leakage (pW) | tt (1.2 V, 25 C) | 161.8 | 310.2 | 0.5215 |
| Standby leakage (pW) | ss (1.08 V, 125 C) | 833.2 | 1637 | 0.5091 |

The figures were measured by `.venv/bin/python -m peral.bench --out build/bench` (build/bench/peral_buf_4.json). The pin capacitances are read from build/lib/peral_tt.lib and build/lib/peral_ss.lib.
