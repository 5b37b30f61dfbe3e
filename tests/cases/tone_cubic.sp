* tone.inc known answer, cubic output

* out = x + c*x^3, c = 0.064433
* THD is 1 % at 0.8 V peak in, where the output fundamental is 0.824742 V peak (583.18 mV rms).
Vsig src 0 dc 1.65 ac 1 sin(1.65 0.6 100k)
B1 out 0 V = 1.65 + (v(src)-1.65) + 0.064433*(v(src)-1.65)*(v(src)-1.65)*(v(src)-1.65)
R1 out 0 1k

* inner nets, twice the cubic and half the output
B2 dbl 0 V = 1.65 + (v(src)-1.65) + 0.128866*(v(src)-1.65)*(v(src)-1.65)*(v(src)-1.65)
B3 half 0 V = 1.65 + 0.5*(v(out)-1.65)

* search from 0.6 V peak
.control
set num_threads=1
set tuned = 1
set tone_f0 = 100e3
set tone_amp = 0.6
set tone_dc = 1.65
set tone_search = 1
set tone_nets = ( dbl half )
.endc
.include benches/tone.inc
.control
echo "tone_found = $tone_found"
if $tone_found = 1
  echo "out1pct_mv = $out1pct_mv"
  echo "amp_lo = $&th_alo"
  echo "thd_lo_pct = $&th_tlo"
  echo "runs = $&th_n"
  if $?tone_nets_thd
    echo "thd_net_1 = $tone_nets_thd[1]"
    echo "thd_net_2 = $tone_nets_thd[2]"
  end
end
echo "thd_pct = $thd_pct"
echo "h1_out = $h1_out"
echo "h1_src = $h1_src"
.endc
.end
