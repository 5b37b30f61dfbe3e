"""livq per-corner budget

Source: Groenewold, "A High-Dynamic-Range Integrated Continuous-Time Bandpass Filter", Section II eq. (1)
(triode current, G = muCox*(W/L)*Vds) and eq. (2)-(4) (noise factor).
"""

import copy
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from budget import cascade as cas
from budget import design, noise
from budget import kit as kitmod

TWO_PI = 2 * np.pi


@dataclass
class Params:
    """The design-table numbers the budget uses (defaults from budget/design.py). `scale` multiplies every
    integrator device (T1's W/L, PMOS widths) together with C0 / C0_design, for the C0 search."""
    c0: float = design.C0_F
    g_buf: float = design.G_BUF
    t1_wl: float = design.T1_W_UM / design.T1_L_UM
    v_sw: float = design.V_SW
    swing: float = design.SWING_PEAK_V
    headroom_margin: float = design.HEADROOM_MARGIN_V
    k_inv: float = design.K_INV
    i_amp_int: float = design.I_AMP_INT_A
    i_amp_inv: float = design.I_AMP_INV_A
    e_amp_int: float = None     # None: amp_excess times the floor of noise.amp_density at the current
    e_amp_inv: float = None
    amp_excess: float = 1.0
    amp_n: float = design.AMP_N
    amp_vov_load: float = design.AMP_VOV_LOAD
    e_vds: float = design.E_VDS_LINE
    e_vbp: float = design.E_VBP_LINE
    c_practical: float = design.C_NOISE_PRACTICAL
    c_floor: float = design.C_NOISE_FLOOR
    i_ref: float = design.I_REF_A
    i_bias_aux: float = design.I_BIAS_AUX_A
    i_buf: float = design.I_BUF_A
    e_buf: float = design.E_BUF
    r_source: float = design.R_SOURCE_OHM
    c_wire_inv: float = design.C_WIRE_INV_OUT_F
    n_cq_mos: float = design.N_CQ_MOS
    scale: float = 1.0

    def __post_init__(self):
        for k, v in self.__dict__.items():
            if v is None:
                continue
            if not np.isfinite(v) or v < 0:
                raise ValueError(f"design parameter {k} = {v!r} must be finite and >= 0")
        for k in ("c0", "g_buf", "t1_wl", "v_sw", "k_inv", "scale", "amp_excess", "amp_n", "amp_vov_load"):
            if getattr(self, k) <= 0:
                raise ValueError(f"design parameter {k} must be positive")


def tuned_vds(ck, g_target, wl):
    """Drain voltage that gives G = muCox(Vds)*(W/L)*Vds = g_target (Groenewold eq. (1); muCox from the kit at
    the bias point, gate at Vg0 tracking Vds)."""
    v = ck.t1["vds_v"]
    f = lambda x: ck.beta_per_square(x) * wl * x - g_target
    if f(v[0]) > 0 or f(v[-1]) < 0:
        raise kitmod.KitError(f"corner {ck.name}: G = {g_target * 1e6:.2f} uS not reachable within "
                              f"Vds {v[0]} .. {v[-1]} V")
    return brentq(f, v[0], v[-1], xtol=1e-9)


@dataclass
class CornerBudget:
    name: str
    temp_k: float
    vdd: float
    mim_rel: float
    c0: float            # C0 at this corner (drawn C0 times the MIM corner factor)
    g: float             # tuned G
    vds: float
    vg0: float
    vt_edge: float
    one_plus_delta: float
    f_low: float         # centre at the lowest Vtune (Vds = vtune)
    f_high: float
    i1: float            # T1 idle current, eq. (1)
    i1_kit: float        # the kit's drain current at the same bias
    vdsat3: float
    vdsat4: float
    upper_margin: float  # vdd - Vdsat3 - Vdsat4 - margin - (Vg0 + swing), >= 0 to pass
    lower_margin: float  # (Vg0 - swing) - (Vt + (1+delta)*Vds), >= 0 to pass
    g_at_swing_bottom: float
    r: float             # g_ds1/G
    xi: dict = field(default_factory=dict)
    e_amp_int: float = 0.0
    e_amp_inv: float = 0.0
    noise_exact: float = 0.0
    noise_parts: dict = field(default_factory=dict)
    noise_simple: float = 0.0
    xi_effective: float = 0.0
    current: dict = field(default_factory=dict)
    lag_feed: float = 0.0     # Cq lost to T1 feedthrough, 3*Cgd (F)
    lag_out: float = 0.0      # Cq lost to the inverter's output node, C_other/k (F)
    c_mos_unit: float = 0.0   # one T1-size MOS unit of Cq (F)
    c_mos: float = 0.0        # MOS part of Cq, n_cq_mos units (F)
    q_corner: float = 0.0
    peak_db_cq: float = 0.0
    bw_cq: float = 0.0
    peak_db_mim_only: float = 0.0   # the same with Cq all MIM (no MOS units)

    @property
    def lag(self):
        return self.lag_feed + self.lag_out


