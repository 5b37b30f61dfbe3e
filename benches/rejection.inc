* livq rejection measurement
.control

* sweep the source's ac path to out
  ac dec 200 1k 1meg
  let rj_m = db(v(out))

* preset, then read the centre and the largest gain above 10 kHz
  let rj_centre = -1000
  let rj_max = -1000
  let rj_fmax = -1
  meas ac rj_centre find rj_m at=$f0_tuned
  let rj_wide = rj_m - 1000*(real(frequency) lt 10e3)
  let rj_max = vecmax(rj_wide)
  let rj_fmax = vecmax(real(frequency)*(rj_wide ge rj_max))
  set rj_cs = "$&rj_centre"
  set rj_ms = "$&rj_max"
  set rj_fs = "$&rj_fmax"
  set rj_plot = $curplot
  setplot const
  destroy $rj_plot

* sweep the passband, rj_lo to rj_hi, in 100 Hz steps
  let rj_n = 1 + floor(($rj_hi - $rj_lo)/100 + 0.5)
  set rj_ns = "$&rj_n"
  ac lin $rj_ns $rj_lo $rj_hi
  let rj_band = -1000
  let rj_fband = -1
  let rj_b = db(v(out))
  let rj_band = vecmax(rj_b)
  let rj_fband = vecmax(real(frequency)*(rj_b ge rj_band))
  set rj_bs = "$&rj_band"
  set rj_fbs = "$&rj_fband"
  set rj_plot = $curplot
  setplot const
  destroy $rj_plot

* keep the figures in the const plot
  let rj_centre = $rj_cs
  let rj_max = $rj_ms
  let rj_fmax = $rj_fs
  let rj_band = $rj_bs
  let rj_fband = $rj_fbs
  let rj_ok = (rj_centre gt -999) and (rj_max gt -999) and (rj_fmax gt 0) and (rj_band gt -999) and (rj_fband ge $rj_lo)
.endc
