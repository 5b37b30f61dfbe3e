* livq blk_response tuned response for the plot

* KLU solver, as no noise analysis runs here
.options klu
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1

* tune to 100 kHz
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

* write the response and the passband
  ac dec 200 20k 500k
  let gain_db = db(v(out)/v(src))
  wrdata response.txt gain_db
  ac lin 601 85k 115k
  let gain_db = db(v(out)/v(src))
  wrdata passband.txt gain_db

* print the centre
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
end
.endc
.end
