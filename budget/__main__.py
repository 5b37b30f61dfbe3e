"""livq error budget report"""

import sys
from dataclasses import replace

import numpy as np

from budget import cascade as cas
from budget import corners as cor
from budget import design as d
from budget import dynrange, kit, quality

PF, UA, UV, NV = 1e12, 1e6, 1e6, 1e9


def _design_lines(sc, tt, unit_f):
    cqa, cqb = cor.drawn_cq(sc, tt, d.N_CQ_MOS)
    mim = 2 * sc.c_a + 2 * sc.c_b + cqa + cqb + sc.cin_a + sc.cin_b - 2 * tt.c_mos
    return [
        "== Design table (budget/design.py; derived values from budget.cascade and the kit at tt) ==",
        f"filter: f0 {d.F0_HZ / 1e3:.1f} kHz, bw {d.BW_HZ / 1e3:.1f} kHz; biquad A {sc.fa / 1e3:.3f} kHz, "
        f"B {sc.fb / 1e3:.3f} kHz, pole Q {sc.q:.2f}",
        f"C0 {d.C0_F * PF:.1f} pF (G/(2*pi*f0)); g_buf {d.G_BUF}",
        f"node totals: C_A = C1 = C2 {sc.c_a * PF:.3f} pF, C_B {sc.c_b * PF:.3f} pF (C_A/C_B = {sc.c_a / sc.c_b:.5f})",
        f"Cq' (effective) A {sc.cq_a * PF:.4f} pF, B {sc.cq_b * PF:.4f} pF; loop lag at tt "
        f"{tt.lag * PF:.3f} pF (feedthrough 3*Cgd {tt.lag_feed * PF:.3f}, output node C_other/k "
        f"{tt.lag_out * PF:.3f})",
        f"Cq = MIM + {d.N_CQ_MOS} T1-size MOS units ({tt.c_mos * PF:.3f} pF at tt); drawn MIM = Cq' + lag - MOS: "
        f"A {cqa * PF:.4f} pF, B {cqb * PF:.4f} pF ({cqa / unit_f:.2f} and {cqb / unit_f:.2f} units of "
        f"{d.MIM_UNIT_W_UM:g} um x {d.MIM_UNIT_L_UM:g} um)",
        f"Cin_A {sc.cin_a * PF:.4f} pF (= Cq'_A/g_buf), Cin_B {sc.cin_b * PF:.4f} pF (= {sc.gain_b:.4f}*Cq'_B)",
        "node peaks over frequency, unit input (scaled to 1/g_buf = " + f"{1 / d.G_BUF:.4f}): "
        + ", ".join(f"{k} {v:.4f}" for k, v in cas.node_peaks(sc.cascade()).items()),
        f"MIM total {mim * PF:.1f} pF (node totals, Cq less its MOS part), area about {mim / 2e-15:.0f} um^2 "
        "at 2 fF/um^2",
        f"T1 nfet_g5v0d10v5 W {d.T1_W_UM} um L {d.T1_L_UM} um (W/L {d.T1_W_UM / d.T1_L_UM:.4f}, "
        f"area {d.T1_W_UM * d.T1_L_UM:.1f} um^2)",
        f"inverter k {d.K_INV} (triode devices k units each, PMOS source 2k units)",
        f"PMOS source T4 W {d.T4_W_UM} L {d.T4_L_UM} um, cascode T3 W {d.T3_W_UM} L {d.T3_L_UM} um (per unit)",
        f"amplifier tails: integrator {d.I_AMP_INT_A * UA:.1f} uA, inverter {d.I_AMP_INV_A * UA:.1f} uA "
        f"(floor density at tt {tt.e_amp_int * NV:.1f} / {tt.e_amp_inv * NV:.1f} nV/rtHz)",
        f"bias-line noise budget at 100 kHz: vds {d.E_VDS_LINE * NV:.0f} nV/rtHz, vbp {d.E_VBP_LINE * NV:.0f} nV/rtHz",
        f"Vg0 = Vt + (1+delta)*Vds + {d.V_SW} V; peak swing {d.SWING_PEAK_V} V; Vtune {d.VTUNE_MIN_V} to "
        f"{d.VTUNE_MAX_V} V (Vds = Vtune)",
    ]


