* livq THD at one level
.param amp = 0.3
.csparam amp = {amp}
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1 sin(1.65 {amp} 100k)
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc
.control
set tone_f0 = 100e3
set tone_amp = "$&amp"
set tone_dc = 1.65
set tone_search = 0
.endc
.include benches/tone.inc
.control
if $tuned = 1
  let out_mv = 1e3*$h1_out/sqrt(2)
  echo "out_mv = $&out_mv"
  echo "thd_pct = $thd_pct"
end
.endc
.end
