* tune.inc known answer, flattened end

* G stops rising at vtune 0.35 V
* The centre flattens at 116.67 kHz above 0.35 V, and 100 kHz still lies at vtune 0.3 V exactly.
.param gg = {2*3.14159265358979*1e-9*1e5/0.3}
.param gq = {2*3.14159265358979*1e-9*1e4}
Vtune vtune 0 0.3
Vsig src 0 dc 0 ac 1
Rsrc src in 1k
Bin 0 v1 I = v(in)*1e-3
Bq v1 0 I = gq*v(v1)
Bi1 0 v1 I = -gg*min(v(vtune),0.35)*v(v2)
Bi2 0 v2 I = gg*min(v(vtune),0.35)*v(v1)
C1 v1 0 1n
C2 v2 0 1n
Eo out 0 v1 0 1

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
