# Euler placer study: run times

Written by `make` (peral/study/euler.py) on 2026-12-19, with Python 3.12.1 in one process on a machine with 8 cores. Times are wall-clock times of a single run of each, so they and their ratios are rough. The placements themselves are in doc/euler_study.md.

| case | series reordered | search (ms) | brute force (ms) | search / brute force |
|---|---|---|---|---|
| oai212 | yes | 3.2 | 369.5 | 0.009 |
| oai212 | no | 3.3 | 23.2 | 0.143 |
| f1 | yes | 3.0 | 883.4 | 0.003 |
| f1 | no | 3.6 | 24.8 | 0.144 |
| f2 | yes | 3.3 | 526.1 | 0.006 |
| f2 | no | 2.7 | 19.9 | 0.136 |
| f3 | yes | 2.8 | 511.9 | 0.005 |
| f3 | no | 3.4 | 23.7 | 0.143 |
| f4 | yes | 2.9 | 547.0 | 0.005 |
| f4 | no | 2.8 | 20.0 | 0.140 |
| f5 | yes | 51.9 | 589.3 | 0.088 |
| f5 | no | 7.4 | 23.6 | 0.312 |
| f6 | yes | 3.5 | 784.5 | 0.004 |
| f6 | no | 2.4 | 17.3 | 0.137 |
| f7 | yes | 2.2 | 345.7 | 0.006 |
| f7 | no | 2.4 | 17.6 | 0.139 |
| f8 | yes | 1.4 | 35.6 | 0.040 |
| f8 | no | 2.0 | 4.5 | 0.444 |
| f9 | yes | 2.2 | 52.8 | 0.042 |
| f9 | no | 2.0 | 4.3 | 0.472 |
| f10 | yes | 16.9 | 535.5 | 0.032 |
| f10 | no | 8.3 | 16.9 | 0.494 |
| f11 | yes | 1.3 | 25.6 | 0.049 |
| f11 | no | 1.6 | 3.0 | 0.536 |
| f12 | yes | 2.2 | 583.4 | 0.004 |
| f12 | no | 2.7 | 20.3 | 0.134 |
| f13 | yes | 2.9 | 556.3 | 0.005 |
| f13 | no | 3.4 | 17.0 | 0.200 |
| f14 | yes | 2.2 | 509.6 | 0.004 |
| f14 | no | 3.0 | 20.7 | 0.147 |
| f15 | yes | 5.8 | 4402.6 | 0.001 |
| f15 | no | 2.2 | 94.1 | 0.023 |
| aoi222 | yes | 459.6 | 3647.3 | 0.126 |
| aoi222 | no | 9.4 | 69.1 | 0.136 |
| tie | stated columns | 0.5 | 0.6 | 0.809 |
| clocked_pair | stated columns | 2.1 | 3.8 | 0.561 |
