* livq_bias: replica bias generator of livq (Groenewold, "A High-Dynamic-Range Integrated Continuous-Time
* Bandpass Filter", Section II, Fig. 2: T101 matches T1, T104 matches T4).
* - vds: vtune through an RC low-pass (kit poly resistor and MIM), the triode drain voltage of every
*   transconductor; f0 rises with vtune.
* - replica: TR1 (a T1 copy, gate at vg0, drain xr held at vds by an external livq_amp driving gr through TR2)
*   carries I_rep, and a bleed as every transconductor unit has; the cascoded PMOS diode TR4/TR3 turns their
*   sum into vbp, so every unit PMOS source carries I_rep plus the bleed and every integrator balances with its
*   gate at vg0.
* - vg0 = vds + Vgs(MD), MD a diode at a fixed current whose source and body sit on xr (= vds): about
*   Vt + vds + 0.45 V, so the idle level follows the triode edge with the tuning (design review D5, D6).
* - vba (amplifier tails), vbs (buffer sink) and vbl (bleeds) from iref (5 uA into the iref pin); vbpc (PMOS
*   cascodes) from a copy of the unit current, so the PMOS sources keep their drain voltage at every tuning.
* Every line is filtered with kit capacitors (PMOS lines to vdd, NMOS lines to vss).
* Ports: vtune, iref (5 uA sunk), vds, vg0, vbp, vbpc, vba, vbs, vbl; gr, xr: the replica's regulated-cascode
* loop, closed by a livq_amp at the level above (ip = vds, im = xr, out = gr) so the stab bench can break it.
.subckt livq_bias vtune iref vdd vss vds vg0 vbp vbpc vba vbs vbl xr gr
* --- vtune filter: about 1.5 MOhm and 20 pF (5 kHz): rejects a tuning source's wideband noise; at 100 kHz
* the resistor's own noise on vds is about 8 nV/rtHz, common to every transconductor, where each regulating
* loop copies it onto its x node and g_ds1 turns it into current (up to 5 G at ff_cold): with 0.45 MOhm and
* 10 pF this resistor alone gave 162 uV of ff_cold's output noise
XRT vtune vds vss sky130_fd_pr__res_high_po W=0.35 L=1615
XCT vds vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* --- reference: iref into a diode of five W=2 L=4 units (1 uA each); every NMOS copy of it (the buffer's sink,
* the mirrors below) is made of the same units, so the copies hold in every model bin (a single W=10 device
* carried 7 to 17 percent more per unit width than its W=2 copies)
XMN0A iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0B iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0C iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0D iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0E iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbs filter, about 93 kOhm and 0.8 pF: the mirror gates draw no current; it keeps wideband pickup off the
* buffer's sink (a 1.5 MOhm, 5 pF filter here moved ff_hot's output noise by only 2 uV, so no more area)
XRS iref vbs vss sky130_fd_pr__res_high_po W=0.35 L=100
XCS vbs vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* vba: 3 uA (three units) into a PMOS diode W=10 L=4, the copy of each amplifier's tail device
XMN1A nba vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1B nba vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1C nba vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA nba nba vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vba filter, about 93 kOhm and 0.8 pF to vdd: the tails' noise is common to each pair (a larger filter moved
* ff_hot's output noise by 1 uV)
XRA nba vba vss sky130_fd_pr__res_high_po W=0.35 L=100
XCA vba vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* vbpc: the PMOS cascodes' gate, tracking the unit current: the diode XMPC (W/L = 2/1, a twentieth of T3's)
* carries a copy of one PMOS unit's current (XPU, a T4 copy, through the 1:1 NMOS mirror XNU0/XNU1, W/L 5/4
* in strong inversion for a close copy) plus 2 uA from iref (XMN2: a current in the diode whatever the unit
* current, so vbpc cannot rest at vdd; the startup bench also passed with it left out, doc/design_review.rst). Its
* overdrive is about four and a half times T3's, so T4 keeps about three times T3's saturation voltage across
* it at every tuning and corner (0.33 V against T4's own 0.22 V at tt, vtune 0.305 V); a fixed vbpc left T4
* in triode at high vds, and the integrators' dc gain fell to 150 at ss_hot's tuned point
XMN2A nbc vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B nbc vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU nu vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNU0 nu nu vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNU1 nbc nu vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPC nbc nbc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbpc filter, about 93 kOhm and 0.8 pF to vdd: a cascode gate's noise barely reaches the output current
XRC nbc vbpc vss sky130_fd_pr__res_high_po W=0.35 L=100
XCC vbpc vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* --- replica of livq_int: same T1, T2, T3, T4; TR4 diode-connected through its cascode (wide-swing), so its
* drain sits where every T4's drain sits
XTR1 xr vg0 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the replica's bleed, livq_int's TBN at the same drain voltage: vbp stands for I_T1 + I_bleed
XTRB xr vbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR2 nbp gr xr vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTR3 nbp vbpc pr vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTR4 pr nbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* vbp filter: about 3.7 MOhm and 20 pF to vdd (2 kHz): the replica's own noise, and this resistor's, would
* enter every PMOS source at once (twelve units in all), a correlated current at every integrating node; at
* 100 kHz the resistor leaves about 5 nV/rtHz on vbp (1.5 MOhm gave ff_hot 564 uV of output noise, 3.7 MOhm
* 552 uV; a long resistor costs less area than more capacitance)
XRP nbp vbp vss sky130_fd_pr__res_high_po W=0.35 L=4000
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* --- vg0 = vds + Vgs(MD): MD, a diode carrying a fixed I_md = 1 uA from iref, has its source on xr, which
* the replica loop holds at vds, and its body on its source (an isolated p-well in deep n-well, as the
* follower's); W/L = 1/12 gives about 0.45 V of overdrive at tt, so vg0 = Vt + vds + 0.45 V: the triode edge
* (Vt + 1.35*vds) moves up with the tuning, and the margin above it, V_sw, shrinks by 0.35*vds where vds is
* large. That is where it is wanted: the hot corners tune at the largest vds and have the least mobility, so
* MD's overdrive is largest there; with MD's body on vss (slope 1.3) V_sw reached 0.6 V at ss_hot, where
* mobility reduction's second harmonic set 1% THD at 275 mV rms (thd row). V_sw = 0.4 to 0.5 V sits where T1's
* G is flattest (design review D5, D6).
* I_md enters xr, so TR2 carries I_rep - I_md (I_md must stay below I_rep at the lowest vtune: I_rep is
* about 2.5 uA at vds = 0.1 V); MNK adds I_md back at the PMOS diode, so vbp still stands for I_rep plus the
* bleed. XMPM, XMPD: W/L = 1 PMOS at 1 uA, a diode and its 1:1 copy (and XMPL below).
* Both I_md copies are 1:1 copies of XMN3's current (MNK directly, XMPD through the PMOS diode XMPM), so they
* share sizes and model bins; their mismatch moves the idle level by dI/G, a few mV
XMN3 nmd vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM nmd nmd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD vg0 nmd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD vg0 vg0 xr xr sky130_fd_pr__nfet_g5v0d10v5 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK nbp vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbl: the bleeds' gate, a diode of the bleed's size carrying 1 uA (a copy of XMPM's current); filtered by
* about 1.5 MOhm and 5 pF (21 kHz): the diode's noise would reach all thirteen bleeds at once
XMPL nbl nmd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBL nbl nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRL nbl vbl vss sky130_fd_pr__res_high_po W=0.35 L=1615
XCL vbl vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* vg0 is only a reference (the integrators balance through vbp, not through vg0): 0.8 pF holds it against
* coupling from the wires that run beside it
XCG vg0 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* estimated wire loads (bias lines run to both biquads)
CWDS vds vss 100f
CWBP vbp vss 100f
CWBC vbpc vss 100f
CWBA vba vss 100f
CWBS vbs vss 50f
CWBL vbl vss 100f
CWXR xr vss 10f
CWGR gr vss 10f
.ends livq_bias
