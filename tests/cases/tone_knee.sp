* tone.inc known answer, sharp knee

* out = x + 0.02 x^3 - knee (|x| - 0.45)^3 sgn(x) above 0.45 V
* knee 20: THD 0.08 % at 0.4 V peak, 0.13 % at 0.5 V and 4.3 % at 0.6 V. It is 1 % at 0.542589 V peak in,
* where the output fundamental is 381.600 mV rms (harmonics 2 to 9).
* knee 2000: THD 0.10 % at 0.45 V peak and 0.91 % at 0.47 V, and the output folds back above. It is 1 % at
* 0.470567 V peak in, 331.737 mV rms out.
.param knee = 20
Vsig src 0 dc 1.65 ac 1 sin(1.65 0.4 100k)
Bx x 0 V = v(src) - 1.65
Bd d 0 V = max(abs(v(x)) - 0.45, 0)
B1 out 0 V = 1.65 + v(x) + 0.02*v(x)*v(x)*v(x) - knee*sgn(v(x))*v(d)*v(d)*v(d)
R1 out 0 1k

* search from 0.4 V peak
.control
set num_threads=1
set tuned = 1
set tone_f0 = 100e3
set tone_amp = 0.4
set tone_dc = 1.65
set tone_search = 1
.endc
.include benches/tone.inc
.control
echo "tone_found = $tone_found"
if $tone_found = 1
  echo "out1pct_mv = $out1pct_mv"
  echo "thd_lo_pct = $&th_tlo"
  echo "runs = $&th_n"
end
.endc
.end