def _quality_lines(sc):
    ex = quality.chebyshev_example()
    qp, qn = quality.q_int_for_cascade_tolerance(sc, 0.5)
    bp, bn = quality.q_int_limits(sc.q, 0.5)
    w1 = quality.phase_window_deg(1000, qp, qn)
    w3 = quality.phase_window_deg(3000, qp, qn)
    return [
        "",
        "== Integrator quality factor (de Heij, Seevinck, Hoen, Sections II-V) ==",
        f"published sixth-order Chebyshev example at fu = 500 kHz: A0 {ex['a0']:.2f}, dominant pole "
        f"{ex['f_dominant_hz']:.1f} Hz, parasitic pole {ex['f_parasitic_hz'] / 1e6:.3f} MHz "
        f"(phase {ex['phase_lo_deg']:.2f} to {ex['phase_hi_deg']:.2f} deg)",
        f"livq, one biquad (eq. (20), Qp {sc.q:.2f}): +-0.5 dB at its pole for Q_int >= {bp:.0f} or <= {bn:.0f}",
        f"livq cascade, all four integrators, from the transfer function: -0.5 dB at Q_int = {qp:.0f}, +0.5 dB at "
        f"Q_int = {qn:.0f}; at |Q_int| = 700: {quality.cascade_peak_shift_db(sc, 700):+.3f} / "
        f"{quality.cascade_peak_shift_db(sc, -700):+.3f} dB",
        f"window 1/A0 - phi in [1/{qn:.0f}, 1/{qp:.0f}] at 100 kHz: A0 = 1000 -> phi {w1[0]:+.3f} to "
        f"{w1[1]:+.3f} deg lag; A0 = 3000 -> {w3[0]:+.3f} to {w3[1]:+.3f} deg "
        f"(parasitic pole >= {d.F0_HZ / np.radians(w3[1]) / 1e6:.0f} MHz)",
    ]


def _stagger_lines(sc):
    out = ["", "== Stagger sensitivity (design review D1), tuned cascade =="]
    for e in (-0.01, -0.005, 0.0, 0.005, 0.01):
        pk, bw = cas.stagger_error(sc, e)
        out.append(f"f_B/f_A error {e * 100:+.1f}%: peak {pk:+.2f} dB, bandwidth {bw / 1e3:.2f} kHz")
    slope = cas.stagger_slope_db_per_unit(sc)
    s05 = cas.ratio_sigma_for_peak_sigma(sc, 0.5)
    sg = cas.sigma_g_for_ratio_sigma(0.002)
    out += [f"slope {slope / 100:+.3f} dB per % of f_B/f_A",
            f"sigma(f_B/f_A) for 0.5 dB peak sigma (the specification's row): {s05 * 100:.3f}%; the plan's 0.2% "
            f"gives {abs(slope) * 0.002:.2f} dB",
            f"sigma(dG/G) per transconductor (4 integrators, 2 inverter gains) for 0.2%: {sg * 100:.3f}% "
            f"(0.15% gives {cas.ratio_sigma_from_parts(0.0015, 0.0015, 0) * 100:.3f}%)"]
    return out


