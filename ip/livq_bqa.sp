* livq_bqa: biquad A of livq (the lower of the stagger-tuned pair, 97.555 kHz, pole Q 20.21).
* Two triode integrators and one unity-gain inverter in a loop (Groenewold, "A High-Dynamic-Range Integrated
* Continuous-Time Bandpass Filter", Section IV, Fig. 5): v2 = G*v1/(s*C2) through the inverter, v1 = -G*v2/(s*C1).
* Damping Cq and the input Cin are capacitive current inputs at int2's triode drain x2, which its regulated
* cascode holds still. H(s) = -s*G*Cin/(C1*C2) / (s^2 + s*G*Cq'/(C1*C2) + G^2/(C1*C2)); out = v1.
* Cq' = Cq less the loop's excess-phase terms (T1 gate-drain feedthrough, the inverter's output pole), so Cq is
* drawn larger than C/Q (design review D2). Capacitor values are node totals trimmed by simulation.
* Ports: in (capacitive input, any DC), out = v1 (idles at Vg0), bias lines from livq_bias.
.subckt livq_bqa in out vdd vss vds vbp vbpc vba vbl
* int1: gate v2, output v1 (= out)
XI1 v2 x1 out g1 vdd vss vbp vbpc vbl livq_int
XA1 vds x1 g1 vdd vss vba livq_amp
* int2: gate vi (the inverter's output), output v2, current inputs at x2
XI2 vi x2 v2 g2 vdd vss vbp vbpc vbl livq_int
XA2 vds x2 g2 vdd vss vba livq_amp
* inverter v1 -> vi; four amplifiers in parallel: its amplifier's noise is not divided by k (it moves the x
* node shared by both triode devices), so it gets four times the gm of an integrator's
XV out vi xv gv vdd vss vbp vbpc vbl livq_inv
XAV1 vds xv gv vdd vss vba livq_ampv
XAV2 vds xv gv vdd vss vba livq_ampv
XAV3 vds xv gv vdd vss vba livq_ampv
XAV4 vds xv gv vdd vss vba livq_ampv
* C1, C2: integrating capacitors, bottom plates on vss; with gates, Cq, Cin of biquad B and wiring each node
* totals C_A = 1.0507 C_B (node scaling from budget/); C1 is drawn smaller than C2 by what else
* loads v1 (Cq, the Cin of biquad B, the inverter's gate)
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=88
XC1T out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=2.97
XC2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=108
XC2T v2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=7.08
* Cq: damping, v1 into x2 (bottom plate on the virtual ground x2): C/Q plus the excess-phase terms
XCQ out x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
XCQT out x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=4.02
XCQMA x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMB x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMC x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMD x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Cin: input, peak gain Cin/Cq' = 1/g_buf (every node peaks at the output node's level over g_buf)
XCI in x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=5
XCIT in x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=4.11
.ends livq_bqa
