"""livq noise factors and output noise

Source: Groenewold, "A High-Dynamic-Range Integrated Continuous-Time Bandpass Filter", Section II eq. (2)-(4)
(noise factor xi, input-referred noise 4kT*xi/G single-sided, and the triode device's noise).
"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

from budget.dynrange import K_BOLTZMANN

Q_ELECTRON = 1.602176634e-19


def _pos(**kw):
    for k, v in kw.items():
        if not np.isfinite(v) or v <= 0:
            raise ValueError(f"{k} must be a positive finite number, got {v!r}")


def xi_t1_groenewold(c, one_plus_delta, vds, vov):
    """T1's noise factor from Groenewold, Section II eq. (3)-(4), with G = beta*Vds (eq. (1)):
    xi = c*x*(1 + a + a^2)/((1 - a^2)(1 - a)), x = (1 + delta)*Vds/Vov, a = 1 - x."""
    _pos(c=c, one_plus_delta=one_plus_delta, vds=vds, vov=vov)
    x = one_plus_delta * vds / vov
    if x >= 1:
        raise ValueError(f"T1 not in triode: (1+delta)*Vds = {one_plus_delta * vds:.3f} V >= Vov = {vov:.3f} V")
    a = 1.0 - x
    return c * x * (1 + a + a * a) / ((1 - a * a) * (1 - a))


def xi_from_current(s_i, temp_k, g):
    """xi of a drain-current noise density s_i (A^2/Hz) at an integrator of transconductance g."""
    _pos(s_i=s_i, temp_k=temp_k, g=g)
    return s_i / (4 * K_BOLTZMANN * temp_k * g)


def xi_from_gate_voltage(e, temp_k, g):
    """xi of a gate-referred voltage noise density e (V/sqrt(Hz))."""
    if not np.isfinite(e) or e < 0:
        raise ValueError(f"noise density must be >= 0, got {e!r}")
    _pos(temp_k=temp_k, g=g)
    return e * e * g / (4 * K_BOLTZMANN * temp_k)


def amp_density(i_tail, temp_k, n=1.35, vov_load=0.3, gamma_load=2.0 / 3.0):
    """White input-referred noise density (V/sqrt(Hz)) of a five-transistor amplifier whose input pair works in
    weak inversion (drain noise 2*q*I_D = 4kT*(n/2)*gm, gm = I_D/(n*U_T)) and whose mirror load works in strong
    inversion (gm_L = 2*I_D/Vov_L, noise 4kT*gamma*gm_L):  e^2 = 2*(S_in + S_L)/gm_in^2, I_D = i_tail/2.
    A floor: flicker noise and a pair not fully in weak inversion add to it."""
    _pos(i_tail=i_tail, temp_k=temp_k, n=n, vov_load=vov_load, gamma_load=gamma_load)
    kt = K_BOLTZMANN * temp_k
    i_d = i_tail / 2
    gm = i_d / (n * kt / Q_ELECTRON)
    gm_l = 2 * i_d / vov_load
    s = 4 * kt * (n / 2) * gm + 4 * kt * gamma_load * gm_l
    return float(np.sqrt(2 * s) / gm)


def inverter_share(xi_t1, xi_p, k, r, e_inv, temp_k, g):
    """The inverter's contribution to int2's xi: (device part, amplifier part). Only the device part scales
    with 1/k; the amplifier part is (2*r*e_inv)^2*G/(4kT) for every k."""
    _pos(k=k, r=r)
    dev = 2.0 / k * (xi_t1 + xi_p)
    amp = xi_from_gate_voltage(2 * r * e_inv, temp_k, g)
    return dev, amp


@dataclass
class NoiseSources:
    """Gate-referred noise of one corner (all densities single-sided). xi_int1, xi_int2: independent parts of
    each biquad's int1 and int2 (int2 with the inverter's share); e_vds, e_vbp: common bias-line densities with
    their gains r = g_ds1/G and p = gm_P/G."""
    temp_k: float
    g: float
    xi_int1: float
    xi_int2: float
    r: float = 0.0
    e_vds: float = 0.0
    p: float = 0.0
    e_vbp: float = 0.0
    r_source: float = 0.0
    e_buf: float = 0.0


def noise_grid(f_lo=1e3, f_hi=1e6):
    """The noise band (1 kHz to 1 MHz), log-spaced, dense around the passband."""
    _pos(f_lo=f_lo, f_hi=f_hi)
    f = np.concatenate([np.geomspace(f_lo, f_hi, 4001), np.linspace(85e3, 118e3, 6601)])
    f = np.unique(f[(f >= f_lo) & (f <= f_hi)])
    return f


def output_noise(casc, src, f=None):
    """Integrated output noise (V rms) of the cascade, and the parts (V^2), from every source's transfer function
    to the output pin (the full cascade with the buffer)."""
    f = noise_grid() if f is None else f
    kt4 = 4 * K_BOLTZMANN * src.temp_k
    parts = {}
    for name, key, xi in (("A int1", "a1", src.xi_int1), ("A int2", "a2", src.xi_int2),
                          ("B int1", "b1", src.xi_int1), ("B int2", "b2", src.xi_int2)):
        h = casc.nodes(f, e={key: 1.0})["out"]
        parts[name] = trapezoid(np.abs(h) ** 2 * kt4 * xi / src.g, f)
    # common bias lines, +r*e on int1 and -r*e on int2 (through the inverter)
    if src.e_vds > 0:
        h = casc.nodes(f, e={"a1": src.r, "a2": -src.r, "b1": src.r, "b2": -src.r})["out"]
        parts["vds line"] = trapezoid(np.abs(h) ** 2 * src.e_vds ** 2, f)
    if src.e_vbp > 0:
        h = casc.nodes(f, e={"a1": src.p, "a2": -src.p, "b1": src.p, "b2": -src.p})["out"]
        parts["vbp line"] = trapezoid(np.abs(h) ** 2 * src.e_vbp ** 2, f)
    if src.r_source > 0:
        h = casc.response(f)
        parts["source"] = trapezoid(np.abs(h) ** 2 * kt4 * src.r_source, f)
    if src.e_buf > 0:
        parts["buffer"] = (casc.g_buf * src.e_buf) ** 2 * (f[-1] - f[0])
    total = float(np.sqrt(sum(parts.values())))
    if not np.isfinite(total):
        raise ValueError("output noise is not finite")
    return total, parts


def simple_estimate(temp_k, xi, q, c, g_buf):
    """The estimate sqrt(4kT*xi*Q/C * g_buf^2): two biquads, each 2kT*xi*Q/C at its output."""
    _pos(temp_k=temp_k, xi=xi, q=q, c=c, g_buf=g_buf)
    return float(np.sqrt(4 * K_BOLTZMANN * temp_k * xi * q / c * g_buf ** 2))
