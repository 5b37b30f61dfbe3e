* livq_inv unity-gain inverter
.subckt livq_inv in out x g vdd vss vbp vbpc vbl

* TI, TL: k = 2 T1 units each on one drain, gain -1 as a size ratio
XTIA x in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTIB x in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTLA x out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTLB x out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode: four livq_int T2 units for 2k units of current
XT2A out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT2B out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT2C out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT2D out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS cascodes and sources: 2k units, output idles at vg0
XT3A out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT3B out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT3C out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT3D out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4A p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4B p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4C p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4D p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bleeds: one per unit, as in livq_int
XTBNA x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTBNB x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTBNC x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTBND x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends livq_inv
