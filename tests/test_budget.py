"""Budget tests"""

import copy
import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from budget import cascade as cas
from budget import corners as cor
from budget import design, dynrange, kit, noise, quality

KB = 1.380649e-23
REPO = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- integrator quality factor (de Heij et al.)

def test_chebyshev_example_reproduces_published_integrator_spec():
    # de Heij, Seevinck, Hoen, Section V, results (34)-(35): A0 113.4, poles 4409 Hz and 57.02 MHz at 500 kHz
    ex = quality.chebyshev_example(fu=500e3, tol_db=0.5)
    assert ex["a0"] == pytest.approx(113.4, rel=0.005)
    assert ex["f_dominant_hz"] == pytest.approx(4409, rel=0.005)
    assert ex["f_parasitic_hz"] == pytest.approx(57.02e6, rel=0.005)
    # Table III: the integrator Q bounds of the three biquads
    (p1, n1), (p2, n2), (p3, n3) = ex["q_int_table"]
    assert (p1, n1) == pytest.approx((541.4, -573.5), abs=0.1)
    assert (p2, n2) == pytest.approx((269.4, -285.3), abs=0.1)
    # Fig. 2: phase -89.89 deg (lead) at the low biquad, -90.10 deg (lag) at the high one
    assert ex["phase_lo_deg"] == pytest.approx(-89.89, abs=0.005)
    assert ex["phase_hi_deg"] == pytest.approx(-90.10, abs=0.005)


def test_integrator_q_known_answer_and_sign():
    wu = 2 * np.pi * 100e3
    s = 1j * wu
    # 1/Q = 1/A0 - phi = 1e-3 - 5e-4 -> Q = 2000 (lossy side, positive)
    h = wu / s * cas.Integrator(a0=1000, phase_lag_at_wu=5e-4).factor(s, wu)
    assert quality.q_int_from_tf(h) == pytest.approx(2000, rel=1e-3)
    # pure lag of 1/700 rad -> Q = -700 (negative), phase below -90 deg
    h = wu / s * cas.Integrator(phase_lag_at_wu=1 / 700).factor(s, wu)
    assert quality.q_int_from_tf(h) == pytest.approx(-700, rel=1e-3)
    assert quality.phase_deg(-700) < -90 < quality.phase_deg(700)
    # model (3) in closed form, eq. (6)
    assert 1 / quality.inv_q_int(1.0, 1000.0, 0.0) == pytest.approx(1000)


def test_biquad_pole_ratio_eq20():
    # +-0.5 dB at Qp = 16.04 is Q_int = 541.4 / -573.5 (eq. (32)); a lossy integrator lowers the pole gain
    assert quality.biquad_peak_change_db(16.04, 541.4) == pytest.approx(-0.5, abs=1e-3)
    assert quality.biquad_peak_change_db(16.04, -573.5) == pytest.approx(+0.5, abs=1e-3)


def test_livq_cascade_q700_moves_peak_half_a_db_both_ways():
    sc = design.scaling()
    lossy = quality.cascade_peak_shift_db(sc, 700)
    lag = quality.cascade_peak_shift_db(sc, -700)
    assert -0.55 < lossy < -0.45      # computed from the transfer function: -0.50 dB
    assert 0.45 < lag < 0.56          # +0.52 dB
    # the same Q_int on one biquad alone gives (20)'s -0.49 dB at its pole; half the Q doubles the shift
    assert quality.cascade_peak_shift_db(sc, 350) < 1.8 * lossy


def test_livq_window_from_tolerance():
    sc = design.scaling()
    qp, qn = quality.q_int_for_cascade_tolerance(sc, 0.5)
    assert qp == pytest.approx(701, rel=0.01)
    assert qn == pytest.approx(-723, rel=0.01)
    lo, hi = quality.phase_window_deg(1000, 700)
    assert lo == pytest.approx(-0.0246, abs=0.001)   # about -0.02 deg
    assert hi == pytest.approx(0.139, abs=0.001)     # about +0.14 deg
    lo3, hi3 = quality.phase_window_deg(3000, qp, qn)
    assert lo3 < -0.06 and hi3 > 0.06                # A0 >= 3000 with |phi| <= 0.06 deg fits


