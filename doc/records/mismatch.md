# Mismatch, 100 samples

Written by `benches/sweep/records.py mismatch` on 2026-12-23 09:27 UTC, from:

    signoff sim signoff/livq.toml ac --corner tt --out build/records/mismatch/tt --samples 100 -j 3
    signoff sim signoff/livq.toml ac --corner ff_cold --out build/records/mismatch/ff_cold --samples 100 -j 3

The ac bench, 100 fixed-seed mismatch samples at each corner, each tuned to 100 kHz; biquad A
extracted (C only), the rest schematic. ff_cold has the least tuned vds, where the regulating
amplifiers' offsets weigh most. Sigma is the sample standard deviation; its standard error from n
samples is sigma/sqrt(2(n - 1)).

| corner | figure | samples | mean | sigma | its standard error | least | most |
|---|---|---|---|---|---|---|---|
| tt | peak_db | 100 | -0.004413 | 0.238 | 0.017 | -0.4201 | 0.577 |
| tt | bw_khz | 100 | 7.006 | 0.186 | 0.013 | 6.569 | 7.366 |
| tt | f0_khz | 100 | 100 | 0.00261 | 0.00019 | 100 | 100 |
| ff_cold | peak_db | 100 | 0.5069 | 0.423 | 0.03 | -0.1676 | 1.801 |
| ff_cold | bw_khz | 100 | 6.891 | 0.314 | 0.022 | 6.027 | 7.422 |
| ff_cold | f0_khz | 100 | 100 | 0.00366 | 0.00026 | 100 | 100 |

## Failures

None: every point was measured.
