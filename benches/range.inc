* livq tuning range check
.control

* tune to 100 kHz, keeping both ends
set tune_target = 100e3
.endc
.include benches/tune.inc
.control
set rg_lo = $f_at_lo
set rg_hi = $f_at_hi
set rg_works = 1
if $tuned = 1
  echo "vtune_100k_v = $vt_tuned"
end

* tune to 90 and 112 kHz and check the passband
foreach rg_target 90e3 112e3
  set tune_target = $rg_target
.endc
.include benches/tune.inc
.control
  set rg_oks = 0
  if $tuned = 1
    ac lin 3001 40k 250k
    let rg_m = db(v(out)/v(src))
    let rg_pk = -1000
    let rg_f1 = -1
    let rg_f2 = -1
    meas ac rg_pk max rg_m
    let rg_thr = rg_pk - 3
    meas ac rg_f1 when rg_m=rg_thr rise=1
    meas ac rg_f2 when rg_m=rg_thr fall=last
    let rg_f0 = sqrt(abs(rg_f1*rg_f2))
    let rg_bw = (rg_f2 - rg_f1)/rg_f0
    let rg_ok = (rg_f1 gt 0) and (rg_f2 gt rg_f1) and (abs(rg_pk) le 1.5) and (rg_bw ge 0.06) and (rg_bw le 0.08)
    let rg_pct = 100*rg_bw
    set rg_oks = "$&rg_ok"
    echo "range: at $rg_target Hz, vtune $vt_tuned V: peak $&rg_pk dB, bandwidth $&rg_pct % of the centre"
    set rg_plot = $curplot
    setplot const
    destroy $rg_plot
  else
    echo "range: the filter does not tune to $rg_target Hz"
  end
  if $rg_oks = 0
    set rg_works = 0
  end
end

* print the ends only for a working filter
* A filter that tunes to both ends but dies near one must print no range.
if $rg_works = 1
  if $rg_lo gt 0
    let rg_x = $rg_lo/1e3
    echo "f_low_khz = $&rg_x"
  end
  if $rg_hi gt 0
    let rg_x = $rg_hi/1e3
    echo "f_high_khz = $&rg_x"
  end
else
  echo "range: the filter does not work at 90 or 112 kHz; no range is printed"
end
.endc
