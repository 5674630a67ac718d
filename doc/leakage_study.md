# Latch leakage study

This note is written by `.venv/bin/python -m peral.study.leakage`, which runs every deck below with ngspice and the kit's models (`cornerMOSlv.lib`, sections mos_tt and mos_ss). Decks and logs stay in build/leakage_study/.

peral_dlhq_1 spends almost all of its life holding, so its hold-state leakage at ss is the figure it is sized for. The latch is a static latch with a buffered GATE, an input clocked inverter driven by D, a storage inverter, a clocked feedback inverter and an output inverter, 16 devices with no D inverter. The study measures how off current moves with width, length and stacking, then compares latch candidates built from those findings with sg13g2_dlhq_1.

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

## Latch candidates

Every candidate uses our topology, with each device at least 0.30 um wide (0.16 um contact and 0.07 um enclosure each side) and NMOS at L = 0.13 um. The kit's sg13g2_dlhq_1 is read from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl at run time and simulated in the same deck form. Stacked inverters have two series devices per network at the same width. Keeper PMOS are those of the first GATE buffer, storage and feedback stages, which no timed arc switches on.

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

## Recommendation

We recommend **base** (every device 0.30 um, L 0.13 um). Of the candidates whose worst delay stays within 1.5 times the kit's at tt and ss, it has the least hold leakage at ss, where leakage within 2 percent of the least counts as equal and the smaller worst delay decides. It leaks 0.258 times the kit's mean (429.8 pW against 1665 pW). Its worst delay is 1.38 times the kit's at tt and 1.44 times at ss.

| hold state at ss | peral (pW) | kit (pW) | ratio |
|---|---|---|---|
| D=0 Q=0 | 413.6 | 1632 | 0.253 |
| D=0 Q=1 | 478.4 | 1375 | 0.348 |
| D=1 Q=0 | 435.8 | 2107 | 0.207 |
| D=1 Q=1 | 391.5 | 1549 | 0.253 |

It misses the stretch of a tenth by a factor of 2.58. In every hold state each stage keeps one path from rail to rail with one or two off devices on it. For the base candidate with D=0 and Q=0 at ss, the sum of its off devices taken from the sweep is 404 pW against 413.6 pW simulated, and the three off PMOS (second GATE buffer, storage and output inverters) make 318.8 pW of it. A tenth of the kit's hold leakage is 166.5 pW, less than two such PMOS (106.3 pW each at 0.3 um). Stacking cuts a PMOS by less than half because of its drain junction, and stacking the GATE buffer or widening the output to buy back the delay costs more than it saves. A PMOS at 0.15 um leaks 3.5 times less than at 0.3 um, so narrow PMOS under the gate (with the diffusion widened at the contacts) is the change that could approach the stretch, which our layout builder cannot draw yet, because it gives a device one width along its whole column.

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

## Extracted comparison

The same decks on the netlists that `signoff extract` wrote (build/extracted/sg13g2_dlhq_1.spice and build/extracted/peral_dlhq_1.spice), made by `.venv/bin/python -m peral.study.leakage --extracted`.

### Hold-state leakage (pW)

| netlist | corner | D=0 Q=0 | D=0 Q=1 | D=1 Q=0 | D=1 Q=1 | mean | ratio |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 extracted | tt | 320.9 | 304.5 | 383 | 315.4 | 330.9 | 1.000 |
| peral_dlhq_1 extracted | tt | 99.74 | 95.62 | 99.94 | 92.78 | 97.02 | 0.293 |
| sg13g2_dlhq_1 extracted | ss | 1628 | 1370 | 2103 | 1544 | 1661 | 1.000 |
| peral_dlhq_1 extracted | ss | 412.1 | 477.3 | 434.5 | 390.2 | 428.5 | 0.258 |

### Delays (ps)

| netlist | corner | D to Q rise | D to Q fall | GATE to Q rise | GATE to Q fall | worst | ratio |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 extracted | tt | 215.2 | 190.2 | 201.3 | 210.8 | 215.2 | 1.00 |
| peral_dlhq_1 extracted | tt | 255.2 | 307.8 | 376.6 | 330.4 | 376.6 | 1.75 |
| sg13g2_dlhq_1 extracted | ss | 332.6 | 295.9 | 311.9 | 330.1 | 332.6 | 1.00 |
| peral_dlhq_1 extracted | ss | 416.9 | 503.3 | 619.4 | 540.8 | 619.4 | 1.86 |

### Area

| cell | width (um) | height (um) | area (um2) | read from |
|---|---|---|---|---|
| sg13g2_dlhq_1 | 8.16 | 3.78 | 30.8448 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef |
| peral_dlhq_1 | 7.68 | 5.04 | 38.7072 | build/lef/peral_dlhq_1.lef |

Drawn and extracted, the latch holds at 0.258 of the kit's hold-state leakage at ss, below the kit as the specification asks, and 2.58 times the stretch of a tenth. Its worst delay is 1.75 at tt and 1.86 at ss times the kit's, over the 1.5 that the delay row will bind once the latch's bench exists, because extraction adds wiring and diffusion capacitance to devices sized at the narrowest width.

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