def test_quality_bad_inputs_fail():
    with pytest.raises(ValueError):
        quality.q_int_limits(-16.0, 0.5)
    with pytest.raises(ValueError):
        quality.q_int_limits(16.0, float("nan"))
    with pytest.raises(ValueError):
        quality.phase_window_deg(float("nan"), 700)
    with pytest.raises(ValueError):
        quality.integrator_for_q(0.0)


# ---------------------------------------------------------------- dynamic-range bound

def test_dynamic_range_bound_published():
    assert dynrange.dr_bound_db(300, 80e-12, 1.0, 6.6, 14.3) == pytest.approx(83.1, abs=0.05)
    assert dynrange.dr_groenewold_db(300, 80e-12, 1.0, 6.6, 14.3) == pytest.approx(65.1, abs=0.05)
    # twice the capacitance is +3 dB; twice the noise factor -3 dB
    assert dynrange.dr_bound_db(300, 160e-12, 1, 6.6, 14.3) - dynrange.dr_bound_db(300, 80e-12, 1, 6.6, 14.3) \
        == pytest.approx(3.01, abs=0.01)


@pytest.mark.parametrize("bad", [dict(c_total=-80e-12), dict(xi=float("nan")), dict(q=0.0)])
def test_dynamic_range_bad_inputs_fail(bad):
    args = dict(temp_k=300, c_total=80e-12, v_rms=1.0, xi=6.6, q=14.3)
    args.update(bad)
    with pytest.raises(ValueError):
        dynrange.dr_bound_db(**args)


# ---------------------------------------------------------------- cascade design and node scaling

def test_butterworth_pole_positions():
    (fa, qa), (fb, qb) = cas.butterworth_bandpass_biquads(100e3, 7e3)
    assert fa == pytest.approx(97555, abs=2)
    assert fb == pytest.approx(102506, abs=2)
    assert qa == pytest.approx(20.21, abs=0.005) and qb == pytest.approx(qa, rel=1e-9)
    assert fa * fb == pytest.approx(100e3 ** 2, rel=1e-9)


@pytest.mark.parametrize("g_buf", [0.8, 0.9])
def test_node_scaling_and_node_peaks(g_buf):
    sc = cas.NodeScaling(100e3, 7e3, 20e-12, g_buf)
    assert sc.c_a / sc.c_b == pytest.approx(1.0507, abs=2e-4)
    assert sc.c_a == pytest.approx(20e-12 * 100 / 97.555, rel=1e-4, abs=0)
    assert sc.cq_a == pytest.approx(sc.c_a / 20.209, rel=1e-4, abs=0)
    assert sc.cin_a == pytest.approx(sc.cq_a / g_buf, rel=1e-12, abs=0)
    assert sc.cin_b == pytest.approx(2.0 * sc.cq_b, rel=0.002, abs=0)
    peaks = cas.node_peaks(sc.cascade())
    assert peaks["out"] == pytest.approx(1.0, abs=1e-3)      # the Butterworth's 0 dB peak at the pin
    for k in ("a_v1", "a_vi", "b_v1", "b_vi"):
        assert peaks[k] == pytest.approx(1 / g_buf, rel=1e-3)
    for k in ("a_v2", "b_v2"):                                 # within 2% below, never above by more than 0.1%
        assert 0.98 / g_buf < peaks[k] < 1.001 / g_buf
    m = cas.measure(sc.cascade().response)
    assert m["centre"] == pytest.approx(100e3, rel=1e-6)
    assert m["bw"] == pytest.approx(7e3, rel=1e-5)


def test_biquad_formulas_match_solver():
    # one biquad with G1 != G2 and an inverter gain: w0 = sqrt(g*G1*G2/(C1*C2)), Q, peak gain Cin/Cq
    bq = cas.Biquad(g1=12e-6, g2=15e-6, c1=20e-12, c2=25e-12, cq=1.1e-12, cin=2.2e-12, g_inv=0.98)
    f = np.array([bq.f0])
    v1, v2, vi = bq.solve(1j * 2 * np.pi * f, 1.0)
    assert abs(v1[0]) == pytest.approx(bq.peak_gain, rel=1e-9)
    assert abs(v1[0]) == pytest.approx(2.0, rel=1e-9)
    c = cas.Cascade(bq, bq, 1.0)
    m = cas.measure(lambda x: bq.solve(1j * 2 * np.pi * x, 1.0)[0], 60e3, 160e3)
    assert m["bw"] == pytest.approx(bq.f0 / bq.q, rel=1e-3)
    assert c.g_buf == 1.0


