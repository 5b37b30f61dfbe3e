* node totals known answer, biquad B
.subckt livq_bqb in out vdd vss vds vbp vbpc vba vbl
X1 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 v2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 out x2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=10.6 as=1.5 ps=10.6 w=5 l=12
X5 in x2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2
Cw0 in vss 4f
Cw1 in out 1f
.ends livq_bqb
