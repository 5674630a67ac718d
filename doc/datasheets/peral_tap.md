# peral_tap

peral_tap is a row-end tap with no device, drawn on the IHP SG13G2 kit. It is placed at both ends of every row, where its guard strips tie the NWell to VDD and the substrate to VSS, so that no row ends on a device cell.

| Property | Value |
|---|---|
| Size | 0.48 by 5.04 um |
| Area | 2.419 um2 |
| Sites | 1 |

![layout](peral_tap.svg)

## Pins

| Pin | Direction |
|---|---|
| VDD | power |
| VSS | ground |

It has no logic, so it has no Liberty and no bench figures. Its size and pins are read from build/lef/peral_tap.lef.