def test_measure_fails_without_edges():
    with pytest.raises(ValueError):
        cas.measure(lambda f: np.ones_like(f))
    with pytest.raises(ValueError):
        cas.measure(lambda f: np.full_like(f, np.nan))


@pytest.mark.parametrize("bad", [-22e-12, float("nan"), 0.0])
def test_node_scaling_bad_capacitance_fails(bad):
    with pytest.raises(ValueError):
        cas.NodeScaling(100e3, 7e3, bad, 0.85)
    with pytest.raises(ValueError):
        cas.Biquad(1e-5, 1e-5, 20e-12, 20e-12, bad, 1e-12)


# ---------------------------------------------------------------- stagger sensitivity (design review D1)

def test_stagger_minus_one_percent_matches_review():
    sc = design.scaling()
    pk, bw = cas.stagger_error(sc, -0.01)
    assert pk == pytest.approx(1.74, abs=0.05)    # design review D1: +1.74 dB
    assert bw == pytest.approx(5.67e3, abs=20)    # and 5.67 kHz
    pk_p, bw_p = cas.stagger_error(sc, +0.01)
    assert pk_p < -1.4                             # the sign matters: +1% lowers the peak
    assert abs(pk + pk_p) < 0.25                   # nearly antisymmetric
    assert bw_p > 7e3 > bw


def test_stagger_sigmas():
    sc = design.scaling()
    s05 = cas.ratio_sigma_for_peak_sigma(sc, 0.5)
    assert s05 == pytest.approx(0.00285, rel=0.02)
    assert abs(cas.stagger_slope_db_per_unit(sc)) * 0.002 == pytest.approx(0.35, abs=0.01)
    sg = cas.sigma_g_for_ratio_sigma(0.002)
    assert sg == pytest.approx(0.00163, rel=0.01)
    assert sg >= 0.0015                            # 0.15 % per transconductor fits
    assert cas.ratio_sigma_from_parts(0.0015, 0.0015, 0.0) == pytest.approx(0.5 * math.sqrt(6) * 0.0015)
    with pytest.raises(ValueError):
        cas.stagger_error(sc, float("nan"))


# ---------------------------------------------------------------- noise

def test_xi_t1_known_answer_and_limits():
    # (1+delta)*Vds/Vov = 0.5 -> a = 0.5: (1 + .5 + .25)/((1 - .25)(.5)) = 4.667; times c*x = (2/3)*0.5
    assert noise.xi_t1_groenewold(2 / 3, 1.25, 0.4, 1.0) == pytest.approx(2 / 3 * 0.5 * 4.6667, rel=1e-4)
    # Vds -> 0: the channel conductance beta*Vov, xi -> c*3/2/(1-a) (4kT*g_d0 with c = 2/3)
    x = 1e-4
    assert noise.xi_t1_groenewold(2 / 3, 1.0, x, 1.0) == pytest.approx(1.0 / x, rel=1e-3)
    with pytest.raises(ValueError):
        noise.xi_t1_groenewold(2 / 3, 1.35, 0.8, 1.0)      # out of triode


def test_single_biquad_noise_is_kT_xi_Q_over_C_per_integrator():
    c, q, xi, t = 20e-12, 20.0, 3.0, 300.0
    g = 2 * np.pi * 100e3 * c
    bq = cas.Biquad(g, g, c, c, c / q, c / q)
    f = np.concatenate([np.geomspace(1, 1e8, 20001), np.linspace(90e3, 110e3, 20001)])
    f = np.unique(f)
    s = 1j * 2 * np.pi * f
    for e in (dict(e1=1.0), dict(e2=1.0)):
        v1 = bq.solve(s, 0.0, **e)[0]
        p = np.trapezoid(np.abs(v1) ** 2 * 4 * KB * t * xi / g, f)
        assert p == pytest.approx(KB * t * xi * q / c, rel=0.01)


