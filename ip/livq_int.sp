* livq_int triode transconductor
.subckt livq_int in x out g vdd vss vbp vbpc vbl

* T1: G = 13.7 uS at vds 0.3 V (blk_int, tt), 60 um2 for matching
XT1 x in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* T2: regulated cascode, wide for the x-node pole
XT2 out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* T3, T4: PMOS cascode and source, saturated at ss_hot's 15 uA
XT3 out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4 p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bleed: 0.44 to 0.96 uA from x, 0.5 V overdrive for little noise
* The bleed keeps the cascode conducting when an overload cuts T1 off, so Cq's current still reaches out. It
* covers Cq up to 0.56 to 0.82 V peak on v1.
XTBN x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends livq_int
