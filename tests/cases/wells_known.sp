* wells.inc known answer

* two diffusions, 0.25 and 0.40 V over their wells at their peaks
Vw w 0 pwl(0 0 1m 1)
Ba a 0 V = v(w) + 0.25*exp(-((time-200e-6)/20e-6)^2)
Bb b 0 V = v(w) + 0.40*exp(-((time-600e-6)/20e-6)^2)
Vt t 0 0

* read the largest forward voltage
.control
set num_threads=1
set wf_pairs = ( a w b w t w )
tran 0.5u 1m 0 0.5u
.endc
.include benches/wells.inc
.control
echo "wf_ok = $wf_ok"
echo "wf_v = $wf_v"
echo "wf_at = $wf_at"
.endc
.end
