* livq gain_at_level 100 kHz gain at 300 mV rms out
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

* drive the output to 300 mV rms within 2 %, from 0.424 V peak in, in at most 8 runs
.control
set tone_f0 = 100e3
set tone_dc = 1.65
set level_mv = 300
set level_tol = 0.02
set level_amp = 0.424264
set level_runs = 8
.endc
.include benches/level.inc

* print the figures
.control
if $level_found = 1
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
  echo "out_mv = $level_out_mv"
  echo "gain_db = $level_gain_db"
else
  echo "gain_at_level: no figure is printed"
end
.endc
.end
