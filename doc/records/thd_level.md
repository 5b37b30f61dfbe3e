# THD against output level

Written by `benches/sweep/records.py thd_level` on 2026-12-23 11:34 UTC, from:

    signoff sim signoff/livq.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/records/model -j 5
    signoff sim signoff/extra/sweeps.toml thd_point --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/records/thd_point --at amp=0.2,0.6 -j 5

THD at 100 kHz against the rms output, on the model (Verilator, tuned to 100 kHz at each corner) from
50 mV up to clipping, and at two input levels (0.2 and 0.6 V peak) on the transistors (biquad A
extracted, C only, the rest schematic) to anchor it.

| corner | source | input (V peak) | output (mV rms) | THD (%) |
|---|---|---|---|---|
| tt | model | 0.070 | 49.5 | 0.110 |
| tt | model | 0.095 | 66.8 | 0.146 |
| tt | model | 0.128 | 90.5 | 0.197 |
| tt | model | 0.172 | 122.9 | 0.259 |
| tt | model | 0.233 | 168.0 | 0.336 |
| tt | model | 0.314 | 234.6 | 0.409 |
| tt | model | 0.424 | 379.8 | 0.258 |
| tt | model | 0.572 | 452.9 | 0.849 |
| tt | model | 0.772 | 484.2 | 1.546 |
| tt | model | 1.043 | 497.7 | 1.825 |
| tt | model | 1.407 | 506.5 | 2.003 |
| tt | model | 1.900 | 513.3 | 2.159 |
| tt | model | 2.565 | 518.9 | 2.274 |
| tt | model | 3.463 | 522.7 | 2.344 |
| tt | transistors | 0.2 | 143.4 | 0.366 |
| tt | transistors | 0.6 | 461.1 | 0.827 |
| ss_cold | model | 0.070 | 51.5 | 0.057 |
| ss_cold | model | 0.095 | 69.6 | 0.074 |
| ss_cold | model | 0.128 | 94.5 | 0.097 |
| ss_cold | model | 0.172 | 129.0 | 0.119 |
| ss_cold | model | 0.233 | 179.0 | 0.128 |
| ss_cold | model | 0.314 | 275.1 | 0.150 |
| ss_cold | model | 0.424 | 370.6 | 1.180 |
| ss_cold | model | 0.572 | 393.8 | 1.713 |
| ss_cold | model | 0.772 | 406.2 | 2.014 |
| ss_cold | model | 1.043 | 414.2 | 2.234 |
| ss_cold | model | 1.407 | 420.0 | 2.400 |
| ss_cold | model | 1.900 | 424.4 | 2.512 |
| ss_cold | model | 2.565 | 427.5 | 2.580 |
| ss_cold | model | 3.463 | 429.9 | 2.622 |
| ss_cold | transistors | 0.2 | 153.0 | 0.201 |
| ss_cold | transistors | 0.6 | 394.8 | 1.657 |
| ss_hot | model | 0.070 | 47.2 | 0.147 |
| ss_hot | model | 0.095 | 63.7 | 0.202 |
| ss_hot | model | 0.128 | 86.1 | 0.269 |
| ss_hot | model | 0.172 | 116.6 | 0.358 |
| ss_hot | model | 0.233 | 158.3 | 0.479 |
| ss_hot | model | 0.314 | 216.3 | 0.629 |
| ss_hot | model | 0.424 | 303.2 | 0.792 |
| ss_hot | model | 0.572 | 440.8 | 0.757 |
| ss_hot | model | 0.772 | 496.7 | 0.759 |
| ss_hot | model | 1.043 | 522.2 | 0.891 |
| ss_hot | model | 1.407 | 537.1 | 1.056 |
| ss_hot | model | 1.900 | 548.1 | 1.196 |
| ss_hot | model | 2.565 | 556.2 | 1.303 |
| ss_hot | model | 3.463 | 562.0 | 1.386 |
| ss_hot | transistors | 0.2 | 136.0 | 0.488 |
| ss_hot | transistors | 0.6 | 464.6 | 1.003 |
| ff_cold | model | 0.070 | 52.2 | 0.030 |
| ff_cold | model | 0.095 | 70.5 | 0.037 |
| ff_cold | model | 0.128 | 96.0 | 0.045 |
| ff_cold | model | 0.172 | 131.4 | 0.047 |
| ff_cold | model | 0.233 | 184.8 | 0.047 |
| ff_cold | model | 0.314 | 310.3 | 0.805 |
| ff_cold | model | 0.424 | 351.7 | 1.752 |
| ff_cold | model | 0.572 | 364.5 | 2.108 |
| ff_cold | model | 0.772 | 372.7 | 2.353 |
| ff_cold | model | 1.043 | 378.3 | 2.546 |
| ff_cold | model | 1.407 | 382.8 | 2.709 |
| ff_cold | model | 1.900 | 385.5 | 2.796 |
| ff_cold | model | 2.565 | 387.6 | 2.845 |
| ff_cold | model | 3.463 | 389.6 | 2.881 |
| ff_cold | transistors | 0.2 | 156.2 | 0.106 |
| ff_cold | transistors | 0.6 | 315.8 | 2.636 |
| ff_hot | model | 0.070 | 47.8 | 0.141 |
| ff_hot | model | 0.095 | 64.6 | 0.192 |
| ff_hot | model | 0.128 | 87.4 | 0.257 |
| ff_hot | model | 0.172 | 118.3 | 0.341 |
| ff_hot | model | 0.233 | 160.9 | 0.454 |
| ff_hot | model | 0.314 | 220.9 | 0.590 |
| ff_hot | model | 0.424 | 316.0 | 0.710 |
| ff_hot | model | 0.572 | 482.8 | 0.399 |
| ff_hot | model | 0.772 | 524.0 | 0.761 |
| ff_hot | model | 1.043 | 547.3 | 1.149 |
| ff_hot | model | 1.407 | 562.2 | 1.442 |
| ff_hot | model | 1.900 | 573.3 | 1.676 |
| ff_hot | model | 2.565 | 581.6 | 1.863 |
| ff_hot | model | 3.463 | 588.3 | 2.004 |
| ff_hot | transistors | 0.2 | 137.0 | 0.466 |
| ff_hot | transistors | 0.6 | 499.3 | 0.541 |

## Failures

None: every point was measured.
