* livq stab local loop margins
Vdd vdd 0 {vdd}
Vtune vtune 0 0.3
Iref vdd iref 5u

* replica, broken at its amplifier
XBIAS vtune iref vdd 0 vds vg0 vbp vbpc vba vbs vbl xr b_rep livq_bias
XBAMP vds xr a_rep vdd 0 vba livq_amp
Vp_rep b_rep a_rep dc 0 ac 0
Ip_rep 0 a_rep dc 0 ac 0

* hold the jigs' inputs and outputs at vg0
Eg vgc 0 vg0 0 1

* int1
XI1 vgc x1 vgc b_int1 vdd 0 vbp vbpc vbl livq_int
XA1 vds x1 a_int1 vdd 0 vba livq_amp
Vp_int1 b_int1 a_int1 dc 0 ac 0
Ip_int1 0 a_int1 dc 0 ac 0

* int2, loaded by biquad B's Cq and Cin
XI2 vgc x2 vgc b_int2 vdd 0 vbp vbpc vbl livq_int
XA2 vds x2 a_int2 vdd 0 vba livq_amp
XCQ vgc x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=7
XCQT vgc x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=2.88
XCQMA x2 vgc x2 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMB x2 vgc x2 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMC x2 vgc x2 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMD x2 vgc x2 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCI vgc x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
XCIT vgc x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=4.80
Vp_int2 b_int2 a_int2 dc 0 ac 0
Ip_int2 0 a_int2 dc 0 ac 0

* inverter, output free to set its own level, loaded by an integrator
XV vgc vo xv b_inv vdd 0 vbp vbpc vbl livq_inv
XAV1 vds xv a_inv vdd 0 vba livq_ampv
XAV2 vds xv a_inv vdd 0 vba livq_ampv
XAV3 vds xv a_inv vdd 0 vba livq_ampv
XAV4 vds xv a_inv vdd 0 vba livq_ampv
Vp_inv b_inv a_inv dc 0 ac 0
Ip_inv 0 a_inv dc 0 ac 0
XL vo xl vgc gl vdd 0 vbp vbpc vbl livq_int
XAL vds xl gl vdd 0 vba livq_amp

* wire loads as on biquad B (A's extraction)
CWX1 x1 0 216f
CWG1 b_int1 0 148f
CKG1 x1 b_int1 45.9f
CWX2 x2 0 280f
CWG2 b_int2 0 148f
CKG2 x2 b_int2 46f
CWXV xv 0 135f
CWGV b_inv 0 143f
CKGV xv b_inv 37f

* break each loop at both vtune ends
.control
set num_threads=1
set lg_list = ( rep int1 int2 inv )
set lg_vtunes = ( 0.10 0.60 )
.endc
.include benches/loopgain.inc

* print the least margin
.control
if $lg_ok = 1
  echo "pm_deg = $lg_min"
else
  echo "stab: a loop gave no margin; no figure is printed"
end
.endc
.end
