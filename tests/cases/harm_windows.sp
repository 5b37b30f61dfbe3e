* harm.inc known answer, windows on the time grid

* 0.5 V peak cosine, 4 and 3 mV harmonics (THD 1.000 %)
Vsig src 0 sin(0 0.25 100k)
B1 out 0 V = 1.0 + 0.5*cos(2*pi*100e3*time) + 0.004*sin(2*pi*200e3*time+0.3) + 0.003*cos(2*pi*300e3*time)
R1 out 0 1k

* analyse twelve windows of 100 us, some ending exactly on a sample
.control
set num_threads=1
tran 20n 1300u 0 20n
let k = 1
.endc
.control
while k le 12
  let t1 = k*100e-6
  let t2 = t1 + 100e-6
  set hm_f0 = 100e3
  set hm_t1 = "$&t1"
  set hm_t2 = "$&t2"
.endc
.include benches/harm.inc
.control
  echo "thd_pct_$&k = $thd_pct"
  let k = k + 1
end
.endc
.end
