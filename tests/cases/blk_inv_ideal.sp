* blk_inv known answer: ideal cells
* The inverter's output is vg0 - ainv*vli*tanh(vin/vli) behind a first-order lag taui, from rinv, whose
* noise is the only one: 4kT*rinv at the output. The 1% clipping level is 0.173932*vli.
.temp 27
.param vdd = 3.3
.param vgz = 1.6
.param ainv = 0.98
.param vli = 0.4
.param taui = 30n
.param rinv = 100
.param cii = 300f
.param gk = 46e-6
.param cgi = 150f

* bias: vds and xr follow vtune, vg0 fixed
.subckt livq_bias vtune iref vdd vss vds vg0 vbp vbpc vba vbs vbl xr gr vnw
Eds vds vss vtune vss 1
Vg0 vg0 vss {vgz}
Rir iref vss 100k noisy=0
Rbp vbp vss 1meg noisy=0
Rbc vbpc vss 1meg noisy=0
Rba vba vss 1meg noisy=0
Rbs vbs vss 1meg noisy=0
Rbl vbl vss 1meg noisy=0
Exr xr vss vtune vss 1
Rnw vnw vss 1meg noisy=0
Rgr gr vss 1meg noisy=0
.ends

* amplifiers: out follows ip (Norton form, so copies may share an output)
.subckt livq_amp ip im out vdd vss vba vnw
Ga vss out ip vss 1m
Ra out vss 1k noisy=0
.ends
.subckt livq_ampv ip im out vdd vss vba vnw
Ga vss out ip vss 1m
Ra out vss 1k noisy=0
.ends

* inverter
.subckt livq_inv in out x g vdd vss vbp vbpc vbl
Ci in vss {cii}
Bd d vss V = v(in) - vgz
Rd d dl 1k noisy=0
Cd dl vss {taui/1k}
Bo vss out I = (vgz - ainv*vli*tanh(v(dl)/vli))/rinv
Ro out vss {rinv}
Rx x vss 1meg noisy=0
.ends

* load integrator: input capacitance and a held output
.subckt livq_int in x out g vdd vss vbp vbpc vbl
Cg in vss {cgi}
Ex xa vss g vss 1
Vx x xa 0
Bo out vss I = v(g)*gk*(v(in) - vgz)
.ends

.include benches/blk_inv.sp
.end
