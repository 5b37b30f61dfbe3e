* livq_bqb biquad B (102.506 kHz, Q 20.21)
.subckt livq_bqb in out vdd vss vds vbp vbpc vba vbl vnw

* int1: v2 into v1
XI1 v2 x1 out g1 vdd vss vbp vbpc vbl livq_int
XA1 vds x1 g1 vdd vss vba vnw livq_amp

* int2: vi into v2, current inputs at x2
XI2 vi x2 v2 g2 vdd vss vbp vbpc vbl livq_int
XA2 vds x2 g2 vdd vss vba vnw livq_amp

* inverter: four amplifiers, their noise is not divided by k
XV out vi xv gv vdd vss vbp vbpc vbl livq_inv
XAV1 vds xv gv vdd vss vba vnw livq_ampv
XAV2 vds xv gv vdd vss vba vnw livq_ampv
XAV3 vds xv gv vdd vss vba vnw livq_ampv
XAV4 vds xv gv vdd vss vba vnw livq_ampv

* C1, C2: 10 um MIM units, bottom plates on vss, node totals A's / 1.0507
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=94
XC1T out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=8.09
XC2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=103
XC2T v2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=7.16

* Cq: MIM near C/Q plus four T1-size MOS units for the oxide share of the lag
XCQ out x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
XCQT out x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=5.39
XCQMA x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMB x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMC x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMD x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Cin: peak gain Cin/Cq' = 2
XCI in x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
XCIT in x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=6.56

.ends livq_bqb
