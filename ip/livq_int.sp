* livq_int: the triode-region transconductor of livq (Groenewold, "A High-Dynamic-Range Integrated
* Continuous-Time Bandpass Filter", Section II, Fig. 1). T1 works in triode with its drain x held at vds by the
* regulated cascode T2 (whose gate g a livq_amp drives), so its drain current is G*vin with
* G = muCox*(W/L)*vds, tuned through vds. T4 (with cascode T3) supplies the idle current, which the replica in
* livq_bias sets equal to T1's current at the idle gate voltage Vg0. Output current flows into out; the
* integrating capacitor is outside. Current inputs (Section IV) enter at x: the regulated cascode passes them
* to out while x stays still.
* A bleed TBN (about 1 uA from x) keeps the regulated cascode alive when T1 is cut off in overload, so the
* current inputs at x (the biquad's damping Cq) still reach out. Without it an earlier cut of the biquads lost
* their damping whenever a large signal cut T1 off and fell into a rail-to-rail limit cycle (after a 10 us
* supply ramp, or under overload); the present cut recovers without it too, but about five times slower
* (doc/failures.md). The replica in livq_bias has the same bleed at the same drain voltage, so T4's unit current is
* I_T1(Vg0) + I_bleed and the balance at Vg0 holds.
* Ports: in = gate of T1, x = triode drain (current input), out = output current node, g = cascode gate
* (from livq_amp), vbp/vbpc = PMOS source and cascode bias, vbl = the bleed's gate line.
.subckt livq_int in x out g vdd vss vbp vbpc vbl
* T1: W/L = 5/12 gives G = 13.8 uS at vds = 0.3 V at tt (100 kHz with 22 pF); 60 um^2 >= 45 um^2 for
* beta matching (design review D1); drain and source areas for 0.29 um diffusion ends
XT1 x in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* T2: cascode, wide for gm (x-node pole above the amplifier's unity gain), L = 1 for output resistance
XT2 out g x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* T3: PMOS cascode, overdrive about 0.15 V at 15 uA (ss_hot) to leave headroom for the output swing
XT3 out vbpc p vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* T4: PMOS source, one unit of the replica's current; overdrive about 0.3 V at ss_hot's 15 uA: with W = 20 um
* T3 and T4 left saturation at ss_hot (3.0 V, vds 0.49 V) and the biquads' Q fell from 20 to 16; L = 4 for
* output resistance and matching
XT4 p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* TBN: bleed, about 0.5 V of overdrive at 1 uA (W/L = 1/14) for little noise current (gm about 4 uS against
* G = 14 uS); 1 uA covers the damping capacitor's current up to a swing of about 1 V
XTBN x vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends livq_int
