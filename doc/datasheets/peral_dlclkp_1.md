# peral_dlclkp_1

peral_dlclkp_1 is an integrated clock gate for a word line, whose enable is latched while its clock is low, drawn on the IHP SG13G2 kit.

| Property | Value |
|---|---|
| Function | GCLK = CLK & GATE, with GATE latched while CLK is low |
| Nearest kit cell | sg13g2_lgcp_1 |
| Size | 8.64 by 5.04 um |
| Area | 43.55 um2 |
| Sites | 18 |

![layout](peral_dlclkp_1.svg)

## Pins

Input capacitance is given in fF at each corner.

| Pin | Direction | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|---|
| GATE | input | 1.421 | 1.395 |
| CLK | input | 7.077 | 6.910 |
| GCLK | output | | |
| VDD | power | | |
| VSS | ground | | |

## Bench figures

Every figure is set beside the same measurement of sg13g2_lgcp_1, and the ratio is ours over the kit's.

| Figure | Corner | peral_dlclkp_1 | sg13g2_lgcp_1 | Ratio |
|---|---|---|---|---|
| Propagation delay tpd, worst arc (ps) | tt (1.2 V, 25 C) | 128.4 | 104.4 | 1.230 |
| Propagation delay tpd, worst arc (ps) | ss (1.08 V, 125 C) | 195.3 | 159.1 | 1.228 |
| Output rise time tr, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 103.8 | 77.16 | 1.345 |
| Output rise time tr, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 163.7 | 119.5 | 1.369 |
| Output fall time tf, 10 to 90 % (ps) | tt (1.2 V, 25 C) | 59.01 | 57.97 | 1.018 |
| Output fall time tf, 10 to 90 % (ps) | ss (1.08 V, 125 C) | 94.90 | 94.44 | 1.005 |
| Average power, 100 MHz into 10 fF (uW) | tt (1.2 V, 25 C) | 3.474 | 4.439 | 0.7827 |
| Average power, 100 MHz into 10 fF (uW) | ss (1.08 V, 125 C) | 2.841 | 3.610 | 0.7869 |
| Standby leakage (pW) | tt (1.2 V, 25 C) | 162.9 | 362.1 | 0.4497 |
| Standby leakage (pW) | ss (1.08 V, 125 C) | 662.8 | 1802 | 0.3678 |

Standby leakage is the mean of the six states that exist. With CLK low, as a stopped block rests, the mean of the two states is 148.3 pW at tt (1.2 V, 25 C) and 595.8 pW at ss (1.08 V, 125 C), against 341.6 and 1718 pW for sg13g2_lgcp_1.

The figures were measured by `.venv/bin/python -m peral.bench --out build/bench` (build/bench/peral_dlclkp_1.json). The pin capacitances are read from build/lib/peral_tt.lib and build/lib/peral_ss.lib.
