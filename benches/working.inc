* livq working checks after a disturbance
.control
set wk_ok = 0

* preset the measures
* Preset them so that a failed measure reads as a failed check, never as an old value.
let wk_i = 0
let wk_va = 0
let wk_vb = 0
let wk_vg = 1

* average current and levels over the quiet window
meas tran wk_i avg i(Vdd) from=$wk_q1 to=$wk_q2
meas tran wk_va avg v(xdut.va) from=$wk_q1 to=$wk_q2
meas tran wk_vb avg v(xdut.vb) from=$wk_q1 to=$wk_q2
meas tran wk_vg avg v(xdut.vg0) from=$wk_q1 to=$wk_q2

* judge current, levels and burst gain
* A verdict that cannot be computed (an input missing) stays 0. A sound filter idles its biquad outputs 8 to
* 14 mV from vg0, and a replica without its bleed puts them 40 to 58 mV below while the filter still tunes, so
* the levels must lie within 30 mV.
let wk_okv = 0
let wk_gv = 20*log10($h1_out/$h1_src)
let wk_irv = wk_i/$wk_idle
let wk_dav = 1000*(wk_va - wk_vg)
let wk_dbv = 1000*(wk_vb - wk_vg)
let wk_okv = (wk_irv gt 0.8) and (wk_irv lt 1.2) and (abs(wk_dav) lt 30) and (abs(wk_dbv) lt 30) and (abs(wk_gv) lt 1.5) and ($st_ok eq 1)
set wk_ir = "$&wk_irv"
set wk_da = "$&wk_dav"
set wk_db = "$&wk_dbv"
set wk_g = "$&wk_gv"
set wk_ok = "$&wk_okv"
.endc
