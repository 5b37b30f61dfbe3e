# livq datasheet

livq is a tunable fourth-order Butterworth gm-C bandpass filter for SKY130, centred at 100 kHz with a 7 kHz
bandwidth. It is meant for the IF channel of a low-power receiver, between the mixer and the limiter or ADC,
where it sets the channel's selectivity. It runs from one 3.0 to 3.6 V supply over -40 to 85 C on the kit's
5 V devices (nfet/pfet_g5v0d10v5) and MIM capacitors (cap_mim_m3_1). One pin (vtune) tunes its centre, so an
on-chip or off-chip tuning loop can hold it at 100 kHz over process, supply and temperature.

## Features

- Fourth-order Butterworth bandpass, two stagger-tuned biquads (pole Q 20.2 each, f_B/f_A 1.051)
- Centre tunable from below 90 kHz to above 112 kHz at every corner, by a 0.10 to 0.60 V control
- Peak gain 0 dB, held by capacitor ratios over the MIM corner (-0.43 to +0.42 dB at the five corners)
- Output noise 414 to 523 uV rms (1 kHz to 1 MHz), 1% THD at 317 to 558 mV rms and dynamic range 56.2 to
  60.6 dB for a 100 kHz tone
- Supply ripple from 96.5 to 103.5 kHz reaches the output at least 26.8 dB down, at 3.0 and 3.6 V
- 237 uA from 3.3 V, reference current included
- Both biquads drawn and extracted (each 445 um x 311 um)

## Pins

| pin | direction | level | use |
|---|---|---|---|
| in | input | any DC level from 0 V to vdd | signal input, capacitively coupled inside (Cin of biquad A); drive it from at most 1 kOhm |
| out | output | about 0.72 V below the biquads' idle level Vg0 (blk_buf at tt: 0.879 V out for 1.6 V in) | source follower; drives 2 pF |
| vtune | input | 0.10 to 0.60 V | tuning voltage, high impedance (1.5 MOhm and 20 pF filter inside); the centre rises with it, 0.315 V centres typical |
| iref | input | 5 uA into the pin | reference current; it sets every bias current |
| vdd | supply | 3.0 to 3.6 V | |
| vss | ground | 0 V | |

## Block diagram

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

Each transconductor (livq_int) is a triode MOSFET whose drain a regulated cascode holds at xr, so its G is
proportional to the drain voltage (G. Groenewold, "A High-Dynamic-Range Integrated Continuous-Time Bandpass Filter", IEEE
JSSC 1992, Section II). livq_bias filters vtune into vds and holds its replica
transconductor's drain xr at vds, and every regulating amplifier takes xr as its reference. The replica sets
the gate level Vg0 and the PMOS sources' bias, so the outputs idle at Vg0 at every tuning. The regulating
amplifiers' input pairs sit in n-wells on vnw, a filtered copy of vdd, so a supply ripple reaches neither the
drains nor the integrators' current inputs. In each biquad, int1 drives C1 from v2, the
inverter (gain -1 as a ratio of two triode devices) drives int2, and int2 drives C2. Cq couples the biquad's
output into int2's low-impedance node and sets Q, and Cin couples the input there and sets the peak gain.
Cq is a MIM part plus four T1-size MOS capacitors, whose oxide tracks the lag that the transconductors'
gate oxide brings into the loop, so that Q and the peak gain stay capacitor ratios. The reasons behind each
size are in `doc/design_notes.md`.

## Performance

The table holds every row of the specification and the project's own rows at each corner, copied by
`python3 doc/make_tables.py` from the named sign-off runs. "from" says what was simulated: "schematic,
both biquads extracted" is the whole filter as transistors and kit passives with both biquads' extractions
(C only) and the rest as schematic; "model" is the real-number model against those transistors; "extracted" is
a biquad alone from its layout. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, high R and C),
ss_hot (3.0 V, 85 C, high R and C), ff_cold (3.6 V, -40 C, low R and C) and ff_hot (3.0 V, 85 C, low R and
C). Every figure except the tuning range is taken with the centre tuned to 100 kHz.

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

