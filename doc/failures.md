# Design failures

Each failure met while designing livq, with its cause and its fix. Figures name the run that showed them;
"scratch run" means a plain ngspice deck outside the project (kit models loaded as `signoff sim` loads them),
with ideal bias lines or a stand-in follower where that is said. Figures are from the schematic, except those
of the biquads' layouts (their extractions, C only) and of the budget (model).

## livq_amp: input pair in triode (first cut)
- Seen: an integrator alone at tt, vds 0.3 V (scratch run, ideal bias lines): the triode drain x settled at
  0.287 V, 13 mV off vds, and the amplifier's gain was about 30.
- Cause: with the pair's bodies on their sources, the tail node sat one PMOS Vgs above x (1.38 V) and the
  cascode gate that the output must drive sat at 1.31 V: the output-side device had 0.08 V across it.
- Fix: the pair's bodies on vdd; the body effect lifts the tail node by about 0.4 V (x then within 1.1 mV).

## livq_bias: reference current never reached the mirrors (first cut)
- Seen: the whole filter at tt (scratch run): every bias line at a rail, supply current 5 uA.
- Cause: the iref pin was a port of the cell but the reference diode was drawn on node vbs.
- Fix: the diode on iref, vbs filtered from it.

## livq_bias: vg0 ran away at high vtune (first cut)
- Seen: the whole filter (scratch run, tt): vg0 = 2.68 V at vtune 0.5 V, the PMOS sources out of
  saturation and the peak gain 18 dB down.
- Cause: vg0 was a diode carrying the replica current I_rep, and I_rep grows with vg0: positive feedback whose
  gain rises with vds.
- Fix: the vg0 diode (MD) carries a fixed current from iref and stands on the replica's drain xr (held at
  vds); the current it adds to xr is taken back at the PMOS diode.

## livq_bias: replica loop dead at the lowest vtune
- Seen: stab bench at tt, vtune 0.1 V (`signoff sim signoff/livq.toml stab --corner tt`): the replica loop
  gain was 4e-7.
- Cause: MD's current (3 uA) entered xr, and the replica's triode device carries only about 2.5 uA at
  vds = 0.1 V, so xr rose above vds and the regulating amplifier shut the cascode off.
- Fix: MD's current 1 uA, from 1:1 copies of one device (XMN3) so that both copies share model bins.

## livq_inv, livq_bias: idle offsets from model bins
- Seen: the whole filter at tt (scratch run): biquad outputs idled 40 mV below vg0.
- Cause: the inverter's triode devices were drawn W = 10 um against the integrators' 5 um, and the PMOS sources
  80 um against 20 um: other model bins of the kit, so 2k units did not carry 2k times a unit's current.
  The same held for the bias mirrors (a W=10 reference against W=2 copies: 7 to 17% off per unit width).
- Fix: every multiple of a unit is drawn as repeated unit devices (TI, TL, T2, T3, T4 of the inverter, the
  iref diode and its NMOS copies); copies that must match share size and bin. The offset fell to 1 mV.

## Second harmonic from mobility reduction (V_sw = 0.6 V)
- Seen: thd bench at tt (`signoff sim signoff/livq.toml thd --corner tt`, stand-in follower): 1% THD at
  230 mV rms; in a scratch transient the second harmonic was 1.1% at biquad B's output at 0.42 V peak.
- Cause: with the idle gate voltage 0.6 V above the triode edge, T1 works where mobility reduction makes G
  fall with the gate voltage (about -10%/V at vds 0.3 V), a second harmonic that the biquad's loop hardly
  suppresses (a harmonic entering int2's input reaches v1 divided by only about 3). The plan had assumed
  clipping, not this curvature, would set the 1% level.
- Fix: V_sw about 0.4 V (vg0 = vds + Vgs of a W/L = 1/9 diode at 1 uA), where G is flattest; biquad B's
  second harmonic fell to 0.56% at the same level (scratch run). The cost is a smaller margin to the triode
  edge at the cold corners and for the follower (see livq_buf below).

## Correlated noise on the bias lines (vbp, vds, vbl)
- Seen: noise bench at tt, 479 uV; the same with vbp's filter capacitor made 100 times larger: 354 uV (scratch
  runs, stand-in follower). At ff_cold a per-device .noise run (scratch) gave the vtune filter's resistor
  162 uV and vbp's 106 uV of 587 uV.
- Cause: each bias line reaches every transconductor at once: vbp through twelve PMOS source units, vds through
  every T1's drain conductance (up to 5 G at ff_cold), vbl through the bleeds. Filters of 0.45 MOhm with 5 to
  10 pF let the replica's, the diodes' and the resistors' own noise through at 100 kHz.
