* livq overload recovery

* KLU solver, as no noise analysis runs here
.options klu
.include benches/fixture.inc

* Add the overload below Vsig, in series, so that src stays the source's open-circuit voltage.
Vsig src ovl dc 1.65 ac 1 sin(1.65 0.141421 100k 1.75m)
Bov ovl 0 V = time < 100e-6 ? 0 : time < 400e-6 ? 1.5*sin(2*pi*100e3*(time - 100e-6)) : time < 700e-6 ? 1.5*sin(2*pi*200e3*(time - 400e-6)) : 0
.save v(out) v(src) v(xdut.va) v(xdut.vb) v(xdut.vg0) i(Vdd)

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc
.control
set ov_ok = 0
if $tuned = 1
  echo "overload: tuned to $f0_tuned Hz at vtune $vt_tuned V"

* run the overload, quiet and burst
* The quiet window opens 1000 us after the overload, the row's limit, so a later exit fails the row. The
* burst needs 400 us for the working check's gain, and its last 100 us are read.
  set ov_step = 200n
  let ov_t0 = 700e-6
  let ov_q1 = ov_t0 + 1000e-6
  let ov_q2 = ov_q1 + 50e-6
  let ov_b2 = ov_q2 + 400e-6
  let ov_b1 = ov_b2 - 100e-6
  set ov_t0s = "$&ov_t0"
  set ov_q1s = "$&ov_q1"
  set ov_q2s = "$&ov_q2"
  set ov_b1s = "$&ov_b1"
  set ov_b2s = "$&ov_b2"
  alter @Vsig[sin] = [ 1.65 0.141421 100k $ov_q2s ]
  tran $ov_step $ov_b2s 0 $ov_step

* read the idle current
  meas tran ov_idle avg i(Vdd) from=50e-6 to=100e-6
  set ov_idles = "$&ov_idle"

* check settling and the working filter
  set st_t0 = "$ov_t0s"
  set st_f1 = "$ov_q1s"
  set st_f2 = "$ov_q2s"
  set st_band = 0.01
  set hm_f0 = 100e3
  set hm_t1 = "$ov_b1s"
  set hm_t2 = "$ov_b2s"
  set wk_q1 = "$ov_q1s"
  set wk_q2 = "$ov_q2s"
  set wk_idle = "$ov_idles"
.endc
.include benches/settle.inc
.include benches/harm.inc
.include benches/working.inc

* print the recovery time
.control
  echo "overload: current/idle $wk_ir, va-vg0 $wk_da mV, vb-vg0 $wk_db mV, burst gain $wk_g dB, settling $st_us us, working $wk_ok"
  set ov_ok = $wk_ok
end
if $ov_ok = 1
  echo "recover_us = $st_us"
else
  echo "overload: the filter did not work again after the overload, or did not tune; no figure is printed"
end
.endc
.end
