# Latch timing against the kit

We compare our storage latch peral_dlhq_1 with the kit's sg13g2_dlhq_1 from their Liberty files at the handout bench's point, an input slew of 50 ps (20 to 80 percent) and a load of 10 fF. Delays are bilinear interpolations of the 7x7 delay tables between the neighbouring points of each table's own index_1 (input slew) and index_2 (load). Setup and hold are interpolated the same way in the constraint tables, with D and GATE both at 50 ps, and the min pulse width of GATE high is interpolated linearly along GATE's slew. A point outside a table's index stops the study, because extrapolation would hide a unit error.

Note that the constraint and pulse width tables bracket 50 ps between 18.6 and 329.4 ps and between 18.6 and 516.36 ps, so their interpolation spans a wide step and the bench point lies only 10 and 6 percent of the way into it. Those figures assume the constraint is straight across the step and are coarser than the delays, whose tables bracket the bench point between 18.6 and 96.6 ps in slew and between 1 and 23.4 fF in load.

Ratios are ours over the kit's. A ratio is given only where both figures are positive, because a ratio of signed times such as a negative hold says nothing, and the difference (ours minus the kit's) serves those rows. The worst of a pair is the larger of rise and fall, which for setup and hold is the harder requirement.

We read these Liberty files:

| corner | sg13g2_dlhq_1 | peral_dlhq_1 |
|---|---|---|
| tt | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` | `build/lib/peral_tt.lib` |
| ss | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib` | `build/lib/peral_ss.lib` |

## tt, 1.2 V and 25 C

| figure | sg13g2_dlhq_1 (ps) | peral_dlhq_1 (ps) | ratio | difference (ps) |
|---|---|---|---|---|
| D to Q rise | 216.8 | 236.0 | 1.088 | 19.2 |
| D to Q fall | 192.4 | 242.9 | 1.263 | 50.5 |
| D to Q, worst | 216.8 (rise) | 242.9 (fall) | 1.120 | 26.1 |
| GATE to Q rise | 190.9 | 229.4 | 1.202 | 38.5 |
| GATE to Q fall | 197.1 | 280.2 | 1.421 | 83.1 |
| GATE to Q, worst | 197.1 (fall) | 280.2 (fall) | 1.421 | 83.1 |
| setup, D rising | 108.8 | 115.9 | 1.066 | 7.2 |
| setup, D falling | 45.8 | 116.4 | 2.542 | 70.6 |
| setup, worst | 108.8 (rise) | 116.4 (fall) | 1.070 | 7.6 |
| hold, D rising | -100.5 | -113.7 | n/a | -13.2 |
| hold, D falling | -36.3 | -107.4 | n/a | -71.1 |
| hold, worst | -36.3 (fall) | -107.4 (fall) | n/a | -71.1 |
| min pulse width, GATE high | 128.5 | 104.9 | 0.816 | -23.6 |

Made by `.venv/bin/python -m peral.study.latch --ours build/lib`.

## ss, 1.08 V and 125 C

| figure | sg13g2_dlhq_1 (ps) | peral_dlhq_1 (ps) | ratio | difference (ps) |
|---|---|---|---|---|
| D to Q rise | 330.9 | 382.5 | 1.156 | 51.5 |
| D to Q fall | 294.3 | 390.8 | 1.328 | 96.5 |
| D to Q, worst | 330.9 (rise) | 390.8 (fall) | 1.181 | 59.8 |
| GATE to Q rise | 290.8 | 372.0 | 1.279 | 81.2 |
| GATE to Q fall | 304.3 | 453.7 | 1.491 | 149.4 |
| GATE to Q, worst | 304.3 (fall) | 453.7 (fall) | 1.491 | 149.4 |
| setup, D rising | 167.0 | 184.1 | 1.102 | 17.1 |
| setup, D falling | 75.2 | 191.9 | 2.552 | 116.7 |
| setup, worst | 167.0 (rise) | 191.9 (fall) | 1.149 | 24.9 |
| hold, D rising | -153.7 | -177.7 | n/a | -24.0 |
| hold, D falling | -60.8 | -171.9 | n/a | -111.1 |
| hold, worst | -60.8 (fall) | -171.9 (fall) | n/a | -111.1 |
| min pulse width, GATE high | 167.5 | 171.2 | 1.022 | 3.6 |

Made by `.venv/bin/python -m peral.study.latch --ours build/lib`.
