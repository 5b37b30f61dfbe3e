* settle.inc known answer

* rise to 1 V with 100 us after a ramp ending at 10 us
* The output stays within 10 mV of 1 V from 100 us * ln(100) = 460.517 us after the ramp's end.
B1 out 0 V = time < 10e-6 ? 0 : 1 - exp(-(time-10e-6)/100e-6)
R1 out 0 1k

* settle into 10 mV
.control
set num_threads=1
tran 0.1u 2m 0 0.5u
set st_t0 = 10e-6
set st_f1 = 1.8e-3
set st_f2 = 2e-3
set st_band = 0.01
.endc
.include benches/settle.inc
.control
echo "st_ok = $st_ok"
echo "st_us = $st_us"
echo "st_final = $st_final"
.endc
.end
