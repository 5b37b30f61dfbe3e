# livq

livq is an analog IP block for SKY130: a tunable fourth-order Butterworth gm-C bandpass filter, centred at
100 kHz with a 7 kHz bandwidth (Q 14.3), for the IF channel of a low-power radio receiver. It runs from one
3.0 to 3.6 V supply over -40 to 85 C, on the kit's 5 V devices (nfet/pfet_g5v0d10v5) and MIM capacitors
(cap_mim_m3_1). Its transconductors are triode-region MOSFETs whose drains a regulated cascode holds at a
tuning voltage, so one pin (vtune) tunes the centre (G. Groenewold, "A High-Dynamic-Range Integrated
Continuous-Time Bandpass Filter", IEEE JSSC 1992, Section II).

```
                 vtune   iref (5 uA)
                   |      |
              +----v------v-----+  xr vnw vbp vbpc vba vbl vbs  (each line filtered)
              |   livq_bias     |==================================================+
              |  (replica of    |        |                      |                  |
              |   livq_int)     |        |                      |                  |
              +-----------------+        v                      v                  v
 in --Cin_A--> [ livq_bqa 97.6 kHz, Q 20.2 ] --Cin_B--> [ livq_bqb 102.5 kHz, Q 20.2 ] --> [ livq_buf ] --> out
 (1 kOhm source)                                                                          follower    (2 pF)
 each biquad: two livq_int (+ livq_amp each), one livq_inv (+ four livq_ampv), C1, C2, Cq, Cin
```

Each biquad's damping capacitor Cq is a MIM part near C/Q and four T1-size MOS capacitors. The MOS part
cancels the loop lag that comes from gate oxide, so Q and the peak gain are capacitor ratios over the MIM
corner, and every capacitor is drawn from one 10 um x 10 um MIM unit.

The regulating amplifiers hold each triode drain at xr, the replica's own held drain, which follows vtune
through a 1.5 MOhm, 20 pF filter. Their input pairs sit in n-wells on vnw, a filtered copy of vdd, so a ripple
on the supply reaches neither the drains nor the integrators' current inputs, and a fast power-up pumps no
bias line.

Both biquads are drawn by one script (`layout/biquad.py`, each 445 um x 311 um) and checked in KLayout's and
Magic's DRC and by Magic and netgen's LVS (`signoff/bqa.toml`, `signoff/bqb.toml`). Their extractions (C only)
are what the filter's benches simulate, and each biquad's unit counts are trimmed so that its node totals,
read from the extractions, hold the stagger ratio (`layout/node_totals.py`).

![biquads A (left) and B (right), drawn by layout/biquad.py](doc/layout.png)

## Results

The table below is copied by `python3 doc/make_tables.py` from the sign-off runs of this commit. The biquads
are their extracted layouts (C only) and the rest of the filter is the schematic (transistors and kit passives
with junction areas and estimated wire loads); "model" rows come from the real-number model in `model/`, built from
the block benches at the same corner and compared with those transistors. Empty cells are corners that a row
does not hold. The datasheet, `doc/datasheet.md`, explains each figure, and the long sweeps (THD and IM3
against level, f0 against vtune, noise density, 100 mismatch samples, the model's speed, the 1% THD level
over 10 mismatch samples at ss_hot and ff_cold, and the two-tone products inside the biquads) are recorded in
`doc/records/`.

<!-- rows: begin -->
From `signoff run signoff/livq.toml` (build/signoff/livq). An empty cell is a corner that the row does not hold. Verdict of that run: OPEN.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|---|
| tune_low | at most 90 | kHz | 32.945 | 44.154 | 21.064 | 58.193 | 27.944 | schematic, both biquads extracted |
| tune_high | at least 112 | kHz | 184.95 | 249.59 | 117.16 | 329.14 | 155.05 | schematic, both biquads extracted |
| untuned_centre | none (stretch) | kHz | 99.738 | 134.54 | 63.364 | 177.25 | 83.862 | schematic, both biquads extracted |
| vtune_at_100k | none (stretch) | V | 0.31496 | 0.23137 | 0.50705 | 0.17436 | 0.37756 | schematic, both biquads extracted |
| centre | 99.5 to 100.5 | kHz | 100.03 | 100.02 | 100.03 | 100.01 | 100.04 | schematic, both biquads extracted |
| bandwidth | 6 to 8 | kHz | 7.0438 | 7.0502 | 7.073 | 7.006 | 7.0376 | schematic, both biquads extracted |
| peak_gain | -1.5 to 1.5 | dB | -0.040771 | 0.29728 | -0.45796 | 0.40531 | -0.28378 | schematic, both biquads extracted |
| atten_50k | at least 40 | dB | 53.283 | 53.525 | 52.762 | 53.85 | 53.162 | schematic, both biquads extracted |
| atten_200k | at least 40 | dB | 53.148 | 53.424 | 52.604 | 53.747 | 52.991 | schematic, both biquads extracted |
| noise | at most 600 | uV | 469.56 | 418.17 | 425.03 | 523.3 | 531.52 | schematic, both biquads extracted |
| out_1pct_thd | at least 300 | mV | 476.89 | 375.97 | 313.6 | 335.47 | 557.55 | schematic, both biquads extracted |
| supply_current | at most 280 | uA | 236.83 |  |  |  |  | schematic, both biquads extracted |
| peak_gain_sigma | at most 0.5 | dB | 0.22506 (sigma of 30 samples) |  |  |  |  | schematic, both biquads extracted |
| function_tt | -1.5 to 1.5 | dB | -0.027439 |  |  |  |  | schematic, both biquads extracted |
| loop_stability | at least 45 | deg | 52.553 | 56.733 | 53.975 | 51.598 | 49.292 | schematic, both biquads extracted |
| startup | at most 1000 | us | 567.99 | 653.84 | 652.27 | 571.97 | 505.31 | schematic, both biquads extracted |
| model_bandwidth | at most 5 | % | 0.7571 | 0.5538 | 0.6768 | 0.9378 | 1.128 | model |
| dynamic_range | at least 60 (stretch) | dB | 57.38 | 56 | 60.13 | 52.42 | 57.8 | model |
| im3 | at most -50 (stretch) | dBc | -21.95 | -16.61 | -27.45 | -16.45 | -25.83 | model |
| inverter_noise_ff_cold | at most 600 | uV |  |  |  | 523.3 |  | schematic, both biquads extracted |
| peak_gain_sigma_ff_cold | at most 0.5 | dB |  |  |  | 0.34151 (sigma of 30 samples) |  | schematic, both biquads extracted |
| peak_gain_sigma_ss_hot | at most 0.5 | dB |  |  | 0.18769 (sigma of 30 samples) |  |  | schematic, both biquads extracted |
| overload_recovery | at most 1000 | us | 125.29 | 376.36 | 130.62 | 440.04 | 130.38 | schematic, both biquads extracted |
| stagger_ratio | 1.04965 to 1.05175 |  | 1.0514 |  |  |  |  | schematic, both biquads extracted |
| gain_at_level | -1.5 to 1.5 | dB | 0.78785 | 1.8741 | -0.049197 | 2.3284 | 0.21241 | schematic, both biquads extracted |
| supply_rejection | at most -20 | dB | -25.196 | -44.059 | -25.012 | -25.758 | -21.277 | schematic, both biquads extracted |
| startup_vds_overshoot | at most 100 | mV | 9.9906 | 11.268 | 10.081 | 11.655 | 10.11 | schematic, both biquads extracted |

Biquad A alone, from `signoff run signoff/bqa.toml` (build/signoff/bqa). Verdict of that run: PASS.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|---|
| bqa_q | 18.2 to 22.2 |  | 20.306 |  | 19.238 | 21.561 |  | extracted |

Biquad B alone, from `signoff run signoff/bqb.toml` (build/signoff/bqb). Verdict of that run: PASS.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|---|
| bqb_q | 18.2 to 22.2 |  | 20.422 |  | 19.296 | 21.761 |  | extracted |
<!-- rows: end -->

![tuned response at the five corners](doc/response.png)

The stretch rows dynamic_range and im3 are missed (in-band intermodulation of two tones; see the datasheet's
Dynamic range and linearity). They are printed and gate nothing. Row gain_at_level, the 100 kHz gain with
300 mV rms at the output, misses at ff_cold and ss_cold, where the gain rises with level (+2.33 and
+1.87 dB in the table). Three attempts to mend it are in `doc/failures.md`. Everything open is in
`signoff/pending`, which CI prints.

## Use

    make             # the tuned filter at typical: the tune, ac, function, noise and supply benches
                     # (signoff/extra/typical.toml, which leaves out the rows held at other corners)
    make check       # CI: the tests, both biquads' GDS, then signoff run on each configuration in signoff/
                     # (--release where nothing of it is pending), then the pending list
    make layout      # build/gds/livq_bqa.gds and livq_bqb.gds from layout/biquad.py, drawn again on every call
    make budget      # the error budget's design numbers (Python, model figures)
    make crossings   # the shortest benches at the crossings (outside CI, a few minutes)
    make mismatch    # 100 mismatch samples at tt and ff_cold (outside CI)
    make model       # the model bench at tt: block benches, tuned transistors, the model in Icarus and Verilator
    make records     # every long sweep, each writing its record in doc/records/ (outside CI)
    make plots       # the datasheet's plots from the records (needs matplotlib)

Every target that simulates or signs off draws both biquads' GDS first when they are missing or older than
their script. Every target stops at once with one line when PDK_ROOT is unset or holds no sky130A, or when
PYTHON_EXE is unset or has no klayout module, because signoff would otherwise fall back to a default kit
without a word.

`make check` needs the sign-off command `signoff` (installed on this kind of machine; `signoff help`), ngspice
45, Magic, netgen, a Python with the klayout module ($PYTHON_EXE) and the SKY130 kit under $PDK_ROOT. The last
line that `signoff run` prints is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in `signoff/pending` with its reason. `signoff run signoff/bqa.toml` and `signoff run
signoff/bqb.toml` end in SIGNOFF PASS (DRC, LVS, extraction and the drawn biquad's Q, the first also the
planted layout fault). `signoff run signoff/livq.toml` checks every row at every corner, the model's
agreement and both planted circuit faults. It ends in SIGNOFF OPEN while row gain_at_level misses at ff_cold
and ss_cold and stands in `signoff/pending`, so `make check` runs it without the release bars.

## Pins

| pin | use |
|---|---|
| in | signal input, AC-coupled inside (any DC level from 0 V to vdd); the benches drive it from 1 kOhm |
| out | output, source follower, idles about 0.72 V below the biquads' level Vg0; drives 2 pF |
| vtune | tuning voltage, 0.10 to 0.60 V, high impedance (a 1.5 MOhm, 20 pF filter inside); the centre rises with it; nominal 0.315 V (typical's tuned value) |
| iref | reference current input: 5 uA into the pin |
| vdd, vss | 3.0 to 3.6 V supply, ground |

## Layout of the repository

`ip/` one cell a file (hand-written SPICE; leaf cells livq_amp, livq_ampv, livq_int, livq_inv, livq_bias,
livq_buf; livq_bqa, livq_bqb and livq above them) · `layout/` the biquads' klayout.db script, its plot and the node totals ·
`benches/` ngspice decks (one per row, block benches blk_*, and the included measurements *.inc) ·
`budget/` the Python error budget · `signoff/` the sign-off configurations, the locked limits, the pending
list, in `common/` the cells, simulator settings and benches that the livq configurations include, and in
`extra/` the typical main job, the crossings and the long sweeps · `model/` the real-number SystemVerilog model and
its Python driver · `tests/` pytest (`cases/` decks with known answers, `faults/` planted
faults) · `doc/` datasheet, plots, review table, crossings, sweep records and design failures · `Makefile` ·
`.ci/run`.

References, cited by title and section: G. Groenewold, "A High-Dynamic-Range Integrated Continuous-Time
Bandpass Filter", IEEE JSSC, 1992; W. J. A. de Heij, E. Seevinck, K. Hoen, "Practical formulation of the
relation between filter specifications and the requirements for integrator circuits", IEEE Transactions on
Circuits and Systems, vol. 36, no. 8, August 1989.
