# Design notes

livq is a fourth-order Butterworth gm-C bandpass filter, two stagger-tuned biquads of triode transconductors
and an NMOS source follower. These notes give the reasons behind its sizes, corners and methods, each with
the file it came from, so that you can check a figure against its cause.

## Integrating capacitance and T1 (budget/design.py)

C0 is the capacitance that one integrator's G sees at f0 (C0 = G/(2*pi*f0)). Biquad A's node totals are
C0*f0/fA and biquad B's are C0*f0/fB. C0 is 22 pF, the smallest whole picofarad at which the worst corner's
integrated output noise stays within a 0.5 mV budget when the amplifiers' noise densities are 1.5 times their
thermal floor. Every integrator device is scaled with C0 in that search. A pair in moderate rather than weak
inversion has about 1.25 times the floor's density, and the floor leaves out flicker noise at 100 kHz. The
0.1 mV left below the 0.6 mV limit covers the rest. `python3 -m budget` prints the search (21.8 pF with the
present table).

T1 is an nfet_g5v0d10v5 of W/L = 5/12, which tunes typical near Vds = 0.3 V with C0 = 22 pF. Its area of
60 um^2 is above the 45 um^2 that oxide (beta) matching needs (design review D1).

The follower's gain enters the node scaling as Cin_A = Cq'_A/g_buf. The budget takes 0.995, the follower's
gain with its body on its source (0.994 to 0.996 over the corners).

## Idle gate level (budget/design.py, ip/livq_bias.sp)

The idle gate level is Vg0 = Vt + (1 + delta)*Vds + V_sw (design review D5, D6). livq_bias makes Vg0 = vds +
Vgs of a diode at 1 uA whose body is on its source (MD, in an isolated p-well), which is Vt + vds + 0.45 V at
tt. Its V_sw, the margin above the triode edge, is then 0.45 V less 0.35*vds plus the diode's overdrive
spread, about 0.4 to 0.5 V over the corners, and the budget takes it as the constant 0.45 V. Near 0.45 V, G is
flattest against the gate voltage. The triode edge then lies only 20 mV below the 0.43 V internal swing, and
G at the swing bottom falls to 0.82 to 0.89 of its idle value at tt, ss_cold and ff_cold (`make budget`, a
listed miss in `tests/test_budget.py`). The thd row measures what that costs. The 0.43 V swing is 300 mV rms at
the output over g_buf.

MD's current enters the replica's drain xr. MNK takes the same current back at the PMOS diode, so vbp still
stands for T1's current plus one bleed.

## Supply rejection (ip/livq_bias.sp, layout/biquad.py)