- Fix: 1.5 MOhm with 20 pF on vds, 1.5 MOhm with 5 pF on vbl, and on vbp 3.7 MOhm with 20 pF (ff_hot's
  noise 564 uV with 1.5 MOhm, 552 uV with 3.7 MOhm, `signoff sim signoff/livq.toml noise`; a long resistor
  costs less area than more capacitance, and the slower vbp lengthens the start-up to about 0.6 ms).

## Noise of the regulating amplifiers
- Seen: noise bench at ff_cold with the real follower (`signoff sim signoff/livq.toml noise --corner ff_cold`,
  scratch copy): 612 uV against 600 uV.
- Cause: the amplifier's input noise reaches T1's output times g_ds1/G, largest at ff_cold's small vds.
- Fix: livq_amp's tail doubled to 6 uA (weak inversion: gm follows the current): 505 uV in the same run. The
  inverter's amplifiers, four in parallel, already had four times an integrator amplifier's gm.

## Peak-gain sigma from the regulating amplifiers' offset
- Seen: ac bench, 30 mismatch samples at tt: 0.68 dB (limit 0.5 dB) with 160 um^2 input devices.
- Cause: an amplifier's offset is an error in its transconductor's vds, so in its G; the kit models threshold
  mismatch only (12 mV um for the 5 V PMOS), about 1.4 mV of offset, 0.46% of G at vds 0.3 V.
- Fix: 800 um^2 input devices for the integrators' and the replica's amplifier (livq_amp): 0.35 to 0.49 dB over
  later runs (each a sigma of 30 samples). The inverter's amplifiers (livq_ampv) stay small: their offset does
  not reach the inverter's gain.

## Mirror pole of the larger amplifier
- Seen: stab bench (all corners): 40 deg at ff_hot after the mirror devices of livq_amp grew to 400 um^2
  (to cut their share of the offset).
- Cause: the mirror pole (gm over the mirror's gate capacitance) fell to about 0.7 MHz, near the loop's
  crossover.
- Fix: mirror W/L = 10/20 and a larger compensation capacitor (2.9 pF with the 6 uA tail).

## Regulating loops dead at vtune = 0.8 V on a 3.0 V supply
- Seen: stab bench, ss_hot and ff_hot, vtune 0.8 V: loop gains of 0.8 to 1.
- Cause: at vds = 0.8 V the replica current reaches 40 uA and vg0 2.5 V; the PMOS sources, cascodes and the
  amplifiers' output stages run out of headroom on 3.0 V.
- Fix: the Vtune range is 0.10 to 0.60 V (vds = vtune), which still reaches 112 kHz at ss_hot and 90 kHz
  at ff_cold (rows tune_high and tune_low).

## Rail-to-rail limit cycle after a fast supply ramp or an overload
- Seen: startup bench, 10 us ramp, at tt, ss_cold and ff_cold (`signoff run`, stand-in follower): burst gain
  -14 to -25 dB 1.5 ms after the ramp; a scratch transient showed both biquads oscillating between 0.2 and
  2.9 V. A 0.6 V peak input at tt did the same (thd bench: 65 mV of output).
- Cause: the damping capacitor Cq works through int2's regulated cascode; when a large swing cuts int2's T1
  off (its gate, the inverter's output, falls below the threshold when the inverter's input device alone
  carries all its PMOS current), the cascode carries no current, Cq's current cannot reach v2, and the biquad
  loses its damping: an undamped two-integrator loop grows into a limit cycle held by the rails.
- Fix: a bleed (TBN, about 1 uA from x) in every transconductor unit, the replica included, so the cascode
  always conducts and Cq's current reaches v2; the filter then settled within 0.4 ms of a 10 us ramp at every
  corner (`signoff run`, startup row). A first bleed of 3 uA with a PMOS return raised ff_hot's noise from 424
  to 507 uV; the 1 uA bleed at 0.5 V of overdrive, balanced through the replica, costs less (about 20 uV at
  ff_hot and 13 uA).
- Later: after the fixes below (tracking cascode bias, wider PMOS sources and cascodes) the filter also recovers
  without the bleeds: a 1.5 V peak, 300 us overload left 5.8 mV peak-to-peak at the output 600 us after it at
  ff_cold without them and 1.2 mV with them (scratch runs), and the startup row passed without them (454 to
  789 us, against 448 to 579 us with them). The bleeds stay for that margin.

## Integrators' dc gain collapsed at ss_hot's tuned point
- Seen: ac bench, ss_hot: peak gain -2.4 dB, both biquads' Q 16 instead of 20 (blk_biquads); blk_int gave
  A0 = 166 at vtune 0.5 V (ss_hot) and 146 at tt.
- Cause: the PMOS cascode bias vbpc was fixed (a diode at 2 uA), so at the larger unit currents of high vds the
  PMOS source T4 had less drain-source voltage than its saturation voltage; its output resistance, and the
  integrator's A0 with it, fell by ten.
- Fix: vbpc from a diode carrying a copy of the unit current (plus 2 uA from iref for start-up), sized so T4
  keeps about three times T3's saturation voltage across it (0.33 V against 0.11 V at tt in a later
  operating point, see doc/design_notes.md); T3 and T4 widened to 40 um, T2 to 40 um. A0 is 800 to 3600 over
  the Vtune range at tt, ss_hot and ff_cold (`signoff sim signoff/livq.toml blk_int --corner X`), and the
  peak_gain row was met at every corner.

