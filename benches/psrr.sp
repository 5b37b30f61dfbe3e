* livq psrr supply and vtune to output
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

* ripple on vdd alone
  alter @Vsig[acmag] = 0
  alter @Vdd[acmag] = 1
.endc
.include benches/rejection.inc
.control
  let ps_ok = rj_ok
  let vdd_centre_db = rj_centre
  let vdd_max_db = rj_max
  let vdd_max_khz = rj_fmax/1e3

* ripple on vtune alone
  alter @Vdd[acmag] = 0
  alter @Vtune[acmag] = 1
.endc
.include benches/rejection.inc
.control
  let ps_ok = ps_ok and rj_ok
  let vtune_centre_db = rj_centre
  let vtune_max_db = rj_max
  let vtune_max_khz = rj_fmax/1e3

* print the figures, none when a measure failed
if ps_ok = 0
  echo "psrr: a rejection measure failed; no figure is printed"
else
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
  echo "psrr_centre_db = $&vdd_centre_db"
  echo "psrr_max_db = $&vdd_max_db"
  echo "psrr_max_khz = $&vdd_max_khz"
  echo "vtune_centre_db = $&vtune_centre_db"
  echo "vtune_max_db = $&vtune_max_db"
  echo "vtune_max_khz = $&vtune_max_khz"
end
else
  echo "psrr: not tuned; no figure is printed"
end
.endc
.end
