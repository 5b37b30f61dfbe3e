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
  let rj_band = rj_m - 1000*(real(frequency) lt 10e3)
  let rj_max = vecmax(rj_band)
  let rj_fmax = vecmax(real(frequency)*(rj_band ge rj_max))

* keep the figures in the const plot
  set rj_cs = "$&rj_centre"
  set rj_ms = "$&rj_max"
  set rj_fs = "$&rj_fmax"
  set rj_plot = $curplot
  setplot const
  destroy $rj_plot
  let rj_centre = $rj_cs
  let rj_max = $rj_ms
  let rj_fmax = $rj_fs
  let rj_ok = (rj_centre gt -999) and (rj_max gt -999) and (rj_fmax gt 0)
.endc
