* rejection.inc known answer

* ideal bandpass from vdd to out, 100 kHz, Q 10, gain 0.1 at its centre (-20 dB)
.param gg = {2*3.14159265358979*1e-9*1e5}
.param gq = {2*3.14159265358979*1e-9*1e4}
Vdd vdd 0 dc 3.3 ac 1
Bin 0 v1 I = 0.1*gq*v(vdd)
Bq v1 0 I = gq*v(v1)
Bi1 0 v1 I = -gg*v(v2)
Bi2 0 v2 I = gg*v(v1)
C1 v1 0 1n
C2 v2 0 1n
Eo out 0 v1 0 1

* measure at a centre of 100 kHz and print
.control
set num_threads=1
set f0_tuned = 100e3
set rj_lo = 96.5e3
set rj_hi = 103.5e3
.endc
.include benches/rejection.inc
.control
if rj_ok = 1
  echo "centre_db = $&rj_centre"
  echo "max_db = $&rj_max"
  echo "max_hz = $&rj_fmax"
  echo "band_db = $&rj_band"
  echo "band_hz = $&rj_fband"
else
  echo "rejection: a measure failed"
end
.endc
.end