def _corner_lines(res):
    hdr = f"{'':28s}" + "".join(f"{r.name:>12s}" for r in res)
    rows = [
        ("T (K) / vdd (V)", lambda r: f"{r.temp_k:.0f}/{r.vdd:.1f}"),
        ("MIM factor", lambda r: f"{r.mim_rel:.4f}"),
        ("tuned G (uS)", lambda r: f"{r.g * UA:.2f}"),
        ("tuned Vds (V)", lambda r: f"{r.vds:.3f}"),
        ("f0 at Vtune 0.1 V (kHz)", lambda r: f"{r.f_low / 1e3:.1f}"),
        (f"f0 at Vtune {d.VTUNE_MAX_V} V (kHz)", lambda r: f"{r.f_high / 1e3:.1f}"),
        ("Vt edge / 1+delta", lambda r: f"{r.vt_edge:.3f}/{r.one_plus_delta:.3f}"),
        ("Vg0 (V)", lambda r: f"{r.vg0:.3f}"),
        ("T1 current eq.(1) (uA)", lambda r: f"{r.i1 * UA:.2f}"),
        ("T1 current, kit (uA)", lambda r: f"{r.i1_kit * UA:.2f}"),
        ("Vdsat T3 + T4 (V)", lambda r: f"{r.vdsat3 + r.vdsat4:.3f}"),
        ("upper headroom margin (V)", lambda r: f"{r.upper_margin:+.3f}"),
        ("lower edge margin (V)", lambda r: f"{r.lower_margin:+.3f}"),
        ("G at swing bottom / G", lambda r: f"{r.g_at_swing_bottom:.3f}"),
        ("g_ds1/G", lambda r: f"{r.r:.2f}"),
        ("xi T1 c=2/3 floor", lambda r: f"{r.xi['t1_floor']:.2f}"),
        ("xi T1 c=1.1 practical", lambda r: f"{r.xi['t1_practical']:.2f}"),
        ("xi T1 kit .noise", lambda r: f"{r.xi['t1_kit']:.2f}"),
        ("xi PMOS source (kit)", lambda r: f"{r.xi['pmos']:.2f}"),
        ("amp density int/inv nV", lambda r: f"{r.e_amp_int * NV:.1f}/{r.e_amp_inv * NV:.1f}"),
        ("xi amplifier (int)", lambda r: f"{r.xi['amp']:.2f}"),
        ("xi inv devices 2(T1+P)/k", lambda r: f"{r.xi['inv_devices']:.2f}"),
        ("xi inv amplifier (no 1/k)", lambda r: f"{r.xi['inv_amp']:.2f}"),
        ("xi bias lines vds+vbp", lambda r: f"{r.xi['vds_line'] + r.xi['vbp_line']:.2f}"),
        ("xi int1 / int2", lambda r: f"{r.xi['int1']:.1f}/{r.xi['int2']:.1f}"),
        ("xi mean (plan: <= 12)", lambda r: f"{r.xi['mean']:.2f}"),
        ("noise, exact (uV)", lambda r: f"{r.noise_exact * UV:.0f}"),
        ("noise, sqrt(4kTxiQ/C)g (uV)", lambda r: f"{r.noise_simple * UV:.0f}"),
        ("supply current (uA)", lambda r: f"{r.current['total'] * UA:.1f}"),
        ("lag, feedthrough 3*Cgd (pF)", lambda r: f"{r.lag_feed * PF:.3f}"),
        ("lag, output node C_o/k (pF)", lambda r: f"{r.lag_out * PF:.3f}"),
        (f"Cq MOS part {d.N_CQ_MOS}*cmos (pF)", lambda r: f"{r.c_mos * PF:.3f}"),
        ("Q with drawn Cq", lambda r: f"{r.q_corner:.2f}"),
        ("peak gain, Cq drawn (dB)", lambda r: f"{r.peak_db_cq:+.2f}"),
        ("peak gain, MIM Cq only (dB)", lambda r: f"{r.peak_db_mim_only:+.2f}"),
        ("bandwidth, Cq drawn (kHz)", lambda r: f"{r.bw_cq / 1e3:.2f}"),
    ]
    out = ["", "== Per-corner budget (model: these equations with the kit table; not a circuit) ==", hdr]
    for label, fn in rows:
        out.append(f"{label:28s}" + "".join(f"{fn(r):>12s}" for r in res))
    return out