def test_common_bias_line_signs_against_node_equations():
    # Independent KCL of one biquad (G1 = G2 = G, C1 = C2 = C, k cancels): a common vds-line noise e moves every
    # x by e (T1 currents +g_ds*e; the inverter's two devices 2k*g_ds*e, returned by k*G*vi); a common vbp noise
    # changes every PMOS unit's current by d = -gm_p*e (the inverter's source has 2k units).
    c, g, r, pp = 20e-12, 2 * np.pi * 100e3 * 20e-12, 3.0, 7.0
    bq = cas.Biquad(g, g, c, c, c / 20, c / 20)
    s = 1j * 2 * np.pi * np.array([90e3, 100e3, 111e3])
    for kind in ("vds", "vbp"):
        v1s = []
        for sk in s:
            # per unit e: each T1's current ix, each PMOS unit's current dp; the inverter's KCL
            # k*G*v1 + k*G*vi + 2*k*ix = 2*k*dp gives its output shift dvi
            ix, dp = (g * r, 0.0) if kind == "vds" else (0.0, -g * pp)
            dvi = 2 * (dp - ix) / g
            # sC v1 = -G v2 - ix + dp ;  sC v2 = -G vi - ix + dp + sCq v1 ;  vi = -v1 + dvi
            a = np.array([[sk * c, g], [-(g + sk * bq.cq), sk * c]])
            b = np.array([-ix + dp, -ix + dp - g * dvi])
            v1s.append(np.linalg.solve(a, b)[0])
        coef = (r, -r) if kind == "vds" else (pp, -pp)      # what budget.noise.output_noise puts in
        v1 = bq.solve(s, 0.0, e1=coef[0], e2=coef[1])[0]
        assert np.allclose(v1, v1s, rtol=1e-9)


def test_output_noise_uses_the_line_signs():
    sc = design.scaling()
    casc = sc.cascade()
    f = noise.noise_grid()
    src = noise.NoiseSources(temp_k=300.0, g=sc.g(), xi_int1=1.0, xi_int2=1.0, r=2.0, e_vds=10e-9)
    _, parts = noise.output_noise(casc, src, f)
    h = casc.nodes(f, e={"a1": 2.0, "a2": -2.0, "b1": 2.0, "b2": -2.0})["out"]
    assert parts["vds line"] == pytest.approx(np.trapezoid(np.abs(h) ** 2 * 1e-16, f), rel=1e-9, abs=0)
    # one integrator's share against kT*xi*Q/C at its own biquad's output, seen through the rest of the cascade
    assert parts["B int1"] > 0.8 * KB * 300 * 20.21 / sc.c_b * 0.85 ** 2


def test_amp_density_known_answer():
    # 8 uA tail at 300 K, n = 1.35, mirror at 0.3 V: gm = 4u/(1.35*kT/q), S = 4kT(n/2 gm + 2/3 * 2*4u/0.3)
    t = 300.0
    kt = KB * t
    gm = 4e-6 / (1.35 * kt / 1.602176634e-19)
    e = math.sqrt(2 * 4 * kt * (0.675 * gm + 2 / 3 * 8e-6 / 0.3)) / gm
    assert noise.amp_density(8e-6, t) == pytest.approx(e, rel=1e-9)
    assert 12e-9 < e < 18e-9
    assert noise.amp_density(32e-6, t) < 0.55 * noise.amp_density(8e-6, t)   # ~1/sqrt(I)


def test_inverter_amplifier_share_does_not_fall_with_k():
    # the inverter amplifier's noise e moves the x node both triode devices share: vi = 2*(g_ds1/G)*e, k cancels
    args = dict(xi_t1=4.0, xi_p=5.0, r=3.0, e_inv=10e-9, temp_k=233.0, g=12e-6)
    dev2, amp2 = noise.inverter_share(k=2.0, **args)
    dev4, amp4 = noise.inverter_share(k=4.0, **args)
    assert dev2 == pytest.approx(2 / 2.0 * (4.0 + 5.0))          # 2*(xi_T1 + xi_P)/k
    assert dev4 == pytest.approx(dev2 / 2)                       # the devices' share scales with 1/k
    assert amp4 == pytest.approx(amp2)                           # the amplifier's does not
    assert amp2 == pytest.approx((2 * 3.0 * 10e-9) ** 2 * 12e-6 / (4 * KB * 233.0))
    # and through the whole corner budget
    ck = kit.load(corners=["ff_cold"])["ff_cold"]
    r2 = cor.corner_budget(ck, cor.Params(k_inv=2.0))
    r5 = cor.corner_budget(ck, cor.Params(k_inv=5.0))
    assert r5.xi["inv_amp"] == pytest.approx(r2.xi["inv_amp"], rel=1e-9)
    assert r5.xi["inv_devices"] == pytest.approx(r2.xi["inv_devices"] * 2 / 5, rel=1e-9)
    assert r5.xi["inv_amp"] > 0.5


