# peral_fill_1

peral_fill_1 is a filler with no device, drawn on the IHP SG13G2 kit. It carries the rails, the NWell and both guard strips across a gap in a row.

| Property | Value |
|---|---|
| Size | 0.48 by 5.04 um |
| Area | 2.419 um2 |
| Sites | 1 |

![layout](peral_fill_1.svg)

## Pins

| Pin | Direction |
|---|---|
| VDD | power |
| VSS | ground |

It has no logic, so it has no Liberty and no bench figures. Its size and pins are read from build/lef/peral_fill_1.lef.
