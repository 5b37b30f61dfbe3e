* acmeas.inc known answer

* ideal bandpass, 100 kHz, Q 10, peak 6.021 dB
* The 10 kHz band puts 50 and 200 kHz at 1/sqrt(226) of the peak, 23.541 dB below it.
.param gg = {2*3.14159265358979*1e-9*1e5}
.param gq = {2*3.14159265358979*1e-9*1e4}
Vsig src 0 dc 0 ac 1
Bin 0 v1 I = 2*gq*v(src)
Bq v1 0 I = gq*v(v1)
Bi1 0 v1 I = -gg*v(v2)
Bi2 0 v2 I = gg*v(v1)
C1 v1 0 1n
C2 v2 0 1n
Eo out 0 v1 0 1

* measure and print
.control
set num_threads=1
.endc
.include benches/acmeas.inc
.control
echo "f0_khz = $&f0_khz"
echo "bw_khz = $&bw_khz"
echo "peak_db = $&peak_db"
echo "att50_db = $&att50_db"
echo "att200_db = $&att200_db"
.endc
.end
