* livq block bench (no row): the tuned response for the datasheet's plot. Tunes to 100 kHz (benches/tune.inc),
* then writes gain (dB, from the source's open-circuit voltage to the output pin) against frequency, 20 kHz to
* 500 kHz, to response.txt, and 85 to 115 kHz on a linear grid to passband.txt, in the run's folder
* (doc/make_plots.py reads them). Prints f0_khz.
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc
.control
if $tuned = 1
  ac dec 200 20k 500k
  let gain_db = db(v(out)/v(src))
  wrdata response.txt gain_db
  ac lin 601 85k 115k
  let gain_db = db(v(out)/v(src))
  wrdata passband.txt gain_db
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
end
.endc
.end
