Design review table
===================

livq was reviewed four times. The architecture was reviewed before any circuit was drawn (D1 to D10), the
cells after their first cut (case 1), the first release on the schematic at five corners and six crossings
(R1 to R4), the release with biquad A extracted under supply ripple, loops opened in place and signals at
the rated level (R5 to R12), and the first generation with both biquads drawn under real conditions (R13 to
R22). Each row below gives the failing case, its severity, the fix or the reason for none, and
the test, row or run that covers it. You find the rows in ``signoff/livq.toml`` (the locked limits and the
project's own rows), ``signoff/bqa.toml`` and ``signoff/bqb.toml``. "Run" figures of R5 to R12 come from
``signoff run signoff/livq.toml`` on this tree, with both biquads extracted (C only) and the rest as
schematic; those of the earlier rows are from the runs of their own release. "Model" figures in this table come from
the Python budget, ``python3 -m budget``, not from the real-number model in ``model/``.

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
   * - R5
     - Supply ripple reaches the output amplified, +20.5 dB at tt and +25.4 dB at ff_cold, and a 10 us
       power-up pumps vds to 1.9 V.
     - High
     - Amplifier pairs in n-wells on vnw, vdd filtered by 1.5 MOhm and 20 pF. The biquads' amplifiers take
       the replica's held drain xr as reference, and the replica's amplifier is a small pair with 20 pF on
       its output.
     - Bench ``psrr`` (vdd and vtune to the output, 1 kHz to 1 MHz), rows supply_rejection (-21.3 to -44.1 dB,
       run) and startup_vds_overshoot (at most 11.7 mV, run).
   * - R6
     - int2's regulating loop has 44.0 deg at ff_hot inside the extracted biquad A, against 52.2 deg in the
       stab jig.
     - High
     - The stab bench opens every loop inside the sign-off netlist, both biquads extracted with their
       dummies as drawn. The dummies' gates sit on vdd (off). 20 pF on xr and on gr.
     - Row loop_stability from ``benches/stab.py`` (49.3 deg at ff_hot, int2 of biquad B, run) and
       ``tests/test_stab.py``.
   * - R7
     - The 100 kHz gain rises with level, +2.6 dB absolute at ff_cold below the 1 % THD level.
     - Medium
     - Three attempts in ``doc/failures.md`` (Cq's MOS part as MIM, vg0 raised 0.1 and 0.14 V). None meets
       the row without losing out_1pct_thd at ss_hot, so the cells are as built and the row is pending.
     - Row gain_at_level (pending, with its figure), and the thd bench's THD at each biquad's nodes.
   * - R8
     - IM3 at 150 mV rms per tone is -22 dBc at tt, and biquad B makes most of it.
     - Medium
     - None in this generation. Half the swing per device and a higher idle gate level are the second
       generation's.
     - Record ``doc/records/im3_mechanism.md`` from ``benches/sweep/im3_nodes.sp``, and the stretch row im3.
   * - R9
     - The 1 % THD level is interpolated across a knee, and mismatch samples at ss_hot fall to 296 mV.
     - Medium
     - The thd bench brackets the level to 2 % and prints the last run at or below 1 %.
     - Known-answer cases ``tests/cases/tone_knee.sp`` and ``tone_cubic.sp``, row out_1pct_thd, and the
       ten-sample record ``doc/records/thd_mismatch.md`` (one sample at ss_hot and one at ff_cold at 295 mV,
       listed there as misses).
   * - R10
     - The datasheet claimed every mismatch sample met the peak-gain row, and IM3 below -50 dBc at 25 mV.
     - Low
     - Both sentences rewritten from the records (+1.80 dB at ff_cold, -49.66 dBc at ff_cold).
     - ``doc/datasheet.md``, section Mismatch and section Dynamic range and linearity.
   * - R11
     - ``make`` stops on a clean clone, and runs on a silent default kit without PDK_ROOT.
     - Medium
     - The GDS files are targets of their own. The Makefile stops with one line when PDK_ROOT or
       PYTHON_EXE is missing or wrong.
     - ``make`` then ``make check`` on a clean clone with an empty HOME (``.ci/run``).
   * - R12
     - Seven figures of the notes disagree with their runs, and one strict xfail hides four assertions.
     - Low
     - Each figure names its run or goes. The swing-window test is six tests, two of them listed misses.
     - ``doc/design_notes.md``, ``doc/failures.md`` and ``tests/test_budget.py``.
   * - R13
     - A 10 us power-up forward-biases the amplifier pairs' sources into their well by 0.56 V, as the well is a
       30 us RC line.
     - High
     - A PMOS switch ties the well vnw to vdd until a slow gate opens it about 1.5 ms after power-up.
     - Row startup_well_forward (every PMOS source and drain against its well, read from the sign-off
       netlist, both ramps, every corner), ``tests/test_startup.py``.
   * - R14
     - xr overshoots 177 mV at tt and 435 mV at ff_cold at power-up, while the row watched vds alone.
     - High
     - A start pulse holds xr and gr at vss until vbl is up; xr's capacitor is 60 pF.
     - Row startup_vds_overshoot over vds, xr and vg0 at every corner, ``tests/test_startup.py``.
   * - R15
     - The -21 dB of supply rejection at the centre is two paths of -8 to -12 dB cancelling, and it reads
       -19.3 dB inside the passband at ff_hot on 3.6 V.
     - High
     - Pair dummies off vdd, on vnw. vbp, vba and vbpc follow vdd through larger filter capacitors, over a vdd
       plate and beside vdd in the biquads. vnw is filtered by 4.5 MOhm.
     - Row supply_rejection, the largest gain from 96.5 to 103.5 kHz at every corner and at 3.0 and 3.6 V;
       the psrr bench prints each path's share. Known-answer cases of ``benches/rejection.inc``.
   * - R16
     - With a reference current that follows the supply by 1.67 uA/V, supply rejection is -17.2 dB at ff_hot,
       through vbs.
     - Medium
     - vbs is filtered by 1.5 MOhm and 20 pF. The datasheet states 1.67 uA/V as the most a reference may
       have.
     - The psrr bench feeds iref with that sensitivity and prints the reference's share (share_iref_db).
   * - R17
     - Each inverter amplifier is placed seven times over itself, the top-plate contact is booked as wiring
       that silicon shields, and a dummy takes the tail's junction area.
     - Medium
     - Placed once. Top plates joined beside the plates by tabs, and both biquads trimmed again. Dummies on
       islands of their own on vnw.
     - ``tests/test_layout.py`` (instances in the GDS, met4 over the plates, the dummies' terminals and
       areas), ``tests/test_node_totals.py``, LVS in ``signoff/bqa.toml`` and ``signoff/bqb.toml``.
   * - R18
     - CI took 138.5 CPU-minutes for livq alone.
     - High
     - Each transient as long as its settling needs at the step a convergence check allows, faults aimed at
       short benches (the replica-bleed fault at row idle_level from the supply bench), Icarus checks the
       model on a shorter noise record, and the tuning sweeps take fewer points.
     - ``doc/records/convergence_thd.md`` and ``doc/records/convergence_startup.md``; ``.ci/run`` under
       ``/usr/bin/time`` on a clean clone.
   * - R19
     - A 96.5 kHz tone self-modulates below the centre's 1 % drive (a line at -6 dBc in biquad B).
     - High
     - None in this generation. The damping falls with amplitude through the inverters' second harmonic and
       Cq's MOS part; in livq_fd the even order is common mode.
     - Row edge_spurs (pending, with its figures) and the known-answer cases of ``benches/spur.inc``.
   * - R20
     - The 1 % THD level at 96.5 kHz is 296.8 mV at ss_hot, where the row tests 100 kHz alone.
     - Medium
     - The thd bench prints each edge's THD at the centre's 1 % drive. The search at the edges was not
       added.
     - The thd bench's edge_lo_thd_pct and edge_hi_thd_pct.
   * - R21
     - The passband widens with level, +1.70 dB at 96.5 kHz at tt, and gain_at_level was read 500 us after
       the tone started, before it settled.
     - Medium
     - gain_at_level reads the gain after 1 ms at 100 ns. The tone.inc comment on the step comes from a
       check.
     - Row edge_gain_at_level (pending, with its figures), row gain_at_level, and
       ``doc/records/convergence_thd.md``.
   * - R22
     - The model's noise is 23 to 46 % above the noise row, and the datasheet quoted the model's dynamic range
       as the filter's.
     - Medium
     - The model's noise and 1 % level stand as stretch rows beside the transistor rows. The documents quote
       the dynamic range from the transistor rows of one run, with the model's beside it.
     - Stretch rows model_noise and model_out_1pct_thd; README and datasheet.
