# peral_cmp_1

peral_cmp_1 is a CAM bit compare on true and complement lines, whose output is high on a match, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | `Y = !(D&SN \| DN&S)` |
| Nearest kit cell | sg13g2_a22oi_1 |
| Size | 2.88 by 5.04 um |
| Area | 14.52 um2 |
| Sites | 6 |

![layout](peral_cmp_1.svg)

## Pins

Input capacitance is given in fF at each corner.

| Pin | Direction | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|---|
| D | input | 2.230 | 2.157 |
| DN | input | 1.793 | 1.742 |
| S | input | 2.214 | 2.142 |
| SN | input | 2.583 | 2.487 |
| Y | output | | |
| VDD | power | | |
| VSS | ground | | |

## Bench figures

Every figure is set beside the same measurement of sg13g2_a22oi_1, and the ratio is ours over the kit's.

| Figure | Corner | peral_cmp_1 | sg13g2_a22oi_1 | Ratio |
|---|---|---|---|---|
| Propagation delay tpd, worst arc (ps) | tt (1.2 V, 25 C) | 129.2 | 110.9 | 1.165 |
| Propagation delay tpd, worst arc (ps) | ss (1.08 V, 125 C) | 194.0 | 165.0 | 1.176 |
| Output rise time tr, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 195.3 | 176.4 | 1.107 |
| Output rise time tr, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 302.0 | 271.9 | 1.110 |
| Output fall time tf, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 140.1 | 119.5 | 1.173 |
| Output fall time tf, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 230.4 | 194.7 | 1.183 |
| Average power, 100 MHz into 10 fF (uW) | tt (1.2 V, 25 C) | 2.256 | 2.282 | 0.9886 |
| Average power, 100 MHz into 10 fF (uW) | ss (1.08 V, 125 C) | 1.841 | 1.854 | 0.9929 |
| Standby leakage (pW) | tt (1.2 V, 25 C) | 108.9 | 131.4 | 0.8290 |
| Standby leakage (pW) | ss (1.08 V, 125 C) | 565.1 | 680.9 | 0.8300 |

Only states with each pair (D with DN and S with SN) at unlike levels are legal. The bench and the Liberty tables move a pair together, and sg13g2_a22oi_1 was driven the same way (D on A1, DN on B1, S on B2, SN on A2).

The figures were measured by `.venv/bin/python -m peral.bench --out build/bench` (build/bench/peral_cmp_1.json). The pin capacitances are read from build/lib/peral_tt.lib and build/lib/peral_ss.lib.
