* spur.inc known answer

* 0.5 V peak tone at 96.5 kHz, a line 9 kHz below it at -40 dBc, a second line and a 193 kHz harmonic
Vsig src 0 sin(1.65 0.25 96.5k)
B1 out 0 V = 1.0 + 0.5*sin(2*pi*96.5e3*time) + 0.005*sin(2*pi*87.5e3*time+0.7) + 0*sin(2*pi*105.5e3*time+2.1) + 0*sin(2*pi*193e3*time+0.4)
R1 out 0 1k

* analyse 97 periods after 300 us
.control
set num_threads=1
tran 100n 1.31e-3 0 100n
set sp_f0 = 96.5e3
set sp_t1 = 300e-6
let sp_end = 300e-6 + 97/96.5e3
set sp_t2 = "$&sp_end"
set sp_flo = 50e3
set sp_fhi = 200e3
.endc
.include benches/spur.inc
.control
if $?spur_dbc
  echo "spur_dbc = $spur_dbc"
  echo "spur_hz = $spur_hz"
end
.endc
.end