## Bench measurements (ngspice control language)
- `>` in a `let` is an output redirection: comparisons use gt, ge, lt, le, eq.
- `meas` does not run on a noise plot: the spot noise is read by index.
- ngspice has no `sum()`: means over a window are mean(v*mask)/mean(mask).
- The THD search of benches/tone.inc stopped without a figure when a run landed exactly on 1% from above; its
  known-answer test (tests/cases/tone_cubic.sp, started from above) found it. A run within 1% of the target
  now ends the search with that run's output.

## Benches at the rated level
- The thd bench's 1 % level at ff_cold, 328.86 mV in the table of `signoff run signoff/livq.toml`, was
  interpolated between runs at 0.085 % and 1.13 % THD after the search's six-run cap, across the knee where
  the output saturates. Cause: the search ended on its run count or on two THDs within 20 % of each other,
  then interpolated the output. Fix: benches/tone.inc brackets the 1 % drive within 2 % in drive and in
  output level and prints the largest run measured at or below 1 %, or nothing after 12 runs.
- The first bracketing search aimed each run just past the interpolated crossing and bisected after two
  runs on one side. At ff_cold THD rises from 0.08 % at 0.27 V peak in to 0.91 % at 0.33 V but only to
  1.45 % at 0.40 V, so each interpolation landed high, and 10 runs left the bracket at 2.1 % with no figure
  (`signoff sim signoff/livq.toml thd --corner ff_cold`, schematic with biquad A extracted). Fix: each run
  lies in the bracket's middle half, and a bracket within 4 % is halved. The known-answer curves and a curve
  through the ff_cold runs then close in at most 9 runs (a Python check of the search, not kept).
- benches/harm.inc counted a window's end sample as well as its first whenever the end fell on the time
  grid, so a 1 % cosine read 0.973 to 1.039 % THD depending on the window. Fix: the end sample is left out,
  and tests/cases/harm_windows.sp checks twelve windows.
- gain_at_level's one corrective run, scaled from the first run's gain, missed 300 mV rms by more than 2 %
  at tt (261.6 mV, the gain falling from 1.24 at 0.424 V peak in to 1.08 at 0.343 V) and at ff_cold (the
  output fell from 347 to 339 mV while the drive fell 14 %). Cause: the gain rises with level at tt and
  the output saturates at ff_cold. Fix: benches/level.inc steps along the log-log slope of the runs either
  side of the level, at most a factor of 2 a step, in at most 8 runs (6 at ff_cold).
- The first two-tone window was rectangular over 1 ms. A second harmonic near 197 kHz lies half a bin off
  that window's grid, and in the known-answer case a 3.3 % one moved a product 60 dB down to -60.57 dBc.
  Fix: a Hann window over the same 1 ms.
- ngspice's control language has no sgn() (B sources do), and `$list[$&index]` reads nothing when the
  index vector's name holds an underscore. Fix: explicit comparisons, and the index vector is named netno.

## livq_buf: 0.1 % THD at 0.45 V peak is out of reach at a 1.2 V input level

The follower was to take its input anywhere from 1.2 to 2.1 V DC. At 1.2 V with a 0.45 V peak tone the input
falls to 0.75 V, at or below the threshold of nfet_g5v0d10v5 (0.70 V at ff_hot to 0.91 V at ss_cold), so the
output falls to 0 to 0.17 V and the sink leaves saturation: THD 0.59 % (ff_hot) to 8.3 % (ss_cold)
(schematic; `signoff sim CONFIG blk_buf --corner NAME --at vin_dc=1.2`, benches/blk_buf.sp).

Cause: an NMOS follower's output sits one Vgs below its input, and the sink, a copy of the bias reference
(W=2 L=4 at 1 uA per unit), needs about 0.3 V across it to stay linear. 0.1 % THD needs an input level of
at least Vt + 0.60 to 0.67 V (below 1.35 V at ff_hot, 1.54 V at ss_cold). No follower size reaches 1.2 V:
widening it to 200 um and halving its current to 10 uA, which puts it in weak inversion (Vgs 0.05 to 0.11 V
below Vt), gains about 65 mV; a cascoded sink would need more room, not less.