def loop_lag(cgd, cgg, k, c_wire):
    """Cq lost to the loop's excess phase at the tuned f0, as (feedthrough 3*Cgd, output node C_other/k).

    C_other = k*(cgg - Cgd) + cgg + c_wire is the inverter output's capacitance to AC ground.
    """
    c_other = k * (cgg - cgd) + cgg + c_wire
    return 3 * cgd, c_other / k


def _xi_parts(ck, p, vds, g, i1):
    """Noise factors of one integrator and of the inverter's share at this corner."""
    t = ck.temp_k
    m = p.scale
    opd = ck.one_plus_delta
    vov = opd * vds + p.v_sw
    gm1 = ck.t1_value("gm_s", vds)
    r = ck.t1_value("gds_s", vds) / gm1
    xi_t1_floor = noise.xi_t1_groenewold(p.c_floor, opd, vds, vov)
    xi_t1_prac = noise.xi_t1_groenewold(p.c_practical, opd, vds, vov)
    xi_t1_kit = ck.t1_value("sid_100k_a2_per_hz", vds) / (4 * noise.K_BOLTZMANN * t * gm1)
    xi_t1 = max(xi_t1_prac, xi_t1_kit)
    # PMOS source, m units of the kit's T4 at i1/m each
    s_p = m * ck.t4_value("sid_100k_a2_per_hz", i1 / m)
    gm_p = m * ck.t4_value("gm_s", i1 / m)
    xi_p = noise.xi_from_current(s_p, t, g)
    xi_p_floor = design.GAMMA_PMOS_FLOOR * gm_p / g
    floor = lambda i: p.amp_excess * noise.amp_density(i, t, p.amp_n, p.amp_vov_load)
    e_int = p.e_amp_int if p.e_amp_int is not None else floor(p.i_amp_int)
    e_inv = p.e_amp_inv if p.e_amp_inv is not None else floor(p.i_amp_inv)
    xi_amp = noise.xi_from_gate_voltage(r * e_int, t, g)
    inv_dev, inv_amp = noise.inverter_share(xi_t1, xi_p, p.k_inv, r, e_inv, t, g)
    pg = gm_p / g
    xi = {"t1_floor": xi_t1_floor, "t1_practical": xi_t1_prac, "t1_kit": xi_t1_kit, "t1": xi_t1,
          "pmos": xi_p, "pmos_floor": xi_p_floor, "amp": xi_amp, "inv_devices": inv_dev, "inv_amp": inv_amp,
          "vds_line": noise.xi_from_gate_voltage(r * p.e_vds, t, g),
          "vbp_line": noise.xi_from_gate_voltage(pg * p.e_vbp, t, g)}
    xi["int1"] = xi_t1 + xi_p + xi_amp
    xi["int2"] = xi["int1"] + inv_dev + inv_amp
    xi["mean"] = 0.5 * (xi["int1"] + xi["int2"]) + xi["vds_line"] + xi["vbp_line"]
    return xi, r, pg, e_int, e_inv