# ---------------------------------------------------------------- kit table

@pytest.fixture(scope="module")
def kit_raw():
    return json.loads(kit.KIT_JSON.read_text())


@pytest.fixture(scope="module")
def results():
    return cor.all_corners()


def _write(tmp_path, raw):
    p = tmp_path / "kit_params.json"
    p.write_text(json.dumps(raw))
    return p


def test_kit_table_is_generated_and_complete(kit_raw):
    assert kit_raw["generated"].startswith("GENERATED by `python3 -m budget.kit_params`")
    names = [c["name"] for c in kit.limits_corners()]
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    kits = kit.load()
    assert set(kits) == set(names)
    # the kit's own figures: slow-cold has the highest threshold, fast-cold the highest mobility
    vt = {n: k.vt_edge for n, k in kits.items()}
    assert max(vt, key=vt.get) == "ss_cold" and min(vt, key=vt.get) == "ff_hot"
    assert kits["ss_hot"].mim_rel > 1.05 > 0.95 > kits["ff_cold"].mim_rel


def test_kit_loads_without_corners_module():
    # load the kit table in a fresh interpreter, then look for budget.corners
    code = ("import sys, budget.kit as k; k.load(); "
            "print('corners' if 'budget.corners' in sys.modules else 'alone')")
    out = subprocess.run([sys.executable, "-c", code], cwd=REPO, capture_output=True, text=True, check=True)
    assert out.stdout.strip() == "alone"


def test_limits_file_without_corners_fails(tmp_path):
    p = tmp_path / "limits.toml"
    p.write_text('kind = "models"\n')
    with pytest.raises(ValueError, match="no corners"):
        kit.limits_corners(p)
    p.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n')
    with pytest.raises(ValueError, match="temp"):
        kit.limits_corners(p)


def test_kit_missing_corner_fails(tmp_path, kit_raw):
    raw = copy.deepcopy(kit_raw)
    del raw["corners"]["ff_hot"]
    with pytest.raises(kit.KitError, match="ff_hot"):
        kit.load(_write(tmp_path, raw))


@pytest.mark.parametrize("path,value", [
    (("nfet_t1", "bias", "gm_s", 3), float("nan")),
    (("nfet_t1", "bias", "cgd_f", 7), -83e-15),
    (("nfet_t1", "bias", "cmos_f", 2), "170e-15"),
    (("nfet_t1", "bias", "mucox_a_per_v2", 0), -1e-4),
    (("mim", "rel_to_tt"), -1.0),
    (("pfet_t4", "gm_s", 2), None),
])
def test_kit_garbled_value_fails(tmp_path, kit_raw, path, value):
    raw = copy.deepcopy(kit_raw)
    node = raw["corners"]["tt"]
    for k in path[:-1]:
        node = node[k]
    node[path[-1]] = value
    with pytest.raises(kit.KitError):
        kit.load(_write(tmp_path, raw))


@pytest.mark.parametrize("column", ["cgd_f", "cmos_f"])
def test_kit_without_capacitance_columns_fails(tmp_path, kit_raw, column):
    # a table from before the feedthrough and the MOS part of Cq were recorded
    raw = copy.deepcopy(kit_raw)
    for corner in raw["corners"].values():
        del corner["nfet_t1"]["bias"][column]
    with pytest.raises(kit.KitError, match=column):
        kit.load(_write(tmp_path, raw))


def test_kit_feedthrough_above_gate_capacitance_fails(tmp_path, kit_raw):
    # cgd_f and cgg_f swapped
    raw = copy.deepcopy(kit_raw)
    bias = raw["corners"]["ss_hot"]["nfet_t1"]["bias"]
    bias["cgd_f"], bias["cgg_f"] = bias["cgg_f"], bias["cgd_f"]
    with pytest.raises(kit.KitError, match="cgd_f"):
        kit.load(_write(tmp_path, raw))


