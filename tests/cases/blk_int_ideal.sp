* blk_int known answer: ideal cells
* G = gk*vds with a first-order lag taug; each jig's output sinks G*vlin*tanh(vin/vlin), so the 1% clipping
* level is 0.173932*vlin. The current into x reaches the output through a lag tauq. g_out = 1/rout, the
* noise is that of rn alone (noise factor 1/(rn*G)), and the MIM and MOS parts are plain capacitors.
.temp 27
.param vdd = 3.3
.param vgz = 1.6
.param gk = 46e-6
.param vlin = 0.5
.param taug = 20n
.param tauq = 10n
.param rout = 100meg
.param cgi = 150f
.param cout = 60f
.param rn = 50k
.param cmim = 2f
.param cox = 3f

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

* amplifier: out follows ip (Norton form, so copies may share an output)
.subckt livq_amp ip im out vdd vss vba vnw
Ga vss out ip vss 1m
Ra out vss 1k noisy=0
.ends

* replica amplifier, as livq_amp
.subckt livq_ampv ip im out vdd vss vba vnw
Ga vss out ip vss 1m
Ra out vss 1k noisy=0
.ends

* integrator
.subckt livq_int in x out g vdd vss vbp vbpc vbl
Cg in vss {cgi}
Bd d vss V = v(in) - vgz
Rd d dl 1k noisy=0
Cd dl vss {taug/1k}
Ex xa vss g vss 1
Vx x xa 0
Fx vss hn Vx 1
Rq hn vss 1k noisy=0
Cq hn vss {tauq/1k}
Bo out vss I = v(g)*gk*vlin*tanh(v(dl)/vlin) - v(hn)/1k
Ro out vss {rout} noisy=0
Co out vss {cout}
Rn nn vss {rn}
Vn nn vss 0
Fn out vss Vn 1
.ends

* kit parts as plain capacitors
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1
C1 c0 c1 {cmim*W*L}
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b W=1 L=1 ad=0 as=0 pd=0 ps=0
Cd g d {0.5*cox*W*L}
Cs g s {0.5*cox*W*L}
.ends

.include benches/blk_int.sp
.end
