"""livq model measurements"""

import math

import numpy as np

from model.sim import ModelError

DECAY_LIMIT = 1e-4
MIN_SAMPLES = 16


def _samples(y, step):
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < MIN_SAMPLES:
        raise ModelError(f"a record needs at least {MIN_SAMPLES} samples, got {y.size}")
    if not np.all(np.isfinite(y)):
        raise ModelError("the record holds a sample that is not finite")
    if not (np.isfinite(step) and step > 0):
        raise ModelError(f"the sample step must be positive, got {step!r}")
    return y


def _dtft(y, step, freqs):
    t = np.arange(y.size) * step
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    out = np.empty(freqs.size, dtype=complex)
    for i, f in enumerate(freqs):
        out[i] = np.dot(y, np.exp(-2j * np.pi * f * t))
    return out


def _impulse(y, step, area):
    y = _samples(y, step)
    peak = np.max(np.abs(y))
    if peak == 0:
        raise ModelError("the impulse record is all zero")
    tail = np.max(np.abs(y[-max(1, y.size // 20):]))
    if tail > DECAY_LIMIT * peak:
        raise ModelError(f"the impulse record has not decayed: its last 5% reach {tail / peak:.2e} of its peak")
    if not area > 0:
        raise ModelError(f"the impulse area must be positive, got {area!r}")
    return y


def response(y, step, freqs, area):
    """Complex response at freqs from an impulse record of input area (V*s): step * DTFT / area."""
    y = _impulse(y, step, area)
    return step * _dtft(y, step, freqs) / area


def tuned(y, step, area):
    """Centre (geometric mean of the -3 dB frequencies), -3 dB bandwidth and peak of an impulse record."""
    y = _impulse(y, step, area)
    nyquist = 0.5 / step

    def magnitude(f):
        return abs(step * _dtft(y, step, [f])[0] / area)

    # coarse grid from a padded FFT
    n = 1 << int(math.ceil(math.log2(8 * y.size)))
    coarse = np.abs(np.fft.rfft(y, n)) * step / area
    freqs = np.fft.rfftfreq(n, step)
    k = int(np.argmax(coarse[1:])) + 1
    if k >= coarse.size - 1:
        raise ModelError("the response peaks at the Nyquist frequency: no passband in the record")

    # peak by golden section
    lo, hi = freqs[k - 1], freqs[k + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = hi - ratio * (hi - lo), lo + ratio * (hi - lo)
        if magnitude(a) > magnitude(b):
            hi = b
        else:
            lo = a
    f_peak = 0.5 * (lo + hi)
    peak = magnitude(f_peak)
    level = peak / math.sqrt(2)

    # -3 dB crossings on either side, then bisection
    below = np.nonzero(coarse[:k] < level)[0]
    above = np.nonzero(coarse[k:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise ModelError("the response does not fall 3 dB on both sides of its peak within the record's band")

    def crossing(f_in, f_out):
        for _ in range(60):
            mid = 0.5 * (f_in + f_out)
            if magnitude(mid) >= level:
                f_in = mid
            else:
                f_out = mid
        return 0.5 * (f_in + f_out)

    f_low = crossing(f_peak, freqs[below[-1]])
    f_high = crossing(f_peak, freqs[k + above[0]])
    if f_high >= nyquist:
        raise ModelError("the upper -3 dB frequency is beyond the Nyquist frequency")
    return {"f0_hz": math.sqrt(f_low * f_high), "bw_hz": f_high - f_low, "peak_db": 20 * math.log10(peak),
            "f_low_hz": f_low, "f_high_hz": f_high, "f_peak_hz": f_peak}


def _whole_periods(y, step, base_hz):
    """The last whole periods of base_hz in the record; the period must be a whole number of samples."""
    period = 1.0 / (base_hz * step)
    if abs(period - round(period)) > 1e-6 * period or round(period) < 2:
        raise ModelError(f"{base_hz} Hz is not a whole number of samples of {step} s")
    period = int(round(period))
    periods = y.size // period
    if periods < 1:
        raise ModelError(f"the record is shorter than one period of {base_hz} Hz")
    return y[-periods * period:]


def _amplitude(y, step, f):
    return 2 * abs(_dtft(y, step, [f])[0]) / y.size


def thd(y, step, f0, harmonics=range(2, 10)):
    """THD of a sine record over its last whole periods: (THD as a ratio, fundamental rms)."""
    y = _samples(y, step)
    if max(harmonics) * f0 >= 0.5 / step:
        raise ModelError(f"harmonic {max(harmonics)} of {f0} Hz is beyond the Nyquist frequency")
    w = _whole_periods(y, step, f0)
    w = w - np.mean(w)
    a1 = _amplitude(w, step, f0)
    if a1 == 0:
        raise ModelError("the sine record has no fundamental")
    ah = [_amplitude(w, step, k * f0) for k in harmonics]
    return math.sqrt(sum(a * a for a in ah)) / a1, a1 / math.sqrt(2)


def im3(y, step, f1, f2):
    """Larger third-order product (2f1-f2 or 2f2-f1) against the mean output tone, in dBc."""
    y = _samples(y, step)
    if f1 <= 0 or f2 <= 0 or f1 == f2 or f1 != round(f1) or f2 != round(f2):
        raise ModelError(f"the tones must be distinct whole numbers of Hz, got {f1} and {f2}")
    if 2 * max(f1, f2) - min(f1, f2) >= 0.5 / step:
        raise ModelError("the upper product is beyond the Nyquist frequency")
    w = _whole_periods(y, step, math.gcd(int(f1), int(f2)))
    w = w - np.mean(w)
    tone = 0.5 * (_amplitude(w, step, f1) + _amplitude(w, step, f2))
    if tone == 0:
        raise ModelError("the two-tone record has no tones")
    product = max(_amplitude(w, step, 2 * f1 - f2), _amplitude(w, step, 2 * f2 - f1))
    if product == 0:
        return -math.inf
    return 20 * math.log10(product / tone)


def noise_rms(y, step, f_lo, f_hi):
    """Rms of a noise record from f_lo to f_hi: a Hann-windowed periodogram, summed over the band."""
    y = _samples(y, step)
    if not 0 < f_lo < f_hi <= 0.5 / step:
        raise ModelError(f"the band {f_lo} to {f_hi} Hz must lie within 0 to {0.5 / step} Hz")
    df = 1.0 / (y.size * step)
    if df > 0.25 * f_lo:
        raise ModelError(f"the record ({y.size * step:.3g} s) is too short to resolve {f_lo} Hz")
    y = y - np.mean(y)
    window = np.hanning(y.size)
    spectrum = np.abs(np.fft.rfft(y * window)) ** 2
    psd = 2 * spectrum * step / np.sum(window ** 2)
    freqs = np.fft.rfftfreq(y.size, step)
    band = (freqs >= f_lo) & (freqs <= f_hi)
    return math.sqrt(np.sum(psd[band]) * df)