def test_kit_capacitance_columns_known_values():
    # the kit at tt, Vds = 0.3 V: a 60 um^2 gate of about 2.8 fF/um^2, the held drain taking about half of it
    ck = kit.load(corners=["tt"])["tt"]
    cgg, cgd, cmos = (ck.t1_value(k, 0.3) for k in ("cgg_f", "cgd_f", "cmos_f"))
    assert 160e-15 < cgg < 180e-15
    assert 0.45 < cgd / cgg < 0.55
    assert cmos == pytest.approx(cgg, rel=0.02, abs=0)


def test_kit_stale_or_foreign_file_fails(tmp_path, kit_raw):
    raw = copy.deepcopy(kit_raw)
    raw["geometry_um"]["t1"] = [4.0, 12.0]
    with pytest.raises(kit.KitError, match="rerun"):
        kit.load(_write(tmp_path, raw))
    raw = copy.deepcopy(kit_raw)
    del raw["generated"]
    with pytest.raises(kit.KitError, match="generated"):
        kit.load(_write(tmp_path, raw))
    p = tmp_path / "broken.json"
    p.write_text('{"generated": "GENERATED", "corners": ')
    with pytest.raises(kit.KitError):
        kit.load(p)
    with pytest.raises(kit.KitError):
        kit.load(tmp_path / "absent.json")


# ---------------------------------------------------------------- per-corner budget

def test_tuned_vds_round_trip_and_ordering(results):
    by = {r.name: r for r in results}
    assert 0.28 < by["tt"].vds < 0.33                       # W/L chosen so typical tunes near 0.3 V
    assert min(results, key=lambda r: r.vds).name == "ff_cold"
    assert max(results, key=lambda r: r.vds).name == "ss_hot"
    ck = kit.load(corners=["tt"])["tt"]
    wl = design.T1_W_UM / design.T1_L_UM
    g = ck.beta_per_square(0.25) * wl * 0.25
    assert cor.tuned_vds(ck, g, wl) == pytest.approx(0.25, abs=1e-6)
    assert cor.tuned_vds(ck, 2 * g, wl) > 0.45              # twice the G needs about twice the Vds
    with pytest.raises(kit.KitError):
        cor.tuned_vds(ck, 100 * g, wl)


def test_corner_rows(results):
    for r in results:
        assert r.f_low <= 90e3 and r.f_high >= 112e3           # tuning row within Vtune 0.1 .. 0.6 V
        assert r.upper_margin >= 0.0
        assert r.i1_kit == pytest.approx(r.i1, rel=0.1)         # eq. (1) against the kit's own current
        assert r.noise_exact <= design.NOISE_LIMIT_V
        assert r.noise_simple == pytest.approx(r.noise_exact, rel=0.1)
        assert abs(r.peak_db_cq) < 0.5


def test_swing_window_keeps_t1_above_triode_edge(results):
    for r in results:
        assert r.lower_margin >= 0.0


@pytest.mark.xfail(strict=True, reason="listed miss: G at the swing bottom is 0.82 to 0.89 of idle at tt, "
                   "ss_cold and ff_cold (model), the cost of V_SW = 0.45 V's flatter G; the thd row measures it")
def test_t1_conductance_at_swing_bottom(results):
    for r in results:
        assert r.g_at_swing_bottom > 0.9


@pytest.mark.xfail(strict=True, reason="listed miss: Vdsat(T3) + Vdsat(T4) is 0.405 V at ss_hot (model), 5 mV "
                   "over the 0.40 V that T4's 40 um width was sized for")
def test_t3_t4_vdsat_at_ss_hot(results):
    by = {r.name: r for r in results}
    assert by["ss_hot"].vdsat3 + by["ss_hot"].vdsat4 <= 0.40


def test_typical_current_within_limit(results):
    by = {r.name: r for r in results}
    assert by["tt"].current["total"] <= design.CURRENT_LIMIT_A


def test_current_sum_is_its_items(results):
    c = next(r for r in results if r.name == "tt").current
    assert c["total"] == pytest.approx(c["integrators"] + c["inverters"] + c["bias"] + c["buffer"])


