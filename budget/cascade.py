"""livq cascade model

Sources: Groenewold, "A High-Dynamic-Range Integrated Continuous-Time Bandpass Filter", Section III eq. (5)-(6)
(low-pass to bandpass transformation of a Butterworth prototype) and Section IV eq. (10)-(12) (a biquad with
capacitive current inputs).
"""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar

TWO_PI = 2.0 * np.pi


def _check_pos(**kw):
    for k, v in kw.items():
        v = float(v)
        if not np.isfinite(v) or v <= 0:
            raise ValueError(f"{k} must be a positive finite number, got {v!r}")


def butterworth_bandpass_biquads(f0, bw):
    """Exact pole pairs of the 4th-order Butterworth bandpass (2nd-order Butterworth low-pass prototype).

    Groenewold, Section III eq. (5): each prototype pole p = exp(+-j*3*pi/4) gives s^2 - p*wc*s + w0^2 = 0.
    Returns ((fA, QA), (fB, QB)) with fA < f0 < fB, each pair's pole frequency |s|/(2*pi) and Q = |s|/(-2*Re s).
    """
    _check_pos(f0=f0, bw=bw)
    w0, wc = TWO_PI * f0, TWO_PI * bw
    p = np.exp(1j * 3 * np.pi / 4)
    disc = np.sqrt((p * wc) ** 2 - 4 * w0 ** 2 + 0j)
    roots = [(p * wc + disc) / 2, (p * wc - disc) / 2]
    pairs = sorted((abs(r) / TWO_PI, abs(r) / (-2 * r.real)) for r in roots)
    if not all(r.real < 0 for r in roots):
        raise ValueError("bandpass poles not in the left half-plane")
    return pairs[0], pairs[1]


def prototype_response(f, f0, bw):
    """|H| of the ideal 4th-order Butterworth bandpass (unity at f0): 1/sqrt(1 + W^4), W = (f^2 - f0^2)/(f*bw)."""
    f = np.asarray(f, float)
    w = (f ** 2 - f0 ** 2) / (f * bw)
    return 1.0 / np.sqrt(1.0 + w ** 4)


@dataclass
class Integrator:
    """Non-ideal integrator factor of de Heij, Seevinck and Hoen, "Practical formulation of the relation between
    filter specifications and the requirements for integrator circuits", Section II eq. (2)-(3):
    H(s) = A0*(1 - s*tau2)/(1 + s*tau1) with A0/tau1 = wu, the unity-gain frequency. Here as the factor that
    multiplies the ideal wu/s:  n(s) = (1 - s*tau2) * s/(s + wu/A0)  (A0 = inf: no loss; tau2 = 0: no excess phase).
    phase_lag_at_wu: wu*tau2, the excess phase lag (rad) at wu."""
    a0: float = np.inf
    phase_lag_at_wu: float = 0.0

    def factor(self, s, wu):
        tau2 = self.phase_lag_at_wu / wu
        loss = s / (s + wu / self.a0) if np.isfinite(self.a0) else 1.0
        return (1.0 - s * tau2) * loss


IDEAL = Integrator()


@dataclass
class Biquad:
    """One livq biquad with physical values: transconductances (S), node capacitances (F), Cq' (effective,
    after the loop's excess delay), Cin, inverter gain; integrator non-idealities int1, int2."""
    g1: float
    g2: float
    c1: float
    c2: float
    cq: float
    cin: float
    g_inv: float = 1.0
    int1: Integrator = field(default_factory=Integrator)
    int2: Integrator = field(default_factory=Integrator)

    def __post_init__(self):
        _check_pos(g1=self.g1, g2=self.g2, c1=self.c1, c2=self.c2, cq=self.cq, cin=self.cin, g_inv=self.g_inv)

    # ideal H = v1/vin = -s*G1*Cin/(s^2*C1*C2 + s*G1*Cq + g_inv*G1*G2)
    @property
    def f0(self):
        return np.sqrt(self.g_inv * self.g1 * self.g2 / (self.c1 * self.c2)) / TWO_PI

    @property
    def q(self):
        return np.sqrt(self.g_inv * self.g1 * self.g2 * self.c1 * self.c2) / (self.g1 * self.cq)

    @property
    def peak_gain(self):
        return self.cin / self.cq

    def solve(self, s, vin, e1=0.0, e2=0.0):
        """Node voltages (v1, v2, vi) for input vin and gate-referred sources e1, e2 at complex frequency s."""
        # v1 = -I1*(v2 + e1), v2 = -I2*(vi + e2 - (s*Cq/G2)*v1 - (s*Cin/G2)*vin), vi = -g_inv*v1
        i1 = self.g1 / (s * self.c1) * self.int1.factor(s, self.g1 / self.c1)
        i2 = self.g2 / (s * self.c2) * self.int2.factor(s, self.g2 / self.c2)
        a = s * self.cq / self.g2
        b = s * self.cin / self.g2
        v1 = (-i1 * i2 * b * vin + i1 * i2 * e2 - i1 * e1) / (1.0 + i1 * i2 * (self.g_inv + a))
        v2 = -v1 / i1 - e1
        vi = -self.g_inv * v1
        return v1, v2, vi


