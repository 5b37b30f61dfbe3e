# Centre frequency against vtune

Written by `benches/sweep/records.py f0_vtune` on 2026-12-23 09:10 UTC, from:

    signoff sim signoff/extra/sweeps.toml f0_vtune --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/records/f0_vtune

Centre frequency (kHz, geometric mean of the -3 dB points) at fixed vtune, untuned; biquad A
extracted (C only), the rest schematic.

| vtune (V) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.10 | 32.92 | 44.22 | 21.01 | 58.22 | 27.84 |
| 0.15 | 48.88 | 65.77 | 31.15 | 86.57 | 41.24 |
| 0.20 | 64.69 | 87.13 | 41.19 | 114.69 | 54.51 |
| 0.25 | 80.35 | 108.32 | 51.11 | 142.59 | 67.64 |
| 0.30 | 95.87 | 129.32 | 60.94 | 170.26 | 80.64 |
| 0.35 | 111.25 | 150.12 | 70.67 | 197.69 | 93.51 |
| 0.40 | 126.49 | 170.72 | 80.31 | 224.85 | 106.26 |
| 0.45 | 141.57 | 191.11 | 89.84 | 251.75 | 118.88 |
| 0.50 | 156.51 | 211.27 | 99.28 | 278.34 | 131.38 |
| 0.55 | 171.29 | 231.18 | 108.62 | 304.64 | 143.74 |
| 0.60 | 185.92 | 250.84 | 117.86 | 330.59 | 155.97 |

## Failures

None: every point was measured.
