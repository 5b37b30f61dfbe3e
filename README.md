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

Both biquads are drawn by one script (`layout/biquad.py`, each 442 um x 311 um) and checked in KLayout's and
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
From `signoff run signoff/livq.toml` (build/signoff/livq). An empty cell is a corner that the row does not hold. Verdict of that run: PASS.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|---|
| tune_low | at most 90 | kHz | 32.924 | 44.219 | 21.013 | 58.22 | 27.843 | schematic, biquad A extracted |
| tune_high | at least 112 | kHz | 185.92 | 250.84 | 117.86 | 330.59 | 155.97 | schematic, biquad A extracted |
| untuned_centre | none (stretch) | kHz | 100.19 | 135.16 | 63.675 | 177.97 | 84.253 | schematic, biquad A extracted |
| vtune_at_100k | none (stretch) | V | 0.3135 | 0.23036 | 0.50399 | 0.17385 | 0.37555 | schematic, biquad A extracted |
| centre | 99.5 to 100.5 | kHz | 100.04 | 100.02 | 100.03 | 100.01 | 100.04 | schematic, biquad A extracted |
| bandwidth | 6 to 8 | kHz | 7.0052 | 6.9555 | 7.0301 | 6.8843 | 7.0616 | schematic, biquad A extracted |
| peak_gain | -1.5 to 1.5 | dB | -0.016901 | 0.40113 | -0.40074 | 0.49307 | -0.35308 | schematic, biquad A extracted |
| atten_50k | at least 40 | dB | 53.266 | 53.579 | 52.769 | 53.906 | 53.059 | schematic, biquad A extracted |
| atten_200k | at least 40 | dB | 52.999 | 53.359 | 52.492 | 53.672 | 52.752 | schematic, biquad A extracted |
| noise | at most 600 | uV | 458.35 | 404.3 | 420.64 | 503.47 | 521.19 | schematic, biquad A extracted |
| out_1pct_thd | at least 300 | mV | 471.36 | 371.12 | 464.58 | 328.86 | 548.47 | schematic, biquad A extracted |
| supply_current | at most 280 | uA | 238.55 |  |  |  |  | schematic, biquad A extracted |
| peak_gain_sigma | at most 0.5 | dB | 0.23659 (sigma of 30 samples) |  |  |  |  | schematic, biquad A extracted |
| function_tt | -1.5 to 1.5 | dB | 0.045586 |  |  |  |  | schematic, biquad A extracted |
| loop_stability | at least 45 | deg | 55.478 | 59.533 | 56.844 | 54.688 | 52.244 | schematic, biquad A extracted |
| startup | at most 1000 | us | 511.13 | 580.81 | 530.76 | 476.85 | 436.64 | schematic, biquad A extracted |
| model_bandwidth | at most 5 | % | 0.6441 | 1.493 | 0.6405 | 1.8 | 0.4601 | model |
| dynamic_range | at least 60 (stretch) | dB | 58.9 | 57.98 | 61.19 | 54.53 | 59.07 | model |
| im3 | at most -50 (stretch) | dBc | -22.03 | -16.61 | -27.52 | -15.25 | -25.98 | model |
| inverter_noise_ff_cold | at most 600 | uV |  |  |  | 503.47 |  | schematic, biquad A extracted |
| peak_gain_sigma_ff_cold | at most 0.5 | dB |  |  |  | 0.37836 (sigma of 30 samples) |  | schematic, biquad A extracted |
| peak_gain_sigma_ss_hot | at most 0.5 | dB |  |  | 0.18802 (sigma of 30 samples) |  |  | schematic, biquad A extracted |
| overload_recovery | at most 1000 | us | 125.64 | 371.54 | 130.6 | 434.47 | 125.7 | schematic, biquad A extracted |
| stagger_ratio | 1.04965 to 1.05175 |  | 1.0511 |  |  |  |  | schematic, biquad A extracted |

Biquad A alone, from `signoff run signoff/bqa.toml` (build/signoff/bqa). Verdict of that run: PASS.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|---|
| bqa_q | 18.2 to 22.2 |  | 20.206 |  | 19.141 | 21.463 |  | extracted |
<!-- rows: end -->

![tuned response at the five corners](doc/response.png)

The stretch rows dynamic_range and im3 are missed (in-band intermodulation of two tones; see the datasheet's
Dynamic range and linearity). They are printed and gate nothing. Row gain_at_level, the 100 kHz gain with
300 mV rms at the output, misses at ff_cold and ss_cold, where the gain rises with level (+2.77 and
+2.23 dB from `signoff sim signoff/livq.toml gain_at_level`, schematic with biquad A extracted). Everything
open is
in `signoff/pending`, which CI prints.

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
