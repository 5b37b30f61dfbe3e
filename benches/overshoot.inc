* livq overshoot of the held lines
.control
set ov_ok = 0

* preset the results
* Preset them, because a failed measure keeps its old value. A line not read leaves ov_ok at 0.
set ov_vds = none
set ov_xr = none
set ov_vg0 = none
let ov_worst_v = -1000
let ov_read = 0

* take each line's final level and its largest value before it
foreach ov_net vds xr vg0
  let ov_fin = -1000
  let ov_top = -1000
  meas tran ov_fin avg v(xdut.$ov_net) from=$st_f1 to=$st_f2
  meas tran ov_top max v(xdut.$ov_net) from=0 to=$st_f1
  if (ov_fin gt -1000) and (ov_top gt -1000)
    let ov_rise = 1000*(ov_top - ov_fin)
    set ov_$ov_net = "$&ov_rise"
    let ov_read = ov_read + 1
    if ov_rise gt ov_worst_v
      let ov_worst_v = ov_rise
    end
  end
end

* pass the worst when all three were read
if ov_read = 3
  set ov_worst = "$&ov_worst_v"
  set ov_ok = 1
end
.endc
