* im3_nodes.inc known answer

* va: tones of 0.3 V peak, products 40 and 60 dB below them, a 197 kHz harmonic
Bva va 0 V = 1.0 + 0.3*cos(2*pi*98.5e3*time) + 0.3*cos(2*pi*101.5e3*time+0.4)
+ + 0.003*cos(2*pi*95.5e3*time+1) + 0.0003*cos(2*pi*104.5e3*time-0.7) + 0.01*cos(2*pi*197e3*time)
Rva va 0 1k

* out: va's products through 2 at +0.5 rad and 1.5 at -0.3 rad, plus products of its own
* lower: 6 mV carried and 4 mV own in quadrature, 7.2111 mV (-30.798 dBc), shares 83.205 and 55.470 %
* upper: 0.45 mV carried and 0.9 mV own in antiphase, 0.45 mV (-54.895 dBc), shares 100 and 200 %
Bout out 0 V = 1.2 + 0.25*cos(2*pi*98.5e3*time+0.2) + 0.25*cos(2*pi*101.5e3*time+0.6)
+ + 0.006*cos(2*pi*95.5e3*time+1.5) - 0.004*sin(2*pi*95.5e3*time+1.5)
+ + 0.00045*cos(2*pi*104.5e3*time-1.0) - 0.0009*cos(2*pi*104.5e3*time-1.0)
Rout out 0 1k

* analyse 0.5 to 1.5 ms
.control
set num_threads=1
tran 50n 1.5m 0.5m 50n
set im_t1 = 0.5e-3
set im_t2 = 1.5e-3
set im_nets = ( va out )
set im_names = ( a_out out )
set im_from = 1
set im_to = 2
set im_gain_lo_re = 1.755165
set im_gain_lo_im = 0.958851
set im_gain_hi_re = 1.433005
set im_gain_hi_im = -0.443280
.endc
.include benches/sweep/im3_nodes.inc
.end
