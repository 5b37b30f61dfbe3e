* junctions known answer: a top, an amplifier and a bias cell
.subckt amp ip im out vdd vss vb wl
XMT t vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9
XM1 d1 ip t wl sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4
XM2 out im t wl
+ sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4
XMD wl wl wl wl sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4
XM3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10
XC out vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
.ends amp
.subckt bias vdd vss vb wl
XP vb vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4
XR vdd wl vss sky130_fd_pr__res_high_po W=0.35 L=1615
.ends bias
.subckt livq in out vtune iref vdd vss
XB vdd vss vb wl bias
XA1 in x out vdd vss vb wl amp
XA2 x x g vdd vss vb wl amp
.ends livq
