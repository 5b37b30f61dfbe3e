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
on the supply reaches neither the drains nor the integrators' current inputs. The bias lines that set the
PMOS sources, cascodes and tails (vbp, vbpc, vba) follow vdd through large filter capacitors and run in the
biquads beside vdd over a vdd plate, and vbs filters the reference current, so each path from the supply to
the output stays 23 dB or more below the output on its own. At power-up a switch ties vnw to vdd and a start
pulse holds xr and gr at vss until the bias is up, so no p+ diffusion is forward-biased into its well and xr
does not overshoot.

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
| tune_low | at most 90 | kHz | 32.937 | 44.104 | 21.044 | 58.235 | 27.976 | schematic, both biquads extracted |
| tune_high | at least 112 | kHz | 184.9 | 249.46 | 117.08 | 329.58 | 155.25 | schematic, both biquads extracted |
| untuned_centre | none (stretch) | kHz | 99.742 | 134.42 | 63.307 | 177.45 | 83.958 | schematic, both biquads extracted |
| vtune_at_100k | none (stretch) | V | 0.31495 | 0.23153 | 0.50733 | 0.1742 | 0.37722 | schematic, both biquads extracted |
| centre | 99.5 to 100.5 | kHz | 100.03 | 100 | 99.994 | 100.03 | 100.07 | schematic, both biquads extracted |
| bandwidth | 6 to 8 | kHz | 7.0147 | 7.0404 | 7.0426 | 6.975 | 6.9831 | schematic, both biquads extracted |
| peak_gain | -1.5 to 1.5 | dB | -0.011135 | 0.29862 | -0.42989 | 0.43395 | -0.22626 | schematic, both biquads extracted |
| atten_50k | at least 40 | dB | 53.184 | 53.39 | 52.647 | 53.761 | 53.099 | schematic, both biquads extracted |
| atten_200k | at least 40 | dB | 53.088 | 53.336 | 52.537 | 53.699 | 52.957 | schematic, both biquads extracted |
| noise | at most 600 | uV | 462.59 | 414.12 | 417.41 | 517.85 | 523.16 | schematic, both biquads extracted |
| out_1pct_thd | at least 300 | mV | 477.19 | 374.72 | 317.3 | 333.56 | 557.99 | schematic, both biquads extracted |
| supply_current | at most 280 | uA | 236.82 |  |  |  |  | schematic, both biquads extracted |
| peak_gain_sigma | at most 0.5 | dB | 0.22837 (sigma of 30 samples) |  |  |  |  | schematic, both biquads extracted |
| function_tt | -1.5 to 1.5 | dB | 0.0328 |  |  |  |  | schematic, both biquads extracted |
| loop_stability | at least 45 | deg | 53.227 | 57.52 | 54.703 | 52.273 | 49.793 | schematic, both biquads extracted |
| startup | at most 1000 | us | 638.73 | 739.05 | 697.51 | 645.72 | 561.09 | schematic, both biquads extracted |
| model_bandwidth | at most 5 | % | 0.1014 | 0.05371 | 0.2161 | 0.4493 | 0.3385 | model |
| dynamic_range | at least 60 (stretch) | dB | 57.65 | 56.18 | 60.47 | 52.61 | 58.2 | model |
| im3 | at most -50 (stretch) | dBc | -22.11 | -16.78 | -27.6 | -16.43 | -25.95 | model |
| inverter_noise_ff_cold | at most 600 | uV |  |  |  | 517.85 |  | schematic, both biquads extracted |
| peak_gain_sigma_ff_cold | at most 0.5 | dB |  |  |  | 0.38071 (sigma of 30 samples) |  | schematic, both biquads extracted |
| peak_gain_sigma_ss_hot | at most 0.5 | dB |  |  | 0.1752 (sigma of 30 samples) |  |  | schematic, both biquads extracted |
| overload_recovery | at most 1000 | us | 130.05 | 370.34 | 130.77 | 431 | 125.85 | schematic, both biquads extracted |
| stagger_ratio | 1.04965 to 1.05175 |  | 1.0511 |  |  |  |  | schematic, both biquads extracted |
| gain_at_level | -1.5 to 1.5 | dB | 0.89091 | 1.9448 | 0.0035834 | 2.5721 | 0.33224 | schematic, both biquads extracted |
| idle_level | -50 to 50 | mV | 10.88 | 9.41 | 8.746 | 11.83 | 14.165 | schematic, both biquads extracted |
| supply_rejection | at most -20 | dB | -29.616 (3.0 V), -29.234 (3.6 V) | -31.188 (3.0 V), -31.596 (3.6 V) | -29.802 (3.0 V), -28.917 (3.6 V) | -28.102 (3.0 V), -28.36 (3.6 V) | -27.244 (3.0 V), -26.861 (3.6 V) | schematic, both biquads extracted |
| startup_vds_overshoot | at most 100 | mV | 19.588 | 33.66 | 15.979 | 38.416 | 16.093 | schematic, both biquads extracted |
| startup_well_forward | at most 0.3 | V | 0.10801 | 0.13142 | 0.076908 | 0.16164 | 0.092975 | schematic, both biquads extracted |
| model_noise | at most 600 (stretch) | uV | 601.6 | 559.3 | 502.4 | 745.6 | 661 | model |
| model_out_1pct_thd | at least 300 (stretch) | mV | 459.2 | 360.3 | 530.2 | 318.4 | 537.1 | model |
| edge_spurs | at most -40 | dBc | -5.9178 | -92.485 | -92.769 | -92.25 | -64.494 | schematic, both biquads extracted |
| edge_gain_at_level | -1.5 to 1.5 | dB | 2.5795 | 2.0701 | 0.74878 | 1.7642 | -2.8403 | schematic, both biquads extracted |

