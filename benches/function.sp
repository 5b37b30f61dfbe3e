* livq function 100 mV rms tone

* KLU solver, as no noise analysis runs here
.options klu
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1 sin(1.65 0.141421 100k)

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc

* pass the tone
.control
set tone_f0 = 100e3
set tone_amp = 0.141421
set tone_dc = 1.65
set tone_search = 0
.endc
.include benches/tone.inc

* print the gain
.control
if $tuned = 1
  let gain_db = 20*log10($h1_out/$h1_src)
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
  echo "gain_db = $&gain_db"
  echo "thd_at_100mv_pct = $thd_pct"
end
.endc
.end
