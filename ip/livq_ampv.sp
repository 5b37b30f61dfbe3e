* livq_ampv inverter regulating amplifier
.subckt livq_ampv ip im out vdd vss vba vnw

* tail: 3 uA from vba
XMT t vba vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair: weak inversion for gm per uA, well on vnw for headroom and a quiet x
XM1 d1 ip t vnw sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 out im t vnw sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* dummies: one island at each row end, off
* Every terminal is on vnw, so a dummy couples no vdd into the quiet well and adds no junction to t.
XMD1 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD2 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD4 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror: W/L = 1, its noise divided by gm_n/gm_p
XM3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 out d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation: crossover under the x-node pole
XCC out vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

.ends livq_ampv
