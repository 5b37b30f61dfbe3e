* livq_amp regulating amplifier
.subckt livq_amp ip im out vdd vss vba vnw

* tail: 6 uA, two vba diode copies, halves pair noise
XMT t vba vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2 t vba vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair: 4000 um2 each for 0.2 mV offset, weak inversion, in the quiet well vnw
* The well sits on vnw, vdd filtered, because the gate-to-body capacitance on x would carry vdd ripple
* into the integrator's current input.
XM1 d1 ip t vnw sky130_fd_pr__pfet_g5v0d10v5 W=400 L=10 nf=10 ad=58 as=69.6 pd=402.9 ps=483.5
XM2 out im t vnw sky130_fd_pr__pfet_g5v0d10v5 W=400 L=10 nf=10 ad=58 as=69.6 pd=402.9 ps=483.5

* dummies: one island at each row end, off
* Every terminal is on vnw, so a dummy couples no vdd into the quiet well and adds no junction to t.
XMD1 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD2 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD3 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD4 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD5 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD6 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD7 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD8 vnw vnw vnw vnw sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror: L = 20 keeps its share of offset small
XM3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 out d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation: 5 pF, crossover under the x-node pole
XCC out vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

.ends livq_amp
