Design review table
===================

livq was reviewed four times. The architecture was reviewed before any circuit was drawn (D1 to D10), the
cells after their first cut (case 1), and the first release on the schematic at five corners and six
crossings (R1 to R4). The release with biquad A extracted was reviewed once more, and R7 to R9 come from
that review. Each row below gives the failing case, its severity, the fix or the reason for none, and
the test, row or run that covers it. You find the rows in ``signoff/livq.toml`` (the locked limits and the
project's own rows) and in ``signoff/bqa.toml``. "Run" figures come from ``signoff run signoff/livq.toml`` on
this tree, with biquad A extracted (C only) and the rest as schematic. "Model" figures in this table come from
the Python budget, ``python3 -m budget``, not from the real-number model in ``model/``. The run figures of R7
to R9 come from ``signoff sim`` of their single benches on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - 1 % of f_B/f_A moves the tuned peak by 1.7 dB, and a 5 mV amplifier offset gives 3 to 4 dB of
       peak-gain sigma.
     - High
     - Regulating amplifier pairs of 4000 um2 each. The inverter's two triode devices share one drain, so its
       gain is a size ratio.
     - ``tests/test_budget.py`` (1.75 dB per 1 %, model), the peak_gain_sigma rows at tt, ff_cold and ss_hot
       (0.24, 0.38 and 0.19 dB, run), and ``benches/blk_biquads.sp`` with ``--samples``.
   * - D2
     - The loop's excess delay takes G·tau off Cq, and a phase-lead resistor tracks only at typical.
     - High
     - No resistor. Cq is a capacitor ratio, a MIM part near C/Q and a MOS part of T1's oxide for the lag
       that comes from oxide (see R1).
     - Budget lag = 3 Cgd + C_other/k with its tests (model), and the bandwidth and peak_gain rows at five
       corners.
   * - D3
     - With only biquad A extracted, its parasitics move f_A alone, and 0.1 % of C_A/C_B is 0.17 dB.
     - High
     - A's C1 and C2 units are trimmed to its extraction, B's schematic carries A's extracted wire loads, and
       the bottom plates of C1 and C2 are on vss.
     - Row stagger_ratio, f_B/f_A within 0.1 % of 1.0507 (1.0511, run), and ``signoff/bqa.toml`` (DRC, LVS and
       the extracted biquad's Q).
   * - D4
     - The window \|1/A0 - phi\| <= 1/700 was misstated, and the two biquads' errors do not add.
     - Medium
     - The window is derived in the budget. An integrator alone misses it (phi 0.63 deg), so its lag is
       compensated in Cq, which is why R1 mattered.
     - ``tests/test_budget.py`` reproduces de Heij's example (113.4, 4409 Hz, 57.02 MHz), and ``blk_int``
       prints A0 and phi.
   * - D5
     - ff_cold's small tuned vds gives a noise factor of 21 to 28 per integrator.
     - High
     - Vg0 tracks vds with the least overdrive, and the amplifiers are sized for noise at ff_cold.
     - Row noise at five corners (404 to 521 uV, run) and inverter_noise_ff_cold (503 uV).
   * - D6
     - At ss_hot a fixed Vg0 leaves too little swing, and a follower with its body on vss has a gain of 0.75.
     - High
     - Vg0 = vds + Vgs of a diode on the replica's drain, and the follower's body is on its source.
     - Row out_1pct_thd at five corners (329 to 548 mV, run), and ``benches/blk_buf.sp``.
   * - D7
     - The start-up bench passes a dead circuit.
     - High
     - settle_us is printed only when the filter then works (current, idle levels and a burst).
     - Row startup (437 to 581 us, run), and the planted fault ``replica_bleed_missing``, which it catches.
   * - D8
     - The tuning search had no bracket and no count limit, and it could read a stale measure.
     - Medium
     - Regula falsi between the Vtune ends, at most 12 AC runs, measures preset before reading.
     - Tests of ``benches/tune.inc`` (straight, falling, flattened, failing, unreachable).
   * - D9
     - The corners missed hot with low MIM capacitance.
     - Medium
     - A fifth locked corner, ff_hot.
     - Every row at five corners.
   * - D10
     - The supply-current items did not add up.
     - Low
     - Recomputed from the budget's device equations.
     - Budget sum (model), and row supply_current (239 uA at tt, run).
   * - Case 1
     - Raising k does not cut the inverter amplifier's noise, which moves both triode devices at once
       (ff_cold, 680 uV with k = 2 and 678 uV with k = 3, one amplifier).
     - Medium
     - Four amplifiers in parallel on the inverter's shared drain (549 uV then).
     - Row inverter_noise_ff_cold, and ``test_inverter_amplifier_share_does_not_fall_with_k``.
   * - R1
     - Peak gain follows the MIM corner, -1.18 to +1.09 dB over the five corners and crossings, because
       0.4 pF of each Cq cancelled lag from oxide.
     - High
     - Four T1-size MOS capacitors (gate on v1, channel on x2) take the oxide share of Cq, and every
       capacitor is drawn from one 10 um MIM unit. The rest of the spread follows temperature (the regulating
       loop's finite gain at 100 kHz).
     - Peak gain -0.51 to +0.51 dB over the five corners and seven crossings (``doc/crossings.md``), the
       peak_gain and bandwidth rows, and the budget's MIM-corner test.
   * - R2
     - Peak-gain sigma is 0.71 dB at ff_cold, where the tuned vds is least.
     - High
     - Amplifier pairs from 800 to 4000 um2 each, and compensation from 2.9 to 5 pF for the phase margin.
     - Rows peak_gain_sigma_ff_cold and peak_gain_sigma_ss_hot (30 samples), and 100 samples at tt and
       ff_cold in ``doc/records/mismatch.md``.
   * - R3
     - The tuning rows print the range of a filter that stops working near an end.
     - Medium
     - ``benches/range.inc`` prints the ends only when the filter also tunes to 90 and 112 kHz with its peak
       within 1.5 dB and its bandwidth 6 to 8 % of the centre.
     - Tests of ``range.inc`` on ``tests/cases/tune_range.sp`` (a filter dying at either end prints nothing).
   * - R4
     - Recovery from overload rested on one scratch run, and the bleed's note claimed 1 V of cover.
     - Medium
     - Bench ``overload``, and the bleed's note corrected (0.44 to 0.96 uA, 0.56 to 0.82 V peak on v1). No
       corner latched, so no cell changed.
     - Row overload_recovery at five corners (126 to 434 us, run).
   * - R7
     - The 100 kHz gain rises with level below the 1 % THD level, to +2.6 dB at ff_cold, and B's inverter
       output carries 4.7 % THD where the output shows 1 %. No row measured the gain at level.
     - High
     - Open in the cells. Row gain_at_level holds the gain with 300 mV rms at the output to 0 +- 1.5 dB at
       every corner, and stands in ``signoff/pending`` while it misses at ff_cold and ss_cold.
     - Row gain_at_level (+0.96 dB at tt, +2.23 at ss_cold, +0.12 at ss_hot, +2.77 at ff_cold, +0.26 at
       ff_hot, run) with the tests of ``benches/level.inc``
       (gains of 0.5 and 2, a dead output), and the thd bench's THD at each biquad's vi, va and vb at the
       1 % level (B's vi 4.38 % at tt and 4.02 % at ff_cold, run).
   * - R8
     - IM3 at 150 mV rms per tone is -22 dBc at tt, and no committed run split it between the biquads.
     - Medium
     - No cell change in this generation. ``benches/sweep/im3_nodes.sp`` reads the products at each
       biquad's nets and carries A's to the output through B's small-signal gain.
     - Record Two-tone products inside the biquads (``make record-im3_mechanism``). B makes 79 and 88 % of
       the output's products at 95.5 and 104.5 kHz, and A's carried products 36 and 13 % (run). Tests of
       ``im3_nodes.inc`` on known phasors.
   * - R9
     - The 1 % THD level was never run with mismatch, and ff_cold's 328.9 mV was interpolated across a
       knee after six runs.
     - High
     - The thd bench brackets the 1 % drive within 2 % in drive and output level and prints the largest run
       measured at or below 1 %, or nothing after 12 runs (tt 469.6, ss_hot 525.9, ff_cold 329.1 mV, run).
       The upper headroom at ss_hot is open in the cells. Over 10 samples every run from 270 to 570 mV reads
       0.69 to 1.27 % THD, so the level lands near 300 mV or above 500 mV, and sample 6 gives 285.1 mV.
     - Tests of ``benches/tone.inc`` (a cubic, two sharp knees, a missing output, the run count) and of
       ``harm.inc``'s window, and the record 1 % THD level with mismatch (``make record-thd_mismatch``,
       ss_hot 285.1 to 567.0 mV, ff_cold 313.4 to 350.7 mV).
