* tune.inc known answer, failing measure

* output a flat copy of the input
* With no peak and no -3 dB points every measure fails, and the search must end untuned.
.param gg = {2*3.14159265358979*1e-9*1e5/0.3}
.param gq = {2*3.14159265358979*1e-9*1e4}
Vtune vtune 0 0.3
Vsig src 0 dc 0 ac 1
Rsrc src in 1k
Bin 0 v1 I = v(in)*1e-3
Bq v1 0 I = gq*v(v1)
Bi1 0 v1 I = -gg*v(vtune)*v(v2)
Bi2 0 v2 I = gg*v(vtune)*v(v1)
C1 v1 0 1n
C2 v2 0 1n
Eo out 0 in 0 0.5

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc

* print the search's results
.control
echo "tuned = $tuned"
if $tuned = 1
  echo "vt_tuned = $vt_tuned"
  echo "f0_tuned = $f0_tuned"
end
echo "f_at_lo = $f_at_lo"
echo "f_at_hi = $f_at_hi"
.endc
.end
