* livq gain_at_level 100 kHz gain at 300 mV rms out

* KLU solver, as no noise analysis runs here
.options klu
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1 sin(1.65 0.424264 100k)

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc

* steer the output to 300 mV rms within 4 % with short runs, from 0.424 V peak in, in at most 8 runs
* The first step takes the gain's rise with level at tt, a log-log slope of 1.6.
* A 500 us settle at 200 ns reads the gain 0.55 dB low at ff_cold, so these runs only aim the settled ones.
.control
set tone_f0 = 100e3
set tone_dc = 1.65
set tone_settle = 500e-6
set tone_step = 200n
set level_mv = 300
set level_tol = 0.04
set level_amp = 0.424264
set level_runs = 8
set level_slope = 1.6
.endc
.include benches/level.inc

* read the gain settled, from the steered drive and slope, 1 ms settled at 100 ns, in at most 4 runs
* At ff_cold the gain rises with a 220 us time constant long after the envelope settles. It reads 2.737 dB after
* 2 ms at 50 ns, 2.676 after 1.2 ms and 2.625 after 0.9 ms at 100 ns, and 2.478 after 1 ms at 200 ns.
.control
set gl_steered = $level_found
if $level_found = 1
  set level_amp = "$&lv_a"
  set tone_settle = 1000e-6
  set tone_step = 100n
  set level_tol = 0.02
  set level_runs = 4
.endc
.include benches/level.inc
.control
end
.endc

* print the figures
.control
if ($gl_steered = 1) and ($level_found = 1)
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
  echo "out_mv = $level_out_mv"
  echo "gain_db = $level_gain_db"
else
  echo "gain_at_level: no figure is printed"
end
.endc
.end