![tuned response at the five corners](response.png)

![centre against vtune](f0_vtune.png)

### Supply rejection and stability

A ripple on vdd reaches the output at most -26.9 dB from 96.5 to 103.5 kHz (ff_hot, 3.6 V) and -31.6 dB at
best (ss_cold), at both supply ends of every corner (row supply_rejection). The bench feeds iref from a
source that follows vdd by 1.67 uA/V, the most a reference may have (see Application notes). It also prints
each path's share, the change in the output when one bias line's filter capacitor is raised to 1 F, and the
reference's share, its ripple alone. Each path stays below the row on its own: the PMOS sources' gate line
vbp -23.5 dB (ff_hot), xr -26.9 dB, vba -27.0 dB, vnw -31.1 dB, vbpc -33.4 dB and the reference -48.1 dB
(`signoff sim signoff/livq.toml psrr`, both biquads extracted). The bench also prints the largest gain from
10 kHz to 1 MHz and the same from the vtune pin.

The stab bench opens each regulating loop inside the sign-off netlist, with both biquads extracted and the
replica's loop in the bias cell, at vtune 0.10 and 0.60 V. The least phase margin is 49.8 deg (ff_hot, int2
of biquad B).

### Dynamic range and linearity

The model bench prints the output at 1% THD over the integrated output noise (dr_db) and the IM3 of two
tones at 98.5 and 101.5 kHz, 150 mV rms each at the input (im3_dbc); both are stretch rows and appear in
the table above. The sweeps behind them are in `doc/records/thd_level.md` (THD against output level, model
and two transistor points a corner) and `doc/records/im3_level.md` (IM3 against tone level).

![THD against output level](thd_level.png) ![two-tone spectrum](two_tone.png)

![output noise density](noise_density.png)

The IM3 is the filter's weak point. A harmonic of a 100 kHz tone falls where the second biquad attenuates it,
so the THD row sees little of the distortion inside, but the third-order products of two in-band tones stay
in band. At 150 mV rms per tone they reach -16.5 to -27.5 dBc (model), and they fall by about 12 dB for each halving of
the tone level, as third-order products do. The transistors agree: a 3 ms two-tone transient at tt gives
-21.96 dBc against the model's -22.03 dBc (`doc/records/im3_level.md`). At 25 mV rms per tone the model
gives -49.66 dBc at ff_cold and -51.3 to -61.6 dBc at the other corners (same record), so IM3 stays below
-50 dBc at every corner only for tones below 25 mV rms at the input. Keep strong adjacent signals below that
level. These records predate the quiet amplifier well and the second biquad's layout.

Most of the product comes from biquad B. A 1.5 ms two-tone run at tt that reads the products at each
biquad's nets (`signoff sim signoff/extra/sweeps.toml im3_nodes --corner tt`, both biquads extracted, in the
record Two-tone products inside the biquads) finds A's products at -30.5 dBc (95.5 kHz) and -38.5 dBc
(104.5 kHz) at its output, and -27.5 and -22.6 dBc at the filter's output. Carried through B, A's products
make 39% and 13% of the output's, and B's own make 75% and 88%. Within each biquad the products at v2, at the
inverter output and at the output agree within 0.4 dB.

The gain rises with level. Row gain_at_level takes the 100 kHz gain with 300 mV rms at the output, the
out_1pct_thd row's level, after a 1 ms settle. It reads +0.89 dB at tt, +1.94 dB at ss_cold, 0.00 dB at ss_hot,
+2.57 dB at ff_cold and +0.33 dB at ff_hot, against the peak_gain row's +0.29 and +0.42 dB at ss_cold and
ff_cold for small signals. The cold corners miss the row's 1.5 dB, and `doc/failures.md` records three
attempts to mend it. At the 1% THD level the thd bench also prints the THD at each biquad's inverter output
and output.

