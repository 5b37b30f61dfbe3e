* livq tuning search
.control

* preset the search
set tuned = 0
set f_at_lo = -1
set f_at_hi = -1
let tn_lo = $tune_lo
let tn_hi = $tune_hi
let tn_glo = 0
let tn_ghi = 0
let tn_side = 0
let tn_n = 0
let tn_v = tn_lo
let tn_fail = 0
let tn_done = 0

* try both ends, then regula falsi
while tn_done = 0
  if tn_n = 0
    let tn_v = tn_lo
  end
  if tn_n = 1
    let tn_v = tn_hi
  end
  if tn_n gt 1
    let tn_v = (tn_lo*tn_ghi - tn_hi*tn_glo)/(tn_ghi - tn_glo)
  end

* measure the centre out over src
  set tn_vs = "$&tn_v"
  setplot const
  alter Vtune dc = $tn_vs
  ac dec 150 15k 500k
  let tn_m = db(v(out)/v(src))
* Preset each measure before reading it, because a failed meas keeps its old value.
  let tn_pk = -1000
  let tn_f1 = -1
  let tn_f2 = -1
  meas ac tn_pk max tn_m
  let tn_thr = tn_pk - 3
  meas ac tn_f1 when tn_m=tn_thr rise=1
  meas ac tn_f2 when tn_m=tn_thr fall=last
  let tn_ok = (tn_f1 gt 0) and (tn_f2 gt tn_f1) and (tn_pk gt -100)
  let tn_f = sqrt(abs(tn_f1*tn_f2))
  set tn_fs = "$&tn_f"
  set tn_oks = "$&tn_ok"
  set tn_plot = $curplot
  setplot const
  destroy $tn_plot
  if $tn_oks = 0
    echo "tune: measure failed at vtune = $tn_vs"
    let tn_fail = 1
    let tn_g = 0
  else
    let tn_g = $tn_fs - $tune_target
  end

* keep the ends, which must bracket the target
  if tn_n = 0
    if $tn_oks = 1
      set f_at_lo = "$tn_fs"
    end
    let tn_glo = tn_g
  end
  if tn_n = 1
    if $tn_oks = 1
      set f_at_hi = "$tn_fs"
    end
    let tn_ghi = tn_g
    if tn_glo*tn_ghi ge 0
      echo "tune: target not bracketed by the Vtune range"
      let tn_fail = 1
    end
  end

* stop within tune_tol, else halve the stale end's value (Illinois)
  if tn_n gt 1
    if abs(tn_g) le $tune_tol
      set tuned = 1
      set vt_tuned = "$tn_vs"
      set f0_tuned = "$tn_fs"
      let tn_done = 1
    else
      if tn_g*tn_ghi gt 0
        let tn_hi = tn_v
        let tn_ghi = tn_g
        if tn_side = 1
          let tn_glo = tn_glo/2
        end
        let tn_side = 1
      else
        let tn_lo = tn_v
        let tn_glo = tn_g
        if tn_side = -1
          let tn_ghi = tn_ghi/2
        end
        let tn_side = -1
      end
    end
  end

* stop after 12 runs or a failure
  let tn_n = tn_n + 1
  if tn_fail = 1
    let tn_done = 1
  end
  if tn_n ge 12
    let tn_done = 1
  end
end

* leave vtune at the tuned value
if $tuned = 0
  echo "tune: no convergence; no figure is printed"
else
  alter Vtune dc = $vt_tuned
end
.endc
