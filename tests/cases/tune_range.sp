* range.inc known answer

* ideal gm-C bandpass, Q 14.29, 0 dB peak
* The centre follows vtune (100 kHz at 0.3 V), so the ends of 0.10 to 0.60 V lie at 33.33 and 200 kHz.
.param gg = {2*3.14159265358979*1e-9*1e5/0.3}
.param qlo = 14.29
.param qhi = 14.29
.param qedge = 0.5
Vtune vtune 0 0.3
Vsig src 0 dc 0 ac 1
Rsrc src in 1k
Bq v1 0 I = gg*v(vtune)/(v(vtune) < qedge ? qlo : qhi)*v(v1)
Bin 0 v1 I = gg*v(vtune)/(v(vtune) < qedge ? qlo : qhi)*v(in)
Bi1 0 v1 I = -gg*v(vtune)*v(v2)
Bi2 0 v2 I = gg*v(vtune)*v(v1)
C1 v1 0 1n
C2 v2 0 1n
Eo out 0 v1 0 1

* check the range
.control
set num_threads=1
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/range.inc
.end
