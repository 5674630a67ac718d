# Latch leakage study

This note is written by `.venv/bin/python -m peral.study.leakage`, which runs every deck below with ngspice and the kit's models (`cornerMOSlv.lib`, sections mos_tt and mos_ss). Decks and logs stay in build/leakage_study/.

peral_dlhq_1 spends almost all of its life holding, so its hold-state leakage at ss is the figure it is sized for. The latch is a static latch with a buffered GATE, an input clocked inverter driven by D, a storage inverter, a clocked feedback inverter and an output inverter, with no D inverter. The study measures how off current moves with width, length and stacking, then compares latch candidates built from those findings with sg13g2_dlhq_1, first from their schematics and then drawn and extracted. The library's latch is the drawn candidate chosen at the end, with one GATE inverter and a narrow storage loop.

| corner | models | VDD (V) | temperature (C) |
|---|---|---|---|
| tt | mos_tt | 1.2 | 25 |
| ss | mos_ss | 1.08 | 125 |

## Device off current

Every figure is the whole current drawn from the supply (drain, gate and bulk leakage) by a device or stack with Vgs = 0, |Vds| = VDD and its body at its rail. All points of a corner run as one operating point in build/leakage_study/CORNER/devices/deck.sp, made by `.venv/bin/python -m peral.study.leakage`.

### Width

Off current in pA at L = 0.13 um, made by `.venv/bin/python -m peral.study.leakage`.

| W (um) | NMOS tt | NMOS ss | PMOS tt | PMOS ss |
|---|---|---|---|---|
| 0.15 | 3.102 | 22.89 | 2.042 | 28.08 |
| 0.3 | 5.137 | 34.5 | 13.36 | 98.39 |
| 0.5 | 9.812 | 68.55 | 23.66 | 189 |
| 0.74 | 16.23 | 117.4 | 33.01 | 288.1 |
| 1 | 23.88 | 176.5 | 42.04 | 390.2 |

### Length

Off current in pA at W = 0.15 um, made by `.venv/bin/python -m peral.study.leakage`.

| L (um) | NMOS tt | NMOS ss | PMOS tt | PMOS ss |
|---|---|---|---|---|
| 0.13 | 3.102 | 22.89 | 2.042 | 28.08 |
| 0.2 | 7.419 | 69.04 | 2.795 | 38.44 |
| 0.3 | 17.32 | 151.7 | 1.699 | 31.93 |
| 0.5 | 32.48 | 255.3 | 0.84 | 23.78 |
| 1 | 44.5 | 317.3 | 0.4081 | 17.92 |

### Stacking

Off current in pA of a series stack at L = 0.13 um, every device off, and the factor by which the stack is below one device of the same width, made by `.venv/bin/python -m peral.study.leakage`.

| W (um) | devices | NMOS tt | NMOS ss | PMOS tt | PMOS ss |
|---|---|---|---|---|---|
| 0.15 | 1 | 3.102 | 22.89 | 2.042 | 28.08 |
| 0.15 | 2 | 1.07 (/2.9) | 7.701 (/3.0) | 0.6454 (/3.2) | 18.48 (/1.5) |
| 0.15 | 3 | 0.7089 (/4.4) | 4.76 (/4.8) | 0.4314 (/4.7) | 16.98 (/1.7) |
| 0.3 | 1 | 5.137 | 34.5 | 13.36 | 98.39 |
| 0.3 | 2 | 1.518 (/3.4) | 9.923 (/3.5) | 3.948 (/3.4) | 53.37 (/1.8) |
| 0.3 | 3 | 1.015 (/5.1) | 5.995 (/5.8) | 2.433 (/5.5) | 45.69 (/2.2) |

We draw four conclusions from the sweeps.

- A longer NMOS leaks more, not less. At W = 0.15 um, L = 0.5 um leaks 10.5 times as much as L = 0.13 um at tt and 11.2 times at ss, so every NMOS stays at minimum length.
- A PMOS at W = 0.15 um leaks less than at minimum length at ss only from L = 0.5 um on (28.08 pA at 0.13 um, 38.44 pA at 0.2 um, 31.93 pA at 0.3 um, 23.78 pA at 0.5 um, 17.92 pA at 1 um). The latch candidates try the keeper PMOS at those lengths.
- At the template's narrowest contacted width (0.3 um) a PMOS leaks 2.9 times as much as an NMOS at ss, and 3.5 times as much as a PMOS at 0.15 um. Of its 98.39 pA, 27.92 pA flows out of the well (the reverse-biased drain junction).
- A second series device divides the NMOS current by 3.5 at W = 0.3 um and ss, but the PMOS current only by 1.8 (a third device by 2.2), because the junction of the lowest drain is not cut by stacking.

