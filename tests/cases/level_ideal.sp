* level.inc known answer, ideal gain

* out = 1.65 + 0.5 (src - 1.65): 300 mV rms out needs 0.848528 V peak in, and the gain is -6.0206 dB
Vsig src 0 dc 1.65 ac 1 sin(1.65 0.424264 100k)
B1 out 0 V = 1.65 + 0.5*(v(src)-1.65)
R1 out 0 1k

* drive to 300 mV rms from 0.424 V peak
.control
set num_threads=1
set tuned = 1
set tone_f0 = 100e3
set tone_dc = 1.65
set level_mv = 300
set level_tol = 0.02
set level_amp = 0.424264
set level_runs = 8
.endc
.include benches/level.inc
.control
echo "level_found = $level_found"
echo "runs = $&lv_n"
echo "amp = $&lv_a"
if $level_found = 1
  echo "out_mv = $level_out_mv"
  echo "gain_db = $level_gain_db"
end
.endc
.end