Fix: the input range of livq_buf is Vt + 0.67 V and above. With the plan's Vg0 = Vt + 1.45 Vds + 0.6 V
(Vt + 0.82 V at Vds = 0.15 V) the follower gives THD 0.014 to 0.023 % at 0.45 V peak (schematic; same command
with vin_dc = 1.618, 1.726, 1.565, 1.682, 1.521 at tt, ss_cold, ss_hot, ff_cold, ff_hot). livq_bias now sets
Vg0 = vds + Vgs of a diode at 1 uA, about Vt + 1.3 Vds + 0.4 V (see the section on the second harmonic
below): Vt + 0.62 V at ff_cold's tuned vds of 0.17 V, under this bound, so the follower's share of the
distortion at ff_cold is an open point of the thd row.

## Peak gain followed the MIM corner and the temperature
- Seen: ac bench at the five corners and seven crossings (`signoff sim` on a configuration with the crossings
  added): peak gain -1.18 dB (ff, 85 C, 3.0 V, high res/cap) to +1.09 dB (ss, -40 C, 3.6 V, low res/cap). A
  fit over the twelve corners gave -0.6 dB per MIM corner step (about 11 %) and a second term that follows the
  tuned vds (hot corners tune high).
- Cause: about 0.4 pF of each biquad's Cq cancelled lag from gate oxide (T1's gate-drain feedthrough in both
  integrators and the inverter, the gates on the inverter's output), which does not scale with the MIM, so
  Q = C/(a*Cq - 0.4 pF) moved with the MIM factor a. The vds term is the regulating loop's finite gain at
  100 kHz: each integrator's current is scaled by 1/(1 + g_ds1/(g_m2*(1 + A))), a lag that grows with g_ds1/G
  at small tuned vds (cold corners).
- Fix: four T1-size MOS capacitors (gate on v1, channel on x2) take the oxide share of Cq, the MIM part
  shrinks by as much, and every capacitor is drawn from one 10 um x 10 um MIM unit (the kit's edge term then
  cancels in every ratio). The MIM coefficient fell to about 0; the spread over the twelve corners became
  -0.43 to +0.53 dB, the rest following temperature.

## Amplifier offset at ff_cold (mismatch)
- Seen: ac bench, 30 samples at ff_cold: peak-gain sigma 0.71 dB (limit 0.5 dB), with samples outside the
  bandwidth and peak-gain rows; 0.42 dB at tt.
- Cause: a transconductor's G error is its regulating amplifier's offset over the tuned vds, and ff_cold tunes
  at 0.17 V against 0.31 V at tt. The input pair (800 um^2 each) gave most of the offset.
- Fix: the pair at W/L = 400/10 (4000 um^2 each): 0.45 dB at ff_cold, 0.30 dB at tt, 0.23 dB at ss_hot. At
  W = 240 um (0.45 dB) and W = 480 um (0.40 dB) the larger gate on x lowered the int2 loop's phase margin to
  44.7 and 46.3 deg at ff_hot with the 2.9 pF compensation capacitor; 5 pF restores 52.7 deg.
