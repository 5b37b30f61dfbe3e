* livq ac tuned response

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

* measure the tuned response
.control
if $tuned = 1
.endc
.include benches/acmeas.inc

* print the figures
.control
  echo "f0_khz = $&f0_khz"
  echo "bw_khz = $&bw_khz"
  echo "peak_db = $&peak_db"
  echo "att50_db = $&att50_db"
  echo "att200_db = $&att200_db"
  echo "vtune_v = $vt_tuned"
end
.endc
.end
