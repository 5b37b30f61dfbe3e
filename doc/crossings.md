# Crossings

The locked corners combine slow process with high passives and fast process with low ones. The crossings
below take the other combinations of process, supply, temperature and passives that livq must meet, and
every block's shortest bench was run once at each of them, outside CI. All figures are from biquad A
extracted (C only) with the rest of the filter as schematic.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_hot_lorc | ss | 3.0 V | 85 C | low |
| ss_cold_lorc | ss | 3.6 V | -40 C | low |
| ss_cold_hv | ss | 3.6 V | -40 C | high |
| ff_cold_hirc | ff | 3.6 V | -40 C | high |
| ff_hot_hirc | ff | 3.0 V | 85 C | high |
| sf_hot | sf | 3.0 V | 85 C | typical |
| fs_cold | fs | 3.6 V | -40 C | typical |

Fast and hot at the low supply with low passives is the locked corner ff_hot, so it is not repeated here.
The corners are in `signoff/extra/crossings.toml`. You run them all with `make crossings`, which calls the
following.

    signoff sim signoff/extra/crossings.toml ac tune noise stab thd blk_int blk_buf blk_biquads \
      --corner ss_hot_lorc,ss_cold_lorc,ss_cold_hv,ff_cold_hirc,ff_hot_hirc,sf_hot,fs_cold --samples 0 \
      --out build/crossings

## Results

| row | unit | limit | ss_hot_lorc | ss_cold_lorc | ss_cold_hv | ff_cold_hirc | ff_hot_hirc | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| tune_low | kHz | at most 90 | 26.93 | 56.68 | 44.22 | 45.42 | 21.72 | 24.33 | 50.28 |
| tune_high | kHz | at least 112 | 151.1 | 321.8 | 250.9 | 257.7 | 121.6 | 136.3 | 285.1 |
| vtune_at_100k | V |  | 0.3882 | 0.1786 | 0.2304 | 0.2242 | 0.4875 | 0.4324 | 0.2019 |
| centre | kHz | 99.5 to 100.5 | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| bandwidth | kHz | 6 to 8 | 7.012 | 6.904 | 6.955 | 6.933 | 7.084 | 7.066 | 6.933 |
| peak_gain | dB | -1.5 to 1.5 | -0.2557 | 0.5086 | 0.3764 | 0.347 | -0.5086 | -0.3872 | 0.4023 |
| atten_50k | dB | at least 40 | 53.15 | 53.91 | 53.55 | 53.53 | 52.67 | 52.89 | 53.69 |
| atten_200k | dB | at least 40 | 52.86 | 53.7 | 53.33 | 53.3 | 52.38 | 52.59 | 53.47 |
| noise | uV | at most 600 | 534.3 | 521.3 | 405.9 | 393 | 411.1 | 462.6 | 455.6 |
| out_1pct_thd | mV | at least 300 | 598.8 | 367.6 | 375.5 | 335.1 | 568.8 | 568 | 365.3 |
| loop_stability | deg | at least 45 | 52.79 | 55.4 | 59.61 | 58.91 | 56.29 | 54.69 | 57.43 |
| stagger_ratio |  | 1.04965 to 1.05175 (held at tt only) | 1.0512 | 1.0505 | 1.0508 | 1.0506 | 1.0518 | 1.0516 | 1.0506 |

| block bench figure | ss_hot_lorc | ss_cold_lorc | ss_cold_hv | ff_cold_hirc | ff_hot_hirc | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|
| integrator G at vtune 0.3 V (uS) | 9.845 | 20.85 | 20.85 | 21.41 | 10.17 | 10.09 | 21.01 |
| integrator dc gain A0 at 0.3 V | 1788 | 3998 | 3981 | 3472 | 1631 | 1866 | 3497 |
| integrator phase lag at 100 kHz, 0.3 V (deg) | 0.9658 | 0.4552 | 0.5191 | 0.4991 | 1.071 | 1.014 | 0.4793 |
| follower gain | 0.9946 | 0.9957 | 0.9957 | 0.9954 | 0.9941 | 0.9944 | 0.9954 |
| follower THD at 0.45 V peak (%) | 0.01644 | 0.05338 | 0.05338 | 0.02782 | 0.0106 | 0.01033 | 0.0797 |

Every locked row is met at every crossing, and every block works there. The stagger_ratio row is the
project's own and is held at tt only, where the capacitor units are trimmed. At ff_hot_hirc it reads 1.0518,
0.002 % above that row's upper bound, which the peak-gain and bandwidth rows there absorb (-0.51 dB and
7.08 kHz). For that reason the command exits with status 1.

The peak gain spans -0.51 to +0.51 dB over the five corners and these seven crossings. Before the MOS part of
Cq and the single MIM unit (design review R1) the same twelve corners gave -1.18 to +1.09 dB.

## Thin margins

- The 1 % THD level at the hot corners lies on a second-harmonic plateau. At ss_hot and ss_hot_lorc the
  output's second harmonic is 0.9 to 1.0 % from about 0.4 to 0.75 V peak (a scratch run with harmonics
  printed), so the figure jumps between about 300 and 600 mV rms with small changes. With biquad A still a
  schematic, ss_hot_lorc gave 304 mV. The harmonic comes from biquad A (0.64 % at its output) and grows in B.
- The noise is 534 uV at ss_hot_lorc, 11 % under the limit.
