* blk_buf known answer: ideal cells
* The follower's output is gbuf*vin + shift from rbuf, whose noise is the only one (4kT*rbuf at the output);
* it draws ibuf from vdd and presents cbi at its input.
.temp 27
.param vdd = 3.3
.param gbuf = 0.995
.param shift = -0.713
.param rbuf = 100
.param cbi = 60f
.param ibuf = 10u

.subckt livq_buf in out vdd vss vbs
Ci in vss {cbi}
Bo vss out I = (gbuf*v(in) + shift)/rbuf
Ro out vss {rbuf}
Idd vdd vss {ibuf}
.ends

* reference unit as a resistor
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b W=1 L=1 ad=0 as=0 pd=0 ps=0
Rds d s 1meg noisy=0
.ends

.include benches/blk_buf.sp
.end
