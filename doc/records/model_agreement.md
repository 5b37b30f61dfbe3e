# Model against transistors

Written by `python3 doc/make_tables.py` from the logs of `signoff run signoff/livq.toml`
(build/signoff/livq): the model bench's figures against the transistor rows of the same run
(both biquads extracted, C only, the rest schematic). The model is tuned to 100 kHz on its own.

| corner | bw, transistors (kHz) | bw, model (kHz) | difference | noise, transistors (uV) | noise, model (uV) | difference | 1% THD, transistors (mV) | 1% THD, model (mV) | difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.015 | 7.008 | -0.1% | 462.6 | 601.6 | +30.1% | 477.2 | 459.2 | -3.8% |
| ss_cold | 7.04 | 7.044 | +0.1% | 414.1 | 559.3 | +35.1% | 374.7 | 360.3 | -3.8% |
| ss_hot | 7.043 | 7.058 | +0.2% | 417.4 | 502.4 | +20.4% | 317.3 | 530.2 | +67.1% |
| ff_cold | 6.975 | 6.944 | -0.4% | 517.9 | 745.6 | +44.0% | 333.6 | 318.4 | -4.5% |
| ff_hot | 6.983 | 6.96 | -0.3% | 523.2 | 661 | +26.3% | 558 | 537.1 | -3.7% |
