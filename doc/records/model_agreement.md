# Model against transistors

Written by `python3 doc/make_tables.py` from the logs of `signoff run signoff/livq.toml`
(build/signoff/livq): the model bench's figures against the transistor rows of the same run
(both biquads extracted, C only, the rest schematic). The model is tuned to 100 kHz on its own.

| corner | bw, transistors (kHz) | bw, model (kHz) | difference | noise, transistors (uV) | noise, model (uV) | difference | 1% THD, transistors (mV) | 1% THD, model (mV) | difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.044 | 6.99 | -0.8% | 469.6 | 621 | +32.3% | 476.9 | 459.2 | -3.7% |
| ss_cold | 7.05 | 7.011 | -0.6% | 418.2 | 571.2 | +36.6% | 376 | 360.5 | -4.1% |
| ss_hot | 7.073 | 7.025 | -0.7% | 425 | 522.3 | +22.9% | 313.6 | 530.2 | +69.1% |
| ff_cold | 7.006 | 6.94 | -0.9% | 523.3 | 762 | +45.6% | 335.5 | 318.3 | -5.1% |
| ff_hot | 7.038 | 6.958 | -1.1% | 531.5 | 691.9 | +30.2% | 557.5 | 537.1 | -3.7% |
