* idle.inc known answer

* hold the outputs 30 mV above and 20 mV below vg0
.subckt levels
Vvg0 vg0 0 1.6
Vva va 0 1.63
Vvb vb 0 1.58
.ends levels
XDUT levels

* average over the last half
.control
set num_threads=1
tran 1u 100u
set id_t1 = 50u
set id_t2 = 100u
.endc
.include benches/idle.inc
.control
if id_ok = 1
  echo "offset_mv = $&id_off"
else
  echo "idle: a level was not measured"
end
.endc
.end
