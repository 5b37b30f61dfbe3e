* livq bench fixture
.include ip/livq_bqa.sp
.include ip/livq_bqb.sp
.include ip/livq.sp

* supply, tuning and reference
Vdd vdd 0 {vdd}
Vtune vtune 0 0.3
Iref vdd iref 5u

* 1 kOhm source from Vsig, 2 pF load
Rsrc src in 1k
XDUT in out vtune iref vdd 0 livq
Cload out 0 2p