The band edges are worse. The thd bench drives 96.5 and 103.5 kHz at the centre's 1% drive and reads a 1 ms
record after a 500 us settle. At tt, biquad B self-modulates at 96.5 kHz: the output carries a line 9 kHz
away at -5.9 dBc (row edge_spurs, at most -40 dBc; -64.5 dBc at ff_hot and below -92 dBc at the other
corners). The edges' gain departs from its small-signal value by +2.58 dB at tt, +2.07 dB at ss_cold and
+1.76 dB at ff_cold (96.5 kHz) and -2.84 dB at ff_hot (103.5 kHz) (row edge_gain_at_level, 1.5 dB; +0.75 dB
at ss_hot). The damping falls with amplitude, through the inverters' second harmonic and Cq's MOS part.

### Model against transistors

The real-number model (`model/`, SystemVerilog, Icarus and Verilator) takes each block's G against vtune,
output conductance, excess phase, noise factor and DC curves from the block benches at the same corner, and
its capacitors from the cells (the biquads from their extractions). Its -3 dB bandwidth matches the transistors
within 0.5% at every corner (row model_bandwidth). Its integrated noise reads 20 to 44% above the .noise of
the transistors (stretch row model_noise against row noise), as it takes each block's noise factor at 100 kHz
as white. Its 1% THD level lies within 5% of the transistors' at four corners and 67% above it at ss_hot
(stretch row model_out_1pct_thd against row out_1pct_thd), where the transistors' PMOS cascodes leave
saturation on positive peaks, a limit the model leaves out. The figures per corner are in
`doc/records/model_agreement.md`.

The dynamic range of the filter is therefore quoted from the transistor rows: 60.3 dB at tt, 59.1 dB at
ss_cold, 57.6 dB at ss_hot, 56.2 dB at ff_cold and 60.6 dB at ff_hot (the table above, from one run). The
model's stretch row dynamic_range reads 2.4 to 3.6 dB lower at four corners and 2.9 dB higher at ss_hot, for
the two reasons above. Verilator runs the model's figures and Icarus repeats them on a 10 ms noise record,
which both simulators must agree on within 0.1 dB. On the same 1 ms two-tone run at tt the model is 120
times faster than ngspice on the transistors in Icarus and 2260 times faster in Verilator
(`doc/records/model_speed.md`).

### Supply current and area

The supply current is 236.8 uA at 3.3 V and 27 C, idle and tuned, with the 5 uA reference (row
supply_current). Each biquad is 445 um x 311 um (below). The bias cell is not drawn; its filter capacitors
take 0.13 mm2 of MIM and 7200 um2 of gate oxide, so an estimate for the whole filter is 0.45 mm2.

### Mismatch

With 100 fixed-seed mismatch samples, each tuned to 100 kHz, the peak-gain sigma is 0.238 dB at tt and
0.423 dB at ff_cold, where the tuned vds is least and the regulating amplifiers' offsets weigh most (limit
0.5 dB). Not every sample meets the peak-gain row: at ff_cold the samples span -0.17 to +1.80 dB, so one
sample lies outside 0 +- 1.5 dB, and the bandwidth spans 6.03 to 7.42 kHz (`doc/records/mismatch.md`, the
circuit before the quiet amplifier well). The CI rows hold the sigma of 30 samples at tt, ff_cold and ss_hot.

The 1% THD level over 10 fixed-seed samples at each of ss_hot and ff_cold (`make record-thd_mismatch`, both
biquads extracted, in the record 1 % THD level with mismatch) spans 295 to 346 mV at ff_cold and 295 to
576 mV at ss_hot. At ss_hot the THD stays near 1% over a wide range of levels, so the level lands either near
300 mV or above 550 mV. One sample of ten at each corner (294.9 mV at ss_hot, 295.2 mV at ff_cold) misses the
300 mV of row out_1pct_thd, which CI runs without mismatch.

### Crossings

