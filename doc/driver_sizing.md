# Driver sizing

peral_inv_4 and peral_buf_4 are sized against sg13g2_inv_4 and sg13g2_buf_4 on the bench that signoff runs for them (50 ps input ramp, 10 fF, power at 100 MHz, leakage as the mean over the input states). Each candidate is drawn by the builder with its devices as parallel fingers, extracted by `signoff extract` and run at tt and ss. A cell is the least leaky candidate at ss among those within every locked row at both corners (delay at most 1.25, power at most 1.2 and leakage at most 1.0 of the kit cell's). Made by `.venv/bin/python -m peral.study.drivers`, with its runs in build/driver_sizing/.

## peral_inv_4

Widths are a finger's, in um. Delay and edges in ps, power in uW and leakage in pW.

| candidate | corner | tpd | tr | tf | power | leakage | tpd ratio | power ratio | leakage ratio |
|---|---|---|---|---|---|---|---|---|---|
| inv_4x0.4_0.6 | tt | 43.0 | 43.5 | 34.8 | 2.090 | 121.2 | 1.227 | 0.833 | 0.523 |
| inv_4x0.4_0.6 | ss | 56.3 | 59.5 | 49.4 | 1.724 | 616.4 | 1.239 | 0.834 | 0.508 |
| inv_4x0.45_0.65 | tt | 41.9 | 41.8 | 32.7 | 2.128 | 134.4 | 1.194 | 0.848 | 0.579 |
| inv_4x0.45_0.65 | ss | 54.5 | 56.4 | 45.2 | 1.756 | 681 | 1.198 | 0.849 | 0.561 |
| inv_4x0.5_0.75 | tt | 39.6 | 38.8 | 31.1 | 2.181 | 153.8 | 1.129 | 0.869 | 0.663 |
| inv_4x0.5_0.75 | ss | 51.2 | 51.2 | 42.0 | 1.800 | 789.9 | 1.126 | 0.871 | 0.651 |
| inv_4x0.6_0.9 | tt | 37.0 | 35.8 | 28.7 | 2.276 | 185.9 | 1.057 | 0.907 | 0.801 |
| inv_4x0.6_0.9 | ss | 47.9 | 45.9 | 37.3 | 1.878 | 962.8 | 1.053 | 0.909 | 0.793 |
| inv_3x0.5_0.75 | tt | 43.5 | 45.1 | 35.5 | 2.031 | 115.3 | 1.241 | 0.809 | 0.497 |
| inv_3x0.5_0.75 | ss | 57.1 | 61.9 | 50.5 | 1.673 | 592.4 | 1.254 | 0.810 | 0.488 |
| inv_3x0.55_0.8 | tt | 42.6 | 43.6 | 33.6 | 2.061 | 125.2 | 1.215 | 0.821 | 0.539 |
| inv_3x0.55_0.8 | ss | 55.6 | 59.3 | 46.8 | 1.700 | 641 | 1.222 | 0.822 | 0.528 |
| inv_3x0.6_0.9 | tt | 40.7 | 41.0 | 32.2 | 2.103 | 139.4 | 1.161 | 0.838 | 0.601 |
| inv_3x0.6_0.9 | ss | 52.8 | 54.7 | 44.0 | 1.735 | 722.1 | 1.161 | 0.839 | 0.595 |
| inv_2x0.8_1.2 | tt | 43.2 | 44.0 | 33.4 | 2.094 | 125.1 | 1.234 | 0.834 | 0.539 |
| inv_2x0.8_1.2 | ss | 56.9 | 59.9 | 46.4 | 1.732 | 654.8 | 1.251 | 0.838 | 0.540 |
| sg13g2_inv_4 | tt | 35.0 | 33.6 | 26.9 | 2.510 | 232 | 1 | 1 | 1 |
| sg13g2_inv_4 | ss | 45.5 | 41.8 | 33.6 | 2.067 | 1214 | 1 | 1 | 1 |

peral_inv_4 is drawn as **inv_4x0.4_0.6**.

## peral_buf_4

Widths are a finger's, in um. Delay and edges in ps, power in uW and leakage in pW.

| candidate | corner | tpd | tr | tf | power | leakage | tpd ratio | power ratio | leakage ratio |
|---|---|---|---|---|---|---|---|---|---|
| buf_0.3_0.45_4x0.5_0.75 | tt | 148.7 | 65.2 | 70.0 | 4.120 | 175.7 | 1.782 | 0.889 | 0.566 |
| buf_0.3_0.45_4x0.5_0.75 | ss | 226.3 | 105.4 | 111.9 | 3.333 | 900.3 | 1.846 | 0.890 | 0.550 |
| buf_0.6_0.9_3x0.5_0.75 | tt | 95.4 | 51.0 | 48.0 | 3.696 | 161.8 | 1.143 | 0.797 | 0.522 |
| buf_0.6_0.9_3x0.5_0.75 | ss | 141.4 | 80.0 | 77.6 | 3.023 | 833.2 | 1.153 | 0.807 | 0.509 |
| buf_0.74_1.12_3x0.5_0.75 | tt | 87.3 | 48.6 | 44.4 | 3.735 | 173.3 | 1.046 | 0.806 | 0.559 |
| buf_0.74_1.12_3x0.5_0.75 | ss | 128.9 | 75.9 | 72.2 | 3.059 | 896 | 1.051 | 0.817 | 0.547 |
| buf_0.74_1.12_4x0.4_0.6 | tt | 91.0 | 47.7 | 45.3 | 3.958 | 179.2 | 1.091 | 0.854 | 0.578 |
| buf_0.74_1.12_4x0.4_0.6 | ss | 135.2 | 74.8 | 73.7 | 3.238 | 919.9 | 1.102 | 0.865 | 0.562 |
| buf_0.4_0.6_4x0.6_0.9 | tt | 130.4 | 56.3 | 59.7 | 4.462 | 216.2 | 1.563 | 0.963 | 0.697 |
| buf_0.4_0.6_4x0.6_0.9 | ss | 195.6 | 90.2 | 94.9 | 3.612 | 1117 | 1.595 | 0.965 | 0.683 |
| sg13g2_buf_4 | tt | 83.4 | 36.9 | 30.6 | 4.636 | 310.2 | 1 | 1 | 1 |
| sg13g2_buf_4 | ss | 122.6 | 57.8 | 48.4 | 3.744 | 1637 | 1 | 1 | 1 |

peral_buf_4 is drawn as **buf_0.6_0.9_3x0.5_0.75**.
