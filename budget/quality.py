"""Integrator quality factor from a passband tolerance

Source: W. J. A. de Heij, E. Seevinck, K. Hoen, "Practical formulation of the relation between filter
specifications and the requirements for integrator circuits", IEEE Trans. Circuits and Systems, Aug. 1989,
Sections II to V. The scanned text's equations are garbled, so the forms here are rebuilt from the model
H(s) = A0*(1 - s*tau2)/(1 + s*tau1) and checked against Section V's published numbers (Table III, results
(34)-(35)).
"""

import numpy as np
from scipy.optimize import brentq, fsolve

from budget import cascade as cas


def inv_q_int(w, tau1, tau2):
    """1/Q_int = (1 - w^2*tau1*tau2)/(w*(tau1 + tau2)) of model (3) (de Heij et al., Section II eq. (6))."""
    return (1.0 - w * w * tau1 * tau2) / (w * (tau1 + tau2))


def q_int_from_tf(h):
    """Q_int = X/R of an integrator response h = 1/(R + jX) (Section II eq. (4)-(5)); Q_int < 0 is lag."""
    y = 1.0 / np.asarray(h, complex)
    return y.imag / y.real


def phase_deg(q_int):
    """Integrator phase (deg) for a quality factor: -90 + atan(1/Q_int) (Section II eq. (5))."""
    return -90.0 + np.degrees(np.arctan(1.0 / q_int))


def biquad_pole_ratio(qp, q_int):
    """|D'(jWp)|/|D(jWp)| = 1 + 2*Qp/Q_int (Section IV eq. (20)): >1 lowers a bandpass peak."""
    return 1.0 + 2.0 * qp / q_int


def biquad_peak_change_db(qp, q_int):
    """Change of a bandpass biquad's gain at its pole frequency (dB) when both integrators have Q_int."""
    return -20.0 * np.log10(biquad_pole_ratio(qp, q_int))


def q_int_limits(qp, tol_db):
    """The two integrator quality factors that move a biquad's pole gain by -tol_db (Q_int > 0, lossy) and
    +tol_db (Q_int < 0, excess phase) (Section V eq. (32)). Returns (q_pos, q_neg)."""
    if not (np.isfinite(qp) and qp > 0 and np.isfinite(tol_db) and tol_db > 0):
        raise ValueError("Qp and the tolerance must be positive")
    q_pos = 2 * qp / (10 ** (tol_db / 20) - 1)
    q_neg = 2 * qp / (10 ** (-tol_db / 20) - 1)
    return q_pos, q_neg


def solve_t1_t2(w_lo, q_lo, w_hi, q_hi):
    """Normalized T1 (= A0) and T2 (= wu*tau2) from two conditions 1/Q_int(W) = 1/q at W = w_lo and w_hi
    (Section V eq. (33))."""
    def f(x):
        t1, t2 = np.exp(x[0]), np.exp(x[1])
        return [inv_q_int(w_lo, t1, t2) - 1 / q_lo, inv_q_int(w_hi, t1, t2) - 1 / q_hi]
    x, info, ok, msg = fsolve(f, [np.log(100.0), np.log(0.01)], full_output=True, xtol=1e-13)
    if ok != 1 or max(abs(v) for v in f(x)) > 1e-12:
        raise ValueError(f"no solution for T1, T2: {msg}")
    return float(np.exp(x[0])), float(np.exp(x[1]))


# de Heij et al., Section V, Table II, the sixth-order 0.5 dB Chebyshev bandpass (pole frequency over wu, Q)
CHEBYSHEV_BIQUADS = ((0.9030, 16.04), (1.0000, 7.98), (1.1072, 16.04))


def chebyshev_example(fu=500e3, tol_db=0.5):
    """Reproduce de Heij et al., Section V: integrator specification for +-0.5 dB on every biquad's pole gain.
    The lowest-frequency biquad bounds the loss side (Q_int >= q_pos, phase lead allowed there) and the
    highest-frequency one the lag side (Q_int <= q_neg); T1, T2 from (33); poles fu/T1 and fu/T2 (eq. (35))."""
    (w_lo, qp_lo), _, (w_hi, qp_hi) = CHEBYSHEV_BIQUADS
    q_pos, _ = q_int_limits(qp_lo, tol_db)
    _, q_neg = q_int_limits(qp_hi, tol_db)
    t1, t2 = solve_t1_t2(w_lo, q_pos, w_hi, q_neg)
    return {"q_int_table": [q_int_limits(qp, tol_db) for _, qp in CHEBYSHEV_BIQUADS],
            "phase_lo_deg": phase_deg(q_pos), "phase_hi_deg": phase_deg(q_neg),
            "a0": t1, "t2": t2, "f_dominant_hz": fu / t1, "f_parasitic_hz": fu / t2}


def phase_window_deg(a0, q_pos, q_neg=None):
    """Excess phase lag window (deg) at the unity-gain frequency that keeps 1/Q_int = 1/A0 - phi (eq. (33) at
    W = 1, T2 = phi small) between 1/q_neg and 1/q_pos (q_neg < 0; default -q_pos). Returns (phi_min, phi_max),
    phi > 0 being lag."""
    q_neg = -q_pos if q_neg is None else q_neg
    vals = np.array([a0, q_pos, -q_neg], float)
    if not np.all(np.isfinite(vals[1:])) or np.isnan(vals[0]) or np.any(vals <= 0):
        raise ValueError("A0 and Q_pos must be positive, Q_neg negative")
    return np.degrees(1.0 / a0 - 1.0 / q_pos), np.degrees(1.0 / a0 - 1.0 / q_neg)


def integrator_for_q(q_int):
    """An integrator with quality factor q_int at its unity-gain frequency: pure loss (A0 = q_int) when q_int > 0,
    pure excess phase (phi = -1/q_int) when q_int < 0."""
    if q_int == 0 or not np.isfinite(q_int):
        raise ValueError("Q_int must be finite and non-zero")
    if q_int > 0:
        return cas.Integrator(a0=q_int)
    return cas.Integrator(phase_lag_at_wu=-1.0 / q_int)


def cascade_peak_shift_db(scaling, q_int=None, integrator=None):
    """Peak-gain change (dB) of the livq cascade when all four integrators have Q_int (or the given
    Integrator), from the full transfer function with the non-ideal integrators (not eq. (20))."""
    it = integrator if integrator is not None else integrator_for_q(q_int)
    ideal = cas.measure(scaling.cascade().response)["peak_db"]
    casc = scaling.cascade(int_a=(it, it), int_b=(it, it))
    return cas.measure(casc.response)["peak_db"] - ideal


def q_int_for_cascade_tolerance(scaling, tol_db):
    """|Q_int| on all four integrators at which the cascade's peak moves by tol_db, each sign. Returns
    (q_pos, q_neg): Q_int >= q_pos keeps the loss side within -tol_db, Q_int <= q_neg the lag side within +tol_db."""
    if not (np.isfinite(tol_db) and 0 < tol_db < 3):
        raise ValueError("tolerance out of range")
    q_pos = brentq(lambda q: cascade_peak_shift_db(scaling, q) + tol_db, 100.0, 1e6, xtol=1e-6)
    q_neg = -brentq(lambda q: cascade_peak_shift_db(scaling, -q) - tol_db, 100.0, 1e6, xtol=1e-6)
    return q_pos, q_neg
