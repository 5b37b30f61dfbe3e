* livq supply idle current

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

* average the idle current, iref included, and the biquads' idle levels
  tran 100n 200u 0 100n
  meas tran idd avg i(Vdd) from=100u to=200u
  let idd_ua = -1e6*idd
  set id_t1 = 100u
  set id_t2 = 200u
.endc
.include benches/idle.inc
.control

* print the figures
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
  echo "idd_ua = $&idd_ua"
  if id_ok = 1
    echo "idle_offset_mv = $&id_off"
  else
    echo "supply: an idle level was not measured; no offset is printed"
  end
end
.endc
.end
