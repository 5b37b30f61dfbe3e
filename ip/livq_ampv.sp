* livq_ampv: regulating amplifier of the inverter (livq_inv), four in parallel on its shared x node.
* Holds the shared triode drain x at vds by driving the cascode gate: out falls when im (x) rises. Its offset
* does not reach the inverter's gain (both triode devices see the same x), so it is sized for speed and
* noise per area, not for offset: four of these give four times the gm of one (the inverter amplifier's noise
* is not divided by k). Five-transistor OTA: PMOS pair (inputs near vss: x and vds lie at 0.1 to 0.6 V), NMOS mirror,
* PMOS tail from vba, MIM compensation on the output. Its own leaf cell so that the stab bench can break
* each regulated-cascode loop at this cell's output port (Groenewold, "A High-Dynamic-Range Integrated
* Continuous-Time Bandpass Filter", Section II: the drain voltage of T1 is kept constant).
* Ports: ip = reference (vds), im = sensed drain (x), out = cascode gate, vba = tail bias.
.subckt livq_ampv ip im out vdd vss vba
* tail: 3 uA from vba (vba is the gate of a W=10 L=4 diode at 3 uA in livq_bias); long L for output resistance
XMT t vba vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input pair: weak inversion at 1.5 uA for the most gm per uA (its noise reaches T1 times g_ds1/G); body on vdd: the
* body effect lifts the tail node about 0.4 V, so M2 stays saturated with out one cascode Vgs above x
XM1 d1 ip t vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 out im t vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* mirror load: W/L = 1 in strong inversion (its noise reaches the input divided by gm_n/gm_p, about 0.25)
XM3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 out d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* compensation: sets the loop's unity gain well below the x-node pole (x carries Cin, Cq and gates)
XCC out vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
.ends livq_ampv