@dataclass
class Cascade:
    """Biquad A then biquad B (B's Cin is driven by A's v1), then the buffer of gain g_buf."""
    a: Biquad
    b: Biquad
    g_buf: float

    def __post_init__(self):
        _check_pos(g_buf=self.g_buf)

    def nodes(self, f, e=None):
        """All node voltages over frequency f (Hz) for a unit input. e: optional dict of gate sources
        {'a1','a2','b1','b2'} (arrays or scalars), with vin = 0 when given."""
        s = 1j * TWO_PI * np.asarray(f, float)
        if e is None:
            va1, va2, vai = self.a.solve(s, 1.0)
            vb1, vb2, vbi = self.b.solve(s, va1)
        else:
            va1, va2, vai = self.a.solve(s, 0.0, e.get("a1", 0.0), e.get("a2", 0.0))
            vb1, vb2, vbi = self.b.solve(s, va1, e.get("b1", 0.0), e.get("b2", 0.0))
        return {"a_v1": va1, "a_v2": va2, "a_vi": vai, "b_v1": vb1, "b_v2": vb2, "b_vi": vbi,
                "out": self.g_buf * vb1}

    def response(self, f):
        return self.nodes(f)["out"]


@dataclass
class NodeScaling:
    """Capacitor values (node totals, F) of the dynamic-range-scaled cascade for one C0 and g_buf."""
    f0: float
    bw: float
    c0: float
    g_buf: float
    fa: float = 0.0
    fb: float = 0.0
    q: float = 0.0
    c_a: float = 0.0
    c_b: float = 0.0
    cq_a: float = 0.0
    cq_b: float = 0.0
    cin_a: float = 0.0
    cin_b: float = 0.0
    gain_b: float = 0.0

    def __post_init__(self):
        _check_pos(f0=self.f0, bw=self.bw, c0=self.c0, g_buf=self.g_buf)
        (self.fa, qa), (self.fb, qb) = butterworth_bandpass_biquads(self.f0, self.bw)
        if abs(qa - qb) > 1e-9 * qa:
            raise ValueError("the two pole pairs of a Butterworth bandpass have equal Q")
        self.q = qa
        # one G for both biquads, so C_A/C_B = fB/fA
        self.c_a = self.c0 * self.f0 / self.fa
        self.c_b = self.c0 * self.f0 / self.fb
        # Q = sqrt(C1*C2)/Cq' (Groenewold, Section IV)
        self.cq_a = self.c_a / self.q
        self.cq_b = self.c_b / self.q
        # scale A's v1 and the cascade to peak at 1/g_buf, so B's gain is (Q*bw/f0)^2 (2.0014)
        self.gain_b = (self.q * self.bw / self.f0) ** 2
        self.cin_a = self.cq_a / self.g_buf
        self.cin_b = self.gain_b * self.cq_b

    def g(self):
        """The common transconductance that tunes the cascade to f0."""
        return TWO_PI * self.f0 * self.c0

    def cascade(self, g=None, int_a=(IDEAL, IDEAL), int_b=(IDEAL, IDEAL)):
        g = self.g() if g is None else g
        a = Biquad(g, g, self.c_a, self.c_a, self.cq_a, self.cin_a, int1=int_a[0], int2=int_a[1])
        b = Biquad(g, g, self.c_b, self.c_b, self.cq_b, self.cin_b, int1=int_b[0], int2=int_b[1])
        return Cascade(a, b, self.g_buf)


