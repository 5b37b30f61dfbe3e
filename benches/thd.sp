* livq thd output at 1 % THD
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1 sin(1.65 0.4 100k)

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc

* search for 1 % THD from 0.4 V peak
.control
set tone_f0 = 100e3
set tone_amp = 0.4
set tone_dc = 1.65
set tone_search = 1
set tone_nets = ( xdut.xa.vi xdut.xb.vi xdut.va xdut.vb )
.endc
.include benches/tone.inc

* print the figures
.control
if $tone_found = 1
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
  echo "out_mv = $out1pct_mv"
  if $?tone_nets_thd
    echo "thd_vi_a_pct = $tone_nets_thd[1]"
    echo "thd_vi_b_pct = $tone_nets_thd[2]"
    echo "thd_va_pct = $tone_nets_thd[3]"
    echo "thd_vb_pct = $tone_nets_thd[4]"
  else
    echo "thd: no THD inside the biquads is printed"
  end
else
  echo "thd: no figure is printed"
end
.endc
.end
