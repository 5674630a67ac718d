# Cell layouts

Written by `make` (peral/build.py) from the cell descriptions. The order lists the gate of each column from left to right, as the Euler placer gave it.

| cell | columns | order | diffusion breaks | sites | width (um) | area (um2) |
|---|---|---|---|---|---|---|
| peral_inv_1 | 1 | A | none | 3 | 1.44 | 7.2576 |
| peral_a22oi_1 | 4 | A1 A2 B2 B1 | none | 6 | 2.88 | 14.5152 |
| peral_tap | 0 | none | none | 1 | 0.48 | 2.4192 |
