"""livq design table"""

# --- filter (the specification: 100 kHz centre, 7 kHz bandwidth, fourth-order Butterworth)
F0_HZ = 100e3
BW_HZ = 7e3

# --- integrating capacitance. C0 is the capacitance that one integrator's G sees at f0 (C0 = G/(2*pi*f0));
# biquad A's node totals are C0*f0/fA, biquad B's C0*f0/fB. 22 pF, from the noise row: the smallest whole
# picofarad at which the worst corner's integrated output noise (budget.corners, all five corners, every
# integrator device scaled with C0) stays within the plan's 0.5 mV budget when the amplifiers' noise densities
# are AMP_EXCESS_FOR_C0 times their thermal floor (a pair in moderate rather than weak inversion has about 1.25
# times the floor's density, and flicker noise at 100 kHz is not in it); the 0.1 mV left to the specification's
# 0.6 mV covers the rest. `python3 -m budget` prints the search (21.8 pF with this table).
C0_F = 22e-12
AMP_EXCESS_FOR_C0 = 1.5
NOISE_BUDGET_V = 0.5e-3
NOISE_LIMIT_V = 0.6e-3      # the specification's row (integrated 1 kHz to 1 MHz)
XI_BUDGET = 12.0            # the plan's mean noise factor per integrator
CURRENT_BUDGET_A = 240e-6   # the plan's supply-current budget
CURRENT_LIMIT_A = 280e-6    # the specification's row (3.3 V, 27 C)
OUT_1PCT_MIN_V = 0.300      # the specification's row: rms output at 1% THD

# --- buffer: source-follower gain for the node scaling (Cin_A = Cq'_A/g_buf). 0.995: the follower's gain with
# its body on its source, 0.994 to 0.996 over the corners (benches/blk_buf.sp, schematic).
G_BUF = 0.995

# --- T1, the triode device (nfet_g5v0d10v5), in um. W/L = 5/12 tunes typical near Vds = 0.3 V with C0 = 22 pF
# (budget.corners prints the tuned Vds at every corner); area 60 um^2 >= 45 um^2 for oxide (beta) matching
# (design review D1).
T1_W_UM = 5.0
T1_L_UM = 12.0

# --- idle gate level Vg0 = Vt + (1 + delta)*Vds + V_SW (design review D5, D6). livq_bias makes Vg0 = vds + Vgs of
# a diode at 1 uA whose body is on its source: Vt + vds + 0.45 V at tt, so its V_sw (the margin above the
# triode edge) is 0.45 V less 0.35*vds plus the diode's overdrive spread, about 0.4 to 0.5 V over the corners;
# this budget takes it as the constant 0.45 V. The plan's 0.6 V kept the edge 0.1 V below a 0.5 V swing, but put
# T1 where mobility reduction makes G fall with the gate voltage: a second harmonic gave 1% THD at 230 mV rms
# out (thd bench at tt, first cut). Near 0.45 V G is flattest; the edge then lies only 20 mV below the 0.43 V
# swing (a listed miss in tests/test_budget.py), and the thd row measures what that costs.
V_SW = 0.45
SWING_PEAK_V = 0.43     # internal peak swing the window is drawn for (300 mV rms out over g_buf = 0.995)
HEADROOM_MARGIN_V = 0.1

# --- inverter: input and load triode devices of k T1 units each on one x node; PMOS source of 2k units.
# k = 2: with typical's supply current held at the plan's 240 uA and the rest given to the amplifiers, k = 2 gives
# the least worst-corner noise of k = 1.5, 2, 2.5, 3 (budget.corners.k_comparison, printed by python3 -m budget):
# the triode devices' and PMOS source's share reaches int2 as 2*(xi_T1 + xi_P)/k, but every unit of k costs
# 2*I1 per inverter that the amplifiers, whose share does not fall with k, lose.
K_INV = 2.0

# --- PMOS source T4 and cascode T3 (pfet_g5v0d10v5), one unit, in um, as in livq_int. W = 40 um: Vdsat(T3) +
# Vdsat(T4) <= 0.40 V at ss_hot's idle current (about 15 uA), the plan's headroom row (0.39 V in this model);
# T4 at L = 4 um (output resistance, matching), T3 at L = 1 um. A narrower T4 has less gm (less noise) but more
# Vdsat, and ss_hot's upper headroom goes first.
T4_W_UM = 40.0
T4_L_UM = 4.0
T3_W_UM = 40.0
T3_L_UM = 1.0

