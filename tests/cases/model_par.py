"""livq model parameter cases"""
# Writes model_ideal.par and model_typical.par beside this file; both are generated, so edit this script and
# run it again (python3 tests/cases/model_par.py) rather than the files. Every value here is synthetic: none
# comes from a block bench.

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NV, NCLIP = 9, 41
VT = np.linspace(0.10, 0.60, NV)
CLIPV = np.linspace(-1.0, 1.0, NCLIP)
INTEGRATORS = ("i1", "i2a", "i2b")
CAPS = {"c1_a": 18.6e-12, "c2_a": 22.8e-12, "cq_a": 1.55e-12, "cin_a": 1.2e-12,
        "c1_b": 18.2e-12, "c2_b": 21.1e-12, "cq_b": 1.48e-12, "cin_b": 2.05e-12}
F_LAG = 100e3


def lag_tau(phi_deg):
    """Lag time constant that gives phi_deg at 100 kHz."""
    return math.tan(math.radians(phi_deg)) / (2 * math.pi * F_LAG)


def softening(v, v_soft):
    """tanh-like curve with unit slope at the origin."""
    return v_soft * np.tanh(v / v_soft)


def swing(v, edge=0.7, width=0.1):
    """Current past the output swing edge, in volts of G."""
    past = np.maximum(np.abs(v) - edge, 0.0)
    return np.sign(v) * past ** 2 / (2 * width)


def ideal():
    """No lag, no output conductance, linear curves, unity inverter and buffer."""
    p = {"temp_k": [300.15], "vt": VT, "clipv": CLIPV, "cmos": np.full(NV, 0.2e-12)}
    g = 47.2e-6 * VT
    for j in INTEGRATORS:
        p[f"{j}_g"] = g
        p[f"{j}_gout"] = np.zeros(NV)
        p[f"{j}_tau"] = np.zeros(NV)
        p[f"{j}_tauinj"] = np.zeros(NV)
        p[f"{j}_xi"] = np.full(NV, 2.0)
        p[f"{j}_cinj"] = np.full(NV, CAPS["cq_a"] + CAPS["cin_a"])
        p[f"{j}_cin"] = np.full(NV, 0.1e-12)
        p[f"{j}_cout"] = np.full(NV, 0.3e-12)
        p[f"{j}_clip"] = np.concatenate([-gk * CLIPV for gk in g])
        p[f"{j}_oclip"] = np.concatenate([-1e-9 * CLIPV for _ in g])
    p["i2b_cinj"] = np.full(NV, CAPS["cq_b"] + CAPS["cin_b"])
    p["inv_gain"] = np.ones(NV)
    p["inv_tau"] = np.zeros(NV)
    p["inv_vn"] = np.full(NV, 60e-9)
    p["inv_cin"] = np.full(NV, 0.2e-12)
    p["inv_clip"] = np.concatenate([-CLIPV for _ in VT])
    p.update({"buf_gain": [1.0], "buf_vn": [40e-9], "buf_level": [-0.9], "buf_cin": [0.05e-12]})
    p.update({k: [v] for k, v in CAPS.items()})
    return p


def typical():
    """Near the design at typical: G about 47.2 uS/V * vtune, A0 2000 to 2800, lags falling with vtune."""
    p = ideal()
    g = 47.2e-6 * VT * (1 - 0.13 * (VT - 0.1))
    a0 = 2000 + 1600 * (VT - 0.1)
    phi2 = 2.5 * (0.1 / VT) ** 1.1
    v_soft = 2.89                      # G falls 1% at 0.5 V
    for j in INTEGRATORS:
        phi = phi2 / 2 if j == "i1" else phi2
        tau = np.array([lag_tau(x) for x in phi])
        p[f"{j}_g"] = g
        p[f"{j}_gout"] = g / a0
        p[f"{j}_tau"] = tau
        p[f"{j}_tauinj"] = tau
        # DC curves: slope 2% off the AC figure and a small even part, to exercise the normalisation
        p[f"{j}_clip"] = np.concatenate(
            [-1.02 * gk * (softening(CLIPV, v_soft) + 0.004 * CLIPV ** 2) for gk in g])
        # output swing: the conductance climbs to about G within 0.1 V past 0.7 V
        p[f"{j}_oclip"] = np.concatenate(
            [-1.05 * gk / ak * (CLIPV + 0.3 * CLIPV ** 3) - gk * swing(CLIPV) for gk, ak in zip(g, a0)])
    p["inv_gain"] = np.full(NV, 0.995)
    p["inv_tau"] = np.full(NV, lag_tau(0.3))
    p["inv_clip"] = np.concatenate([-0.99 * softening(CLIPV, v_soft) for _ in VT])
    p["buf_gain"] = [0.93]
    return p


def write(path, p):
    with open(path, "w") as f:
        for name, values in p.items():
            for i, v in enumerate(np.atleast_1d(values)):
                f.write(f"{name} {i} {float(v):.10e}\n")


def main():
    write(HERE / "model_ideal.par", ideal())
    write(HERE / "model_typical.par", typical())
    print("wrote", HERE / "model_ideal.par", "and", HERE / "model_typical.par")


if __name__ == "__main__":
    main()