def _verdict_lines(res, kits):
    p = cor.Params()
    by = {r.name: r for r in res}
    fc = by["ff_cold"]
    wn = cor.worst(res, "noise_exact")
    tt = by["tt"]
    out = ["", "== Verdicts (model) =="]
    out.append(f"ff_cold: mean xi {fc.xi['mean']:.1f} ({'within' if fc.xi['mean'] <= d.XI_BUDGET else 'above'} "
               f"the plan's {d.XI_BUDGET:.0f}); noise {fc.noise_exact * UV:.0f} uV "
               f"({'within' if fc.noise_exact <= d.NOISE_LIMIT_V else 'above'} the specification's 600 uV)")
    try:
        e12 = cor.amp_density_for(kits["ff_cold"], p, d.XI_BUDGET, "xi")
        out.append(f"ff_cold: mean xi = 12 needs both amplifiers at {e12 * NV:.2f} nV/rtHz")
    except ValueError:
        nz = cor.corner_budget(kits["ff_cold"], replace(p, e_amp_int=0.0, e_amp_inv=0.0))
        n0 = cor.corner_budget(kits["ff_cold"], replace(p, e_amp_int=0.0, e_amp_inv=0.0, e_vds=0.0, e_vbp=0.0))
        out.append(f"ff_cold: mean xi = 12 is out of reach even with noiseless amplifiers (mean xi "
                   f"{nz.xi['mean']:.1f}: T1 {nz.xi['t1']:.1f}, PMOS source {nz.xi['pmos']:.1f}, inverter devices "
                   f"{nz.xi['inv_devices']:.1f} on int2, bias lines {nz.xi['vds_line'] + nz.xi['vbp_line']:.1f}; "
                   f"{n0.xi['mean']:.1f} with quiet bias lines too)")
    for tgt in (d.NOISE_LIMIT_V, d.NOISE_BUDGET_V):
        try:
            e = cor.amp_density_for(kits["ff_cold"], p, tgt, "noise")
            per = {n: cor.amp_density_for(k, p, tgt, "noise") for n, k in kits.items()}
            least = min(per, key=per.get)
            out.append(f"ff_cold: {tgt * UV:.0f} uV of noise is reached with both amplifiers at {e * NV:.1f} nV/rtHz "
                       f"(every corner: {per[least] * NV:.1f} nV/rtHz, set by {least})")
        except ValueError as ex:
            out.append(f"{tgt * UV:.0f} uV: {ex}")
    out.append(f"worst noise {wn.noise_exact * UV:.0f} uV at {wn.name} (budget {d.NOISE_BUDGET_V * UV:.0f}, "
               f"specification {d.NOISE_LIMIT_V * UV:.0f}); shares there (uV rms): "
               + ", ".join(f"{k} {np.sqrt(v) * UV:.0f}" for k, v in wn.noise_parts.items()))
    for k, i, n, where in cor.k_comparison(kits):
        out.append(f"k = {k}: amplifier tails {i * UA:.2f}/{2 * i * UA:.2f} uA for {d.CURRENT_BUDGET_A * UA:.0f} uA "
                   f"at tt; worst noise {n * UV:.0f} uV at {where}")
    pe = replace(p, amp_excess=d.AMP_EXCESS_FOR_C0)
    c_b = cor.c0_for_noise(d.NOISE_BUDGET_V, kits, pe)
    c_l = cor.c0_for_noise(d.NOISE_LIMIT_V, kits, p)
    c_f = cor.c0_for_noise(d.NOISE_BUDGET_V, kits, p)
    out.append(f"C0 for {d.NOISE_BUDGET_V * UV:.0f} uV with amplifiers at {d.AMP_EXCESS_FOR_C0}x floor: "
               f"{c_b * PF:.1f} pF (chosen {d.C0_F * PF:.0f} pF); at their floor: {c_f * PF:.1f} pF; "
               f"for {d.NOISE_LIMIT_V * UV:.0f} uV at the floor: {c_l * PF:.1f} pF")
    dr = 20 * np.log10(d.OUT_1PCT_MIN_V / wn.noise_exact)
    try:
        c60 = cor.c0_for_noise(d.OUT_1PCT_MIN_V / 1e3, kits, p)
        c60s = f"{c60 * PF:.0f} pF"
    except ValueError:
        c60s = "beyond 80 pF"
    out.append(f"dynamic range at 300 mV rms out over the worst noise: {dr:.1f} dB (stretch row 60 dB needs "
               f"{d.OUT_1PCT_MIN_V / 1e3 * UV:.0f} uV: C0 {c60s})")
    cur = tt.current
    out.append(f"supply current at tt: {cur['total'] * UA:.1f} uA (integrators {cur['integrators'] * UA:.1f}, "
               f"inverters {cur['inverters'] * UA:.1f}, bias {cur['bias'] * UA:.1f}, buffer {cur['buffer'] * UA:.1f}); "
               f"plan {d.CURRENT_BUDGET_A * UA:.0f}, specification {d.CURRENT_LIMIT_A * UA:.0f}")
    low = min(res, key=lambda r: r.upper_margin)
    out.append(f"upper headroom: least margin {low.upper_margin:+.3f} V at {low.name}; lowest G at the swing "
               f"bottom {min(r.g_at_swing_bottom for r in res):.3f} of G")
    out.append(f"tuning: f0 at Vtune 0.1 V at most {max(r.f_low for r in res) / 1e3:.1f} kHz (row <= 90), at "
               f"{d.VTUNE_MAX_V} V at least {min(r.f_high for r in res) / 1e3:.1f} kHz (row >= 112)")
    for label, n, key in ((f"with the MOS part ({d.N_CQ_MOS} units)", d.N_CQ_MOS, "peak_db_cq"),
                          ("MIM Cq only", 0, "peak_db_mim_only")):
        pk = [getattr(r, key) for r in res]
        out.append(f"Cq drawn for tt, {label}: peak gain {min(pk):+.2f} to {max(pk):+.2f} dB over the corners "
                   f"(spread {max(pk) - min(pk):.2f} dB); {cor.mim_step_db(kits, n, p):+.2f} dB per MIM cap step")
    out.append("not modelled: the regulating amplifiers' finite loop gain at 100 kHz, which the cells show as a "
               "temperature term in the peak gain")
    return out


