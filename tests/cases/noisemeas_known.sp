* noisemeas.inc known answer
.temp 27

* 1 kOhm at 27 C through a unity buffer
* Over 1 kHz to 1 MHz it gives 4.0682 uV rms, and its spot noise is 4.0703 nV/rtHz.
Vsig src 0 dc 0 ac 1
R1 src n 1k
Rg n 0 1e12
Eo out 0 n 0 1

* measure and print
.control
set num_threads=1
.endc
.include benches/noisemeas.inc
.control
if $nm_ok = 1
  echo "vn_uv = $vn_s"
  echo "en_nv = $en_s"
end
.endc
.end
