# Cell layouts

Written by `make` (peral/build.py) from the cell descriptions. The order lists the gate of each column from left to right, as the Euler placer gave it.

| cell | columns | order | diffusion breaks | sites | width (um) | area (um2) |
|---|---|---|---|---|---|---|
| peral_inv_1 | 1 | A | none | 3 | 1.44 | 7.2576 |
| peral_dlhq_1 | 7 | GATE GATE/GATE_B D qint_b GATE_B/GATE qint qint | before column 7 | 12 | 5.76 | 29.0304 |
| peral_a22oi_1 | 4 | A1 A2 B2 B1 | none | 6 | 2.88 | 14.5152 |
| peral_tap | 0 | none | none | 1 | 0.48 | 2.4192 |
| peral_inv_4 | 4 | A A A A | none | 6 | 2.88 | 14.5152 |
| peral_buf_4 | 4 | A A_B A_B A_B | none | 8 | 3.84 | 19.3536 |
| peral_tiehl | 2 | HI LO | none | 4 | 1.92 | 9.6768 |
| peral_fill_1 | 0 | none | none | 1 | 0.48 | 2.4192 |
| peral_dlclkp_1 | 12 | CLK CLK_B/CLK GATE en CLK/CLK_B CLK en en/CLK CLK GCLK_B GCLK_B en_b | none | 18 | 8.64 | 43.5456 |
| peral_a222oi_1 | 6 | A1 A2 B2 B1 C1 C2 | before column 5 | 9 | 4.32 | 21.7728 |
| peral_cmp_1 | 4 | D SN S DN | none | 6 | 2.88 | 14.5152 |
| peral_nor2_0 | 2 | A B | none | 4 | 1.92 | 9.6768 |
| peral_pchg_1 | 3 | LINE Y PRE_B | none | 6 | 2.88 | 14.5152 |
| peral_rom4_5 | 2 | WL WL | none | 4 | 1.92 | 9.6768 |
| peral_rom4_A | 2 | WL WL | none | 4 | 1.92 | 9.6768 |
| peral_rom4_3 | 2 | WL WL | none | 4 | 1.92 | 9.6768 |
| peral_rom4_C | 2 | WL WL | none | 4 | 1.92 | 9.6768 |

Cells of several stages are placed stage by stage, left to right. A break before a stage's first column is counted with that stage.

| cell | stage | columns | order | diffusion breaks |
|---|---|---|---|---|
| peral_dlhq_1 | gate_b | 1 | GATE | none |
| peral_dlhq_1 | loop | 4 | GATE/GATE_B D qint_b GATE_B/GATE | none |
| peral_dlhq_1 | output | 2 | qint qint | before column 7 |
| peral_buf_4 | input | 1 | A | none |
| peral_buf_4 | output | 3 | A_B A_B A_B | none |
| peral_tiehl | tie | 2 | HI LO | none |
| peral_dlclkp_1 | clk_b | 1 | CLK | none |
| peral_dlclkp_1 | loop | 4 | CLK_B/CLK GATE en CLK/CLK_B | none |
| peral_dlclkp_1 | nand | 4 | CLK en en/CLK CLK | none |
| peral_dlclkp_1 | output | 2 | GCLK_B GCLK_B | none |
| peral_dlclkp_1 | en | 1 | en_b | none |
| peral_pchg_1 | sense | 1 | LINE | none |
| peral_pchg_1 | line | 2 | Y PRE_B | none |
| peral_rom4_5 | word | 2 | WL WL | none |
| peral_rom4_A | word | 2 | WL WL | none |
| peral_rom4_3 | word | 2 | WL WL | none |
| peral_rom4_C | word | 2 | WL WL | none |