Biquad A alone, from `signoff run signoff/bqa.toml` (build/signoff/bqa). Verdict of that run: PASS.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|---|
| bqa_q | 18.2 to 22.2 |  | 20.029 |  | 18.974 | 21.258 |  | extracted |

Biquad B alone, from `signoff run signoff/bqb.toml` (build/signoff/bqb). Verdict of that run: PASS.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|---|
| bqb_q | 18.2 to 22.2 |  | 20.132 |  | 19.014 | 21.455 |  | extracted |

Dynamic range, the 1% THD level over the integrated noise, from the rows out_1pct_thd and noise of the same run (schematic, both biquads extracted), and the model's stretch row dynamic_range beside it.

| dynamic range (dB) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| transistors | 60.3 | 59.1 | 57.6 | 56.2 | 60.6 |
| model | 57.6 | 56.2 | 60.5 | 52.6 | 58.2 |
<!-- rows: end -->

![tuned response at the five corners](doc/response.png)

The dynamic range from the transistor rows of one run is 56.2 (ff_cold) to 60.6 dB (ff_hot) for a 100 kHz
tone. The model's stretch row dynamic_range reads lower at four corners (52.6 dB at ff_cold) and higher at
ss_hot, because the model's noise is 20 to 44 % above the transistors' (it takes each block's noise factor at
100 kHz as white) and its 1% THD level at ss_hot has no PMOS-cascode headroom limit; the stretch rows
model_noise and model_out_1pct_thd stand beside noise and out_1pct_thd for that comparison. The stretch rows
dynamic_range and im3 are missed (in-band intermodulation of two tones; see the datasheet's Dynamic range and
linearity). Stretch rows are printed and gate nothing.

Three rows miss and stand in `signoff/pending`, which CI prints. Row gain_at_level, the 100 kHz gain with
300 mV rms at the output, misses at ff_cold and ss_cold, where the gain rises with level (+2.57 and +1.94 dB),
after three attempts recorded in `doc/failures.md`. Rows edge_spurs and edge_gain_at_level run tones at 96.5
and 103.5 kHz at the centre's 1% drive: at tt biquad B self-modulates at 96.5 kHz (also below that drive),
with a line 9 kHz away at -5.9 dBc, and the band edges' gain moves up to 2.8 dB from its small-signal value,
because the damping falls with amplitude. The second generation, livq_fd, is meant to cure these, as its
even order is common mode.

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
agreement and both planted circuit faults. It ends in SIGNOFF OPEN while rows gain_at_level, edge_spurs and
edge_gain_at_level miss and stand in `signoff/pending`, so `make check` runs it without the release bars.

## Pins

| pin | use |
|---|---|
| in | signal input, AC-coupled inside (any DC level from 0 V to vdd); the benches drive it from 1 kOhm |
| out | output, source follower, idles about 0.72 V below the biquads' level Vg0; drives 2 pF |
| vtune | tuning voltage, 0.10 to 0.60 V, high impedance (a 1.5 MOhm, 20 pF filter inside); the centre rises with it; nominal 0.315 V (typical's tuned value) |
| iref | reference current input: 5 uA into the pin, following the supply by at most 1.67 uA/V |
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
