# Time step and lengths of the startup and overload benches

Each check below reruns the deck that `signoff sim` wrote for one corner, with one setting changed, at the
corner where the figure has the least margin. The circuit is the schematic with both biquads extracted (C
only). A setting is kept when it moves every figure by less than a tenth of that figure's margin to its row,
against the finest run. Commands run from the project's root.

## Startup, time step

The least margin of settle_us and well_forward_v is at ss_cold (666 us against 1000 us, 0.148 V against
0.3 V), and of the burst gain at ff_cold (+0.45 dB against 1.5 dB). The decks come from

    signoff sim signoff/livq.toml startup --corner ss_cold --samples 0 --out build/sim/startup_ss_cold
    signoff sim signoff/livq.toml startup --corner ff_cold --samples 0 --out build/sim/startup_ff_cold

and each step is set in the deck's `set su_step` line, for example

    cd build/sim/startup_ss_cold/spec/startup/ss_cold
    sed 's/^set su_step = 250n/set su_step = 100n/' startup.cir > step_100n.cir
    SPICE_USERINIT_DIR=../../../spice ngspice -b step_100n.cir > step_100n.log

| corner | step | settle_us | well_forward_v | vds_overshoot_mv | burst gain, 10 us ramp (dB) | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| ss_cold | 100 ns | 665.85 | 0.14903 | 24.422 | +0.358 | 149 |
| ss_cold | 250 ns | 666.38 | 0.14849 | 24.419 | +0.353 | |
| ss_cold | 500 ns | 668.01 | 0.14798 | 24.386 | +0.333 | 46 |
| ss_cold | 1 us | none (the ramp's line reads 677.92) | 0.14664 | 24.383 | -2.250, fails the working check | 38 |
| ff_cold | 100 ns | 589.26 | 0.14301 | 28.562 | +0.459 | 163 |
| ff_cold | 250 ns | 580.23 | 0.14231 | 28.556 | +0.454 | |
| ff_cold | 500 ns | 591.02 | 0.14218 | 28.530 | +0.437 | 51 |

A tenth of each margin is 33 us for settle_us, 15 mV for well_forward_v, 7.6 mV for vds_overshoot_mv and
0.10 dB for the burst gain. Against 100 ns, 500 ns moves them by at most 2.2 us, 1.1 mV, 0.04 mV and 0.025 dB.
At 1 us the burst's 10 points a period lose 2.6 dB, so the bench runs at 500 ns.

## Startup, burst length

The working check needs the burst's gain within 1.5 dB, read over the burst's last 100 us. At ff_cold, with
the largest gain, the deck's `let su_burst` line set to 300, 400 and 700 us (step 250 ns) gives:

| burst | burst gain, 10 us ramp (dB) | burst gain, 1 ms ramp (dB) |
|---|---|---|
| 300 us | +0.704 | +0.703 |
| 400 us | +0.454 | +0.452 |
| 700 us | +0.431 | +0.430 |

Against 700 us, 400 us moves the gain by 0.022 dB and 300 us by 0.27 dB, so the burst lasts 400 us.

## Overload, time step

The least margin of recover_us is at ff_cold (451 us against 1000 us). The deck comes from

    signoff sim signoff/livq.toml overload --corner ff_cold --samples 0 --out build/sim/overload_ff_cold

and each step is set in its `set ov_step` line (`run.sp` in the run's folder).

| step | recover_us | burst gain (dB) | ngspice CPU (s) |
|---|---|---|---|
| 50 ns | 430.86 | +0.459 | 156 |
| 100 ns | 451.08 | +0.457 | |
| 200 ns | 441.68 | +0.454 | 52 |
| 300 ns | 136.32 | +0.454 | 37 |
| 500 ns | 116.54 | +0.433 | 33 |

A tenth of the margin is 57 us. Against 50 ns, 200 ns moves recover_us by 11 us, while 300 ns moves it by
295 us and 500 ns by 314 us, as the coarse step damps the ringing that last leaves the 10 mV band. The bench
runs at 200 ns.

## Lengths

The quiet window starts 1000 us after the ramp or the overload, the rows' limit, and its 50 us average sets
the final level. The settling time is the last exit from 10 mV of that level after the disturbance, so an
output that leaves its band later than 1000 us reads at least 1000 us and fails the row.
