# livq review table

One row for each finding D1 to D10 of the plan's design review, with the test, bench or run of this project
that covers it, or "not yet" and why. "Run" figures are schematic figures from the `signoff run
signoff/livq.toml` whose table the README copies; "model" figures come from
`python3 -m budget` (equations with the kit's device table, no circuit simulated). The cases of the second
review of the plan are in `doc/design_review.rst`.

| id | finding (short) | covered by | status |
|---|---|---|---|
| D1 | f_B/f_A error moves the peak 1.7 dB per 1%; amplifier offset sets G mismatch | `tests/test_budget.py` reproduces the sensitivity (-1% gives +1.75 dB, 5.67 kHz; +1% gives -1.59 dB) and derives sigma(f_B/f_A) <= 0.285% for 0.5 dB (model); row peak_gain_sigma, 30 samples at tt: 0.416 dB (run); `benches/blk_biquads.sp` prints f_B/f_A, each biquad's f0, Q and gain, and `benches/blk_int.sp` G, at any corner or sample set | met on the schematic. The block benches' 30-sample runs, outside CI (`signoff sim signoff/livq.toml blk_biquads --corner tt --samples 30`, and the same for blk_int): sigma(f_B/f_A) = 0.24% (the budget's bound for 0.5 dB: 0.285%), sigma(f_A) = 0.12%, sigma(G)/G = 0.27% per transconductor at vtune 0.3 V (the plan asked 0.15%: the amplifier offsets are larger than planned, and the peak-gain sigma still holds) |
| D2 | the loop's excess delay takes G*tau off Cq; a phase-lead resistor tracks only at typical | `budget` computes Cq' = Cq - Cout/k per corner with the kit's MIM and oxide spreads (model: peak -0.27 to +0.33 dB); `blk_int` prints the phase lag at 100 kHz (0.63 deg at tt, vtune 0.3 V); `blk_biquads` prints each biquad's Q; rows bandwidth (6.86 to 7.07 kHz) and peak_gain (-1.12 to +1.01 dB) at five corners (run) | met on the schematic. No phase-lead resistor is used: Cq is drawn larger than C/Q by the measured lag |
| D3 | only biquad A is extracted: node totals must hold C_A/C_B within 0.1% | not yet: there is no layout (second release); `blk_biquads` prints f_B/f_A (1.0508 at tt, `signoff sim signoff/livq.toml blk_biquads --corner tt`) as the schematic check | not yet (pending `layout-bqa`) |
| D4 | the integrator-quality window \|1/A0 - phi\| <= 1/700 | `tests/test_budget.py` reproduces de Heij's Chebyshev example (A0 113.42, 4408.5 Hz, 57.03 MHz) and derives the window (model); `blk_int` prints A0 and phi per Vtune and corner | the window is not met by the integrator alone: phi = 0.63 deg at tt gives Q_int about 93 (A0 2600) (run of `signoff sim signoff/livq.toml blk_int --corner tt`). The lag is an oxide-capacitance ratio (T1's gate-drain feedthrough and the inverter's output pole over the MIM), compensated in Cq; its spread over corners is what moves the peak gain (D2 row) |
| D5 | noise factor per corner at the tuned Vds; ff_cold and the amplifiers | `budget` computes xi and noise at five corners (model: 363 to 453 uV; mean xi 10.4 to 15.6, over the plan's 12 at the cold corners); row noise at five corners: 414 to 552 uV (run) | met on the schematic, with 8% margin at ff_hot. A .noise block bench per integrator is not built yet |
| D6 | the swing window at ss_hot; the follower's body | `budget` swing window per corner (model; the lower edge lies 30 mV inside the swing: a listed miss in `tests/test_budget.py`); row out_1pct_thd at five corners: 329 mV (ff_cold) to 565 mV (run); `benches/blk_buf.sp` prints the follower's gain (0.994 to 0.996, body on its source in an isolated p-well) and THD (0.011 to 0.050% at 0.45 V peak) | met on the schematic, with 10% margin at ff_cold. The first cut missed it at ss_hot (275 mV); docs/failures.md |
| D7 | the start-up bench could pass a dead circuit | `benches/startup.sp`: settle_us printed only when current, idle levels and a burst all check out after both ramps; iref rises with the supply; planted fault `tests/faults/replica_bleed_missing.patch` (the startup row catches it) | met on the schematic; the fault is caught. Three slips the plan suggests were tried and were not caught (see below) |
| D8 | the tuning search: bracket, count limit, no stale measure | `benches/tune.inc` with `tests/test_benches.py`: a straight and a falling f(V), a flattened end (target reachable and not), a failing measure, an unreachable target; none prints a figure when not converged | met |
| D9 | a fifth corner, ff_hot (hot, low MIM, low supply) | the locked limits hold it; every row runs at the five corners | met |
| D10 | the supply-current sum | `budget` sums its own device equations (189 uA at tt, model); row supply_current 233.1 uA at tt (run) | met on the schematic |

## Slips tried for the startup row's fault and not caught
Each was planted by hand in a scratch copy of the committed cells and run with `signoff sim
signoff/livq.toml startup` (all five corners, schematic); none turned the row into a failure, so none is a
[[fault]] entry:
- vbp's filter capacitor on vss instead of vdd: settling 535 to 809 us, every check passed.
- the 2 uA that keeps the cascode-bias diode conducting whatever the unit current, left out: 414 to 500 us.
- the bleeds left out of every transconductor and the replica: 454 to 789 us (the filter recovers without
  them in this cut; they shorten the recovery from an overload, see docs/failures.md).
The entry kept is the replica's bleed left out alone, which the idle-level check catches at four corners (55
to 70 mV off vg0; 48.5 mV at ss_cold) while the ac rows still pass.
