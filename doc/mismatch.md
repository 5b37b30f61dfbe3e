# Mismatch, 100 samples

In livq a transconductor's G error is its regulating amplifier's offset over the tuned vds, so the peak-gain
sigma is largest at ff_cold, where the tuned vds is least. The peak-gain sigma rows hold 30 fixed-seed samples at tt, ff_cold
and ss_hot in CI. Once, outside CI, 100 samples were run at tt and at ff_cold. Each sample is tuned to
100 kHz on its own. The figures are from biquad A extracted (C only) and the rest as schematic. You repeat
the run with `make mismatch`, which calls the following.

    signoff sim signoff/livq.toml ac --corner tt --samples 100 --out build/mismatch/tt
    signoff sim signoff/livq.toml ac --corner ff_cold --samples 100 --out build/mismatch/ff_cold

The standard error of a sigma from n samples is sigma/sqrt(2(n - 1)).

| corner | samples | peak-gain sigma | its standard error | peak gain, range | bandwidth, range |
|---|---|---|---|---|---|
| tt | 100 | 0.238 dB | 0.017 dB | -0.42 to +0.58 dB | 6.57 to 7.37 kHz |
| ff_cold | 100 | 0.423 dB | 0.030 dB | -0.17 to +1.80 dB | 6.03 to 7.42 kHz |
| tt | 30 (CI row) | 0.237 dB | 0.031 dB | | |
| ff_cold | 30 (CI row) | 0.378 dB | 0.050 dB | | |
| ss_hot | 30 (CI row) | 0.188 dB | 0.025 dB | | |

The limit is 0.5 dB. At ff_cold the 100-sample sigma lies 2.6 standard errors under it, and every sample
met the peak-gain and bandwidth rows. Before the amplifier pairs grew from 800 to 4000 um2 each (design
review R2), 30 samples gave 0.71 dB at ff_cold.
