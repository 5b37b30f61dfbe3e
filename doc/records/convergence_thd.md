# Time step and settle of the thd and gain_at_level benches

Each check runs one tone through the tuned filter, both biquads extracted (C only) and the rest schematic. The
deck is the bench's own `run.sp` from the command named below, cut after the fixture, with vtune held at the
value that run tuned to and the drive held at the value named. You run it from the run's folder with
`SPICE_USERINIT_DIR=<out>/spice ngspice -b`, and it reads the figure with `benches/harm.inc` and
`benches/spur.inc` over the whole periods after the settle. A figure is judged against a tenth of its row's
margin at the corner with the least margin.

## out_1pct_thd: the 1 % search at 100 kHz

From `signoff sim signoff/livq.toml thd --corner ss_hot --samples 0` (vtune 0.507053 V). Each line runs the
last bracket of that search, 0.442233 and 0.44862 V peak, for 10 periods after the settle. The 1 % level is
interpolated between the two in log THD against log level. The margin is 13.6 mV (313.6 against 300 mV), so a
setting may move the level by at most 1.36 mV.

| step | settle | THD at 0.442233 V (%) | THD at 0.44862 V (%) | 1 % level (mV rms) |
|---|---|---|---|---|
| 50 ns | 500 us | 0.997806 | 1.00779 | 314.84 |
| 100 ns | 500 us | 0.997955 | 1.00806 | 314.58 |
| 200 ns | 500 us | 0.995213 | 1.00571 | 315.61 |
| 400 ns | 500 us | 0.967233 | 0.978646 | 326.89 |
| 200 ns | 300 us | | | 328.32 |
| 200 ns | 400 us | 0.994037 | 1.00484 | 316.18 |
| 200 ns | 1 ms | | | 315.89 |
| 200 ns | 1.5 ms | | | 315.89 |

The search runs at 200 ns after 500 us (0.77 mV from 50 ns, 0.28 mV from a 1.5 ms settle).

At ff_cold (`signoff sim signoff/livq.toml thd --corner ff_cold --samples 0`, vtune 0.174363 V, last bracket
0.361441 and 0.36605 V peak) the 1 % level reads 336.02 mV after 500 us and 335.82 mV after 1.5 ms at 200 ns.

## gain_at_level: 300 mV rms out at 100 kHz

From `signoff sim signoff/livq.toml gain_at_level --corner ff_cold --samples 0` (vtune 0.174363 V), at that
run's last drive, 0.323593 V peak. The row misses at ff_cold, and its distance from the 1.5 dB limit, 1.24 dB
from the settled 2.737 dB, is taken as the margin (0.124 dB a setting).

| step | settle | output (mV rms) | gain (dB) |
|---|---|---|---|
| 50 ns | 500 us | 299.132 | 2.32844 |
| 100 ns | 500 us | 298.004 | 2.29824 |
| 200 ns | 500 us | 294.019 | 2.19167 |
| 400 ns | 500 us | 278.861 | 1.77344 |
| 200 ns | 300 us | 279.419 | 1.74927 |
| 200 ns | 700 us | 300.354 | 2.37683 |
| 200 ns | 1 ms | 303.864 | 2.47773 |
| 200 ns | 1.5 ms | 304.950 | 2.50872 |
| 200 ns | 2 ms | 305.054 | 2.51168 |
| 200 ns | 3 ms | 305.065 | 2.51200 |
| 100 ns | 0.9 ms | 309.438 | 2.62527 |
| 100 ns | 1.2 ms | 311.244 | 2.67581 |
| 50 ns | 2 ms | 313.523 | 2.73656 |

The gain keeps rising long after the 66 us envelope has settled, with a time constant of about 220 us, so
the 500 us that the bench used read it 0.41 dB low. The settled reading runs at 100 ns after 1 ms (about
0.08 dB low: 0.05 dB from the step and 0.03 dB from the settle). Short runs at 200 ns after 500 us only aim
the drive.

## Band edges: tones at 96.5 and 103.5 kHz at the 1 % drive

Each tone runs for the whole periods in 1 ms after the settle (97 periods at 96.5 kHz, 104 at 103.5 kHz).
The gain is read against the small-signal gain from the tuned AC response.

| corner, drive | tone | step | settle | THD (%) | gain (dB) | largest line (dBc) |
|---|---|---|---|---|---|---|
| ss_hot, 0.442233 V | 96.5 kHz | 200 ns | 300 us | 0.845403 | -2.58841 | -87.98 |
| ss_hot, 0.442233 V | 96.5 kHz | 200 ns | 800 us | 0.840099 | -2.57897 | -89.77 |
| ss_hot, 0.442233 V | 96.5 kHz | 100 ns | 300 us | 0.836819 | -2.79716 | -92.91 |
| ss_hot, 0.442233 V | 103.5 kHz | 200 ns | 300 us | 0.664952 | -3.86138 | -89.50 |
| ff_cold, 0.361441 V | 96.5 kHz | 50 ns | 300 us | 0.0883869 | -1.02611 | -91.28 |
| ff_cold, 0.361441 V | 96.5 kHz | 100 ns | 300 us | 0.087486 | -0.992201 | -91.38 |
| ff_cold, 0.361441 V | 96.5 kHz | 100 ns | 1 ms | 0.0789767 | -0.958048 | -92.86 |
| ff_cold, 0.361441 V | 96.5 kHz | 50 ns | 500 us | 0.0783839 | -0.991902 | -92.90 |
| ff_cold, 0.361441 V | 96.5 kHz | 70 ns | 500 us | 0.0784152 | -0.982207 | -92.96 |

The ss_hot drive is that corner's 1 % drive from the search at 50 ns, the ff_cold drive the one from the
search at 200 ns. Row edge_gain_at_level reads +1.79 dB at ff_cold (96.5 kHz), 0.29 dB past its limit, so a
setting may move the gain by 0.029 dB. The step moves it most, because the trapezoidal rule warps frequency by
about (2 pi f h)^2/12 and the gain on the skirt is steep: 200 ns reads 0.21 dB above 100 ns at ss_hot. The
edges run at 70 ns after 500 us, 0.010 dB from 50 ns. After 300 us the gain reads 0.034 dB below 1 ms at
100 ns, and with the 220 us time constant of the gain_at_level check, 500 us leaves about 0.012 dB. No line in
these checks reads above -87 dBc, against the -40 dBc limit.

## Cost

CPU time under `/usr/bin/time` of `signoff sim signoff/livq.toml BENCH --corner X --samples 0`, one ngspice
thread. The earlier benches ran 500 us settles at 50 ns, without the band edges.

| bench | corner | earlier (CPU-s) | now (CPU-s) | search runs now |
|---|---|---|---|---|
| thd | tt | | 250.7 | 6 |
| thd | ss_cold | | 263.0 | 6 |
| thd | ss_hot | 247.8 | 216.4 | 6 |
| thd | ff_cold | | 262.9 | 5 |
| thd | ff_hot | | 276.3 | 8 |
| gain_at_level | tt | | 87.4 | 2 short, 1 settled |
| gain_at_level | ff_cold | 223.4 | 180.1 | 5 short, 2 settled |

A search run at ss_hot costs about 14 CPU-s at 200 ns against 40 CPU-s at 50 ns (the two-drive checks above,
80.3 and 28.8 CPU-s), so most of each thd run is now the two band-edge tones, 1.5 ms each at 70 ns. The settled
gain_at_level run costs about 44 CPU-s (0.9 ms at 100 ns took 39.7 CPU-s).