## Stack check

The two-stack figure is checked by a second deck of another form. The stack is cut at its middle node, a swept source holds that node (0.5 mV steps) through one ammeter to each device, and the supply current is read where the two ammeters agree. The study fails when the two figures differ by more than 10 percent. Decks are in build/leakage_study/CORNER/split_KIND_W/, made by `.venv/bin/python -m peral.study.leakage`.

| device | W (um) | corner | stack deck (pA) | split deck (pA) | middle node (V) | ratio |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.15 | tt | 1.07 | 1.07 | 0.0354 | 1.0000 |
| sg13_lv_pmos | 0.15 | tt | 0.6454 | 0.6453 | 1.1619 | 1.0001 |
| sg13_lv_nmos | 0.15 | ss | 7.701 | 7.701 | 0.0401 | 1.0000 |
| sg13_lv_pmos | 0.15 | ss | 18.48 | 18.48 | 1.0451 | 1.0000 |

## Schematic candidates

These candidates are simulated from their schematics, with no layout. Every candidate uses our topology, with each device at least 0.30 um wide (0.16 um contact and 0.07 um enclosure each side) and NMOS at L = 0.13 um. The kit's sg13g2_dlhq_1 is read from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl at run time and simulated in the same deck form. Stacked inverters have two series devices per network at the same width. Keeper PMOS are those of the first GATE buffer, storage and feedback stages, which no timed arc switches on.

| candidate | change |
|---|---|
| base | every device 0.30 um, L 0.13 um |
| storage | storage inverter stacked |
| buffer | both GATE buffer inverters stacked |
| storage_buffer | storage inverter and both GATE buffer inverters stacked |
| storage_buffer1 | storage inverter and the first GATE buffer inverter stacked |
| long_0.5 | storage inverter stacked, keeper PMOS at L 0.5 um |
| long_1 | storage inverter stacked, keeper PMOS at L 1 um |
| storage_out_0.4 | storage inverter stacked, output NMOS and PMOS 0.4 um |
| out_0.5_0.7 | storage inverter stacked, output NMOS 0.5 um and PMOS 0.7 um |
| out_0.74_1.12 | storage inverter stacked, output NMOS 0.74 um and PMOS 1.12 um |
| out_0.74_1.12_buffer | out_0.74_1.12 with both GATE buffer inverters stacked |

### Hold-state leakage

Leakage power in pW with GATE low, each D and stored Q. A short transient writes the stored value with GATE high, closes GATE and moves D, and the operating point starts from its last nets, because a single nodeset on the loop lands in either state once the loop holds stacks. Q is checked after the operating point. The power counts every source, so gate leakage into D counts too. The ratio is the mean against the kit's mean at the same corner. Made by `.venv/bin/python -m peral.study.leakage`.

| netlist | corner | D=0 Q=0 | D=0 Q=1 | D=1 Q=0 | D=1 Q=1 | mean | ratio |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | tt | 332.5 | 317.4 | 395 | 328.7 | 343.4 | 1.000 |
| base | tt | 104.2 | 99.84 | 103.7 | 97.28 | 101.3 | 0.295 |
| storage | tt | 99.24 | 99.69 | 98.67 | 97.14 | 98.68 | 0.287 |
| buffer | tt | 99.09 | 94.69 | 98.52 | 92.14 | 96.11 | 0.280 |
| storage_buffer | tt | 94.1 | 94.55 | 93.53 | 91.99 | 93.54 | 0.272 |
| storage_buffer1 | tt | 99.09 | 99.54 | 98.52 | 96.99 | 98.54 | 0.287 |
| long_0.5 | tt | 122.8 | 121.9 | 122.3 | 119.3 | 121.6 | 0.354 |
| long_1 | tt | 161.4 | 173 | 160.8 | 170.4 | 166.4 | 0.485 |
| storage_out_0.4 | tt | 110 | 104.5 | 109.4 | 101.9 | 106.4 | 0.310 |
| out_0.5_0.7 | tt | 129.1 | 113.6 | 128.5 | 111.1 | 120.6 | 0.351 |
| out_0.74_1.12 | tt | 156.4 | 130 | 155.9 | 127.4 | 142.4 | 0.415 |
| out_0.74_1.12_buffer | tt | 151.3 | 124.8 | 150.7 | 122.3 | 137.3 | 0.400 |
| sg13g2_dlhq_1 | ss | 1632 | 1375 | 2107 | 1549 | 1665 | 1.000 |
| base | ss | 413.6 | 478.4 | 435.8 | 391.5 | 429.8 | 0.258 |
| storage | ss | 366.1 | 453.2 | 388.3 | 366.2 | 393.4 | 0.236 |
| buffer | ss | 340.8 | 405.7 | 363 | 318.7 | 357 | 0.214 |
| storage_buffer | ss | 293.3 | 380.4 | 315.5 | 293.4 | 320.6 | 0.193 |
| storage_buffer1 | ss | 340.8 | 427.9 | 363 | 340.9 | 368.1 | 0.221 |
| long_0.5 | ss | 365.1 | 423.2 | 387.3 | 336.2 | 378 | 0.227 |
| long_1 | ss | 368.4 | 422.3 | 390.7 | 335.3 | 379.2 | 0.228 |
| storage_out_0.4 | ss | 417.1 | 471 | 439.3 | 384.1 | 427.9 | 0.257 |
| out_0.5_0.7 | ss | 554.9 | 492.4 | 577.1 | 405.4 | 507.4 | 0.305 |
| out_0.74_1.12 | ss | 734 | 547.6 | 756.3 | 460.6 | 624.6 | 0.375 |
| out_0.74_1.12_buffer | ss | 661.3 | 474.8 | 683.5 | 387.8 | 551.9 | 0.331 |

