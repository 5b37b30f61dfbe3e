# 1 % THD level with mismatch

Written by `benches/sweep/records.py thd_mismatch` on 2026-12-23 17:13 UTC, from:

    signoff sim signoff/livq.toml thd --corner ss_hot --out build/records/thd_mismatch/ss_hot --samples 10 -j 2
    signoff sim signoff/livq.toml thd --corner ff_cold --out build/records/thd_mismatch/ff_cold --samples 10 -j 2

The thd bench at ss_hot and ff_cold, 10 fixed-seed mismatch samples at each corner, each
tuned to 100 kHz, schematic, biquad A extracted (C only).
The bench brackets the 1 % THD drive within 2 % in drive and output level and prints the largest
run measured at or below 1 %, with the THD at each biquad's inverter output and output in that run.
Row out_1pct_thd asks for at least 300 mV at every sample, and each miss is listed under
Failures.

| corner | sample | output at 1 % THD (mV rms) | THD A's vi (%) | THD B's vi (%) | THD va (%) | THD vb (%) |
|---|---|---|---|---|---|---|
| ss_hot | 1 | 308.6 | 1.91 | 2.69 | 0.67 | 0.98 |
| ss_hot | 2 | 567.0 | 2.77 | 3.99 | 0.93 | 1.01 |
| ss_hot | 3 | 541.6 | 2.22 | 2.89 | 0.98 | 1.00 |
| ss_hot | 4 | 529.6 | 2.36 | 2.42 | 0.99 | 0.99 |
| ss_hot | 5 | 528.6 | 2.55 | 2.32 | 1.05 | 0.99 |
| ss_hot | 6 | 285.1 | 1.89 | 2.67 | 0.66 | 0.98 |
| ss_hot | 7 | 541.3 | 2.04 | 2.75 | 0.93 | 1.00 |
| ss_hot | 8 | 308.7 | 1.94 | 2.66 | 0.68 | 0.99 |
| ss_hot | 9 | 518.9 | 2.53 | 2.18 | 0.99 | 1.00 |
| ss_hot | 10 | 545.0 | 1.91 | 2.78 | 0.85 | 1.00 |
| ff_cold | 1 | 334.6 | 0.43 | 3.33 | 0.08 | 0.98 |
| ff_cold | 2 | 313.4 | 0.26 | 4.08 | 0.08 | 0.97 |
| ff_cold | 3 | 324.2 | 0.38 | 3.75 | 0.08 | 0.96 |
| ff_cold | 4 | 332.3 | 0.39 | 3.58 | 0.08 | 0.98 |
| ff_cold | 5 | 323.4 | 0.35 | 3.90 | 0.11 | 0.97 |
| ff_cold | 6 | 350.7 | 0.45 | 4.60 | 0.14 | 0.98 |
| ff_cold | 7 | 325.6 | 0.34 | 3.65 | 0.08 | 0.96 |
| ff_cold | 8 | 335.0 | 0.39 | 4.18 | 0.10 | 0.99 |
| ff_cold | 9 | 330.5 | 0.38 | 4.14 | 0.08 | 0.97 |
| ff_cold | 10 | 322.5 | 0.31 | 4.06 | 0.08 | 1.00 |

## Failures

- ss_hot sample 6: 285.1 mV, below the 300 mV of row out_1pct_thd