def _progress(text):
    print(text, file=sys.stderr, flush=True)


def report(kit_path=kit.KIT_JSON):
    _progress("reading the kit table")
    names = [c["name"] for c in kit.limits_corners()]
    kits = kit.load(kit_path, names)

    _progress("budgeting each corner")
    res = [cor.corner_budget(kits[n]) for n in names]
    cor.cq_compensation(res)

    _progress("writing the design table and the verdicts")
    sc = d.scaling()
    tt = next(r for r in res if r.name == "tt")
    lines = ["livq error budget (python3 -m budget). Model figures: these equations with the kit table "
             "budget/kit_params.json (python3 -m budget.kit_params); no circuit was simulated here."]
    lines += _design_lines(sc, tt, kits["tt"].mim_unit_f) + _quality_lines(sc) + _stagger_lines(sc)
    lines += ["", "== Dynamic-range bound ==",
              f"C*V^2/(kT*xi*Q), 300 K, 80 pF, 1 V rms, xi 6.6, Q 14.3: {dynrange.dr_bound_db(300, 80e-12, 1, 6.6, 14.3):.1f} dB;"
              f" Groenewold (7): {dynrange.dr_groenewold_db(300, 80e-12, 1, 6.6, 14.3):.1f} dB"]
    lines += _corner_lines(res) + _verdict_lines(res, kits)
    return "\n".join(lines)


def main():
    print(report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
