* livq settling measurement
.control
set st_ok = 0

* take the final level over st_f1 to st_f2
meas tran st_fin avg v(out) from=$st_f1 to=$st_f2
let st_hi = st_fin + $st_band
let st_lo = st_fin - $st_band

* find the last exit from the band after st_t0
let st_c1 = -1
let st_c2 = -1
meas tran st_c1 when v(out)=st_hi cross=last from=$st_t0 to=$st_f1
meas tran st_c2 when v(out)=st_lo cross=last from=$st_t0 to=$st_f1
let st_last = st_c1
if st_c2 gt st_c1
  let st_last = st_c2
end

* measure from st_t0, 0 when never outside
let st_set = 0
if st_last gt 0
  let st_set = (st_last - $st_t0)*1e6
end
set st_us = "$&st_set"
set st_final = "$&st_fin"
set st_ok = 1
.endc
