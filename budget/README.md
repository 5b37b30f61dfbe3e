# livq error budget

The budget is a model of livq in plain equations, written in Python (numpy, scipy). It sizes the integrating
capacitance, the triode devices, the inverter and the amplifier currents, and it predicts noise, headroom,
supply current and the peak gain at every locked corner. Every figure it prints comes from these equations
with the kit's device parameters, never from a circuit simulation.

## Use

| command | what it does |
|---|---|
| `python3 -m budget` | prints the design table and the per-corner budget (`make budget`) |
| `python3 -m budget.kit_params` | regenerates `kit_params.json` from the SKY130 models with ngspice (about 5 s, one thread) |
| `python3 -m pytest tests/test_budget.py -q` | runs the tests (about 3 s, from the committed table, no ngspice) |

After you change a device size in `design.py`, you must regenerate the kit table, because the budget refuses
a table made for other sizes.

| module | contents |
|---|---|
| `design.py` | the design table (C0, T1 and PMOS sizes, k, the MOS units in each Cq, amplifier currents, Vtune range) |
| `quality.py` | integrator quality factor, DC gain and parasitic pole from a passband tolerance (de Heij, Seevinck, Hoen, "Practical formulation of the relation between filter specifications and the requirements for integrator circuits", Sections II to V) |
| `dynrange.py` | C*V^2/(kT*xi*Q) and Groenewold's eq. (7)-(8) ("A High-Dynamic-Range Integrated Continuous-Time Bandpass Filter", Section III) |
| `cascade.py` | Butterworth pole pairs, node scaling, biquad and cascade transfer functions, stagger sensitivity |
| `noise.py` | noise factors (T1 by Groenewold eq. (3)-(4), PMOS source, amplifiers, inverter share, bias lines) and the integrated output noise |
| `kit.py` | the corners of the locked limits file, and the reader of `kit_params.json` |
| `kit_params.py`, `kit_params.json` | the generator and its table |
| `corners.py` | tuned Vds, Vg0, T1 current, swing window, noise, supply current, loop lag and Cq at each corner |

## Kit table

`kit_params.json` is generated and committed with its generator. For each corner of the limits file, the
generator runs two ngspice decks on the kit under $PDK_ROOT and records the following.

| device | recorded |
|---|---|
| T1 (nfet_g5v0d10v5, W 5 L 12) | triode edge line vt_edge + (1 + delta)*Vds, fitted to the model's own vdsat over Vds 0.15 to 0.7 V |
| T1 at Vds 0.06 to 0.9 V, gate at Vg0 | gm (hence muCox), gds, drain current, vth, drain-current noise at 100 kHz, gm at the swing bottom |
| T1 at the same points | cgg (gate, every other terminal held) and cgd (current into the held drain per volt on the gate) |
| T1-size MOS capacitor, gate at Vg0, source and drain at Vds | cmos (current into source and drain per volt on the gate) |
| pfet_g5v0d10v5 T4 (W 40 L 4) and T3 (W 40 L 1), 2 to 60 uA | source-gate voltage, vdsat, gm and (T4) noise at 100 kHz |
| cap_mim_m3_1 unit, W 10 L 10 | capacitance and its ratio to typical (the MIM corner factor) |

The capacitances are read from the AC terminal currents at 100 kHz, not from the operating point. The BSIM4
charges are not reciprocal, so the op-point cgd (dQg/dVd, 68 fF at tt and 0.3 V) is not the feedthrough into
a held drain (dQd/dVg, 83 fF). The op-point figures also leave out the overlaps. The generator checks each AC
reading against the operating point plus the overlaps.

## Loop lag and Cq

At the tuned f0 every lag in the loop acts as a loss of damping capacitance. Each integrator loses its T1's
gate-drain feedthrough Cgd. The inverter loses Cgd plus C_other/k, where C_other is its output node's
capacitance to AC ground. That node carries TL's k units (cgg - Cgd each), int2's T1 (its whole cgg) and the
wiring and cascode junctions (`C_WIRE_INV_OUT_F`). The lag is therefore 3*Cgd + C_other/k
(`budget.corners.loop_lag`).

Each Cq is a MIM part and N_CQ_MOS T1-size MOS units. The MIM part is drawn for typical, as
Cq'(tt) + lag(tt) - N*cmos(tt). At a corner, Cq' = mim_rel*Cq_MIM + N*cmos - lag, and the node totals and Cin
scale with mim_rel. Because the oxide parts hardly move over the corners while the MIM moves by 13 %, the MOS
units make Q and peak gain follow capacitor ratios.

The model leaves out the regulating amplifiers' finite loop gain at 100 kHz. Each integrator's output current
is scaled by 1/(1 + g_ds1/(g_m2*(1 + A(jw)))), a lag that grows with g_ds1/G at small tuned Vds. In the cells
this shows as a temperature term in the peak gain (about -0.5 dB per 100 C), which the budget does not
predict. The model's lag (0.45 pF at tt) is also smaller than the one the trimmed cells cancel, so the model
puts 4.3 MIM units in biquad A's Cq where the cell has 6.4, and it sees the four MOS units over-compensate.

## Main results

These are model figures from `python3 -m budget`, which prints the full table.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| MIM corner factor | 1.000 | 1.136 | 1.136 | 0.873 | 0.873 |
| tuned Vds (V) | 0.301 | 0.224 | 0.483 | 0.167 | 0.356 |
| integrated output noise (uV) | 420 | 377 | 401 | 461 | 473 |
| supply current (uA) | 198.2 | 203.5 | 239.5 | 169.2 | 189.3 |
| upper headroom margin (V) | +0.856 | +0.585 | +0.284 | +1.340 | +0.563 |
| lag, feedthrough 3*Cgd (pF) | 0.250 | 0.254 | 0.242 | 0.255 | 0.247 |
| lag, output node C_other/k (pF) | 0.195 | 0.196 | 0.193 | 0.197 | 0.194 |
| MOS part of Cq, 4*cmos (pF) | 0.679 | 0.684 | 0.672 | 0.685 | 0.673 |
| peak gain, four MOS units (dB) | +0.00 | +0.22 | +0.21 | -0.27 | -0.26 |
| peak gain, MIM Cq only (dB) | +0.00 | -0.39 | -0.49 | +0.60 | +0.50 |

| figure | with the MOS part | MIM Cq only |
|---|---|---|
| drawn MIM Cq, biquad A / B (pF) | 0.882 / 0.829 | 1.561 / 1.507 |
| peak-gain spread over the five corners (dB) | 0.49 | 1.10 |
| peak gain per MIM cap step, typical's devices (dB) | +0.24 | -0.49 |

The worst integrated output noise is 473 uV at ff_hot, against the 600 uV limit. The mean noise factor at
ff_cold is 17.4, so a mean of 12 is out of reach (15.2 even with noiseless amplifiers). Typical draws 198 uA
against the 280 uA limit. The least upper headroom is +0.28 V at ss_hot.