### Delays

Delays in ps at 50 percent into 10 fF with a 50 ps (20 to 80 percent) straight input ramp. D to Q is timed with GATE high and GATE to Q with D already at the new value. The ratio is the worst arc against the kit's worst arc. Made by `.venv/bin/python -m peral.study.leakage`.

| netlist | corner | D to Q rise | D to Q fall | GATE to Q rise | GATE to Q fall | worst | ratio |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | tt | 206.0 | 181.8 | 186.5 | 188.6 | 206.0 | 1.00 |
| base | tt | 219.4 | 254.5 | 282.5 | 283.3 | 283.3 | 1.38 |
| storage | tt | 230.7 | 272.6 | 294.8 | 302.8 | 302.8 | 1.47 |
| buffer | tt | 219.4 | 254.5 | 369.8 | 325.2 | 369.8 | 1.80 |
| storage_buffer | tt | 230.9 | 272.7 | 382.3 | 344.8 | 382.3 | 1.86 |
| storage_buffer1 | tt | 230.7 | 272.8 | 325.4 | 333.6 | 333.6 | 1.62 |
| long_0.5 | tt | 249.2 | 324.6 | 345.7 | 362.6 | 362.6 | 1.76 |
| long_1 | tt | 272.9 | 369.1 | 404.8 | 417.7 | 417.7 | 2.03 |
| storage_out_0.4 | tt | 208.0 | 261.5 | 272.9 | 293.8 | 293.8 | 1.43 |
| out_0.5_0.7 | tt | 174.8 | 267.6 | 241.8 | 301.3 | 301.3 | 1.46 |
| out_0.74_1.12 | tt | 170.4 | 276.6 | 237.3 | 311.3 | 311.3 | 1.51 |
| out_0.74_1.12_buffer | tt | 170.6 | 276.8 | 325.0 | 353.1 | 353.1 | 1.71 |
| sg13g2_dlhq_1 | ss | 313.9 | 278.8 | 284.5 | 290.7 | 313.9 | 1.00 |
| base | ss | 351.3 | 407.8 | 451.7 | 451.8 | 451.8 | 1.44 |
| storage | ss | 370.5 | 437.1 | 472.4 | 483.5 | 483.5 | 1.54 |
| buffer | ss | 351.4 | 407.9 | 593.1 | 520.6 | 593.1 | 1.89 |
| storage_buffer | ss | 370.7 | 437.4 | 614.2 | 552.5 | 614.2 | 1.96 |
| storage_buffer1 | ss | 370.4 | 437.4 | 522.6 | 533.9 | 533.9 | 1.70 |
| long_0.5 | ss | 400.3 | 519.1 | 554.4 | 578.6 | 578.6 | 1.84 |
| long_1 | ss | 440.5 | 559.4 | 649.5 | 666.3 | 666.3 | 2.12 |
| storage_out_0.4 | ss | 330.1 | 414.3 | 433.9 | 465.1 | 465.1 | 1.48 |
| out_0.5_0.7 | ss | 275.4 | 420.8 | 383.4 | 474.3 | 474.3 | 1.51 |
| out_0.74_1.12 | ss | 269.5 | 432.1 | 377.4 | 487.2 | 487.2 | 1.55 |
| out_0.74_1.12_buffer | ss | 269.9 | 432.4 | 519.1 | 555.9 | 555.9 | 1.77 |

## First sizing

