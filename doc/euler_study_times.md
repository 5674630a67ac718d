# Euler placer study: run times

Written by `make` (peral/study/euler.py) on 2026-12-20, with Python 3.12.1 in one process on a machine with 8 cores. Times are wall-clock times of a single run of each, so they and their ratios are rough. The placements themselves are in doc/euler_study.md.

| case | series reordered | search (ms) | brute force (ms) | search / brute force |
|---|---|---|---|---|
| oai212 | yes | 1.5 | 272.0 | 0.006 |
| oai212 | no | 2.5 | 9.2 | 0.268 |
| f1 | yes | 2.0 | 456.0 | 0.004 |
| f1 | no | 1.6 | 11.6 | 0.137 |
| f2 | yes | 1.6 | 346.8 | 0.005 |
| f2 | no | 2.3 | 17.3 | 0.132 |
| f3 | yes | 2.6 | 402.9 | 0.006 |
| f3 | no | 2.3 | 16.5 | 0.143 |
| f4 | yes | 2.5 | 334.9 | 0.007 |
| f4 | no | 2.5 | 19.1 | 0.131 |
| f5 | yes | 31.3 | 353.8 | 0.088 |
| f5 | no | 4.2 | 11.3 | 0.373 |
| f6 | yes | 1.5 | 320.2 | 0.005 |
| f6 | no | 1.2 | 8.8 | 0.136 |
| f7 | yes | 1.2 | 160.7 | 0.008 |
| f7 | no | 1.3 | 13.1 | 0.096 |
| f8 | yes | 2.5 | 13.3 | 0.187 |
| f8 | no | 0.7 | 1.6 | 0.435 |
| f9 | yes | 0.7 | 19.5 | 0.037 |
| f9 | no | 0.7 | 1.6 | 0.425 |
| f10 | yes | 6.4 | 215.4 | 0.030 |
| f10 | no | 2.7 | 8.6 | 0.316 |
| f11 | yes | 0.7 | 13.5 | 0.051 |
| f11 | no | 0.7 | 1.6 | 0.434 |
| f12 | yes | 1.3 | 220.7 | 0.006 |
| f12 | no | 1.2 | 8.6 | 0.142 |
| f13 | yes | 1.2 | 212.3 | 0.006 |
| f13 | no | 1.3 | 9.0 | 0.145 |
| f14 | yes | 1.2 | 249.1 | 0.005 |
| f14 | no | 4.5 | 10.8 | 0.419 |
| f15 | yes | 2.4 | 4241.7 | 0.001 |
| f15 | no | 8.6 | 109.5 | 0.078 |
| aoi222 | yes | 491.5 | 3421.2 | 0.144 |
| aoi222 | no | 7.1 | 59.2 | 0.119 |
| tie | stated columns | 0.1 | 0.2 | 0.798 |
| clocked_pair | stated columns | 0.5 | 1.5 | 0.364 |
