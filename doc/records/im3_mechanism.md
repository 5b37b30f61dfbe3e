# Two-tone products inside the biquads

Written by `benches/sweep/records.py im3_mechanism` on 2026-12-23 17:26 UTC, from:

    signoff sim signoff/extra/sweeps.toml im3_nodes --corner tt --out build/records/im3_mechanism -j 1

Two tones at 98.5 and 101.5 kHz, 150 mV rms each at the source, through the filter tuned to 100 kHz at
tt, schematic, biquad A extracted (C only). Each product (95.5 and 104.5 kHz) is given against its neighbouring
tone at the same net, from a Hann window over 1 ms after 500 us of settling.

| block | net | lower product (dBc) | upper product (dBc) |
|---|---|---|---|
| A | v2 | -30.96 | -38.39 |
| A | vi (inverter output) | -30.87 | -37.96 |
| A | va (output) | -30.87 | -37.99 |
| B | v2 | -27.03 | -21.94 |
| B | vi (inverter output) | -27.11 | -21.99 |
| B | vb (output) | -27.10 | -21.99 |
| filter | out (follower output) | -27.10 | -21.99 |

A's share is its product at va carried to the output by the small-signal gain of B and the follower
(va to out, an AC run at the same tuning), as a phasor, against the product at the output, and B's
share is what is left of the output's phasor against the same total, so the two need not add to
100 %.

| product | gain va to out (dB) | A's share (%) | B's share (%) |
|---|---|---|---|
| 95.5 kHz | -3.67 | 36.1 | 78.8 |
| 104.5 kHz | 4.12 | 13.0 | 87.9 |

## Failures

None: every point was measured.
