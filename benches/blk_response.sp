* livq blk_response: tuned response for the plot
* Writes the gain from src to out, 20 to 500 kHz, to response.txt and 85 to 115 kHz to passband.txt in the
* run's folder, for doc/make_plots.py.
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