- Tried and dropped: a mirror of L = 40 um (no model bin of nfet_g5v0d10v5 that long: "could not find a
  valid modelname"), and a resistor in series with the compensation capacitor for a lead zero, which made the
  loop gain flat above the zero (the OTA's gm times R is above 1) and crossed at 28 to 34 MHz with negative
  margin at ss_cold, vtune 0.6 V.

## The budget's loop delay left out T1's feedthrough
- Seen: the budget (model) predicted a third of the MIM-corner spread of the peak gain that the ac bench showed.
- Cause: its loop delay counted only the inverter's output node (Cout/k); T1's gate-drain feedthrough in both
  integrators and the inverter was missing, and ngspice's operating-point cgd of BSIM4 (dQg/dVd) is not the
  feedthrough into a held drain (dQd/dVg, 83 fF against 68 fF at tt and vds 0.3 V).
- Fix: lag = 3 Cgd + C_other/k with both read from AC terminal currents at 100 kHz, and the MOS part of Cq in
  the model (`python3 -m budget`). The model's lag (0.45 pF) is still about half of what the trimmed cells
  cancel; the rest is the regulating loop's finite gain at 100 kHz, which the budget does not model.

## Biquad A's layout
- Magic counted met4 over a MIM top plate as met4 over the met3 bottom plate (about 9 fF a 10 um unit), so
  full met4 top plates extracted 1.17 pF from out to vss and 1.32 pF from v2 to vss. Fix: each top plate is
  contacted along one 2 um met4 strip; out and v2 then extract 0.59 and 0.55 pF of wiring.
- Side-by-side met5 buses of out and v2 coupled 13 fF in a test array, about 18 % of Q (a phase error of
  omega*C/G, 0.0046 rad per 100 fF). Fix: the v2 bus on the far side of the array, vss shields between rows
  (4.8 fF left).
- Magic's latch-up rules (diffusion within 15 um of a tap) ruled out the pair's 40 um fingers. Fix: 20 um
  fingers with tap bars between stacked rows.
- A placement step put half-pairs where a trim had taken a cell, so C1's centroid sat 0.1 column off the
  array centre. Fix: whole pairs first, any odd unit last.
- With the extraction in (blk_biquads at tt, biquad A extracted), f_B/f_A read 1.0756 and the bandwidth 9.9 kHz at tt (A's nodes gained about
  0.52 pF of wiring, B's none). Fix: biquad B's schematic carries A's extracted loads, and A's C1 and C2
  units and the Cq and Cin trims were retrimmed (row stagger_ratio: 1.0511).

## Biquad B's layout and the second trim
- Seen: `signoff run signoff/bqa.toml --only lvs` after the amplifiers' pairs moved into wells on t: in the
  layout, port vdd held twelve pfet bodies. Cause: the pairs still sat in the tail's vdd well. Fix: each pair
  in an n-well of its own, tapped to t, 2.7 um from the tail's well.
- Seen: the same check with the pair dummies' gates on vdd and their diffusion on t: 30 pfet_g5v0d10v5 in the
  layout against 24 in the schematic, in both biquads. Cause: a dummy whose gate is on vdd is an off transistor
  from t to t, a device that LVS compares, not a shorted dummy that it drops, and livq_amp and livq_ampv do not
  list it. Fix: livq_amp and livq_ampv list the dummies (XMD, body on vnw since the pair's well moved there),
  and both biquads pass DRC, LVS and extraction, with the planted layout fault caught.
- Seen: `signoff run signoff/bqa.toml` and `signoff/bqb.toml`: bqa_q 27.44 and bqb_q 29.29 at ss_hot (18.8 and
  18.5 at ff_cold), both biquads tuned near vtune 0.57 V. The tuned filter at ss_hot no longer reaches 100 kHz
  within 0.6 V (`signoff sim signoff/livq.toml ac --corner ss_hot`, no figure), and before this layout, with
  only the cells changed, it tuned at 0.593 V with a 4.28 kHz bandwidth and -1.77 dB of peak. The schematic of
  biquad A alone gave Q 26.1 at ss_hot with the pairs' bodies on t and 15.9 with them on vdd (bqa bench,
  --schematic). Cause: the first cut's failure (livq_amp's input pair in triode) is back. Without the body
  effect the tail node sits one PMOS Vgs above x, so at ss_hot's large vds the amplifiers lose gain, and the
  loop lag and the tuning both move. Fix: the pair's well is on vnw, vdd filtered, which keeps the body
  effect (Supply ripple reached the output amplified), and the counts were trimmed once more: bqa_q 19.24 to
  21.56 and bqb_q 19.30 to 21.76 over tt, ss_hot and ff_cold.
- Seen: Magic's capm rules at (150.5, 82) after livq_ampv grew by a second pair row: a via3 inside a MIM. Cause:
  the m4 lines from A1 and A2 to the core sat at fixed heights, now over an inverter amplifier's compensation
  capacitor. Fix: the lines sit 1 and 5 um above the core's ring.
- Seen: bqa bench at tt with Cq at 7 units plus the old trim of 6.88 um: Q 19.90 and -0.25 dB of peak. Cause:
  with the pairs' bodies on t the loop lag at tt rose from about 0.95 to 1.12 pF, less than the added unit.
  Fix: Cq trim 5.61 um and Cin trim 5.24 um (Q 20.27, +0.04 dB).
- Seen: B's C1 wanted a trim of 0.31 um, under the MIM's 1 um minimum width. Fix: A's C1 trim went up to
  6.43 um, and B's C1 to 2.50 um, both holding the ratio.
- Seen: blk_biquads at tt with B's wire loads removed but before its [[cell]] entry: f_B/f_A 1.0761, and the
  ac bench 9.90 kHz wide with -3.34 dB of peak. Cause: B was simulated as a bare schematic. Fix: the [[cell]]
  livq_bqb entry with its layout key, after which f_B/f_A read 1.0514.
- The block-bench jigs (blk_int, blk_inv, stab) keep the wire loads of biquad A's first extraction, which the
  extraction of B now exceeds on xv and gv (175 and 170 fF against 135 and 143 fF). The two tests that held
  them to biquad B's schematic lines are listed misses, as those lines are gone.

## Notes left behind in cells and the budget
- The startup row did not catch three slips planted in the first release: vbp's capacitor on vss, the vbpc
  start-up current left out, and every bleed left out (startup 454 to 789 us without the bleeds). Cause: each
  leaves a filter that still works after the ramp. Fix: none in the product; the planted fault kept is the
  replica without its bleed, which the row catches.
- livq_buf's header claimed 0.15 V of headroom margin from Vg0 = Vt + 1.45 Vds + 0.6 V after V_sw had moved
  to about 0.45 V (Vt + 0.62 V at ff_cold). Fix: the claim is removed; the follower's distortion at ff_cold
  is watched by the thd row.
- budget/design.py described 15 nV on vds from a 0.45 MOhm filter and a 5 nV ceiling on vbp after the filters
  grew to 1.5 MOhm, 20 pF and 3.7 MOhm, 20 pF (8 nV each). Fix: the note gives 8 nV per line.

## Block benches for the model
- blk_int's first deck took 2 min 5 s at tt under `signoff sim` against 9 s in plain ngspice: every DC sweep
  point needed gmin stepping, set off by the bias cell's res_high_po. Fix: one set of offset sources sweeps
  the three jigs at once, and the fine 10 mV sweep for the 1% level runs only at 0.30 V (37 to 56 s a corner).
- blk_inv's 1% level read 71.7 mV against 69.7 mV on a known tanh: at the default reltol the DC sweep points
  stopped one Newton step short, and the small-signal slope was a plain 10 mV difference. Fix: reltol 1e-6,
  vntol 1e-9, abstol 1e-15 in both decks, and the slope extrapolated to zero from 10 and 20 mV differences.
- In ngspice's control language `g_$j[$k]` indexes the list variable j, so a result vector became a scalar.
  Fix: results in vectors indexed by 10 jig + k; curves copied out before they are indexed.
- blk_buf's new .noise found no data: the deck's `save` list was already in force. Fix: `save` just before
  `tran`.
- `ac lin 2 1k 100k` returns one point; the decks use `ac dec 1 1k 100k`. A condition on a missing vector
  reads false, so every check is written with the missing case in its failing branch.

## The real-number model
- Icarus flooded every step with `%cmp/u operand width mismatch`: a `case (mode)` against string literals in
  a function was compiled as a vector compare. Fix: the mode and probe are decoded once into enums.
- Verilator's and Icarus's sine records differed by 1e-13: Verilator reassociated `TWO_PI * f1 * n * dt`.
  Fix: the phase is formed one product at a time, and the records are bit-identical.
- The ideal biquad's f0 error fell only in proportion to the step (0.13% at 100 ns): the change of v1 over a
  step is centred half a step before int2's interval. Fix: the Cq charge is moved forward by a quadratic
  through the last three steps; the error now falls with the step squared (0.016% at 100 ns).
- Low centres rang past the 2 ms impulse record (21 kHz at ff_cold, the bottom of the range). Fix: the run
  doubles its length while the record rings, up to 16 ms, counted in the 12 tuning runs.
- A record step that was not a whole number of model steps failed every sine run, and the THD search kept
  halving the level. Fix: the step is checked before the search, and a failed first level stops it.
- With the first synthetic capacitors for biquad B the two biquads sat 1.4% apart and the filter came out
  3.5 kHz wide with +7.5 dB of peak: the test case's B values were not at the design's stagger. Fix: the
  synthetic case uses capacitors at the 1.051 stagger.

## Supply ripple reached the output amplified
- Seen: `signoff sim signoff/livq.toml psrr` (the filter of the release, biquad A extracted): a ripple on vdd
  reached the output at +20.6 dB at tt. Schematic runs (`--schematic`, both biquads schematic, so their Q is
  higher than drawn) then gave +22.3 dB at tt.
- Cause: each amplifier pair had its body on vdd. The gate-to-body capacitance of the device on x (3.6 pF at
  x = 0.3 V for livq_amp, measured in a scratch run) carries a vdd current straight into the integrator's
  current input, and the resonator multiplies it by its Q. The same capacitance on the vds side coupled vdd
  into the 1.5 MOhm vds line (0.31 of vdd) and pumped it to 1.83 V at a 10 us power-up.
- Attempt 1, the pairs' bodies on their tails: -22.3 dB at tt, but the loops died at vtune 0.6 V. The tail
  node then sits only one unbiased PMOS Vgs above x, the failure of the first cut of livq_amp again.
- Attempt 2, the bias lines referenced to vdd (resistor wells and wire loads of vbp, vbpc, vba on vdd):
  +3.6 dB at tt. Those lines were a second path, and they had partly cancelled the first.
- Fix: every pair sits in an n-well on vnw, vdd filtered by 1.5 MOhm and 20 pF in livq_bias, so the body effect
  and the headroom stay as before while x sees no ripple. The biquads' amplifiers take the replica's held
  drain xr (20 pF) as their reference instead of the filtered vds, so their gates no longer pump vds at
  power-up, and the replica's own amplifier is a small livq_ampv with 20 pF on gr. With both biquads
  extracted (`signoff run signoff/livq.toml --only spec`): -21.3 dB (ff_hot) to -44.1 dB (ss_cold) at the
  centre, and vds at most 11.7 mV above its final level after either ramp (was 1.83 V at tt).

## Regulating loops opened in place
- Seen: the stab bench, now opening each loop inside the sign-off netlist: with every biquad amplifier's
  gate on xr, the replica loop had 8 deg at tt, and int2's loop 41.8 deg at ff_hot (schematic runs).
- Cause: xr carries about 35 pF of gates, which put the replica loop's second pole near its crossover. At
  high frequency xr was no longer a low-impedance reference for the integrators' amplifiers either, so
  their own margins fell.
- Attempt: a 30 kOhm zero in series with livq_amp's compensation capacitor gave 67 deg at ff_hot but left the
  loop gain above 1 up to 50 MHz at ss_cold (-37 deg). Removed.
- Fix: 20 pF on gr sets the replica loop's crossover near 100 kHz, and 20 pF on xr holds xr at high
  frequency. Both biquads extracted: 49.3 deg (ff_hot) to 56.7 deg (ss_cold), int2 of biquad B the least.

## Gain rises with level (three attempts, row gain_at_level pending)
- Seen: `signoff sim signoff/livq.toml gain_at_level --corner ff_cold`: +2.33 dB with 300 mV rms at the
  output, both biquads extracted, against +0.41 dB small-signal. The output level jumps from 0.32 to 0.44 V
  peak for a source step from 0.28 to 0.33 V peak while the THD stays under 0.6 %.
- Attempt 1, Cq's four MOS units replaced by 0.68 pF of MIM in both biquads (schematic, ff_cold): +3.45 dB
  at level against +1.24 dB small-signal, a larger rise (2.21 dB against 1.87 dB in the same runs).
- Attempt 2, vg0 raised about 0.1 V (MD of livq_bias L = 18 um for 12 um, schematic, ff_cold): +1.50 dB.
- Attempt 3, vg0 raised about 0.14 V (MD L = 20 um): +1.42 dB at ff_cold, but the 1% THD level at ss_hot
  fell to 219 mV (row out_1pct_thd, 300 mV), because the PMOS cascode leaves saturation on positive peaks.
- Left as built (MD L = 12 um): the row stays in `signoff/pending` with its figure. The wider window needs
  more upper headroom at ss_hot than a 3.0 V supply leaves, which is the second generation's swing per
  device.

## Each inverter amplifier drawn seven times over itself
- Seen: biquad.py placed each livq_ampv once for every pin it read (28 instances for four amplifiers). The
  copies overlapped exactly, so Magic merged them and LVS device counts did not show it.
- Cause: `place()` was called inside the comprehension over the pin map.
- Fix: each amplifier is placed once and its pins are read from that placement. `tests/test_layout.py` counts
  every amplifier's instances in the GDS against the cells.

## The top-plate contact was booked as wiring
- Seen: Magic booked the 2 um met4 strip over each MIM unit as met4 to met3 capacitance (3.02 fF a unit), 269
  of out's 509 fF and 329 of v2's 517 fF in biquad A, and the unit counts had been trimmed against it.
- Cause: its deck counts met4 over capm as met4 over the met3 bottom plate, which the top plate shields in
  silicon.
- Fix: each row of top plates joins on a 0.3 um met4 line beside the plates, with two via3 tabs a unit, so
  about 0.05 fF a unit is left over the plates. Both biquads were trimmed again to their node totals
  (`layout/node_totals.py`, every node within 0.003 %).

## Pair dummies on vdd and on the tail
- Seen: the dummies' gates on vdd coupled vdd into the quiet well vnw (design review R15, -15.6 dB), and a
  dummy with source and drain on the tail took the whole tail node's junction area in the extraction.
- Fix: each dummy is its own diffusion island with every terminal on vnw, its own instance and junction
  areas. The islands widened each amplifier by 1.22 um, which pushed the third livq_ampv into the core's bias
  trunks (m3 spacing). The two livq_ampv pairs moved 2.5 um outward, and each biquad is 445 um x 311 um.
- The former -25.2 dB of supply rejection was the dummies' path cancelling the vbp path: with the dummies off
  vdd, the psrr bench read -9.7 dB at tt. See the next note.

## Supply rejection rested on a cancellation
- Seen: with the psrr bench over 96.5 to 103.5 kHz and iref following vdd by 1.67 uA/V, -18.9 dB at tt with
  the dummies on vdd and -6.4 dB without them (scratch runs of the bench's own deck). Each path's share, from
  its line's filter capacitor raised to 1 F: vbp -6.5 dB, vnw -24 dB, vbpc -20 dB, vba -20 dB, xr -22 dB, the
  reference (through vbs) -24 dB.
- Cause: a PMOS source turns vbp - vdd into current, which each resonator lifts by Q (vbp to output +42 dB at
  tt, +45 dB at ff_cold). vbp's load to quiet nets (vnw and vss under the bias lines, about 50 fF in the drawn
  biquads) against its 20 pF filter capacitor left vbp 51 dB below vdd. vbs passed the reference's ripple to
  every NMOS copy, and vba and vbpc, with 0.8 pF each, followed vdd only to -26 and -30 dB.
- Attempt 1, vbp's capacitor 60 pF (resistor scaled to keep 74 us): -19.5 dB at tt, the vbp share -15.8 dB.
- Attempt 2, the vba and vbpc capacitors 40 pF each: the total rose to -19.9 dB at ff_cold, as their shares no
  longer cancelled vbp's.
- Fix: the bias lines run in the biquads in two groups, the vss-held ones (vds, vbl, vnw) below vdd and the
  vdd-following ones (vbp, vbpc, vba) above it, over a met2 plate on vdd. vbp 80 pF with 0.93 MOhm, vba 20 pF
  with 1.5 MOhm, vbpc 20 pF with 93 kOhm, vbs 1.5 MOhm with 20 pF of NMOS gate oxide, vnw 4.5 MOhm.
- A first fix had vbpc on 1.5 MOhm too: at ss_hot the replica's cascode stayed off after the start pulse, gr
  wound up and xr rose 95 mV above its final level (row startup_vds_overshoot, 100 mV). With 93 kOhm xr rises
  at most 38 mV (ff_cold, 1 ms ramp).

## The well lagged the supply at power-up
- Seen: a 10 us ramp forward-biased the pair tails 0.53 to 0.56 V into vnw (design review R13).
- Cause: the well was a 30 us RC line and the tails follow vdd.
- Attempt: one W=1 L=20 PMOS charging the switch's gate into 1.8 pF opened it during the 1 ms ramp, leaving
  0.24 V forward at tt. L = 100 um is outside the model's range.
- Fix: XMWS (W = 100 um) ties vnw to vdd until its gate ns rises. Five L = 20 um copies of the tail bias in
  series charge ns into 10 pF, so the switch opens about 1.5 ms after the supply is up.

## xr overshot at power-up
- Seen: xr rose 0.49 V at tt on the 10 us ramp while gr sat at 0 (design review R14).
- Cause: the biquad pairs' gates on xr (about 20 pF) were lifted by the tails and the well, and the replica
  loop can only pull xr up.
- Attempt 1, xr held at vss by a start pulse: gr wound up to 1.79 V, and xr overshot 215 mV on release.
- Attempt 2, xr and gr held, the pulse released by vbs: vbs is up at a low supply, so the 1 ms ramp held
  nothing and xr rose 104 mV at ff_cold.
- Fix: the pulse holds xr and gr and is released by vbl, which needs the whole bias; XCX is 60 pF.

## Coarse steps in the overload and thd benches
- Seen: the overload bench at 300 and 500 ns read 136 and 117 us against 431 us at 50 ns (ff_cold); the thd
  search at 400 ns read 326.9 mV against 314.8 mV at 50 ns (ss_hot).
- Cause: a coarse step damps the ringing and warps frequency.
- Fix: the steps of `doc/records/convergence_startup.md` and `doc/records/convergence_thd.md`, each within a
  tenth of its row's margin at the corner with the least margin.

## gain_at_level read before it settled
- Seen: at ff_cold with 0.3236 V peak in, the gain read 2.33 dB after 500 us at 50 ns and 2.74 dB after 2 ms.
  It rises with a 220 us time constant after the 66 us envelope has settled.
- Cause: the 500 us settle came from the envelope's time constant alone.
- Fix: short runs aim the drive, then runs settled 1 ms at 100 ns read the gain, about 0.08 dB low. The row
  reads +2.47 dB at ff_cold (was +2.33).
- The comment in tone.inc that a 50 ns step reads THD 0.6 % below 20 ns was wrong: at ss_hot's 1 % drive THD
  reads 0.9978 % at 50 ns and 0.9980 % at 100 ns.

## Band-edge tones at the 1 % drive (rows edge_spurs and edge_gain_at_level pending)
- Seen: `signoff sim signoff/livq.toml thd --corner tt --samples 0`: the 96.5 kHz tone at the centre's 1 %
  drive (0.721 V peak) carries a line at 87.2 kHz at -5.64 dBc, THD 1.73 %, and its gain is -0.69 dB against
  -3.24 dB small-signal (+2.55 dB). The 96.5 kHz gain also rises +2.05 dB at ss_cold and +1.80 dB at ff_cold,
  and the 103.5 kHz gain falls 2.86 dB at ff_hot.
- Cause: biquad B is driven 6 kHz below its centre and its damping falls with amplitude, through the
  inverters' second harmonic and Cq's MOS part (design review R7, R19). The passband widens with level.
- Fix: none in this generation. The rows stay in `signoff/pending` with their figures; in livq_fd the even
  order is common mode.
