# The PERAL template

PERAL cells sit in rows 5.04 um high on the site PeralSite, 0.48 um by 5.04 um, which is written from `peral/template.py` into lef/peral_site.lef with SYMMETRY Y. A cell is a whole number of sites wide and has SYMMETRY X Y, so alternate rows are flipped and share their rails. Every value below is held once in `peral/template.py`, and our template check (`peral/template_check.py`) checks it on every generated cell placed alone, because signoff places each cell alone between two end cells for DRC.

All values are in um, measured from the cell's lower left corner. Rule names are those of the SG13G2 Layout Rules.

## Rows, rails and tracks

| item | value | reason |
|---|---|---|
| row height | 5.04 | 12 Metal1 tracks of 0.42 |
| site width | 0.48 | Metal2 runs vertically on a 0.48 pitch, centred on the sites |
| horizontal tracks | y = 0.42 j, j = 0 to 12 | Metal1 pitch of the kit's technology LEF |
| VSS and VDD rails | Metal1, 0.44 wide, centred on y = 0 and y = 5.04, full cell width | same width as the kit's cells, so the power grid's followpins carry over |
| pin access points | x = 0.24 + 0.48 i on tracks 1 to 11 | a Via1 dropped by the router lands on the site centre |
| pin pad | 0.26 by 0.36 around an access point | holds a Via1 landing of 0.21 by 0.29 (V1.a, V1.c, V1.c1) and meets M1.d |

## Guard strips and wells

| item | value | reason |
|---|---|---|
| ptap strip | Activ 0.30 wide centred on y = 0, full width, in pSD | ties the substrate in every cell |
| pSD around the ptap strip | 0.18 on every side | pSD.j leaves 0.30 to an NMOS gate at the band's lower edge |
| ntap strip | Activ 0.30 wide centred on y = 5.04, full width, no pSD | ties the NWell in every cell |
| strip contacts | one Cont per site at x = 0.24 + 0.48 i on both strips | a flipped or shifted neighbour lands its contacts on the same grid, and no tie Activ runs more than 6 from a contact (LU.c, LU.d) |
| NWell | y = 2.17 to 5.43, and 0.24 beyond each side | NW.e encloses the ntap strip by 0.24 on a cell with no row above, NW.c and NW.d keep 0.31 to the bands |
| pSD over the PMOS band | y = 2.18 to 4.83, full width | pSD.i encloses a PMOS gate by 0.30, pSD.d1 keeps 0.06 to the ntap strip |

## Device bands

| item | value | reason |
|---|---|---|
| NMOS band | Activ within y = 0.63 to 1.86 | Act.b to the ptap strip, pSD.j from the ptap's pSD, NW.d to the NWell |
| PMOS band | Activ within y = 2.48 to 4.53 | NW.c above the NWell edge, pSD.i below the top of the pSD |
| gate contacts | between the bands, at least 0.14 from either band's Activ | Cnt.e |

The bands are maximum extents. Leakage-sized devices are narrower, and NMOS Activ starts at the bottom of its band while PMOS Activ ends at the top of its band, which leaves the middle of the cell free for gate contacts, pin pads and wiring. A contacted gate pitch is 0.51 (Cont 0.16, Cnt.f 0.11 on each side, gate 0.13), so device columns are not tied to the site grid. A cell's width is rounded up to whole sites and its devices are centred, and only pin pads must reach the access points.

## Wiring inside a cell

The layout builder (`peral/layout.py`) draws the columns in the Euler placer's order. Diffusion is shared wherever neighbouring columns meet at a common net, and a node gets one contact only where its net connects anywhere else, so the internal nets of a series stack have none. A contact on a rail net sits at the rail side of its Activ and is strapped straight to the rail. Every other contact sits at the side facing the gap between the bands, which leaves the rest of the Activ free for Metal1 to cross. The builder then routes each remaining net in Metal1 with a maze router (`peral/route.py`) that keeps M1.b to other nets and M1.e to the rails, places one poly contact per gate between the bands, and puts each signal pin on a pad at an access point. Metal1 notches under 0.18 within a net are filled. If a cell does not route, the builder tries other net orders and then 0.1 and 0.2 more room between columns. peral_inv_4's transistors are split into four parallel fingers before placement, so each is a set of parallel edges of one label, and neighbouring fingers share every node, with VSS or VDD and Y in turn along each row. peral_buf_4 states the fingers of its output inverter as parallel devices of one gate in its second stage. The tie cell states its two columns, each pairing devices of one gate, and is wired by the maze router as a single gate is.

