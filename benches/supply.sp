* livq supply idle current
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

* average the idle current, iref included
  tran 100n 200u 0 100n
  meas tran idd avg i(Vdd) from=100u to=200u
  let idd_ua = -1e6*idd

* print the figures
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
