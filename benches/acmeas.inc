* livq tuned-response measurement
.control

* sweep out over src
  ac lin 1051 40k 250k
  let m = db(v(out)/v(src))

* find the peak, the -3 dB points and the attenuation
  meas ac pk max m
  let thr = pk - 3
  meas ac f1 when m=thr rise=1
  meas ac f2 when m=thr fall=last
  meas ac g50 find m at=50k
  meas ac g200 find m at=200k

* take the centre as the geometric mean
  let f0_khz = sqrt(f1*f2)/1e3
  let bw_khz = (f2 - f1)/1e3
  let peak_db = pk
  let att50_db = pk - g50
  let att200_db = pk - g200
.endc
