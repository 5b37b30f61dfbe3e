# Two-tone IM3 against tone level

Written by `benches/sweep/records.py im3_level` on 2026-12-23 11:42 UTC, from:

    signoff sim signoff/livq.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/records/model -j 5
    signoff sim signoff/extra/sweeps.toml two_tone --corner tt --out build/records/two_tone

IM3 (the larger of the products at 95.5 and 104.5 kHz against the output tones) with two tones at
98.5 and 101.5 kHz, each at the rms input level shown, on the model (Verilator, tuned to 100 kHz);
one point at tt on the transistors (biquad A extracted, C only, the rest schematic) anchors it.

| corner | source | tone level (mV rms) | IM3 (dBc) |
|---|---|---|---|
| tt | model | 25 | -56.24 |
| tt | model | 50 | -43.44 |
| tt | model | 75 | -36.29 |
| tt | model | 100 | -30.65 |
| tt | model | 150 | -22.03 |
| tt | model | 200 | -15.50 |
| tt | model | 300 | -4.91 |
| ss_cold | model | 25 | -51.28 |
| ss_cold | model | 50 | -38.97 |
| ss_cold | model | 75 | -31.46 |
| ss_cold | model | 100 | -25.62 |
| ss_cold | model | 150 | -16.61 |
| ss_cold | model | 200 | -7.77 |
| ss_cold | model | 300 | -4.38 |
| ss_hot | model | 25 | -61.58 |
| ss_hot | model | 50 | -48.20 |
| ss_hot | model | 75 | -41.13 |
| ss_hot | model | 100 | -35.70 |
| ss_hot | model | 150 | -27.52 |
| ss_hot | model | 200 | -20.79 |
| ss_hot | model | 300 | -13.53 |
| ff_cold | model | 25 | -49.66 |
| ff_cold | model | 50 | -37.60 |
| ff_cold | model | 75 | -29.83 |
| ff_cold | model | 100 | -23.89 |
| ff_cold | model | 150 | -15.25 |
| ff_cold | model | 200 | -5.14 |
| ff_cold | model | 300 | -5.25 |
| ff_hot | model | 25 | -59.93 |
| ff_hot | model | 50 | -46.83 |
| ff_hot | model | 75 | -39.78 |
| ff_hot | model | 100 | -34.27 |
| ff_hot | model | 150 | -25.98 |
| ff_hot | model | 200 | -19.13 |
| ff_hot | model | 300 | -8.09 |
| tt | transistors | 150 | -21.96 |

## Failures

None: every point was measured.
