# Model speed against ngspice

Written by `benches/sweep/records.py model_speed` on 2026-12-23 12:35 UTC, from:

    signoff sim signoff/livq.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/records/model -j 5
    signoff sim signoff/extra/sweeps.toml two_tone --corner tt --out build/records/speed_tr --at tstop=1m

The same 1 ms two-tone run (98.5 and 101.5 kHz, 150 mV rms each, tuned at tt) on the transistors
in ngspice (biquad A extracted, C only, the rest schematic; transient analysis time as ngspice
reports it) and on the model (run time of the simulator process, its build left out), one after the
other on one core each.

| simulator | seconds | ngspice over this |
|---|---|---|
| ngspice, transistors | 77.7 | 1 |
| icarus, model | 0.65 | 120 |
| verilator, model | 0.03 | 2260 |

## Failures

None: every point was measured.
