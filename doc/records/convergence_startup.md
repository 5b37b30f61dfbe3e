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

STEP_TABLE

## Startup, burst length

The working check needs the burst's gain within 1.5 dB, read over the burst's last 100 us. At ff_cold, with
the largest gain, the deck's `let su_burst` line set to 300, 400 and 700 us (step 250 ns) gives:

BURST_TABLE

## Overload, time step

The least margin of recover_us is at ff_cold (451 us against 1000 us). The deck comes from

    signoff sim signoff/livq.toml overload --corner ff_cold --samples 0 --out build/sim/overload_ff_cold

and each step is set in its `set ov_step` line (`run.sp` in the run's folder).

OVERLOAD_TABLE

## Lengths

The quiet window starts 1000 us after the ramp or the overload, the rows' limit, and its 50 us average sets
the final level. The settling time is the last exit from 10 mV of that level after the disturbance, so an
output that leaves its band later than 1000 us reads at least 1000 us and fails the row.
