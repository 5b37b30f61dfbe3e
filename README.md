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
 each biquad: two livq_int (+ livq_amp each), one livq_inv (+ four livq_ampv), C1, C2, Cq, Cin (MIM)
```

## Results

Copied from `build/signoff/livq/spec/table.md` of `signoff run signoff/livq.toml` on the tree of this
commit, which ended in SIGNOFF OPEN (all figures from the schematic: transistors and kit passives with
junction areas and estimated wire loads; no layout is extracted yet). "Worst" is the corner nearest its
limit; the last row is the project's own (the second review's case 1, `doc/design_review.rst`).

![tuned response at the five corners](doc/response.png)

The plot: `python3 doc/make_plots.py` (schematic, `signoff sim signoff/livq.toml blk_response` at each
corner).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency at the lowest Vtune | at most 90 | 59.081 | kHz | ff_cold | 21.82 | 59.081 | met on the schematic |
| centre frequency at the highest Vtune | at least 112 | 122.33 | kHz | ss_hot | 122.33 | 335.2 | met on the schematic |
| centre frequency at the nominal Vtune, before tuning (the spread over corners) | no limit | 99.971 | kHz | tt | 64.293 | 175.57 | measured on the schematic (stretch) |
| Vtune that centres the filter at 100 kHz (recorded per corner) | no limit | 0.30521 | V | tt | 0.17123 | 0.48448 | measured on the schematic (stretch) |
| centre frequency after tuning | at least 99.5, at most 100.5 | 100.05 | kHz | ff_hot | 100.01 | 100.05 | met on the schematic |
| -3 dB bandwidth, tuned | at least 6, at most 8 | 6.8614 | kHz | ff_cold | 6.8614 | 7.0652 | met on the schematic |
| peak gain, tuned | at least -1.5, at most 1.5 | -1.12 | dB | ss_hot | -1.12 | 1.0119 | met on the schematic |
| attenuation at 50 kHz below the peak, tuned | at least 40 | 52.121 | dB | ss_hot | 52.121 | 54.489 | met on the schematic |
| attenuation at 200 kHz below the peak, tuned | at least 40 | 52.02 | dB | ss_hot | 52.02 | 54.422 | met on the schematic |
| integrated output noise, 1 kHz to 1 MHz (.noise), tuned | at most 600 | 552.28 | uV | ff_hot | 414.12 | 552.28 | met on the schematic |
| rms output at 1% THD at 100 kHz (transient), tuned | at least 300 | 328.98 | mV | ff_cold | 328.98 | 565.48 | met on the schematic |
| supply current with the reference current, idle, tuned (transient) | at most 280 | 233.14 | uA | tt | 233.14 | 233.14 | met on the schematic |
| peak-gain sigma over 30 mismatch samples at typical, each tuned | at most 0.5 | 0.41573 | dB | tt, sigma of 30 samples | 0.41573 | 0.41573 | met on the schematic |
| 100 kHz tone gain through the tuned filter (transient) | at least -1.5, at most 1.5 | -0.073785 | dB | tt | -0.073785 | -0.073785 | met on the schematic |
| least phase margin of the IP's local feedback loops (regulated cascodes, replica generator), at both ends of the Vtune range | at least 45 | 59.714 | deg | ff_hot | 59.714 | 66.024 | met on the schematic |
| from the supply ramp's end until the output stays within 10 mV of its final level; the worse of a 10 us and a 1 ms ramp, printed only when the filter then works | at most 1000 | 578.66 | us | ss_hot | 448.43 | 578.66 | met on the schematic |
| model -3 dB bandwidth against the transistors, both tuned, absolute difference | at most 5 |  | % |  |  |  | not measured |
| output at 1% THD over integrated noise (model) | at least 60 |  | dB |  |  |  | not measured (stretch) |
| IM3 at 150 mV rms per tone, tones at 98.5 and 101.5 kHz (model) | at most -50 |  | dBc |  |  |  | not measured (stretch) |
| integrated output noise at ff_cold, where the inverter amplifier's share (not divided by k) is largest | at most 600 | 548.62 | uV | ff_cold | 548.62 | 548.62 | met on the schematic |

Not built yet, and so not in the table's figures: the real-number model (third release: the model_bandwidth
row and the stretch rows dynamic_range and im3) and the drawn biquad (second release). Everything open is in
`signoff/pending`, which CI prints.

## Use

    make          # the tuned filter at typical: the tune, ac, function, noise and supply benches
    make check    # CI: the project's tests (pytest), then signoff run on each configuration in signoff/,
                  # then the pending list
    make budget   # the error budget's design numbers (Python, model figures)

`make check` needs the sign-off command `signoff` (installed on this kind of machine; `signoff help`), ngspice
45 and the SKY130 kit under $PDK_ROOT. The last line that `signoff run` prints is its verdict: only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending` with its reason;
this release ends in SIGNOFF OPEN.

## Pins

| pin | use |
|---|---|
| in | signal input, AC-coupled inside (any DC level from 0 V to vdd); the benches drive it from 1 kOhm |
| out | output, source follower, idles about 0.9 V below Vg0; drives 2 pF |
| vtune | tuning voltage, 0.10 to 0.60 V, high impedance (a 1.5 MOhm, 20 pF filter inside); the centre rises with it; nominal 0.305 V (typical's tuned value) |
| iref | reference current input: 5 uA into the pin |
| vdd, vss | 3.0 to 3.6 V supply, ground |

## Layout of the repository

`ip/` one cell a file (hand-written SPICE; leaf cells livq_amp, livq_ampv, livq_int, livq_inv, livq_bias,
livq_buf; livq_bqa, livq_bqb and livq above them) · `benches/` ngspice decks (one per row, block benches
blk_*, and the included measurements *.inc) · `budget/` the Python error budget · `signoff/` the sign-off
configuration, the locked limits and the pending list · `tests/` pytest (`cases/` decks with known answers,
`faults/` planted faults) · `docs/` datasheet notes, design failures, review table · `doc/` the second
review's cases · `Makefile` · `.ci/run`.

References, cited by title and section: G. Groenewold, "A High-Dynamic-Range Integrated Continuous-Time
Bandpass Filter", IEEE JSSC, 1992; W. J. A. de Heij, E. Seevinck, K. Hoen, "Practical formulation of the
relation between filter specifications and the requirements for integrator circuits", IEEE Transactions on
Circuits and Systems, vol. 36, no. 8, August 1989.
