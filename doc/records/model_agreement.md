# Model against transistors

Written by `python3 doc/make_tables.py` from the logs of `signoff run signoff/livq.toml`
(build/signoff/livq): the model bench's figures against the transistor rows of the same run
(both biquads extracted, C only, the rest schematic). The model is tuned to 100 kHz on its own.

| corner | bw, transistors (kHz) | bw, model (kHz) | difference | noise, transistors (uV) | noise, model (uV) | difference | 1% THD, transistors (mV) | 1% THD, model (mV) | difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.019 | 7.008 | -0.2% | 462.5 | 600.2 | +29.8% | 477.2 | 459.1 | -3.8% |
| ss_cold | 7.044 | 7.045 | +0.0% | 414 | 558.2 | +34.8% | 374.7 | 360.7 | -3.7% |
| ss_hot | 7.043 | 7.058 | +0.2% | 417.4 | 501.6 | +20.2% | 317.3 | 530.4 | +67.2% |
| ff_cold | 6.988 | 6.945 | -0.6% | 517.8 | 742.6 | +43.4% | 333.8 | 318.5 | -4.6% |
| ff_hot | 6.99 | 6.96 | -0.4% | 523.1 | 658.7 | +25.9% | 557.8 | 537.1 | -3.7% |