def corner_budget(ck, p=None, f0=design.F0_HZ, bw=design.BW_HZ):
    """The budget at one corner (ck: kit.CornerKit)."""
    p = Params() if p is None else p
    m = p.scale
    wl = p.t1_wl * m
    sc = cas.NodeScaling(f0, bw, p.c0, p.g_buf)
    c0c = p.c0 * ck.mim_rel
    g = TWO_PI * f0 * c0c
    vds = tuned_vds(ck, g, wl)
    opd = ck.one_plus_delta
    vg0 = ck.vt_edge + opd * vds + p.v_sw
    fv = lambda v: ck.beta_per_square(v) * wl * v / (TWO_PI * c0c)
    # eq. (1): I = beta*((Vg0 - Vt)*Vds - (1+delta)/2*Vds^2) = G*(V_sw + (1+delta)*Vds/2)
    i1 = g * (p.v_sw + opd * vds / 2)
    i1_kit = ck.t1_value("id_a", vds) * m
    vdsat4 = ck.t4_value("vdsat_v", i1 / m)
    vdsat3 = ck.t3_value("vdsat_v", i1 / m)
    upper = ck.vdd - vdsat3 - vdsat4 - p.headroom_margin - (vg0 + p.swing)
    lower = (vg0 - p.swing) - (ck.vt_edge + opd * vds)
    xi, r, pg, e_int, e_inv = _xi_parts(ck, p, vds, g, i1)

    # output noise: the cascade at this corner (every capacitor times the MIM factor, G tuned)
    csc = cas.NodeScaling(f0, bw, c0c, p.g_buf)
    casc = csc.cascade(g=g)
    src = noise.NoiseSources(temp_k=ck.temp_k, g=g, xi_int1=xi["int1"], xi_int2=xi["int2"], r=r,
                             e_vds=p.e_vds, p=pg, e_vbp=p.e_vbp, r_source=p.r_source, e_buf=p.e_buf)
    total, parts = noise.output_noise(casc, src)
    unit = noise.NoiseSources(temp_k=ck.temp_k, g=g, xi_int1=1.0, xi_int2=1.0)
    n_unit, _ = noise.output_noise(casc, unit)
    integ = sum(v for k, v in parts.items() if k not in ("source", "buffer"))
    xi_eff = integ / n_unit ** 2
    simple = noise.simple_estimate(ck.temp_k, xi["mean"], sc.q, c0c, p.g_buf)

    # supply current of integrators, inverters, bias and buffer
    cur = {"integrators": 4 * (i1 + p.i_amp_int), "inverters": 2 * (2 * p.k_inv * i1 + p.i_amp_inv),
           "bias": p.i_ref + i1 + p.i_amp_int + p.i_bias_aux, "buffer": p.i_buf}
    cur["total"] = sum(cur.values())

    # loop lag and MOS part of Cq at this corner's bias
    lag_feed, lag_out = loop_lag(m * ck.t1_value("cgd_f", vds), m * ck.t1_value("cgg_f", vds), p.k_inv,
                                 p.c_wire_inv)
    c_mos_unit = m * ck.t1_value("cmos_f", vds)

    res = CornerBudget(
        name=ck.name, temp_k=ck.temp_k, vdd=ck.vdd, mim_rel=ck.mim_rel, c0=c0c, g=g, vds=vds, vg0=vg0,
        vt_edge=ck.vt_edge, one_plus_delta=opd, f_low=fv(design.VTUNE_MIN_V), f_high=fv(design.VTUNE_MAX_V),
        i1=i1, i1_kit=i1_kit, vdsat3=vdsat3, vdsat4=vdsat4, upper_margin=upper, lower_margin=lower,
        g_at_swing_bottom=ck.t1_value("gm_at_swing_bottom_rel", vds), r=r, xi=xi, e_amp_int=e_int,
        e_amp_inv=e_inv, noise_exact=total, noise_parts=parts, noise_simple=simple, xi_effective=xi_eff,
        current=cur, lag_feed=lag_feed, lag_out=lag_out, c_mos_unit=c_mos_unit, c_mos=p.n_cq_mos * c_mos_unit)
    return res


def drawn_cq(scaling, tt, n_mos):
    """MIM part of each biquad's Cq, drawn for typical: Cq'(tt) + lag(tt) - n_mos*cmos(tt)."""
    out = tuple(cq + tt.lag - n_mos * tt.c_mos_unit for cq in (scaling.cq_a, scaling.cq_b))
    if min(out) <= 0:
        raise ValueError(f"{n_mos} MOS units exceed Cq' plus the lag")
    return out


def cq_peaks(results, n_mos, p=None, f0=design.F0_HZ, bw=design.BW_HZ):
    """Q, peak gain and bandwidth at each corner with Cq drawn for typical: per corner
    Cq' = mim_rel*Cq_MIM + n_mos*cmos(corner) - lag(corner). Returns [(q, peak_db, bw_hz)]."""
    p = Params() if p is None else p
    tt = next((r for r in results if r.name == "tt"), None)
    if tt is None:
        raise ValueError("the typical corner tt is needed to draw Cq")
    mim_a, mim_b = drawn_cq(cas.NodeScaling(f0, bw, p.c0, p.g_buf), tt, n_mos)
    out = []
    for r in results:
        casc = cas.NodeScaling(f0, bw, r.c0, p.g_buf).cascade(g=r.g)
        rest = n_mos * r.c_mos_unit - r.lag
        qa, qb = mim_a * r.mim_rel + rest, mim_b * r.mim_rel + rest
        if qa <= 0 or qb <= 0:
            raise ValueError(f"corner {r.name}: the lag exceeds the drawn Cq")
        casc = replace(casc, a=replace(casc.a, cq=qa), b=replace(casc.b, cq=qb))
        m = cas.tuned(casc, f0)
        out.append((casc.a.q, m["peak_db"], m["bw_tuned"]))
    return out


