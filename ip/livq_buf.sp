* livq_buf output follower
.subckt livq_buf in out vdd vss vbs

* follower: W/L 200/0.9, weak inversion for headroom, L 0.9 against DIBL
* Place the follower alone in a p-well inside deep n-well, tapped to out, because its body is on out. With
* the body on vss the body effect takes the gain well below 0.9.
XF vdd in out out sky130_fd_pr__nfet_g5v0d10v5 W=200 L=0.9 nf=10
+ ad=58 as=58 pd=5.8 ps=45.8

* sink: ten 1 uA bias units, 10 uA for the least THD
* Draw the sink as unit copies, never one W=20 device, because the kit's narrow-width term gives a wide
* device 12 % more current than ten units.
XS1  out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2  out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3  out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4  out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5  out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6  out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7  out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS8  out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS9  out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS10 out vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends livq_buf
