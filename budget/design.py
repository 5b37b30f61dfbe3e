"""livq design table"""

# filter: fourth-order Butterworth bandpass
F0_HZ = 100e3
BW_HZ = 7e3

# integrating capacitance and the noise and current targets
C0_F = 22e-12               # least whole pF for 0.5 mV of noise at the worst corner
AMP_EXCESS_FOR_C0 = 1.5     # amplifier noise over its floor, for the C0 search
NOISE_BUDGET_V = 0.5e-3
NOISE_LIMIT_V = 0.6e-3      # integrated 1 kHz to 1 MHz
XI_BUDGET = 12.0            # mean noise factor per integrator
CURRENT_BUDGET_A = 240e-6
CURRENT_LIMIT_A = 280e-6    # at 3.3 V, 27 C
OUT_1PCT_MIN_V = 0.300      # rms output at 1 % THD

# buffer gain for the node scaling
G_BUF = 0.995               # follower with its body on its source, 0.994 to 0.996

# T1, the triode device (um)
T1_W_UM = 5.0               # W/L 5/12 tunes typical near Vds 0.3 V
T1_L_UM = 12.0              # 60 um^2 for beta matching

# idle gate level Vg0 = Vt + (1 + delta)*Vds + V_SW
V_SW = 0.45             # where G is flattest, about what livq_bias gives
SWING_PEAK_V = 0.43     # 300 mV rms out over g_buf
HEADROOM_MARGIN_V = 0.1

# inverter size in T1 units
K_INV = 2.0             # least worst-corner noise at 240 uA

# PMOS source T4 and cascode T3, one unit (um)
T4_W_UM = 40.0          # Vdsat(T3) + Vdsat(T4) within 0.40 V at ss_hot
T4_L_UM = 4.0           # output resistance and matching
T3_W_UM = 40.0
T3_L_UM = 1.0

# MIM unit for the corner factor (um)
MIM_UNIT_W_UM = 10.0    # the unit the cells repeat, for the kit's edge term
MIM_UNIT_L_UM = 10.0

# regulating amplifier tails
I_AMP_INT_A = 6e-6      # puts typical near 240 uA
I_AMP_INV_A = 12e-6     # twice the integrator's for the least noise
AMP_N = 1.35            # pair slope factor, weak inversion
AMP_VOV_LOAD = 0.3      # mirror overdrive

# bias-line noise at 100 kHz after the filters (V/sqrt(Hz))
E_VDS_LINE = 8e-9
E_VBP_LINE = 8e-9

# supply current besides the signal branches (A)
I_REF_A = 5e-6          # reference into the iref pin
I_BIAS_AUX_A = 12e-6    # vg0 diode, vba, vbpc and vbs branches
I_BUF_A = 10e-6         # ten 1 uA sink units
E_BUF = 15e-9           # buffer input noise, white, V/sqrt(Hz)

# inverter output node besides its gates (F)
C_WIRE_INV_OUT_F = 50e-15   # wiring and the cascodes' drain junctions

# T1-size MOS units in each Cq
N_CQ_MOS = 4            # oxide share of the lag, peak gain off the MIM corner

# tuning pin
VTUNE_MIN_V = 0.10
VTUNE_MAX_V = 0.60

# noise constant c of Groenewold, Section II, eq. (3)
C_NOISE_FLOOR = 2.0 / 3.0
C_NOISE_PRACTICAL = 1.1     # Groenewold, Section V, from measured noise
GAMMA_PMOS_FLOOR = 2.0 / 3.0

# source resistance of the benches
R_SOURCE_OHM = 1e3


# derive the node totals
def scaling():
    from budget.cascade import NodeScaling
    return NodeScaling(F0_HZ, BW_HZ, C0_F, G_BUF)


_S = scaling()
F_A_HZ, F_B_HZ, Q_POLE = _S.fa, _S.fb, _S.q
C_A_F, C_B_F = _S.c_a, _S.c_b              # C1 = C2 of biquad A, of biquad B (node totals)
CQ_EFF_A_F, CQ_EFF_B_F = _S.cq_a, _S.cq_b  # Cq' = C/Q after the loop delay (drawn: budget.corners.drawn_cq)
CIN_A_F, CIN_B_F = _S.cin_a, _S.cin_b      # Cin_A = Cq'_A/g_buf, Cin_B = (Q*bw/f0)^2*Cq'_B (= 2.0*Cq'_B)