def cq_compensation(results, p=None, f0=design.F0_HZ, bw=design.BW_HZ):
    """Fill q_corner, peak_db_cq, bw_cq (the design's MOS units) and peak_db_mim_only (none) of each result."""
    p = Params() if p is None else p
    for r, (q, pk, b) in zip(results, cq_peaks(results, p.n_cq_mos, p, f0, bw)):
        r.q_corner, r.peak_db_cq, r.bw_cq = q, pk, b
    for r, (_, pk, _) in zip(results, cq_peaks(results, 0, p, f0, bw)):
        r.peak_db_mim_only = pk
    return results


def mim_step_db(kits, n_mos, p=None):
    """Peak gain per MIM cap step (dB): typical's devices and bias with the MIM factor of the cap-high and of
    the cap-low corner, Cq drawn for typical; half the difference, high less low."""
    p = Params() if p is None else p
    factors = [k.mim_rel for k in kits.values()]
    hi, lo = max(factors), min(factors)
    if not hi > 1.0 > lo:
        raise ValueError("the kits need a cap-high and a cap-low corner")
    res = [corner_budget(kits["tt"], p)]
    for f in (hi, lo):
        ck = copy.copy(kits["tt"])
        ck.name, ck.mim_rel = f"tt, MIM x{f:.4f}", f
        res.append(corner_budget(ck, p))
    peaks = [pk for _, pk, _ in cq_peaks(res, n_mos, p)]
    return (peaks[1] - peaks[2]) / 2


def all_corners(p=None, kit_path=kitmod.KIT_JSON):
    names = [c["name"] for c in kitmod.limits_corners()]
    kits = kitmod.load(kit_path, names)
    res = [corner_budget(kits[n], p) for n in names]
    cq_compensation(res, p)
    return res


def worst(results, key):
    """The corner with the largest value of key (a CornerBudget attribute or a callable)."""
    if not results:
        raise ValueError("no corners")
    get = key if callable(key) else (lambda r: getattr(r, key))
    vals = [get(r) for r in results]
    if any(not np.isfinite(v) for v in vals):
        raise ValueError("a corner's value is not finite")
    return results[int(np.argmax(vals))]


def c0_for_noise(target_v, kits, p=None, lo=5e-12, hi=80e-12):
    """The C0 at which the worst corner's integrated output noise equals target_v, with every integrator device
    scaled with C0 (same current density, same tuned Vds) and the amplifiers and bias lines kept."""
    p = Params() if p is None else p
    _noise = lambda c0: max(corner_budget(ck, replace(p, c0=c0, scale=c0 / p.c0)).noise_exact
                            for ck in kits.values())
    if _noise(hi) > target_v:
        raise ValueError(f"{target_v * 1e6:.0f} uV not reachable with C0 <= {hi * 1e12:.0f} pF")
    if _noise(lo) < target_v:
        return lo
    return brentq(lambda c0: _noise(c0) - target_v, lo, hi, xtol=1e-15)


def amp_density_for(ck, p, target, what="xi"):
    """Common input noise density of both amplifiers (V/sqrt(Hz)) that makes the corner's mean xi (what='xi')
    or its integrated output noise (what='noise') equal target."""
    def f(e):
        r = corner_budget(ck, replace(p, e_amp_int=e, e_amp_inv=e))
        return (r.xi["mean"] if what == "xi" else r.noise_exact) - target
    if f(0.0) > 0:
        raise ValueError(f"corner {ck.name}: target {target} missed even with noiseless amplifiers")
    return brentq(f, 0.0, 1e-6, xtol=1e-13)


def k_comparison(kits, ks=(1.5, 2.0, 2.5, 3.0), current=design.CURRENT_BUDGET_A, p=None):
    """For each inverter size k: the amplifier tails (inverter's twice the integrator's) that bring typical's
    supply current to `current`, and the worst corner's output noise. Returns [(k, i_amp_int, noise, corner)]."""
    p = Params() if p is None else p
    out = []
    for k in ks:
        f = lambda i: corner_budget(kits["tt"], replace(p, k_inv=k, i_amp_int=i, i_amp_inv=2 * i)) \
            .current["total"] - current
        if f(1e-9) > 0:
            out.append((k, float("nan"), float("nan"), "current exceeded without amplifiers"))
            continue
        i = brentq(f, 1e-9, 200e-6, xtol=1e-12)
        pk = replace(p, k_inv=k, i_amp_int=i, i_amp_inv=2 * i)
        res = [corner_budget(ck, pk) for ck in kits.values()]
        w = worst(res, "noise_exact")
        out.append((k, i, w.noise_exact, w.name))
    return out