def measure(resp, f_lo=60e3, f_hi=160e3, n=6001):
    """Peak gain (dB), the two -3 dB frequencies, centre (their geometric mean, the limits file's definition)
    and -3 dB bandwidth of |resp(f)|. Raises when a -3 dB edge is not inside [f_lo, f_hi]."""
    f = np.geomspace(f_lo, f_hi, n)
    mag = np.abs(resp(f))
    if not np.all(np.isfinite(mag)):
        raise ValueError("response is not finite")
    i = int(np.argmax(mag))
    if i == 0 or i == n - 1:
        raise ValueError("peak at the edge of the search window")
    r = minimize_scalar(lambda x: -abs(resp(np.array([x]))[0]), bracket=(f[i - 1], f[i], f[i + 1]),
                        tol=1e-12)
    fpk = float(r.x)
    peak = float(abs(resp(np.array([fpk]))[0]))
    level = peak / np.sqrt(2.0)
    below = mag < level
    lo_idx = np.where(below[:i])[0]
    hi_idx = np.where(below[i:])[0]
    if len(lo_idx) == 0 or len(hi_idx) == 0:
        raise ValueError("a -3 dB edge lies outside the search window")
    j, k = lo_idx[-1], i + hi_idx[0]
    g = lambda x: abs(resp(np.array([x]))[0]) - level
    flo = brentq(g, f[j], f[j + 1], xtol=1e-9)
    fhi = brentq(g, f[k - 1], f[k], xtol=1e-9)
    return {"peak_db": 20 * np.log10(peak), "f_peak": fpk, "f_lo": flo, "f_hi": fhi,
            "centre": np.sqrt(flo * fhi), "bw": fhi - flo}


def node_peaks(casc, f_lo=60e3, f_hi=160e3, n=20001):
    """Largest magnitude over frequency of every node for a unit input (dynamic-range scaling check)."""
    f = np.geomspace(f_lo, f_hi, n)
    return {k: float(np.max(np.abs(v))) for k, v in casc.nodes(f).items()}


def tuned(casc, f0):
    """Peak gain and bandwidth after tuning: one common scale of every G (Vtune moves all alike) that puts the
    centre at f0. The peak gain does not change with that scale; the bandwidth scales with it."""
    m = measure(casc.response)
    k = f0 / m["centre"]
    m = dict(m)
    m["bw_tuned"] = m["bw"] * k
    m["tune_scale"] = k
    return m


def stagger_error(scaling, rel_err):
    """Tuned peak gain (dB) and bandwidth (Hz) when f_B/f_A is off by rel_err (e.g. -0.01): B's two
    transconductances scaled by (1 + rel_err), then the cascade retuned to f0 (design review D1)."""
    if not np.isfinite(rel_err) or abs(rel_err) >= 0.2:
        raise ValueError(f"relative error {rel_err!r} out of range")
    casc = scaling.cascade()
    b = casc.b
    casc = replace(casc, b=replace(b, g1=b.g1 * (1 + rel_err), g2=b.g2 * (1 + rel_err)))
    m = tuned(casc, scaling.f0)
    return m["peak_db"], m["bw_tuned"]


def stagger_slope_db_per_unit(scaling, h=1e-4):
    """d(peak dB)/d(relative error of f_B/f_A), central difference."""
    return (stagger_error(scaling, h)[0] - stagger_error(scaling, -h)[0]) / (2 * h)


def ratio_sigma_for_peak_sigma(scaling, peak_sigma_db):
    """sigma(f_B/f_A) (relative) that gives peak_sigma_db of peak-gain sigma, to first order."""
    _check_pos(peak_sigma_db=peak_sigma_db)
    return peak_sigma_db / abs(stagger_slope_db_per_unit(scaling))


def ratio_sigma_from_parts(sigma_g, sigma_inv, sigma_c, n_int=4, n_inv=2, n_cap=4):
    """sigma of ln(f_B/f_A) from independent parts: f_i = sqrt(g_inv*G1*G2/(C1*C2)) per biquad, so each of the
    n_int transconductances, n_inv inverter gains and n_cap node capacitances enters with weight 1/2."""
    return 0.5 * np.sqrt(n_int * sigma_g ** 2 + n_inv * sigma_inv ** 2 + n_cap * sigma_c ** 2)


def sigma_g_for_ratio_sigma(sigma_ratio, sigma_c=0.0, n_int=4, n_inv=2, n_cap=4):
    """Per-transconductor sigma(dG/G) (inverter gains taken alike) that gives sigma_ratio."""
    rest = (2 * sigma_ratio) ** 2 - n_cap * sigma_c ** 2
    if rest <= 0:
        raise ValueError("capacitor mismatch alone exceeds the ratio sigma")
    return np.sqrt(rest / (n_int + n_inv))
