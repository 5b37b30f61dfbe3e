# Model against transistors

Written by `python3 doc/make_tables.py` from the logs of `signoff run signoff/livq.toml`
(build/signoff/livq): the model bench's figures against the transistor rows of the same run
(biquad A extracted, C only, the rest schematic). The model is tuned to 100 kHz on its own.

| corner | bw, transistors (kHz) | bw, model (kHz) | difference | noise, transistors (uV) | noise, model (uV) | difference | 1% THD, transistors (mV) | 1% THD, model (mV) | difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.005 | 7.05 | +0.6% | 458.3 | 522.2 | +13.9% | 471.4 | 460.2 | -2.4% |
| ss_cold | 6.955 | 7.059 | +1.5% | 404.3 | 456.6 | +12.9% | 371.1 | 361.7 | -2.5% |
| ss_hot | 7.03 | 7.075 | +0.6% | 420.6 | 464.5 | +10.4% | 464.6 | 532.6 | +14.6% |
| ff_cold | 6.884 | 7.008 | +1.8% | 503.5 | 603.4 | +19.8% | 328.9 | 321.4 | -2.3% |
| ff_hot | 7.062 | 7.029 | -0.5% | 521.2 | 600.1 | +15.1% | 548.5 | 538.9 | -1.7% |
