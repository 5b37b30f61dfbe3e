* working.inc known answer

* draw 110 uA against an idle 100 uA
Vdd vdd 0 3.3
Rload vdd 0 30k

* hold the outputs 25 mV above and 20 mV below vg0
.subckt levels
Vvg0 vg0 0 1.6
Vva va 0 1.625
Vvb vb 0 1.58
.ends levels
XDUT levels

* pass the burst at 0.9 (-0.9151 dB)
Vsig src 0 sin(0 0.25 100k 0.7m)
Bout out 0 V = 1 + 0.9*v(src)
Rout out 0 1k

* check a working filter
.control
set num_threads=1
tran 50n 1m 0 50n
set st_t0 = 0
set st_f1 = 0.5e-3
set st_f2 = 0.7e-3
set st_band = 0.01
set hm_f0 = 100e3
set hm_t1 = 0.9e-3
set hm_t2 = 1e-3
set wk_q1 = 0.5e-3
set wk_q2 = 0.7e-3
set wk_idle = -100e-6
.endc
.include benches/settle.inc
.include benches/harm.inc
.include benches/working.inc
.control
echo "wk_ir = $wk_ir"
echo "wk_da = $wk_da"
echo "wk_db = $wk_db"
echo "wk_g = $wk_g"
echo "wk_ok = $wk_ok"
.endc
.end
