* livq working checks after a disturbance (supply ramp, overload), included by the startup and overload
* benches after benches/settle.inc and benches/harm.inc, on the same transient plot (design review D7).
* Working means: the supply current i(Vdd) averaged over the quiet window wk_q1 to wk_q2 (s) within +-20% of
* wk_idle (A, the tuned idle current as i(Vdd) reads it); the biquad outputs xdut.va and xdut.vb averaged there
* within +-50 mV of xdut.vg0; the burst's gain h1_out/h1_src within 0 +- 1.5 dB; settle.inc's st_ok = 1.
* Outputs (variables): wk_ir (current over idle), wk_da, wk_db (mV from vg0), wk_g (dB), wk_ok (1 or 0).
.control
set wk_ok = 0
* preset the measures so that one that fails reads as a failed check, never as an old value
let wk_i = 0
let wk_va = 0
let wk_vb = 0
let wk_vg = 1
meas tran wk_i avg i(Vdd) from=$wk_q1 to=$wk_q2
meas tran wk_va avg v(xdut.va) from=$wk_q1 to=$wk_q2
meas tran wk_vb avg v(xdut.vb) from=$wk_q1 to=$wk_q2
meas tran wk_vg avg v(xdut.vg0) from=$wk_q1 to=$wk_q2
* a verdict that cannot be computed (an input missing) stays 0
let wk_okv = 0
let wk_gv = 20*log10($h1_out/$h1_src)
let wk_irv = wk_i/$wk_idle
let wk_dav = 1000*(wk_va - wk_vg)
let wk_dbv = 1000*(wk_vb - wk_vg)
let wk_okv = (wk_irv gt 0.8) and (wk_irv lt 1.2) and (abs(wk_dav) lt 50) and (abs(wk_dbv) lt 50) and (abs(wk_gv) lt 1.5) and ($st_ok eq 1)
set wk_ir = "$&wk_irv"
set wk_da = "$&wk_dav"
set wk_db = "$&wk_dbv"
set wk_g = "$&wk_gv"
set wk_ok = "$&wk_okv"
.endc
