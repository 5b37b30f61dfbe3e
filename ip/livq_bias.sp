* livq_bias replica bias generator
.subckt livq_bias vtune iref vdd vss vds vg0 vbp vbpc vba vbs vbl xr gr vnw

* vtune filter: 1.5 MOhm, 20 pF; its noise reaches every T1 through g_ds1
XRT vtune vds vss sky130_fd_pr__res_high_po W=0.35 L=1615
XCT vds vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* reference: 5 uA into five 1 uA units, the unit of every NMOS copy
XMN0A iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0B iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0C iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0D iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0E iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vnw: the amplifiers' well, vdd filtered by 4.5 MOhm and 20 pF (1.8 kHz), carries only leakage
* The pairs' gates on xr see the well through their gate-to-body capacitance, so vnw must stay below -40 dB
* of a supply ripple at 100 kHz; the well switch below starts it.
XRW vdd vnw vss sky130_fd_pr__res_high_po W=0.35 L=4845
XCW vnw vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* well switch: vnw tied to vdd until ns rises
* The well's filter lags any ramp, and the pair tails follow vdd, so their p+ sources would forward-bias into
* it. XMWS ties vnw to vdd while ns is low, and is 100 um wide so that it conducts from about 0.8 V of supply.
XMWS vnw ns vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58
* ns charges at about 2 mV/us, slower than a 1 ms ramp, from five copies of the tail bias at the longest L
* the model takes (about 20 nA) into 10 pF. The switch then opens about 1.5 ms after the supply is up, and ns
* sits at vdd with no current, so XMWS is off with its gate on its source.
XMWP1 ns vba nw4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP2 nw4 vba nw3 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP3 nw3 vba nw2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP4 nw2 vba nw1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP5 nw1 vba vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCWS ns vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70

* vbs filter: 1.5 MOhm, 20 pF (5 kHz)
* A reference that follows the supply (1.67 uA/V) would otherwise move every NMOS copy, vg0 and the
* follower's sink together. The capacitor is NMOS gate oxide, inverted at vbs, for its density.
XRS iref vbs vss sky130_fd_pr__res_high_po W=0.35 L=1615
XCS vss vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=20 m=18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vba: 3 uA into a copy of the amplifier tails, filtered
XMN1A nba vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1B nba vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1C nba vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA nba nba vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vba filter: 1.5 MOhm, 20 pF, so the tails' gates follow vdd at the ripple
* Inside the drawn amplifiers the tails' gate lines also face vnw, vds and vss, which XCA outweighs.
XRA nba vba vdd sky130_fd_pr__res_high_po W=0.35 L=1615
XCA vba vdd sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* vbpc: a unit copy (XPU, XNU0, XNU1) plus 2 uA, so T4 keeps about three times T3's Vdsat
XMN2A nbc vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B nbc vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU nu vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNU0 nu nu vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNU1 nbc nu vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vbpc diode: W/L = 2/1, overdrive 4.5 x T3's
XMPC nbc nbc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbpc filter: 93 kOhm, 20 pF, so the cascodes' gates follow vdd at the ripple
* A slower vbpc holds the replica's cascode off after the start pulse, and gr then winds up (xr 95 mV over).
XRC nbc vbpc vdd sky130_fd_pr__res_high_po W=0.35 L=100
XCC vbpc vdd sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* replica of livq_int at vg0, xr held at vds by the amplifier outside (gr)
XTR1 xr vg0 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTRB xr vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR2 nbp gr xr vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTR3 nbp vbpc pr vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTR4 pr nbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* replica loop compensation, and xr held at high frequency, as it carries every biquad amplifier's gate
* XCX is three times the pairs' gate-to-well capacitance on xr (about 20 pF while they are off), so the
* well's rise during a slow ramp lifts xr by a quarter of the well.
XCR gr vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCX xr vss sky130_fd_pr__cap_mim_m3_1 W=173 L=173

* start pulse: nst follows vdd until vbl is up, then falls at about 0.15 V/us
* While nst is high, xr and gr are held at vss. The pairs' gates on xr would otherwise be lifted by the
* tails and the well, and gr would wind up against the held xr. XMXS waits for vbl, which needs the whole
* bias, so that a slow ramp holds xr too, and its 0.7 uA into 5 pF releases both about 20 us after.
* XMXC is 10 um wide to hold xr against the pairs from the first volt, XMGC 2 um for the amplifier's 3 uA.
XCXS nst vdd sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XMXS nst vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXC xr nst vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMGC gr nst vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbp filter: 0.93 MOhm, 80 pF, as its noise enters all twelve PMOS sources
* vbp must follow vdd within about -65 dB at 100 kHz, because a PMOS source turns vbp - vdd into a current
* that each resonator lifts by Q. The line's capacitance to nets held to vss against XCP sets that, so XCP is
* large and R keeps the 74 us filter of the noise.
* Draw XRA, XRC and XRP over an n-well on vdd and run their lines over vdd metal, so that each line
* follows vdd and the PMOS sources carry no ripple current.
XRP nbp vbp vdd sky130_fd_pr__res_high_po W=0.35 L=1000
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 W=100 L=400

* vg0 = vds + Vgs(MD): MD at a fixed 1 uA, body on its source (isolated p-well)
* MD's current enters xr, so MNK takes it back at the PMOS diode to keep vbp at T1's current plus a bleed.
XMN3 nmd vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM nmd nmd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD vg0 nmd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD vg0 vg0 xr xr sky130_fd_pr__nfet_g5v0d10v5 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK nbp vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbl: a bleed-size diode at 1 uA, filtered 1.5 MOhm and 5 pF (thirteen bleeds share it)
XMPL nbl nmd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBL nbl nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRL nbl vbl vss sky130_fd_pr__res_high_po W=0.35 L=1615
XCL vbl vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* vg0 hold: 0.8 pF against coupling
XCG vg0 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* wire loads, estimated (lines run to both biquads, PMOS lines over vdd)
CWDS vds vss 100f
CWBP vbp vdd 100f
CWBC vbpc vdd 100f
CWBA vba vdd 100f
CWBS vbs vss 50f
CWBL vbl vss 100f
CWNW vnw vss 100f
CWXR xr vss 10f
CWGR gr vss 10f
CWNS ns vss 10f
CWST nst vss 10f

.ends livq_bias