The first latch was drawn as **base** (every device 0.30 um, L 0.13 um), because the builder could not yet draw a device under 0.30 um. Of the candidates whose worst delay stays within 1.5 times the kit's at tt and ss, it has the least hold leakage at ss, where leakage within 2 percent of the least counts as equal and the smaller worst delay decides. It leaks 0.258 times the kit's mean (429.8 pW against 1665 pW). Its worst delay is 1.38 times the kit's at tt and 1.44 times at ss.

| hold state at ss | peral (pW) | kit (pW) | ratio |
|---|---|---|---|
| D=0 Q=0 | 413.6 | 1632 | 0.253 |
| D=0 Q=1 | 478.4 | 1375 | 0.348 |
| D=1 Q=0 | 435.8 | 2107 | 0.207 |
| D=1 Q=1 | 391.5 | 1549 | 0.253 |

It misses the stretch of a tenth by a factor of 2.58. In every hold state each stage keeps one path from rail to rail with one or two off devices on it. For the base candidate with D=0 and Q=0 at ss, the sum of its off devices taken from the sweep is 404 pW against 413.6 pW simulated, and the three off PMOS (second GATE buffer, storage and output inverters) make 318.8 pW of it. A tenth of the kit's hold leakage is 166.5 pW, less than two such PMOS (106.3 pW each at 0.3 um). Stacking cuts a PMOS by less than half because of its drain junction, and stacking the GATE buffer or widening the output to buy back the delay costs more than it saves. A PMOS at 0.15 um leaks 3.5 times less than at 0.3 um, so narrow PMOS under the gate (with the diffusion widened at the contacts) is the change that could approach the stretch. The drawn candidates below use it.

Its devices:

| device | type | stage | drain | gate | source | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN0 | sg13_lv_nmos | buffer1 | GATE_B | GATE | VSS | 0.3 | 0.13 |
| MP0 | sg13_lv_pmos | buffer1 | GATE_B | GATE | VDD | 0.3 | 0.13 |
| MN1 | sg13_lv_nmos | buffer2 | GATE_BB | GATE_B | VSS | 0.3 | 0.13 |
| MP1 | sg13_lv_pmos | buffer2 | GATE_BB | GATE_B | VDD | 0.3 | 0.13 |
| MN2 | sg13_lv_nmos | input | qint | D | n1 | 0.3 | 0.13 |
| MN3 | sg13_lv_nmos | input | n1 | GATE_BB | VSS | 0.3 | 0.13 |
| MP2 | sg13_lv_pmos | input | qint | D | p1 | 0.3 | 0.13 |
| MP3 | sg13_lv_pmos | input | p1 | GATE_B | VDD | 0.3 | 0.13 |
| MN4 | sg13_lv_nmos | storage | qint_b | qint | VSS | 0.3 | 0.13 |
| MP4 | sg13_lv_pmos | storage | qint_b | qint | VDD | 0.3 | 0.13 |
| MN5 | sg13_lv_nmos | feedback | qint | qint_b | n2 | 0.3 | 0.13 |
| MN6 | sg13_lv_nmos | feedback | n2 | GATE_B | VSS | 0.3 | 0.13 |
| MP5 | sg13_lv_pmos | feedback | qint | qint_b | p2 | 0.3 | 0.13 |
| MP6 | sg13_lv_pmos | feedback | p2 | GATE_BB | VDD | 0.3 | 0.13 |
| MN7 | sg13_lv_nmos | output | Q | qint | VSS | 0.3 | 0.13 |
| MP7 | sg13_lv_pmos | output | Q | qint | VDD | 0.3 | 0.13 |

## Drawn candidates

The builder draws devices from 0.15 um (Act.a) up, with the diffusion widened to 0.30 um only where a contact lands, so the storage loop can be narrow. Each candidate below is a complete latch drawn by the builder and extracted by `signoff extract`, as the library's cells are, and runs on the bench that signoff runs for peral_dlhq_1 (50 ps input ramp, 10 fF, the four hold states after a write). Leakage is the power drawn from VDD and from the high inputs, so the current into the NWell and the gate current count. sg13g2_dlhq_1 runs on the same bench from its extracted netlist. GDS, netlists and runs stay in build/leakage_study/sizing/, made by `.venv/bin/python -m peral.study.leakage --extracted`.

With one GATE inverter, GATE and GATE_B clock both clocked inverters directly and GATE_BB is gone, which takes a stage out of the opening-edge path and an off PMOS (MP1) out of every hold state. Devices keep the first latch's names, so MN1 and MP1 are missing there.