# --- MIM unit used for the capacitance corner factor (cap_mim_m3_1), in um. The corner factor depends on the
# unit size through the kit's edge term, so it is taken at the unit the cells repeat (W=10 L=10 m=N).
MIM_UNIT_W_UM = 10.0
MIM_UNIT_L_UM = 10.0

# --- regulating amplifiers (one per integrator, one per inverter, one in the bias replica): tail currents. The
# integrator's amplifier reaches T1's output as (g_ds1/G)*e; the inverter's as 2*(g_ds1/G)*e on int2's gate
# whatever k is (both triode devices share the x node it holds), so for a fixed total the least noise has the
# inverter's amplifier at twice the integrator's current (4 amplifiers of weight 1, 2 of weight 4, noise power
# ~ 1/current). Their input noise density is the floor of budget.noise.amp_density at this current (PMOS pair in
# weak inversion with slope factor AMP_N, NMOS mirror at AMP_VOV_LOAD of overdrive). 6 and 12 uA put typical's
# supply current near the plan's 240 uA (python3 -m budget prints the sum).
I_AMP_INT_A = 6e-6
I_AMP_INV_A = 12e-6
AMP_N = 1.35
AMP_VOV_LOAD = 0.3

# --- bias lines after their filters (noise density at 100 kHz, V/sqrt(Hz)), common to every transconductor:
# vds enters through g_ds1 (15 nV: about what a 0.45 MOhm, 18 kHz RC filter of vtune leaves at 100 kHz,
# sqrt(4kTR)*fc/f), vbp through the PMOS sources' gm, which is about 7 times G, so 5 nV is this budget's ceiling
# for vbp. python3 -m budget prints each line's share of the output noise.
E_VDS_LINE = 8e-9
E_VBP_LINE = 8e-9

# --- supply current items other than the signal branches (A)
I_REF_A = 5e-6          # bench reference current into the iref pin
I_BIAS_AUX_A = 12e-6    # bias generator's own branches besides its replica: vg0 diode, vba, vbpc, vbs
I_BUF_A = 10e-6         # source follower into 2 pF (livq_buf: ten 1 uA sink units)
E_BUF = 15e-9           # buffer input-referred noise density, white, V/sqrt(Hz)

# --- loop excess delay (design review D2, R1): T1's gate-drain feedthrough and the inverter output node's
# capacitance come off Cq (budget.corners.loop_lag). Besides the gates, that node carries this much (F).
C_WIRE_INV_OUT_F = 50e-15   # wiring and the cascodes' drain junctions

# --- MOS part of Cq: T1-size nfet_g5v0d10v5 units in each biquad's Cq, gate on v1, source and drain on x2,
# body on vss. Most of the lag is gate oxide, which does not follow the MIM corner, so the part of Cq that
# cancels it is oxide too, at T1's size and bias. Four units: in simulation (schematic, tuned, twelve corners)
# the peak gain then no longer follows the MIM corner (about -0.6 dB per cap step with MIM alone, about 0
# with the four units). This model's lag is smaller than the cells' (python3 -m budget prints both parts).
N_CQ_MOS = 4

# --- tuning pin
VTUNE_MIN_V = 0.10
VTUNE_MAX_V = 0.60

# --- noise constant c of Groenewold's triode noise expression (Section II, eq. (3)): 2/3 is the theoretical
# floor; 1.1 is the value that paper's Section V infers from its measured output noise (708 uV against 553 uV).
C_NOISE_FLOOR = 2.0 / 3.0
C_NOISE_PRACTICAL = 1.1
GAMMA_PMOS_FLOOR = 2.0 / 3.0

# --- source resistance of the benches (the specification's input: 1 kOhm)
R_SOURCE_OHM = 1e3


# --- capacitor values (node totals) that follow from the choices above: budget.cascade.NodeScaling
def scaling():
    from budget.cascade import NodeScaling
    return NodeScaling(F0_HZ, BW_HZ, C0_F, G_BUF)


_S = scaling()
F_A_HZ, F_B_HZ, Q_POLE = _S.fa, _S.fb, _S.q
C_A_F, C_B_F = _S.c_a, _S.c_b              # C1 = C2 of biquad A, of biquad B (node totals)
CQ_EFF_A_F, CQ_EFF_B_F = _S.cq_a, _S.cq_b  # Cq' = C/Q after the loop delay (drawn: budget.corners.drawn_cq)
CIN_A_F, CIN_B_F = _S.cin_a, _S.cin_b      # Cin_A = Cq'_A/g_buf, Cin_B = (Q*bw/f0)^2*Cq'_B (= 2.0*Cq'_B)