Beyond the five locked corners, the shortest benches ran once at seven crossings of process, supply,
temperature and passives (`doc/crossings.md`). Every row was met there; the peak gain spans -0.51 to +0.51 dB
over all twelve corners and crossings. Those runs are of the release before the quiet amplifier well and the
second biquad's layout, and were not run again on this circuit.

### Start-up and overload

After the supply ramps (10 us or 1 ms), the output settles within 10 mV of its final level in 561 to 739 us
and the filter then works (row startup). No PMOS source or drain is forward-biased into its well by more than
0.162 V during either ramp (row startup_well_forward, ff_cold), and vds, xr and vg0 rise at most 38.4 mV above
their final levels (row startup_vds_overshoot, xr during the 1 ms ramp at ff_cold). These figures are from
the table above, with both biquads extracted and the rest of the filter from its schematic. A switch ties the amplifiers' well
to vdd for about 1.5 ms after power-up, so the supply rejection above holds from then on. After a 1.5 V peak
overload at 100 and then 200 kHz, the filter recovers in 130 us at tt and 431 us at ff_cold, counted from
the end of the 200 kHz part (row overload_recovery). After an in-band overload alone the passband's own
ring-down sets the time, which at tt is longer. A 1 uA bleed in every transconductor keeps its cascode
conducting when an overload cuts the triode device off.

![biquads A (left) and B (right), drawn by layout/biquad.py](layout.png)

## Application notes

**Input coupling.** The input drives Cin_A (about 1.1 pF) into a low-impedance node, so it takes any DC level
within the supply and needs no coupling capacitor. Drive it from 1 kOhm or less; the gains in this datasheet
are from the open-circuit voltage of a 1 kOhm source.

**Tuning.** vtune sets the transconductors' drain voltage through a 1.5 MOhm, 20 pF filter (5.3 kHz). Its
noise reaches every transconductor through g_ds1, so feed it from a quiet source. Typical tunes to 100 kHz at 0.315 V, and
the corners need 0.17 to 0.51 V (the tune bench). `doc/records/f0_vtune.md` gives the centre against vtune at
the five corners; the centre is close to proportional to vtune, about 31 kHz per 0.1 V at tt.

**Reference current.** iref takes 5 uA into a diode-connected NMOS. The reference may follow the supply by
at most 1.67 uA/V: the psrr bench feeds iref from such a source, and the startup bench from 5 uA x
vdd(t)/vdd. Inside, iref is filtered by 1.5 MOhm and 20 pF before it reaches the current copies. Other
currents were not simulated.

**Load.** Every bench loads the output with 2 pF; other loads were not simulated.

## Known limits

- With mismatch, one sample of ten at ss_hot and one at ff_cold reach 1% THD at 295 mV rms, below the
  300 mV of row out_1pct_thd; see Mismatch.
- The gain at 300 mV rms out is +2.57 dB at ff_cold and +1.94 dB at ss_cold (row gain_at_level, at most
  1.5 dB), because the gain rises with level; see Dynamic range and linearity.
- At the band edges and the centre's 1% drive, a 96.5 kHz tone self-modulates at tt (a line at -5.9 dBc, row
  edge_spurs) and the edges' gain moves by up to 2.84 dB from its small-signal value (row
  edge_gain_at_level). At tt a 96.5 kHz tone also self-modulates below that drive, so the 1% THD level and
  the dynamic range hold for a tone at the centre only.
- IM3 at 150 mV rms per tone is -16.4 to -27.6 dBc (stretch row im3, at most -50 dBc, model). The dynamic
  range is 56.2 to 60.6 dB from the transistor rows and 52.6 to 60.5 dB from the model (stretch row
  dynamic_range, at least 60 dB); see Model against transistors.
- The model's noise reads 20 to 44% above the transistors' .noise: it takes each block's noise factor at
  100 kHz as white.
- For about 1.5 ms after power-up a switch ties the amplifiers' well to vdd, and supply ripple then reaches
  the output less attenuated (not simulated as a figure).
- The stagger ratio is held at tt only (row stagger_ratio); the crossing ff_hot_hirc reads 1.05177, 0.002%
  above that bound.