| candidate | change |
|---|---|
| first | the first latch: two GATE inverters, every device 0.30 um |
| two_loop | two GATE inverters, storage loop at 0.15 um |
| two_loop_open | two_loop with the opening-edge GATE devices MN0 and MP1 at 0.45 um |
| two_loop_open_out | two_loop_open with the output NMOS at 0.45 um |
| one | one GATE inverter, every device 0.30 um |
| one_loop | one GATE inverter, storage loop at 0.15 um |
| one_loop_out_n | one_loop with the output NMOS at 0.45 um |
| one_loop_out | one_loop with the output inverter at 0.45 um |
| one_loop_out_wide | one_loop with the output NMOS at 0.50 um and PMOS at 0.60 um |
| one_loop_open_out_n | one_loop_out_n with the opening-edge GATE device MN0 at 0.45 um |
| two_loop_out_n | two GATE inverters at one_loop_out_n's sizes |

### Delays and output edges

Delays and edges in ps. The ratio is the worst arc against the kit's worst arc.

| netlist | corner | D to Q rise | D to Q fall | GATE to Q rise | GATE to Q fall | worst | ratio | tr | tf |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | tt | 217.4 | 190.1 | 201.3 | 210.8 | 217.4 | 1.00 | 75.9 | 59.9 |
| first | tt | 254.4 | 307.8 | 376.4 | 330.3 | 376.4 | 1.73 | 256.6 | 194.3 |
| two_loop | tt | 238.5 | 277.1 | 356.8 | 296.7 | 356.8 | 1.64 | 250.7 | 178.1 |
| two_loop_open | tt | 240.0 | 284.3 | 334.0 | 305.4 | 334.0 | 1.54 | 254.0 | 187.5 |
| two_loop_open_out | tt | 246.4 | 260.8 | 340.3 | 281.9 | 340.3 | 1.57 | 257.3 | 156.1 |
| one | tt | 255.4 | 317.3 | 251.7 | 348.8 | 348.8 | 1.60 | 261.9 | 206.9 |
| one_loop | tt | 239.5 | 286.9 | 235.8 | 315.6 | 315.6 | 1.45 | 255.5 | 190.6 |
| one_loop_out_n | tt | 243.7 | 261.3 | 237.3 | 299.0 | 299.0 | 1.38 | 257.6 | 156.9 |
| one_loop_out | tt | 205.1 | 267.6 | 198.5 | 304.8 | 304.8 | 1.40 | 187.9 | 159.2 |
| one_loop_out_wide | tt | 184.6 | 261.3 | 177.7 | 302.9 | 302.9 | 1.39 | 150.1 | 146.7 |
| one_loop_open_out_n | tt | 243.7 | 261.2 | 237.3 | 290.3 | 290.3 | 1.34 | 257.6 | 157.0 |
| two_loop_out_n | tt | 246.2 | 260.2 | 375.3 | 294.0 | 375.3 | 1.73 | 257.4 | 156.2 |
| sg13g2_dlhq_1 | ss | 335.9 | 295.8 | 311.9 | 330.1 | 335.9 | 1.00 | 117.3 | 97.4 |
| first | ss | 415.2 | 503.3 | 619.1 | 540.4 | 619.1 | 1.84 | 412.1 | 321.5 |
| two_loop | ss | 387.2 | 452.2 | 585.4 | 484.8 | 585.4 | 1.74 | 402.5 | 296.1 |
| two_loop_open | ss | 388.8 | 462.8 | 543.3 | 496.2 | 543.3 | 1.62 | 408.7 | 312.4 |
| two_loop_open_out | ss | 399.5 | 417.4 | 553.8 | 451.3 | 553.8 | 1.65 | 414.5 | 256.9 |
| one | ss | 416.9 | 518.3 | 410.8 | 569.4 | 569.4 | 1.70 | 421.3 | 341.9 |
| one_loop | ss | 388.3 | 467.2 | 382.2 | 514.1 | 514.1 | 1.53 | 410.5 | 316.7 |
| one_loop_out_n | ss | 395.2 | 418.6 | 384.5 | 481.7 | 481.7 | 1.43 | 414.0 | 257.6 |
| one_loop_out | ss | 327.5 | 428.9 | 316.8 | 490.8 | 490.8 | 1.46 | 297.2 | 261.4 |
| one_loop_out_wide | ss | 294.4 | 418.7 | 283.2 | 488.8 | 488.8 | 1.46 | 236.3 | 240.1 |
| one_loop_open_out_n | ss | 395.2 | 418.4 | 384.5 | 465.8 | 465.8 | 1.39 | 414.1 | 257.7 |
| two_loop_out_n | ss | 399.2 | 416.3 | 616.3 | 473.4 | 616.3 | 1.83 | 414.7 | 257.0 |

### Hold-state leakage

Leakage in pW with GATE low, each D and stored Q, and the mean against the kit's mean.

