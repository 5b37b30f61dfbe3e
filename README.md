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
              +----v------v-----+  vds vbp vbpc vba vbl vbs  (each line filtered)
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

Biquad A is drawn (`layout/biquad.py`, 440 um x 303 um) and checked in KLayout's and Magic's DRC and by
Magic and netgen's LVS (`signoff/bqa.toml`). Its extraction (C only) is what the filter's benches simulate,
and biquad B's schematic carries the wire loads that A's extraction shows.

![biquad A](doc/layout_bqa.png)

## Results

Copied from `build/signoff/livq/spec/table.md` of `signoff run signoff/livq.toml` on the tree of this commit,
which ended in SIGNOFF OPEN (19 of 20 items met; the model's row is not built). Biquad A is its extracted
layout (C only), and the rest of the filter is the schematic (transistors and kit passives with junction
areas and estimated wire loads); the table's status column says "schematic" for that mix. "Worst" is the
corner nearest its limit. The last five rows are the project's own: the second review's case 1, the mismatch
rows of finding R2, the overload row of R4 and the stagger ratio of D3 (`doc/design_review.rst`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency at the lowest Vtune | at most 90 | 58.22 | kHz | ff_cold | 21.013 | 58.22 | met on the schematic |
| centre frequency at the highest Vtune | at least 112 | 117.86 | kHz | ss_hot | 117.86 | 330.59 | met on the schematic |
| centre frequency at the nominal Vtune, before tuning (the spread over corners) | no limit | 100.19 | kHz | tt | 63.675 | 177.97 | measured on the schematic (stretch) |
| Vtune that centres the filter at 100 kHz (recorded per corner) | no limit | 0.3135 | V | tt | 0.17385 | 0.50399 | measured on the schematic (stretch) |
| centre frequency after tuning | at least 99.5, at most 100.5 | 100.04 | kHz | ff_hot | 100.01 | 100.04 | met on the schematic |
| -3 dB bandwidth, tuned | at least 6, at most 8 | 6.8843 | kHz | ff_cold | 6.8843 | 7.0616 | met on the schematic |
| peak gain, tuned | at least -1.5, at most 1.5 | 0.49307 | dB | ff_cold | -0.40074 | 0.49307 | met on the schematic |
| attenuation at 50 kHz below the peak, tuned | at least 40 | 52.769 | dB | ss_hot | 52.769 | 53.906 | met on the schematic |
| attenuation at 200 kHz below the peak, tuned | at least 40 | 52.492 | dB | ss_hot | 52.492 | 53.672 | met on the schematic |
| integrated output noise, 1 kHz to 1 MHz (.noise), tuned | at most 600 | 521.19 | uV | ff_hot | 404.3 | 521.19 | met on the schematic |
| rms output at 1% THD at 100 kHz (transient), tuned | at least 300 | 328.86 | mV | ff_cold | 328.86 | 548.47 | met on the schematic |
| supply current with the reference current, idle, tuned (transient) | at most 280 | 238.55 | uA | tt | 238.55 | 238.55 | met on the schematic |
| peak-gain sigma over 30 mismatch samples at typical, each tuned | at most 0.5 | 0.23659 | dB | tt, sigma of 30 samples | 0.23659 | 0.23659 | met on the schematic |
| 100 kHz tone gain through the tuned filter (transient) | at least -1.5, at most 1.5 | 0.045586 | dB | tt | 0.045586 | 0.045586 | met on the schematic |
| least phase margin of the IP's local feedback loops (regulated cascodes, replica generator), at both ends of the Vtune range | at least 45 | 52.244 | deg | ff_hot | 52.244 | 59.533 | met on the schematic |
| from the supply ramp's end until the output stays within 10 mV of its final level; the worse of a 10 us and a 1 ms ramp, printed only when the filter then works | at most 1000 | 580.81 | us | ss_cold | 436.64 | 580.81 | met on the schematic |
| model -3 dB bandwidth against the transistors, both tuned, absolute difference | at most 5 |  | % |  |  |  | not measured |
| output at 1% THD over integrated noise (model) | at least 60 |  | dB |  |  |  | not measured (stretch) |
| IM3 at 150 mV rms per tone, tones at 98.5 and 101.5 kHz (model) | at most -50 |  | dBc |  |  |  | not measured (stretch) |
| integrated output noise at ff_cold, where the inverter amplifier's share (not divided by k) is largest | at most 600 | 503.47 | uV | ff_cold | 503.47 | 503.47 | met on the schematic |
| peak-gain sigma over 30 mismatch samples at ff_cold, each tuned | at most 0.5 | 0.37836 | dB | ff_cold, sigma of 30 samples | 0.37836 | 0.37836 | met on the schematic |
| peak-gain sigma over 30 mismatch samples at ss_hot, each tuned | at most 0.5 | 0.18802 | dB | ss_hot, sigma of 30 samples | 0.18802 | 0.18802 | met on the schematic |
| from the end of a 1.5 V peak overload at 100 then 200 kHz until the output stays within 10 mV of its final level, printed only when the filter then works | at most 1000 | 434.47 | us | ff_cold | 125.64 | 434.47 | met on the schematic |
| f_B/f_A of the tuned filter, biquad A extracted | at least 1.04965, at most 1.05175 | 1.0511 |  | tt | 1.0511 | 1.0511 | met on the schematic |

![tuned response at the five corners](doc/response.png)

The plots come from `python3 doc/make_plots.py` (needs matplotlib; `signoff sim signoff/livq.toml
blk_response` at each corner) and `make layout-plot`. The crossings of process, supply, temperature and
passives beyond the locked corners are in `doc/crossings.md` (every row met; peak gain -0.51 to +0.51 dB
over all twelve), and 100 mismatch samples at tt and ff_cold in `doc/mismatch.md`. The design review's
findings and what covers each are in `doc/design_review.rst`, and the design failures met on the way in
`doc/failures.md`.

Not built yet, and so not in the table's figures: the real-number model (third release: the model_bandwidth
row and the stretch rows dynamic_range and im3) and the fault that must move one of the model's figures.
Everything open is in `signoff/pending`, which CI prints.

## Use

    make             # the tuned filter at typical: the tune, ac, function, noise and supply benches
    make check       # CI: the tests, biquad A's GDS, then signoff run on each configuration in signoff/,
                     # then the pending list
    make layout      # build/gds/livq_bqa.gds from layout/biquad.py
    make budget      # the error budget's design numbers (Python, model figures)
    make crossings   # the shortest benches at the crossings (outside CI, a few minutes)
    make mismatch    # 100 mismatch samples at tt and ff_cold (outside CI)

`make check` needs the sign-off command `signoff` (installed on this kind of machine; `signoff help`), ngspice
45, Magic, netgen, a Python with the klayout module ($PYTHON_EXE) and the SKY130 kit under $PDK_ROOT. The last
line that `signoff run` prints is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in `signoff/pending` with its reason. `signoff run signoff/bqa.toml` ends in SIGNOFF PASS
(DRC, LVS, extraction, the drawn biquad's Q and the planted layout fault), and `signoff run
signoff/livq.toml` in SIGNOFF OPEN, for the model's row.

## Pins

| pin | use |
|---|---|
| in | signal input, AC-coupled inside (any DC level from 0 V to vdd); the benches drive it from 1 kOhm |
| out | output, source follower, idles about 0.9 V below Vg0; drives 2 pF |
| vtune | tuning voltage, 0.10 to 0.60 V, high impedance (a 1.5 MOhm, 20 pF filter inside); the centre rises with it; nominal 0.314 V (typical's tuned value) |
| iref | reference current input: 5 uA into the pin |
| vdd, vss | 3.0 to 3.6 V supply, ground |

## Layout of the repository

`ip/` one cell a file (hand-written SPICE; leaf cells livq_amp, livq_ampv, livq_int, livq_inv, livq_bias,
livq_buf; livq_bqa, livq_bqb and livq above them) · `layout/` biquad A's klayout.db script and its plot ·
`benches/` ngspice decks (one per row, block benches blk_*, and the included measurements *.inc) ·
`budget/` the Python error budget · `signoff/` the sign-off configurations, the locked limits, the pending
list and, in `extra/`, the crossings · `tests/` pytest (`cases/` decks with known answers, `faults/` planted
faults) · `doc/` plots, review table, crossings, mismatch records and design failures · `Makefile` ·
`.ci/run`.

References, cited by title and section: G. Groenewold, "A High-Dynamic-Range Integrated Continuous-Time
Bandpass Filter", IEEE JSSC, 1992; W. J. A. de Heij, E. Seevinck, K. Hoen, "Practical formulation of the
relation between filter specifications and the requirements for integrator circuits", IEEE Transactions on
Circuits and Systems, vol. 36, no. 8, August 1989.
