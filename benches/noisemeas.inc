* livq output-noise measurement
.control

* integrate 1 kHz to 1 MHz
* Keep the default sparse solver, because KLU breaks .noise.
  noise v(out) Vsig dec 100 1k 1meg
  let vn_uv = onoise_total*1e6
  set vn_s = "$&vn_uv"

* read the spot noise at 100 kHz
* Read it by index (point 200), because meas does not run on a noise plot.
  setplot noise1
  let en_nv = onoise_spectrum[200]*1e9
  let en_f = frequency[200]
  set en_s = "$&en_nv"
  echo "noise: spot noise read at $&en_f Hz"

* Refuse zero noise, because ngspice reads a missing output node as ground.
  set nm_ok = 0
  if ($vn_s gt 0) and ($en_s gt 0)
    set nm_ok = 1
  else
    echo "noise: zero output noise (no output node?); no figure is printed"
  end
.endc