def test_inverter_current_known_answer(results):
    tt = next(r for r in results if r.name == "tt")
    assert tt.current["inverters"] == pytest.approx(2 * (2 * design.K_INV * tt.i1 + design.I_AMP_INV_A))


def test_headroom_and_t1_noise_pick(results):
    by = {r.name: r for r in results}
    for r in results:
        assert r.upper_margin == pytest.approx(
            r.vdd - r.vdsat3 - r.vdsat4 - design.HEADROOM_MARGIN_V - (r.vg0 + design.SWING_PEAK_V), abs=1e-12)
        assert r.lower_margin == pytest.approx(design.V_SW - design.SWING_PEAK_V, abs=1e-9)
    assert min(results, key=lambda r: r.upper_margin).name == "ss_hot"
    # with the cells' table (T3, T4 40 um; V_SW 0.45 V; 0.43 V swing): 0.86 V at tt (model)
    assert by["tt"].upper_margin == pytest.approx(0.86, abs=0.03)
    # T1's xi is the larger of the practical c and the kit's own .noise: the practical one at tt, the kit's at ss_hot
    assert by["tt"].xi["t1_practical"] > by["tt"].xi["t1_kit"]
    assert by["tt"].xi["t1"] == by["tt"].xi["t1_practical"]
    assert by["ss_hot"].xi["t1_kit"] > by["ss_hot"].xi["t1_practical"]
    assert by["ss_hot"].xi["t1"] == by["ss_hot"].xi["t1_kit"]


def test_ff_cold_noise_verdict(results):
    fc = next(r for r in results if r.name == "ff_cold")
    assert fc.xi["mean"] > design.XI_BUDGET          # a mean xi of 12 is missed at ff_cold (model)
    assert fc.noise_exact < design.NOISE_LIMIT_V     # the noise limit is met
    ck = kit.load(corners=["ff_cold"])["ff_cold"]
    p = cor.Params()
    e = cor.amp_density_for(ck, p, design.NOISE_LIMIT_V, "noise")
    r = cor.corner_budget(ck, replace(p, e_amp_int=e, e_amp_inv=e))
    assert r.noise_exact == pytest.approx(design.NOISE_LIMIT_V, rel=1e-4)
    with pytest.raises(ValueError):
        cor.amp_density_for(ck, p, design.XI_BUDGET, "xi")     # out of reach with noiseless amplifiers


def test_more_capacitance_less_noise():
    ck = kit.load(corners=["ff_hot"])["ff_hot"]
    p = cor.Params()
    small = cor.corner_budget(ck, replace(p, c0=p.c0 / 2, scale=0.5)).noise_exact
    big = cor.corner_budget(ck, p).noise_exact
    assert small > 1.2 * big


def test_worst_picks_in_both_orders():
    class R:
        def __init__(self, name, v):
            self.name, self.noise_exact = name, v
    a, b = R("a", 1.0), R("b", 2.0)
    assert cor.worst([a, b], "noise_exact").name == "b"
    assert cor.worst([b, a], "noise_exact").name == "b"
    with pytest.raises(ValueError):
        cor.worst([a, R("c", float("nan"))], "noise_exact")
    with pytest.raises(ValueError):
        cor.worst([], "noise_exact")


# ---------------------------------------------------------------- loop lag and the MOS part of Cq (D2, R1)

def test_loop_lag_hand_numbers():
    # Cgd 80 fF, cgg 170 fF, 50 fF of wiring: C_other = k*(170 - 80) + 170 + 50
    feed, out = cor.loop_lag(80e-15, 170e-15, 2.0, 50e-15)
    assert feed == pytest.approx(240e-15, rel=1e-12, abs=0)
    assert out == pytest.approx(400e-15 / 2, rel=1e-12, abs=0)
    feed3, out3 = cor.loop_lag(80e-15, 170e-15, 3.0, 50e-15)
    assert feed3 == pytest.approx(240e-15, rel=1e-12, abs=0)
    assert out3 == pytest.approx(490e-15 / 3, rel=1e-12, abs=0)


