* loopgain.inc known answers
Vtune vtune 0 0

* loop t1, gain 500, poles 1 kHz and 1 MHz (65.65 deg at 455.2 kHz)
E1 e1 0 f1 0 -1000
R1 e1 a_t1 1k
Vp_t1 b_t1 a_t1 dc 0 ac 0
Ip_t1 0 a_t1 dc 0 ac 0
RL1 b_t1 0 1k
CL1 b_t1 0 318.31n
Gs1 f1 0 b_t1 0 -1m
Rf1 f1 0 1k
Cf1 f1 0 159.155p

* loop t2, second pole 3 MHz (80.77 deg at 493.4 kHz)
E2 e2 0 f2 0 -1000
R2 e2 a_t2 1k
Vp_t2 b_t2 a_t2 dc 0 ac 0
Ip_t2 0 a_t2 dc 0 ac 0
RL2 b_t2 0 1k
CL2 b_t2 0 318.31n
Gs2 f2 0 b_t2 0 -1m
Rf2 f2 0 1k
Cf2 f2 0 53.052p

* loop t3, t1 with the driver's sign swapped
E3 e3 0 f3 0 1000
R3 e3 a_t3 1k
Vp_t3 b_t3 a_t3 dc 0 ac 0
Ip_t3 0 a_t3 dc 0 ac 0
RL3 b_t3 0 1k
CL3 b_t3 0 318.31n
Gs3 f3 0 b_t3 0 -1m
Rf3 f3 0 1k
Cf3 f3 0 159.155p

* measure t1 and t2
.control
set num_threads=1
set lg_list = ( t1 t2 )
set lg_vtunes = ( 0 )
.endc
.include benches/loopgain.inc
.control
echo "lg_ok = $lg_ok"
echo "lg_min = $lg_min"
.endc
.end
