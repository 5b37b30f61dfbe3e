* livq_inv: unity-gain inverting transconductor that closes each biquad's loop. Input triode device TI
* (gate = in) and load triode device TL (gate = out) share one drain x, held at vds by one regulated cascode
* (T2 with amplifiers outside), so in signal terms G_I*vin + G_L*vout = 0 and the gain is -(W/L)_I/(W/L)_L,
* a size ratio with no offset term. The PMOS source carries 2k units of the replica current so that the
* output idles at Vg0 when in does. k = 2: each triode device is two T1 units.
* Each of the 2k units has livq_int's bleed (TBN) on x, as every PMOS source unit carries I_T1 + I_bleed.
* Ports: in, out, x = shared triode drain (sensed by the amplifiers), g = cascode gate, vbp/vbpc = PMOS bias,
* vbl = bleed gate line.
.subckt livq_inv in out x g vdd vss vbp vbpc vbl
* TI, TL: k = 2 units of T1 each, drawn as two W=5 L=12 devices (the very T1 of livq_int, so the ratio to T1
* holds in every model bin); the output pole k*G/Cout sets the loop's excess delay, Cout/k of Cq (design
* review D2)
XTIA x in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTIB x in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTLA x out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTLB x out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* T2: cascode for 2k units of current, four livq_int T2 devices
XT2A out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT2B out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT2C out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT2D out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* T3, T4: PMOS cascode and source, 2k = 4 units: four copies each of livq_int's T3 and T4
XT3A out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT3B out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT3C out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT3D out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4A p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4B p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4C p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4D p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* TBN: 2k = 4 bleed units, livq_int's TBN
XTBNA x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTBNB x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTBNC x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTBND x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends livq_inv
