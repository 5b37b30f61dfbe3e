# Two-tone products inside the biquads

Written by `benches/sweep/records.py im3_mechanism` on 2026-12-23 19:35 UTC, from:

    signoff sim signoff/extra/sweeps.toml im3_nodes --corner tt --out build/records/im3_mechanism -j 1

Two tones at 98.5 and 101.5 kHz, 150 mV rms each at the source, through the filter tuned to 100 kHz at
tt, schematic, both biquads extracted (C only). Each product (95.5 and 104.5 kHz) is given against its neighbouring
tone at the same net, from a Hann window over 1 ms after 500 us of settling.

| block | net | lower product (dBc) | upper product (dBc) |
|---|---|---|---|
| A | v2 | -30.64 | -38.88 |
| A | vi (inverter output) | -30.54 | -38.45 |
| A | va (output) | -30.54 | -38.53 |
| B | v2 | -27.42 | -22.54 |
| B | vi (inverter output) | -27.47 | -22.59 |
| B | vb (output) | -27.47 | -22.59 |
| filter | out (follower output) | -27.48 | -22.59 |

A's share is its product at va carried to the output by the small-signal gain of B and the follower
(va to out, an AC run at the same tuning), as a phasor, against the product at the output, and B's
share is what is left of the output's phasor against the same total, so the two need not add to
100 %.

| product | gain va to out (dB) | A's share (%) | B's share (%) |
|---|---|---|---|
| 95.5 kHz | -3.79 | 39.4 | 75.0 |
| 104.5 kHz | 4.05 | 13.1 | 87.7 |

## Failures

None: every point was measured.