A PMOS source turns any ripple between its gate line vbp and vdd into a current that each resonator lifts by
Q: from vbp to the output the gain is +42 dB at tt and +45 dB at ff_cold (the psrr bench's shares). vbp must
therefore follow vdd to about -65 dB at 100 kHz. What pulls it off vdd is its load to nets held to vss, so
vbp's filter capacitor is 80 pF to vdd, with 0.93 MOhm to keep the 74 us filter of the replica's noise, and
the drawn biquads run vbp, vbpc and vba beside vdd and over a met2 plate on vdd, away from vnw, vds and vbl.
vba (20 pF, 1.5 MOhm) and vbpc (20 pF, 93 kOhm) follow vdd the same way. vbpc keeps the short resistor, as a
slow vbpc holds the replica's cascode off after the start pulse below. vbs filters the reference current
(1.5 MOhm, 20 pF of NMOS gate oxide), so a reference that follows the supply by 1.67 uA/V moves no current
copy. The well vnw (4.5 MOhm, 20 pF) stays below -40 dB of the ripple, as the pairs' gates on xr see it
through their gate-to-body capacitance. The psrr bench prints each of these paths' shares.

## Power-up (ip/livq_bias.sp)

The amplifiers' well vnw follows vdd through 4.5 MOhm and 20 pF, a 90 us line, while the pair tails follow
vdd within a few hundred mV. A 10 us ramp alone forward-biases their p+ sources into the well by 0.56 V
(design review R13). XMWS, a 100 um wide PMOS switch, ties vnw to vdd while its gate ns is low. Five long PMOS
devices in series, a copy of the tail bias, charge ns at about 2 mV/us, slower than a 1 ms ramp, so the switch
stays closed through either ramp and opens about 1.5 ms after the supply is up. It then sits with its gate on
its source and adds about 40 fF from vdd to the 20 pF well, so the well filter is unchanged in operation.
Supply rejection holds once the switch is open. Below about 0.8 V of supply no device conducts, and the tails
can still lead the well by up to about 0.15 V.

The replica's held drain xr carries the pair gates of every biquad amplifier, about 20 pF that the tails and
the well lift while the pairs are off, and the replica loop can only pull xr up (design review R14). A start
pulse nst follows vdd through XCXS until vbl, the last bias line, is up, and then falls in about 20 us. While
it is high, XMXC holds xr and XMGC holds gr at vss. Holding gr too keeps the loop from winding up against the
held xr. XCX is 60 pF, three times the pairs' capacitance, so that a slow ramp lifts xr by a quarter of the
well before the pulse can hold it.

## PMOS sources and cascode bias (budget/design.py, ip/livq_bias.sp)

The PMOS source T4 and cascode T3 of one unit are 40 um wide, sized for Vdsat(T3) + Vdsat(T4) within 0.40 V
at ss_hot's idle current of about 15 uA. The budget (`make budget`) gives 0.405 V, 5 mV over, which is a
listed miss in `tests/test_budget.py`, and an upper margin of 0.28 V at ss_hot. T4 has L = 4 um for output
resistance and matching, T3 has L = 1 um. A narrower T4 has less gm and so less noise, but more Vdsat, and
ss_hot's upper headroom goes first.

The cascode bias vbpc follows a copy of the unit current (XPU, XNU0, XNU1) plus 2 uA from iref, so T4 keeps
about three times T3's saturation voltage. At tt and the tuned vds of 0.31 V, T4 has 0.33 V across it against
T3's 0.11 V saturation voltage and its own 0.22 V (operating point of the deck of `signoff sim
signoff/livq.toml psrr --corner tt --schematic`).

## Inverter and amplifiers (budget/design.py)

The inverter has input and load triode devices of k T1 units each on one x node, and a PMOS source of 2k
units. With typical's supply current held at 240 uA and the rest given to the amplifiers, the budget (`make
budget`) gives a worst-corner noise (ff_hot) of 486, 465, 454 and 448 uV for k = 1.5, 2, 2.5 and 3, so k = 3
has the least. k = 2 is kept because the drawn inverter and the lag compensation of both biquads are built on
it, and k = 3 would save only 17 uV, 3 % of the noise row. The triode devices' and PMOS source's share reaches int2 as
2*(xi_T1 + xi_P)/k, but every unit of k costs 2*I1 per inverter, which the amplifiers lose, and their share
does not fall with k.

The integrator's amplifier reaches T1's output as (g_ds1/G)*e, and the inverter's as 2*(g_ds1/G)*e on int2's
gate whatever k is, because both triode devices share the x node it holds. For a fixed total current the
least noise therefore has the inverter's amplifier at twice the integrator's current (four amplifiers of
weight 1, two of weight 4, noise power inversely proportional to current). Their input noise density is
taken as the floor of a PMOS pair in weak inversion (slope factor 1.35) with an NMOS mirror at 0.3 V of
overdrive. Tails of 6 and 12 uA put typical's supply current near 240 uA.

## Bias-line noise (budget/design.py)

The bias lines reach every transconductor at once. vds enters through g_ds1, and vbp through the PMOS
sources' gm, which is about 7 times G. The budget takes 8 nV/rtHz on each line at 100 kHz after its filter,
and `python3 -m budget` prints each line's share of the output noise.

## Capacitors and the loop lag (budget/design.py, budget/corners.py, ip/livq_bqa.sp)

The MIM corner factor depends on the unit size through the kit's edge term, so it is taken at the unit that
the cells repeat (W = L = 10 um).

At the tuned f0 the loop's excess delay costs damping capacitance. Every triode drain is held still, so a
device whose gate moves by u draws s*cgg*u from its gate node and puts s*Cgd*u into its drain (Cgd =
dQd/dVg). A transconductor's output current is then (G - s*Cgd)*u, a lag omega*Cgd/G, which at omega0 is
Cgd/C and costs Cgd of Cq, so int1 and int2 each lose their T1's Cgd. In the inverter, KCL at its shared
drain x and at its output vi gives vi*(k*G + s*C_other) = -v1*(k*G - s*k*Cgd), with C_other = k*(cgg - Cgd)
+ cgg + c_wire, so it loses (k*Cgd + C_other)/k. TL's Cgd drops out of C_other because its current returns
through the cascode to vi. int2's T1 loads vi with its whole cgg, since the Cgd part goes on into x2 and never
returns. The total is 3*Cgd + C_other/k, where c_wire (50 fF) is the wiring and the cascodes' drain
junctions.

Each Cq holds four T1-size nfet_g5v0d10v5 units, gate on v1, source and drain on x2, body on vss. Most of the
lag is gate oxide, which does not follow the MIM corner, so the part of Cq that cancels it is oxide too, at
T1's size and bias. With the four units the peak gain no longer follows the MIM corner in simulation
(schematic, tuned, twelve corners), where MIM alone gave about -0.6 dB per cap step.

## Budget model (budget/cascade.py, budget/noise.py, budget/quality.py, budget/dynrange.py)

In each biquad, int2 (gate vi, current input x2 fed by Cq from v1 and Cin from the input) drives v2 on C2,
int1 (gate v2) drives v1 on C1, and the inverter makes vi = -g_inv*v1. With I1 = G1/(s*C1) and I2 = G2/(s*C2)
the node equations are v1 = -I1*(v2 + e1) and v2 = -I2*(vi + e2 - (s*Cq/G2)*v1 - (s*Cin/G2)*vin), where e1
and e2 are voltages at the integrators' gates. Ideally H = v1/vin = -s*G1*Cin/(s^2*C1*C2 + s*G1*Cq +
g_inv*G1*G2), so w0 = sqrt(g_inv*G1*G2/(C1*C2)), Q = sqrt(g_inv*G1*G2*C1*C2)/(G1*Cq) and the peak gain is
Cin/Cq. One G serves both biquads (one Vds), so C_A/C_B = fB/fA. Biquad A's output peaks at 1/g_buf, and
biquad B's peak gain is (Q*bw/f0)^2 = 2.0014, so the cascade peaks at 1/g_buf before the buffer.

An integrator of transconductance G has input-referred noise 4kT*xi/G single-sided, and xi = 1 for a passive
conductor (Groenewold, Section II eq. (2)). A current noise S_i at the output is xi = S_i/(4kT*G), and a
voltage noise e at the gate is xi = e^2*G/(4kT). T1's part follows Groenewold eq. (3)-(4) with G = beta*Vds,
and c = 2/3 in theory, while 1.1 is the value Groenewold's Section V infers from measured output noise (708
against 553 uV). The PMOS source's part is its drain-current noise over 4kT*G. A regulating amplifier with
input noise e moves x, so it moves T1's current by g_ds1*e, a gate-referred (g_ds1/G)*e. The inverter's
triode devices and source add (2/k)*(xi_T1 + xi_P) to int2, and its amplifier adds (2*(g_ds1/G)*e)^2*G/(4kT)
with no 1/k. The bias lines are coherent. vds noise gives +r*e on int1 and -r*e on int2 (through the
inverter), and vbp noise gives +p*e and -p*e, with r = g_ds1/G and p = gm_P/G.

The integrator model is H(s) = A0*(1 - s*tau2)/(1 + s*tau1) (de Heij, Seevinck, Hoen, Section II eq. (3)).
Its quality factor is Q_int = X/R for H(jw) = 1/(R + jX), positive for a lossy integrator and negative for one
with excess phase, and at the unity-gain frequency 1/Q_int is about 1/A0 - phi. Two such integrators change a
biquad's gain at its pole by a factor 1/(1 + 2*Qp/Q_int) (eq. (20)).

The dynamic-range bound is C*V^2/(kT*xi*Q), with C the total capacitance and V the largest rms level of the
integrators' nodes (83.1 dB for 300 K, 80 pF, 1 V rms, xi = 6.6 and Q = 14.3). Groenewold's Section III
gives 0.0638*V^2*C/(4kT*xi*Q) for the scaled cascade of two biquads (eq. (7)) and 0.0735 for an optimal
network (eq. (8)).

## Output follower (ip/livq_buf.sp)

livq_buf is an NMOS source follower that drives the output pin into 2 pF. Its body is on its source, in an
isolated p-well inside deep n-well. The kit allows this for nfet_g5v0d10v5. Its Magic extraction rule takes
the body from the surrounding p-well, and a p-well enclosed by deep n-well is a net of its own. The drawing
rules are dnwell.2, dnwell.3, dnwell.5 and nwell.5a/7 (an n-well ring over the deep n-well edge, 0.4 um
outside and 1.03 um inside), and the junction is modelled as sky130_fd_pr__model__parasitic__diode_pw2dn. Its
layout must place the follower alone in its p-well, tapped to out, with the n-well ring and the deep n-well
on vdd. With no body effect the gain is 0.994 to 0.996. With the body on vss the gain falls well below the 0.9
that the peak-gain budget needs.

The follower is W/L = 200/0.9, ten fingers of 20 um, with its drain in the five inner strips. At 10 uA it
works in weak inversion, so its Vgs sits 0.05 to 0.11 V below Vt and leaves the most room below out for the
sink. At L = 0.5 um drain-induced barrier lowering makes Vgs follow the drain-source swing (gain 0.97 to 0.98,
THD 0.06 to 0.10 % even with an ideal sink), while at 0.9 um the gain is 0.995. W = 200 um rather than 120 um
gives 27 mV more headroom for 24 fF more input load.

The sink is ten copies of the bias reference's W=2 L=4 unit at 1 uA, 10 uA in all. A single W=20 L=4 device
reads 12 % more current in the kit's model (its narrow-width threshold term). Slewing 2.2 pF at 0.5 V peak
and 100 kHz needs only 0.7 uA. At 20 uA the follower's Vgs is 38 mV higher and THD is 1.6 to 2.1 times higher
at every corner, and at 5 uA the load current (0.6 uA peak) modulates Vgs and THD rises again at the hot
corners. There is no cascode, because at ss_cold with 1.6 V in the output swings down to 0.29 V, which leaves
no room for a second device. At L = 4 um the sink's output resistance costs 0.14 % of gain against an ideal
sink. These alternatives come from the blk_buf bench circuit without its two layout load estimates, with the
cell edited (schematic, input 1.6 V).

vbs reaches out with a gain of 0.48 (AC, tt), so the line needs its filter. The layout adds loads that are not
in the cell. On out the p-well's junction to the deep n-well is about 0.15 pF (about 500 um^2 of p-well,
0.38 fF/um^2 at 0 V, about 0.6 of that at 2 V reverse, plus 0.37 fF/um of edge), and the wiring to the pin
about 20 fF. On in the cell presents 57 to 63 fF, mostly the follower's gate-drain overlap, as gate-source and
gate-body are bootstrapped.

| figure (schematic, five corners, 1.6 V in) | value |
|---|---|
| gain | 0.9941 to 0.9955 |
| THD at 0.45 V peak | 0.011 to 0.050 % (worst ss_cold) |
| supply current | 9.87 to 10.00 uA |
| output level | 0.74 V (ss_cold) to 1.00 V (ff_hot) |

THD stays within 0.1 % at 0.45 V peak for an input level above Vt + 0.60 to 0.67 V (1.35 V at ff_hot, 1.54 V
at ss_cold, Vt of a W=10 L=4 nfet_g5v0d10v5 at 0.3 V drain). At a fixed 1.2 V input the follower clips (THD
0.6 to 8.3 %).

## Bleed (ip/livq_int.sp)

Each transconductor unit has a bleed of 0.44 to 0.96 uA from x, at 0.5 V of overdrive for little noise. It
keeps the cascode conducting when an overload cuts T1 off, so Cq's current still reaches the output. It covers
Cq up to 0.56 to 0.82 V peak on v1.

## Layout of the biquads (layout/biquad.py)

One function draws both biquads, and the unit counts and trim lengths of each are set at the top of the
script, as in its cell. Each biquad is 445 um x 311 um (138,300 um^2, `signoff run signoff/bqa.toml`).

C1, C2, Cq and Cin are drawn common-centroid from one 10 um MIM unit, in a ring of dummies. Rows of top plates
on out (C1, Cq) alternate with rows on v2 (C2) about a middle row of Cin, with vss shields in met4 between
rows, so out and v2 never face. Cq and Cin sit in the middle, where their x2 bottom plates join, and the v2
bus runs on the far side of the array from out.

A row's top plates are joined by a 0.3 um met4 line that runs beside the plates along the row's top edge.
Each unit reaches it by two tabs 3 um off its centre, each ending in one via3 0.2 um inside the plate. Magic
books met4 over a MIM top plate as met4 over the met3 bottom plate, although in silicon the top plate shields
it. The former contact, a 2 um met4 strip across every unit, was booked at 3.02 fF a unit. The tabs leave
0.31 um^2 of met4 over a unit, which Magic books at 0.05 fF. The drawing was changed rather than the totals,
so the extraction that the benches simulate holds no such capacitance, and the unit counts are trimmed
against it. In biquad A's extraction (`signoff run signoff/bqa.toml`, the former drawing and this one) the
wiring on out fell from 588 to 421 fF and on v2 from 552 to 389 fF, with one more unit on each. A dummy's top plate
is tied down to the shield below its row, and both of its plates are on vss. A compensation capacitor of
livq_amp or livq_ampv is reached by one via3 at its left edge.

Each amplifier's input pair sits in an n-well of its own on vnw, the filtered supply, and its tail devices in
a second n-well on vdd, 2.7 um away. livq_amp's pair is four rows of W = 20 um fingers. Each row holds ip
and im in the order a a b b a a b b a a, so each row is common-centroid on its own, and the second and third
rows swap ip and im. livq_ampv's pair is two rows of W = 10 um fingers in the order a a b b, the second row
with ip and im swapped. One such row is not common-centroid, and the two rows together are.

Each row of a pair has a dummy finger of the pair's size at both ends, on its own diffusion island 0.32 um
from the pair's. Its gate, source, drain and body are all on vnw, so it is off, couples no vdd into the well
and adds no junction to the tail node t. The cells list each dummy as its own instance with its own junction
areas (eight in livq_amp, four in livq_ampv). Magic books all of vnw's p+ area on one dummy (432 um^2 in
biquad A), a junction with both sides on vnw that carries nothing. The tail node t of each livq_amp has
150.3 um^2 of junction in that extraction, where the former drawing, with the dummies' diffusion on t, had
363.4 um^2.

A1 and A2 are livq_amp, A1 turned so that its pins face the core. The inverter's four livq_ampv are placed
once each in a row below the core, with a gap between the second and third for the core's bias trunks.
LVS of biquad A then matches 112 devices (`signoff run signoff/bqa.toml`).

The inner nets (x1, g1, vi, xv, gv, v2, x2, g2) are labelled on their m3 trunks, so that benches can reach
them in the extracted netlists.

## Node totals of the biquads (layout/node_totals.py)

The stagger needs node totals, not drawn values, in the ratio C_A/C_B = f_B/f_A = 1.0507 (design review D3).
`python3 layout/node_totals.py` reads both extracted netlists after `signoff run signoff/bqa.toml` and
`signoff run signoff/bqb.toml`. It counts every MIM at the kit's typical value, each MOS unit of Cq at
170 fF and the extracted wiring, and adds the loads that no netlist holds. These are the devices on out and v2,
equal in both biquads (block benches at tt), biquad B's input on A's output, and the follower's input on B's.

The loop lag is not a ratio. It is G times the delay of the regulating loops plus gate-oxide feedthrough,
the same capacitance in both biquads at one G, so Cq itself cannot follow 1.0507. The damping that Q and
the peak gains see is Cq less the lag, and that part holds the ratio. The lag is 0.953 pF at tt, read from
biquad A extracted (bqa bench, Cq less Cin g_buf 10^(-peak/20)). The extraction without the contact strip
gives 0.9526 pF, and the one with it gave 0.9533 pF. Cin then follows the peak gains, Cin_A = Cq'_A/g_buf
and Cin_B = 2.0012 Cq'_B, so Cin_A/Cin_B is 1.0507/(2.0012 g_buf) = 0.5277.

Node totals at tt from the extracted netlists (C only) of `signoff run signoff/bqa.toml` and
`signoff run signoff/bqb.toml` at this commit, read by `python3 layout/node_totals.py`:

| node | A (pF) | B (pF) | A/B | target | error |
|---|---|---|---|---|---|
| out | 23.6076 | 22.4680 | 1.05072 | 1.0507 | +0.002% |
| v2 | 23.0964 | 21.9817 | 1.05071 | 1.0507 | +0.001% |
| Cq, out to x2 | 2.0971 | 2.0419 | 1.02702 | | |
| Cq less the lag | 1.1441 | 1.0889 | 1.05067 | 1.0507 | -0.003% |
| Cin, in to x2 | 1.1648 | 2.2074 | 0.52769 | 0.52767 | +0.003% |

The unit counts behind them are C1 89 + 2.39 um, C2 109 + 1.13 um, Cq 6 + 8.10 um and Cin 5 + 6.20 um for A,
and C1 94 + 8.09 um, C2 103 + 7.16 um, Cq 6 + 5.39 um and Cin 10 + 6.56 um for B (units of 10 um x 10 um, then
a trim of W = 10 um and the length given). A's out and v2 totals were set back to those of the drawing with
the strip, so the untuned centre stays where it was, and its Cq so that A's Q is 20.2. With the strip drawn
and the former counts, the same runs gave out 23.6074 and 22.4722 pF, v2 23.0961 and 21.9821 pF, and the
strip made 1.1% of out and 1.4% of v2 that silicon does not have. Drawn without the strip and with the former
counts, biquad A's totals were out 23.3948 pF, v2 22.9323 pF and Cq 2.0746 pF, and out's ratio was 0.18% off.

At tt the extracted biquads alone give Q 20.20 and +0.11 dB for A at 97.59 kHz (bqa bench) and Q 20.31 and
+6.12 dB for B at 102.54 kHz (bqb bench), against Q 20.31 and 20.42 with the strip and the former counts.
In the tuned filter at tt, both biquads extracted and the rest schematic (`signoff sim signoff/livq.toml ac
blk_biquads --corner tt --samples 0`), the centre is 100.03 kHz at vtune 0.315 V, the bandwidth 7.06 kHz,
the peak -0.03 dB and f_B/f_A 1.0515. The drawing with the strip and the former counts gave 100.03 kHz,
7.04 kHz, -0.04 dB and 1.0514 in the same run.

## Benches (benches/)

Every tuned bench first tunes the filter with `benches/tune.inc`, a regula falsi (Illinois variant) on
f0(vtune) - target between the two ends of the Vtune range. It runs at most 12 AC sweeps, the two ends
included, and stops within the tolerance of the target (design review D8). The centre is the geometric mean
of the two -3 dB frequencies around the peak of the response at out relative to the source's open-circuit
voltage src, as the locked limits define it. Each measure is preset before it is read, because a failed
measure keeps its old value, and a bench prints its figures only when the search converged.

The ac bench reads one fine sweep (40 to 250 kHz, 3001 points) of out over src into 2 pF, and gives the
centre, the -3 dB bandwidth, the peak and the attenuation at 50 and 200 kHz below the peak. The noise bench
integrates the output noise from 1 kHz to 1 MHz with .noise, the 1 kOhm source resistance included, and reads
the spot noise at 100 kHz. The supply bench averages the vdd source's current over 100 to 200 us without a
signal, so the reference current is included.

The tuning range counts only when the filter also tunes to 90 and to 112 kHz and works there, with its peak
within 1.5 dB and its -3 dB bandwidth 6 to 8 % of the centre (`benches/range.inc`, design review R3). A filter
that dies near an end therefore prints no range.

The transient benches analyse 10 periods after a settle that each bench sets, 500 us at 50 ns unless it says
otherwise (`benches/tone.inc`). The settle and step of the thd and gain_at_level benches come from the
convergence checks in `doc/records/convergence_thd.md`. Each harmonic is found by direct correlation over a
whole number of periods after the window's mean is taken out, and THD counts harmonics 2 to 9
(`benches/harm.inc`). The function bench gives the output fundamental over the source's open-circuit
fundamental for a 100 mV rms tone. The thd bench starts at 0.4 V peak and steps by 1.5 up or down until THD
crosses 1 %, then interpolates log(THD) against log(amplitude) inside the bracket, in at most 12 runs, 500 us
settled at 200 ns. Its figure is the rms output fundamental at 1 % THD.

At the largest passing drive of that search the thd bench then runs tones at the band edges, 96.5 and
103.5 kHz, for the whole periods in 1 ms after a 500 us settle. For each it prints THD, the gain against the
small-signal gain of the tuned AC response at that frequency, and the largest non-harmonic line from 50 to
200 kHz in dBc of the tone (`benches/spur.inc`). That measure scans a 4-term Blackman-Harris window's spectrum
a quarter bin apart, leaves out 5 bins around the tone and each harmonic, and so resolves a line 9 kHz from
the tone in a 1 ms record.

The gain_at_level bench aims the drive at 300 mV rms out with short runs (500 us at 200 ns, within 4 %), then
reads the gain from runs settled 1 ms at 100 ns, within 2 %. At ff_cold the gain keeps rising with a 220 us
time constant after the envelope has settled, and a 500 us settle read it 0.41 dB low.

The startup bench ramps the supply in 10 us and then in 1 ms, with the reference current rising with the
supply (5 uA x vdd(t)/vdd). The overload bench drives 1.5 V peak at 100 kHz from 100 to 400 us, then at
200 kHz to 700 us. Both benches take the final level over 50 us that start 1000 us after the ramp or the
overload, the rows' limit, so an output that leaves its band later fails the row. A 400 us burst of 100 mV rms
follows, read over its last 100 us, and each bench prints a settling time only when the filter works
afterwards (design review D7). Working means a supply current within 20 % of idle, both biquad outputs within
50 mV of vg0 and the burst at 0 +- 1.5 dB (`benches/working.inc`). The settling time runs from the end of the
disturbance to the last time the output lies outside 10 mV of its final level. The steps, 500 ns for startup
and 200 ns for overload, and the burst's length come from the convergence checks in
`doc/records/convergence_startup.md`.

The startup bench is a command (`benches/startup.py`). It reads every PMOS device of the sign-off netlist, the
extracted biquads and the bias cell included, and lists each source and drain with its well. The deck then
prints the largest forward voltage of any of them over both ramps (well_forward_v, `benches/wells.inc`) and
the largest rise of vds, xr and vg0 above their final levels (`benches/overshoot.inc`).

The stab bench breaks each regulated-cascode loop at its amplifier's output (the replica, int1, int2 with
biquad B's current inputs, and the inverter with its four amplifiers) at both Vtune ends. The jigs hold
integrator inputs and outputs at vg0 and carry the x and gate wire loads of biquad A's extraction.
`benches/loopgain.inc` uses Middlebrook's double injection. Tv = -v(a)/v(b) with the voltage injected, Ti =
i_driver/i_load with the current injected, and T = (Tv*Ti - 1)/(Tv + Ti + 2). The phase margin is 180 deg
plus the phase of T where |T| first falls through 1, and a loop whose |T| never crosses 1 between 1 kHz and
1 GHz, or whose low-frequency T is not positive, fails the bench.

The blk_biquads bench reads biquad A from the source to va and biquad B from va to vb in the tuned filter,
with the centre, the pole Q (centre over -3 dB bandwidth), the peak gain and the ratio f_B/f_A, which is
1.0507 by design (design review D1, D3).
