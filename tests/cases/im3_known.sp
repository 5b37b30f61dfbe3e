* im3.inc known answer

* tones of 0.3 V peak; products 40 and 60 dB below them
B1 out 0 V = 1.0 + 0.3*sin(2*pi*98.5e3*time) + 0.3*sin(2*pi*101.5e3*time+0.4) + 0.003*sin(2*pi*95.5e3*time+1) + 0.0003*cos(2*pi*104.5e3*time)
R1 out 0 1k

* analyse the last 2 ms of a 3 ms run
.control
set num_threads=1
set tuned = 1
let t1 = 1e-3
tran 20n 3m 1m 20n
.endc
.include benches/sweep/im3.inc
.end