A cell of several stages (the latch) is described as a list of stages, each with the devices that share its columns. The placer orders each stage and starts it where the last one ended, so a break between stages is counted like any other. A column may pair two different gates, and the poly is then cut between the bands, which needs 0.92 between the bands for two contacts a tab and Gat.b apart. A column may also hold a device in one row only, and the other row's diffusion runs on under no gate. Single Metal1 wires from the NMOS to the PMOS contact of each output would wall the gap into pieces that the clock and storage nets must cross, so in such a cell every node with a contact in both rows is joined across the gap by a poly line with a contact next to each row. Each net then runs along one Metal1 track, or two tracks that meet on one of its poly lines, with a contact on every poly line of the net that the track passes. The tracks are 0.40 apart, a pad and M1.b with half a wire, and a search over track heights that stops after 20,000 plans finds them. A node joined in poly keeps 0.48 between its centre and the next gate, so two contacts may stand level there.

## Narrow devices

A device may be as narrow as 0.15 (Act.a). Its channel is drawn at its own width, and where a contact lands beside it the diffusion widens to 0.30 over the contact only, from the same band edge (NMOS from 0.63 upward, PMOS from 4.53 downward). The pad's vertical edge, the jog, keeps 0.07 from the poly (Gat.d), so a contact beside a narrow device stands 0.22 from the gate edge instead of 0.19 and the gate stays a rectangle of one width. A node inside a series stack has no contact and no pad, so a stack of narrow devices stays narrow between its end contacts. Wherever a device's diffusion steps down to a narrower one at a node, its gate keeps 0.23 of Activ before the step (Act.c). The template check reports Act.a, Act.b (a jog can leave a notch), Act.c, Gat.d and Gat.f on every cell.

## Side edges

Inside a cell, every shape on Activ, GatPoly, Cont and Metal1 keeps half of its layer's spacing rule from the left and right edges: 0.105 for Activ (Act.b), 0.09 for GatPoly (Gat.b), Cont (Cnt.b) and Metal1 (M1.b). PMOS Activ keeps 0.18 from the edges as well, because the cell's pSD stops there and a row-end tap has none (pSD.c). Two cells abutted in any flip then keep each rule. Only the rails and the guard strips run to the edges, where they merge with the neighbour's. Metal1 and GatPoly are the only routing layers inside a cell, so Via1 and Metal2 and above stay free for the router.

## Tap policy

Every row cell carries both guard strips with a contact at every site, so each cell is latch-up safe wherever it is placed (LU.a and LU.b ask for a tie within 20 of any device Activ). peral_tap is one site wide and holds only the strips, their contacts, the rails and the NWell. The block places it at both ends of every row as the end cell, and signoff places every cell between two of them. The plan gave peral_tap extra contacts as well. They are not drawn, because a second contact in a 0.48 wide tie needs a wider Activ tab, and two taps abutted side by side would then break Act.b. peral_fill_1 is the filler. It is drawn with the same shapes as peral_tap, because every row cell carries the strips with their contacts, and differs in its LEF class (CORE SPACER), so that a flow can tell the end cell from the filler. The block fills its rows with it.

## Cells

| cell | width (sites) | area (um2) | kit cell | kit area (um2) |
|---|---|---|---|---|
| peral_inv_1 | 3 | 7.2576 | sg13g2_inv_1 | 5.4432 |
| peral_dlhq_1 | 12 | 29.0304 | sg13g2_dlhq_1 | 30.8448 |
| peral_a22oi_1 | 6 | 14.5152 | sg13g2_a22oi_1 | 10.8864 |
| peral_inv_4 | 6 | 14.5152 | sg13g2_inv_4 | 10.8864 |
| peral_buf_4 | 8 | 19.3536 | sg13g2_buf_4 | 14.5152 |
| peral_tiehl | 4 | 9.6768 | sg13g2_tiehi and sg13g2_tielo | 7.2576 each |
| peral_tap | 1 | 2.4192 | none | |
| peral_fill_1 | 1 | 2.4192 | sg13g2_fill_1 | 1.8144 |

The areas are those that signoff's lvs check reports. peral_inv_1 needs three sites because its contacted gate spans 0.81 of Activ, which with 0.105 kept from each edge is more than two sites. peral_a22oi_1 places its four columns on one strip with no break, 2.34 of Activ, which rounds up to six sites. peral_dlhq_1 has seven columns, two of them cut, with one break between its storage and output inverters, and its poly-joined nodes take it to twelve sites. The order and breaks of every cell are in doc/layout.md.
