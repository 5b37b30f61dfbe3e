* livq_bqb: biquad B of livq (the upper of the stagger-tuned pair, 102.506 kHz, pole Q 20.21).
* Two triode integrators and one unity-gain inverter in a loop (Groenewold, "A High-Dynamic-Range Integrated
* Continuous-Time Bandpass Filter", Section IV, Fig. 5): v2 = G*v1/(s*C2) through the inverter, v1 = -G*v2/(s*C1).
* Damping Cq and the input Cin are capacitive current inputs at int2's triode drain x2, which its regulated
* cascode holds still. H(s) = -s*G*Cin/(C1*C2) / (s^2 + s*G*Cq'/(C1*C2) + G^2/(C1*C2)); out = v1.
* Cq' = Cq less the loop's excess-phase terms (T1 gate-drain feedthrough, the inverter's output pole), so Cq is
* drawn larger than C/Q (design review D2). Capacitor values are node totals trimmed by simulation.
* Ports: in (capacitive input, any DC), out = v1 (idles at Vg0), bias lines from livq_bias.
.subckt livq_bqb in out vdd vss vds vbp vbpc vba vbl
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
* C1, C2: integrating capacitors, bottom plates on vss; with gates, Cq, the follower's input and wiring each
* node totals C_B = C_A/1.0507 (node scaling from budget/); C1 is drawn smaller than C2 by what else loads v1
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=93
XC1T out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=4.02
XC2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=103
XC2T v2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=2.67
* Cq: damping, v1 into x2 (bottom plate on the virtual ground x2): C/Q plus the excess-phase terms
XCQ out x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
XCQT out x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=1.52
XCQMA x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMB x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMC x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMD x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Cin: input from biquad A, peak gain Cin/Cq' = 2 (so that the cascade peaks at 1/g_buf)
XCI in x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
XCIT in x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=3.83
* estimated wire loads (nets across the biquad)
CWV1 out vss 40f
CWV2 v2 vss 40f
CWVI vi vss 20f
CWX2 x2 vss 30f
CWX1 x1 vss 10f
CWXV xv vss 20f
CWG1 g1 vss 5f
CWG2 g2 vss 5f
CWGV gv vss 10f
.ends livq_bqb
