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
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=93
XC1T out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=4.02
XC2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=103
XC2T v2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=2.67

* Cq: MIM near C/Q plus four T1-size MOS units for the oxide share of the lag
XCQ out x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
XCQT out x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=4.13
XCQMA x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMB x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMC x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMD x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Cin: peak gain Cin/Cq' = 2
XCI in x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
XCIT in x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=6.93

* wire loads: biquad A's extraction (signoff extract, C only), amplifier nodes taken as ground
CWV1 out vss 519f
CWV2 v2 vss 526f
CWVI vi vss 45f
CWX1 x1 vss 216f
CWX2 x2 vss 280f
CWXV xv vss 135f
CWG1 g1 vss 148f
CWG2 g2 vss 148f
CWGV gv vss 143f
CWIN in vss 109f
CKQ out x2 30.4f
CKI in x2 20f
CKIO in out 11.2f
CKO1 out x1 6.3f
CKOV out vi 8f
CKOV2 out v2 4.8f
CKV2 v2 vi 8.3f
CKV2X v2 x2 8.2f
CKG1 x1 g1 45.9f
CKG2 x2 g2 46f
CKGV xv gv 37f
CKXV vi xv 13.3f
CKGI vi gv 9.7f

.ends livq_bqb