| netlist | corner | D=0 Q=0 | D=0 Q=1 | D=1 Q=0 | D=1 Q=1 | mean | ratio |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | tt | 320.9 | 313.7 | 388.9 | 315.4 | 334.7 | 1.000 |
| first | tt | 99.74 | 95.62 | 99.94 | 92.78 | 97.02 | 0.290 |
| two_loop | tt | 68.56 | 64.44 | 68.77 | 61.61 | 65.84 | 0.197 |
| two_loop_open | tt | 82.25 | 78.13 | 82.46 | 75.3 | 79.54 | 0.238 |
| two_loop_open_out | tt | 88.11 | 82.2 | 88.32 | 79.36 | 84.5 | 0.252 |
| one | tt | 77.75 | 73.63 | 77.96 | 70.8 | 75.03 | 0.224 |
| one_loop | tt | 46.58 | 42.46 | 46.78 | 39.62 | 43.86 | 0.131 |
| one_loop_out_n | tt | 52.43 | 46.52 | 52.64 | 43.68 | 48.82 | 0.146 |
| one_loop_out | tt | 62.06 | 49.25 | 62.27 | 46.41 | 55 | 0.164 |
| one_loop_out_wide | tt | 71.59 | 53.43 | 71.79 | 50.6 | 61.85 | 0.185 |
| one_loop_open_out_n | tt | 56.49 | 50.58 | 56.7 | 47.75 | 52.88 | 0.158 |
| two_loop_out_n | tt | 74.42 | 68.5 | 74.62 | 65.67 | 70.8 | 0.212 |
| sg13g2_dlhq_1 | ss | 1628 | 1431 | 2170 | 1544 | 1693 | 1.000 |
| first | ss | 412.1 | 477.3 | 434.5 | 390.2 | 428.5 | 0.253 |
| two_loop | ss | 320.6 | 385.8 | 343 | 298.7 | 337 | 0.199 |
| two_loop_open | ss | 421.7 | 486.9 | 444.1 | 399.8 | 438.1 | 0.259 |
| two_loop_open_out | ss | 422.7 | 513.7 | 445.1 | 426.6 | 452 | 0.267 |
| one | ss | 304.8 | 370 | 327.2 | 282.9 | 321.2 | 0.190 |
| one_loop | ss | 213.3 | 278.5 | 235.7 | 191.4 | 229.7 | 0.136 |
| one_loop_out_n | ss | 214.3 | 305.2 | 236.6 | 218.2 | 243.6 | 0.144 |
| one_loop_out | ss | 288.7 | 306 | 311 | 218.9 | 281.2 | 0.166 |
| one_loop_out_wide | ss | 357.9 | 316.8 | 380.3 | 229.7 | 321.2 | 0.190 |
| one_loop_open_out_n | ss | 241.1 | 332 | 263.4 | 245 | 270.4 | 0.160 |
| two_loop_out_n | ss | 321.5 | 412.5 | 343.9 | 325.4 | 350.9 | 0.207 |

### One GATE inverter at a slow GATE slew

Setup and hold in ps of each D edge against the closing GATE edge, with D at 18.6 ps and GATE at 18.6 ps and at 2507.4 ps (20 to 80 percent), found to 2 ps by the characteriser's search. A negative hold lets D move before GATE's 50 percent point.

| candidate | corner | GATE slew (ps) | setup rise | setup fall | hold rise | hold fall | window |
|---|---|---|---|---|---|---|---|
| one_loop_out_n | tt | 18.6 | 94.4 | 111.7 | -92.9 | -102.6 | 9.1 |
| one_loop_out_n | tt | 2507.4 | 482.6 | -112.5 | -481.8 | 121.7 | 9.2 |
| one_loop_out_n | ss | 18.6 | 161.5 | 190.0 | -154.4 | -169.3 | 20.7 |
| one_loop_out_n | ss | 2507.4 | 728.2 | -122.7 | -717.4 | 148.1 | 25.3 |
| two_loop_out_n | tt | 18.6 | -20.4 | 104.0 | 28.3 | -91.5 | 12.5 |
| two_loop_out_n | tt | 2507.4 | -464.8 | -188.0 | 469.9 | 201.1 | 13.1 |
| two_loop_out_n | ss | 18.6 | -25.0 | 177.5 | 43.8 | -151.2 | 26.3 |
| two_loop_out_n | ss | 2507.4 | -648.7 | -229.1 | 666.4 | 256.9 | 27.8 |

