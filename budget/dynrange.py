"""Dynamic-range bounds of a bandpass filter

Source: Groenewold, "A High-Dynamic-Range Integrated Continuous-Time Bandpass Filter", Section II eq. (2) and
Section III eq. (7)-(8).
"""

import numpy as np

K_BOLTZMANN = 1.380649e-23


def _check(**kw):
    for k, v in kw.items():
        if not np.isfinite(v) or v <= 0:
            raise ValueError(f"{k} must be a positive finite number, got {v!r}")


def dr_bound_db(temp_k, c_total, v_rms, xi, q):
    """C*V^2/(kT*xi*Q) in dB (power ratio), C the total capacitance, V the largest rms node level."""
    _check(temp_k=temp_k, c_total=c_total, v_rms=v_rms, xi=xi, q=q)
    return 10 * np.log10(c_total * v_rms ** 2 / (K_BOLTZMANN * temp_k * xi * q))


def dr_groenewold_db(temp_k, c_total, v_rms, xi, q, factor=0.0638):
    """factor*V^2*C/(4kT*xi*Q) in dB, Groenewold, Section III eq. (7) (0.0638, two biquads) or eq. (8)
    (0.0735, an optimal network)."""
    _check(temp_k=temp_k, c_total=c_total, v_rms=v_rms, xi=xi, q=q, factor=factor)
    return 10 * np.log10(factor * v_rms ** 2 * c_total / (4 * K_BOLTZMANN * temp_k * xi * q))
