* livq_bqa alone, drawn and extracted: a stub that biases nothing and prints no figure yet
Vdd vdd 0 {vdd}
Vin in 0 1.65
XDUT in out vdd 0 vds vdd vdd vdd 0 livq_bqa
Vds vds 0 0.3
.control
set num_threads=1
op
.endc
.end