At the slowest GATE slew and ss, one GATE inverter needs a rising D to arrive 728 ps before GATE's 50 percent point, and two inverters 649 ps after it, because GATE then clocks both clocked inverters along its own slow edge instead of through the sharp edges of two inverters. The window in which D must be steady is 25.3 ps against 27.8 ps, and 20.7 against 26.3 ps at the fastest slew, so the overlap of the two phases moves the point at which D is sampled but does not stop the latch from capturing it. The characteriser's setup and hold tables carry both slews.

### Choice

The drawn latch is the candidate with the least hold leakage at ss among those whose worst arc is within 1.5 times the kit's at tt and ss and whose hold leakage at ss is at most the first latch's (0.253 of the kit's). Leakage within 2 percent of the least counts as equal, and the smaller worst arc decides.

We draw **one_loop_out_n** (one_loop with the output NMOS at 0.45 um). Its worst arc is 1.38 times the kit's at tt and 1.43 at ss, and it leaks 0.146 of the kit's hold leakage at tt and 0.144 at ss, 1.44 times the stretch of a tenth.

Its devices:

| device | type | drain | gate | source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| MN0 | sg13_lv_nmos | GATE_B | GATE | VSS | 0.3 | 0.13 |
| MP0 | sg13_lv_pmos | GATE_B | GATE | VDD | 0.3 | 0.13 |
| MN2 | sg13_lv_nmos | n1 | GATE | VSS | 0.3 | 0.13 |
| MN3 | sg13_lv_nmos | qint | D | n1 | 0.3 | 0.13 |
| MN4 | sg13_lv_nmos | qint | qint_b | n2 | 0.15 | 0.13 |
| MN5 | sg13_lv_nmos | n2 | GATE_B | VSS | 0.15 | 0.13 |
| MP2 | sg13_lv_pmos | p1 | GATE_B | VDD | 0.3 | 0.13 |
| MP3 | sg13_lv_pmos | qint | D | p1 | 0.3 | 0.13 |
| MP4 | sg13_lv_pmos | qint | qint_b | p2 | 0.15 | 0.13 |
| MP5 | sg13_lv_pmos | p2 | GATE | VDD | 0.15 | 0.13 |
| MN6 | sg13_lv_nmos | qint_b | qint | VSS | 0.15 | 0.13 |
| MP6 | sg13_lv_pmos | qint_b | qint | VDD | 0.15 | 0.13 |
| MN7 | sg13_lv_nmos | Q | qint | VSS | 0.45 | 0.13 |
| MP7 | sg13_lv_pmos | Q | qint | VDD | 0.3 | 0.13 |

### Second simulation

The chosen candidate's bench figures are compared with the study's own decks (an operating point for each hold state, one transient for the four arcs) on build/extracted/peral_dlhq_1.spice, the library's latch drawn from the same description. The study fails past 3 percent. Made by `.venv/bin/python -m peral.study.leakage --extracted`.

| corner | figure | bench | deck | ratio |
|---|---|---|---|---|
| tt | D to Q rise | 243.7 | 244.1 | 0.998 |
| tt | D to Q fall | 261.3 | 261.2 | 1.000 |
| tt | GATE to Q rise | 237.3 | 237.4 | 0.999 |
| tt | GATE to Q fall | 299 | 299.2 | 0.999 |
| tt | hold mean | 48.82 | 48.82 | 1.000 |
| ss | D to Q rise | 395.2 | 395.9 | 0.998 |
| ss | D to Q fall | 418.6 | 418.6 | 1.000 |
| ss | GATE to Q rise | 384.5 | 384.7 | 1.000 |
| ss | GATE to Q fall | 481.7 | 482.1 | 0.999 |
| ss | hold mean | 243.6 | 243.6 | 1.000 |

## Extracted comparison

The same decks on the netlists that `signoff extract` wrote (build/extracted/sg13g2_dlhq_1.spice and build/extracted/peral_dlhq_1.spice), made by `.venv/bin/python -m peral.study.leakage --extracted`.

### Hold-state leakage (pW)

| netlist | corner | D=0 Q=0 | D=0 Q=1 | D=1 Q=0 | D=1 Q=1 | mean | ratio |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 extracted | tt | 320.9 | 304.5 | 383 | 315.4 | 330.9 | 1.000 |
| peral_dlhq_1 extracted | tt | 52.43 | 46.52 | 52.64 | 43.68 | 48.82 | 0.148 |
| sg13g2_dlhq_1 extracted | ss | 1628 | 1370 | 2103 | 1544 | 1661 | 1.000 |
| peral_dlhq_1 extracted | ss | 214.3 | 305.2 | 236.6 | 218.2 | 243.6 | 0.147 |

### Delays (ps)

| netlist | corner | D to Q rise | D to Q fall | GATE to Q rise | GATE to Q fall | worst | ratio |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 extracted | tt | 215.2 | 190.2 | 201.3 | 210.8 | 215.2 | 1.00 |
| peral_dlhq_1 extracted | tt | 244.1 | 261.2 | 237.4 | 299.2 | 299.2 | 1.39 |
| sg13g2_dlhq_1 extracted | ss | 332.6 | 295.9 | 311.9 | 330.1 | 332.6 | 1.00 |
| peral_dlhq_1 extracted | ss | 395.9 | 418.6 | 384.7 | 482.1 | 482.1 | 1.45 |

### Area

| cell | width (um) | height (um) | area (um2) | read from |
|---|---|---|---|---|
| sg13g2_dlhq_1 | 8.16 | 3.78 | 30.8448 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef |
| peral_dlhq_1 | 5.76 | 5.04 | 29.0304 | build/lef/peral_dlhq_1.lef |

Drawn and extracted, the latch holds at 0.147 of the kit's hold-state leakage at ss, below the kit as the specification asks, and 1.47 times the stretch of a tenth. Its worst delay is 1.39 at tt and 1.45 at ss times the kit's, within 1.5.

## Delay check against the kit's Liberty

The delays of sg13g2_dlhq_1 at tt are compared with the kit's typical Liberty, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, whose nominal 1.2 V and 25 C are those of our tt. The study reads pin Q of cell sg13g2_dlhq_1, the timing group related to D (positive unate) and the one related to GATE (rising edge), and interpolates their cell_rise and cell_fall tables bilinearly at the study's input transition and at 10 fF (0.01 in its capacitive_load_unit of 1 pF). D to Q fall is timed on a falling D and the other three arcs on a rising input.

The Liberty times delays at 50 percent of input and output, as the study does. A table value times slew_derate_from_library (1) is the time between the slew thresholds, so a table index is that time divided by the derate, and our straight ramp spans the full swing in 83.33 ps. The Liberty measures rise and fall between 20 and 80 percent, which our ramp crosses in 50.00 ps, so the table index is 50.00 ps (0.05 in the library's time_unit of 1 ns).

| netlist | arc | edge | study (ps) | Liberty (ps) | ratio | ratio if swapped | tolerance (percent) |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | D to Q | rise | 206.0 | 216.8 | 0.950 | 0.838 | 6 |
| sg13g2_dlhq_1 | D to Q | fall | 181.8 | 192.4 | 0.945 | 1.071 | 6 |
| sg13g2_dlhq_1 | GATE to Q | rise | 186.5 | 190.9 | 0.977 | 0.988 | 8 |
| sg13g2_dlhq_1 | GATE to Q | fall | 188.6 | 197.1 | 0.957 | 0.946 | 8 |
| sg13g2_dlhq_1 extracted | D to Q | rise | 215.2 | 216.8 | 0.992 | 0.877 | 6 |
| sg13g2_dlhq_1 extracted | D to Q | fall | 190.2 | 192.4 | 0.988 | 1.118 | 6 |
| sg13g2_dlhq_1 extracted | GATE to Q | rise | 201.3 | 190.9 | 1.055 | 1.104 | 8 |
| sg13g2_dlhq_1 extracted | GATE to Q | fall | 210.8 | 197.1 | 1.069 | 1.021 | 8 |

The column of swapped ratios shows what a row would read with the study's rise and fall of that arc exchanged.

D to Q is checked at 6 percent. Its farthest row is 5.5 percent off (sg13g2_dlhq_1, fall), and the Liberty's rise and fall differ by 12.7 percent, half of which is 6.3 percent. With rise and fall exchanged, a row of each netlist would be past the tolerance, so the check catches a swapped edge as well as a factor of 2. The study fails if that stops being so. The farthest row lies 0.5 percent inside the tolerance, so a change of models or bench that moves it that far fails the study and calls for a new look at the tolerance.

GATE to Q is checked at 8 percent. Its farthest row is 6.9 percent off (sg13g2_dlhq_1 extracted, fall), and the Liberty's rise and fall differ by 3.3 percent, half of which is 1.6 percent. The farthest row is off by more than half that difference, so no tolerance that passes it can be relied on to catch a swapped GATE to Q edge. The tolerance catches a factor of 2 and not a swap. With these figures a swap would put a row of sg13g2_dlhq_1 extracted past the tolerance, which rests on the figures and not on the tolerance.

The ratios run from 0.945 to 0.977 on sg13g2_dlhq_1 and from 0.988 to 1.069 on sg13g2_dlhq_1 extracted. The kit's CDL netlist gives its devices no drain or source areas and carries no wiring capacitance, and the extracted one has both.

The study exits non-zero when a checked row is past its tolerance. Made by `.venv/bin/python -m peral.study.leakage --extracted`.
