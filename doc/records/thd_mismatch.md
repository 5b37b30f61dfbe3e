# 1 % THD level with mismatch

Written by `benches/sweep/records.py thd_mismatch` on 2026-12-23 19:33 UTC, from:

    signoff sim signoff/livq.toml thd --corner ss_hot --out build/records/thd_mismatch/ss_hot --samples 10 -j 8
    signoff sim signoff/livq.toml thd --corner ff_cold --out build/records/thd_mismatch/ff_cold --samples 10 -j 8

The thd bench at ss_hot and ff_cold, 10 fixed-seed mismatch samples at each corner, each
tuned to 100 kHz, schematic, both biquads extracted (C only).
The bench brackets the 1 % THD drive within 2 % in drive and output level and prints the largest
run measured at or below 1 %, with the THD at each biquad's inverter output and output in that run.
Row out_1pct_thd asks for at least 300 mV at every sample, and each miss is listed under
Failures.

| corner | sample | output at 1 % THD (mV rms) | THD A's vi (%) | THD B's vi (%) | THD va (%) | THD vb (%) |
|---|---|---|---|---|---|---|
| ss_hot | 1 | 551.6 | 1.55 | 3.19 | 0.80 | 1.00 |
| ss_hot | 2 | 563.1 | 2.68 | 3.81 | 0.95 | 1.01 |
| ss_hot | 3 | 316.1 | 1.95 | 2.69 | 0.70 | 0.99 |
| ss_hot | 4 | 575.6 | 6.58 | 4.59 | 2.25 | 1.01 |
| ss_hot | 5 | 316.4 | 1.97 | 2.73 | 0.70 | 0.98 |
| ss_hot | 6 | 300.8 | 1.95 | 2.65 | 0.69 | 0.98 |
| ss_hot | 7 | 319.5 | 1.99 | 2.63 | 0.71 | 0.99 |
| ss_hot | 8 | 294.9 | 1.94 | 2.70 | 0.68 | 0.98 |
| ss_hot | 9 | 301.8 | 1.99 | 2.64 | 0.68 | 0.98 |
| ss_hot | 10 | 556.0 | 1.69 | 3.22 | 0.64 | 1.01 |
| ff_cold | 1 | 317.9 | 0.18 | 3.92 | 0.12 | 0.97 |
| ff_cold | 2 | 306.0 | 0.15 | 3.46 | 0.10 | 0.95 |
| ff_cold | 3 | 335.2 | 0.22 | 3.53 | 0.17 | 0.98 |
| ff_cold | 4 | 295.2 | 0.15 | 3.55 | 0.07 | 0.96 |
| ff_cold | 5 | 324.8 | 0.23 | 3.02 | 0.15 | 0.96 |
| ff_cold | 6 | 345.2 | 0.29 | 4.51 | 0.18 | 0.98 |
| ff_cold | 7 | 335.2 | 0.25 | 3.65 | 0.17 | 0.95 |
| ff_cold | 8 | 344.7 | 0.34 | 3.17 | 0.19 | 0.97 |
| ff_cold | 9 | 345.6 | 0.34 | 4.03 | 0.15 | 0.95 |
| ff_cold | 10 | 317.7 | 0.13 | 3.55 | 0.09 | 0.98 |

## Failures

- ss_hot sample 8: 294.9 mV, below the 300 mV of row out_1pct_thd
- ff_cold sample 4: 295.2 mV, below the 300 mV of row out_1pct_thd