def test_loop_lag_against_node_equations():
    # One biquad from KCL at every node, each x held: a gate at u draws s*cgg*u and puts s*cgd*u into its drain;
    # each cascode carries what its x node needs. Q from the poles gives the lost Cq as Cq - C/Q.
    g, c, k, cq = 13.8e-6, 22e-12, 2.0, 1.5e-12
    cgd, cgg, cw = 83e-15, 170e-15, 50e-15
    # rows: v1, v2, vi nodes; columns: v1, v2, vi; M(s) = m0 + s*m1
    m0 = np.array([[0, g, 0], [0, 0, g], [k * g, 0, k * g]])
    m1 = np.array([[c, -cgd, 0],
                   [-cq, c, -cgd],
                   [-k * cgd, 0, cw + k * cgg + cgg - k * cgd]])
    from scipy.linalg import eigvals
    poles = eigvals(m0, -m1)
    w0 = g / c
    pole = min(poles[np.isfinite(poles)], key=lambda z: abs(abs(z) - w0))
    q = abs(pole) / (-2 * pole.real)
    feed, out = cor.loop_lag(cgd, cgg, k, cw)
    assert cq - c / q == pytest.approx(feed + out, rel=0.01, abs=0)


@pytest.fixture(scope="module")
def kits():
    return kit.load()


def test_drawn_cq_and_corner_cq(results):
    by = {r.name: r for r in results}
    tt, sh = by["tt"], by["ss_hot"]
    sc = design.scaling()
    mim_a, mim_b = cor.drawn_cq(sc, tt, design.N_CQ_MOS)
    assert mim_a == pytest.approx(sc.cq_a + tt.lag_feed + tt.lag_out - 4 * tt.c_mos_unit, rel=1e-12, abs=0)
    # the model at tt: 1.116 pF of Cq' + 0.445 pF of lag - 4 x 0.170 pF of MOS
    assert tt.lag == pytest.approx(0.445e-12, abs=0.01e-12)
    assert tt.c_mos == pytest.approx(0.679e-12, abs=0.01e-12)
    assert mim_a == pytest.approx(0.882e-12, abs=0.01e-12)
    # per corner: Q = C_A*mim_rel/(mim_rel*Cq_MIM + N*cmos - lag)
    c_a = cas.NodeScaling(design.F0_HZ, design.BW_HZ, sh.c0, design.G_BUF).c_a
    assert sh.q_corner == pytest.approx(c_a / (mim_a * sh.mim_rel + 4 * sh.c_mos_unit - sh.lag), rel=1e-9)
    assert tt.peak_db_cq == pytest.approx(0.0, abs=0.01)
    assert tt.peak_db_mim_only == pytest.approx(0.0, abs=0.01)
    with pytest.raises(ValueError):
        cor.drawn_cq(sc, tt, 20)                              # more MOS than Cq' plus the lag


def test_mos_part_narrows_peak_spread(results):
    spread = lambda key: max(getattr(r, key) for r in results) - min(getattr(r, key) for r in results)
    assert spread("peak_db_cq") < 0.6 * spread("peak_db_mim_only")
    # model: 0.49 against 1.10 dB
    assert spread("peak_db_cq") == pytest.approx(0.49, abs=0.05)
    assert spread("peak_db_mim_only") == pytest.approx(1.10, abs=0.05)


def test_mim_step_sensitivity_changes_sign(kits):
    # model: -0.49 dB per cap step with MIM alone; the four MOS units (0.68 pF) outweigh this model's 0.45 pF of
    # lag, so the sign turns and the size halves (+0.24 dB)
    mim_only = cor.mim_step_db(kits, 0)
    with_mos = cor.mim_step_db(kits, design.N_CQ_MOS)
    assert mim_only == pytest.approx(-0.49, abs=0.05)
    assert with_mos == pytest.approx(+0.24, abs=0.05)
    assert abs(with_mos) < 0.6 * abs(mim_only)
    # about 2.6 units cancel this model's lag
    assert abs(cor.mim_step_db(kits, 2.6)) < 0.05


def test_mim_step_needs_cap_corners(kits):
    with pytest.raises(ValueError):
        cor.mim_step_db({"tt": kits["tt"], "ss_hot": kits["ss_hot"]}, 4)


@pytest.mark.parametrize("bad", [dict(c0=-23e-12), dict(k_inv=float("nan")), dict(i_amp_int=-1e-6)])
def test_params_bad_inputs_fail(bad):
    with pytest.raises(ValueError):
        cor.Params(**bad)
