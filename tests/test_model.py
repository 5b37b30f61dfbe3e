"""livq model tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from model import measure, run
from model.sim import DT, ModelError, Simulator, read_record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Both parameter cases are synthetic, written by tests/cases/model_par.py; no value comes from a block bench.
# model_ideal.par: no lag, no output conductance, linear curves, unity inverter and buffer, G = 47.2 uS/V * vt.
# model_typical.par: G about 47.2 uS/V * vt, A0 2000 to 2800, lags of 2.5 deg at 100 kHz and 0.1 V falling
# with vt (half on i1), inverter 0.995 and 0.3 deg, tanh-like input curves (G 1% low at 0.5 V), an output
# swing edge at 0.7 V. Biquad A's node totals are 18.6, 22.8, 1.55 and 1.2 pF; biquad B's (18.2, 21.1, 1.48
# and 2.05 pF) are set for the design's stagger f_B/f_A of about 1.051.
IDEAL = CASES / "model_ideal.par"
TYPICAL = CASES / "model_typical.par"
VT_TYPICAL = 0.2744
KB = 1.380649e-23


@pytest.fixture(scope="session")
def progress(pytestconfig):
    terminal = pytestconfig.pluginmanager.get_plugin("terminalreporter")
    capture = pytestconfig.pluginmanager.get_plugin("capturemanager")

    def say(message):
        if terminal is None or capture is None:
            print(f"  model: {message}", file=sys.stderr, flush=True)
            return
        with capture.global_and_fixture_disabled():
            terminal.write_line(f"  model: {message}")
    return say


@pytest.fixture(scope="session")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="session")
def verilator(work, progress):
    progress("building the testbench in Verilator")
    sim = Simulator("verilator", work)
    sim.build()
    return sim


@pytest.fixture(scope="session")
def icarus(work, progress):
    progress("building the testbench in Icarus Verilog")
    sim = Simulator("icarus", work)
    sim.build()
    return sim


# --- analytic model (continuous time) ----------------------------------------------------------------------

def read_params(path):
    table = {}
    for line in Path(path).read_text().splitlines():
        name, index, value = line.split()
        table.setdefault(name, {})[int(index)] = float(value)
    return {name: np.array([d[i] for i in range(len(d))]) for name, d in table.items()}


def at_vtune(params, vtune):
    vt = params["vt"]
    k = int(min(max(np.searchsorted(vt, vtune) - 1, 0), vt.size - 2))
    w = (vtune - vt[k]) / (vt[k + 1] - vt[k])
    out = {}
    for name, values in params.items():
        if values.size == vt.size and name != "vt":
            out[name] = (1 - w) * values[k] + w * values[k + 1]
        elif values.size == 1:
            out[name] = values[0]
    return out


def biquad_parts(p, which):
    j = "i2a" if which == "a" else "i2b"
    return dict(c1=p[f"c1_{which}"], c2=p[f"c2_{which}"], cq=p[f"cq_{which}"], cin=p[f"cin_{which}"],
                g1=p["i1_g"], go1=p["i1_gout"], t1=p["i1_tau"], g2=p[f"{j}_g"], go2=p[f"{j}_gout"],
                t2=p[f"{j}_tau"], tq=p[f"{j}_tauinj"], ainv=p["inv_gain"], tinv=p["inv_tau"])


def biquad_v1(s, b, vin, i1=0.0, i2=0.0, e=0.0):
    """v1 of one biquad for its input vin, a current i1 into v1, i2 into v2 and a voltage e at vi."""
    lag1, lag2 = 1 / (1 + s * b["t1"]), 1 / (1 + s * b["t2"])
    lagq, lagv = 1 / (1 + s * b["tq"]), 1 / (1 + s * b["tinv"])
    a11, a12 = s * b["c1"] + b["go1"], b["g1"] * lag1
    a21, a22 = -(b["g2"] * lag2 * b["ainv"] * lagv + lagq * s * b["cq"]), s * b["c2"] + b["go2"]
    r1, r2 = i1, lagq * s * b["cin"] * vin - b["g2"] * lag2 * e + i2
    return (r1 * a22 - a12 * r2) / (a11 * a22 - a12 * a21)


def analytic_response(p, node="out"):
    a, b = biquad_parts(p, "a"), biquad_parts(p, "b")

    def h(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        va = biquad_v1(s, a, 1.0)
        if node == "bqa":
            return va
        vb = biquad_v1(s, b, va)
        return vb if node == "bqb" else p["buf_gain"] * vb
    return h


def analytic_noise_rms(p, f_lo=1e3, f_hi=1e6):
    a, b = biquad_parts(p, "a"), biquad_parts(p, "b")
    f = np.geomspace(f_lo, f_hi, 200001)
    s = 2j * np.pi * f
    kt = KB * p["temp_k"]
    current = {j: 4 * kt * p[f"{j}_xi"] * p[f"{j}_g"] for j in ("i1", "i2a", "i2b")}
    psd = np.full(f.size, p["buf_vn"] ** 2)
    for source, density in ((dict(i1=1.0), current["i1"]), (dict(i2=1.0), current["i2a"]),
                            (dict(e=1.0), p["inv_vn"] ** 2)):
        psd += density * np.abs(p["buf_gain"] * biquad_v1(s, b, biquad_v1(s, a, 0.0, **source))) ** 2
    for source, density in ((dict(i1=1.0), current["i1"]), (dict(i2=1.0), current["i2b"]),
                            (dict(e=1.0), p["inv_vn"] ** 2)):
        psd += density * np.abs(p["buf_gain"] * biquad_v1(s, b, 0.0, **source)) ** 2
    return math.sqrt(np.trapezoid(psd, f))


def figures_of(h, coarse=None, f_lo=30e3, f_hi=300e3):
    """f0 (geometric mean of the -3 dB frequencies), bw and peak of a response function.

    coarse, when given, is (freqs, values) on a fine grid, which saves evaluating h there.
    """
    if coarse is None:
        grid = np.linspace(f_lo, f_hi, 27001)
        mag = np.abs(h(grid))
    else:
        keep = (coarse[0] >= f_lo) & (coarse[0] <= f_hi)
        grid, mag = coarse[0][keep], np.abs(coarse[1][keep])
    k = int(np.argmax(mag))
    best = minimize_scalar(lambda f: -abs(h(f)), bounds=(grid[k - 1], grid[k + 1]), method="bounded",
                           options={"xatol": 1e-6})
    peak = abs(h(best.x))
    level = peak / math.sqrt(2)
    low = brentq(lambda f: abs(h(f)) - level, grid[0], best.x, xtol=1e-8)
    high = brentq(lambda f: abs(h(f)) - level, best.x, grid[-1], xtol=1e-8)
    return {"f0_hz": math.sqrt(low * high), "bw_hz": high - low, "peak_db": 20 * math.log10(peak)}


def lagged_q(b, f0):
    """First-order pole Q: capacitor ratio and output loss, less the loop's lag phases at f0."""
    w = 2 * math.pi * f0
    damping = (b["c1"] * b["go2"] + b["c2"] * b["go1"] + b["cq"] * b["g1"]) / (
        math.sqrt(b["c1"] * b["c2"]) * math.sqrt(b["ainv"] * b["g1"] * b["g2"]))
    return 1 / (damping - w * (b["t1"] + b["t2"] + b["tinv"]))


class ModelResponse:
    """The model's response at one node, from an impulse record at every step."""

    def __init__(self, sim, params, vtune, node, dt=DT, tstop=3e-3):
        amp = 1e-3
        self.record = sim.run(params, vtune, "impulse", tstop, amp=amp, probe=node, dt=dt)
        self.area = amp * dt

    def __call__(self, f):
        r = self.record
        value = measure.response(r.samples, r.step, np.atleast_1d(f), self.area)
        return value if np.ndim(f) else value[0]

    def grid(self):
        r = self.record
        n = 1 << 21
        return np.fft.rfftfreq(n, r.step), np.fft.rfft(r.samples, n) * r.step / self.area


def model_response(sim, params, vtune, node, dt=DT, tstop=3e-3):
    return ModelResponse(sim, params, vtune, node, dt, tstop)


def ratio_of(num, den):
    """B's own response: the response at bqb over the response at bqa."""
    (freqs, a), (_, b) = num.grid(), den.grid()
    return (lambda f: num(f) / den(f)), (freqs, a / b)


def edited(tmp_path, name, source=TYPICAL, drop=None, add=None, replace=None):
    lines = source.read_text().splitlines()
    if drop is not None:
        assert drop in lines
        lines.remove(drop)
    if replace is not None:
        old, new = replace
        assert old in lines
        lines[lines.index(old)] = new
    if add is not None:
        lines.append(add)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def line_of(name, index, source=TYPICAL):
    prefix = f"{name} {index} "
    return next(line for line in source.read_text().splitlines() if line.startswith(prefix))


# --- measurements on signals with known answers ------------------------------------------------------------

def resonator_impulse(f0, q, step, length, area):
    """Sampled impulse response of (w0/Q)s/(s^2 + (w0/Q)s + w0^2), first sample halved (trapezoid)."""
    w0 = 2 * math.pi * f0
    alpha = w0 / (2 * q)
    wd = math.sqrt(w0 ** 2 - alpha ** 2)
    t = np.arange(int(round(length / step))) * step
    h = (w0 / q) * np.exp(-alpha * t) * (np.cos(wd * t) - alpha / wd * np.sin(wd * t))
    h[0] *= 0.5
    return area * h


@pytest.mark.parametrize("f0, q", [(100e3, 15.0), (80e3, 30.0)])
def test_tuned_figures_of_a_known_resonator(f0, q):
    area = 3e-9
    y = resonator_impulse(f0, q, 0.1e-6, 4e-3, area)
    m = measure.tuned(y, 0.1e-6, area)
    assert m["f0_hz"] == pytest.approx(f0, rel=2e-4)
    assert m["bw_hz"] == pytest.approx(f0 / q, rel=2e-3)
    assert abs(m["peak_db"]) < 0.01
    assert m["f_low_hz"] < f0 < m["f_high_hz"]


def test_response_scales_with_the_area():
    y = resonator_impulse(100e3, 15.0, 0.1e-6, 4e-3, 1.0)
    h1 = measure.response(y, 0.1e-6, [100e3], 1.0)[0]
    h2 = measure.response(y, 0.1e-6, [100e3], 2.0)[0]
    assert abs(h1) == pytest.approx(1.0, rel=1e-3)
    assert abs(h2) == pytest.approx(0.5, rel=1e-3)


def test_response_rejects_a_record_that_has_not_decayed():
    y = resonator_impulse(100e3, 15.0, 0.1e-6, 0.3e-3, 1.0)
    with pytest.raises(ModelError, match="not decayed"):
        measure.tuned(y, 0.1e-6, 1.0)


@pytest.mark.parametrize("y", [[], [0.0] * 100, [1.0, float("nan")] * 50], ids=["empty", "zero", "nan"])
def test_response_rejects_an_empty_or_garbled_record(y):
    with pytest.raises(ModelError):
        measure.tuned(np.array(y), 0.1e-6, 1.0)


def sine_record(step, length, f0, amplitude, harmonics, offset=0.0):
    t = np.arange(int(round(length / step))) * step
    y = offset + amplitude * np.sin(2 * math.pi * f0 * t)
    for k, (ratio, phase) in harmonics.items():
        y += ratio * amplitude * np.sin(2 * math.pi * k * f0 * t + phase)
    return y


def test_thd_of_known_harmonics():
    # 10th harmonic outside the sum; record not a whole number of periods long
    harmonics = {2: (0.006, 0.3), 3: (0.008, 1.1), 5: (0.002, -0.7), 10: (0.05, 0.0)}
    y = sine_record(0.2e-6, 0.2013e-3, 100e3, 0.7, harmonics, offset=0.25)
    ratio, rms = measure.thd(y, 0.2e-6, 100e3)
    assert ratio == pytest.approx(math.sqrt(0.006 ** 2 + 0.008 ** 2 + 0.002 ** 2), rel=1e-6)
    assert rms == pytest.approx(0.7 / math.sqrt(2), rel=1e-6)


def test_thd_needs_whole_periods_and_the_harmonics_below_nyquist():
    y = sine_record(0.3e-6, 0.2e-3, 100e3, 0.7, {})
    with pytest.raises(ModelError, match="whole number"):
        measure.thd(y, 0.3e-6, 100e3)
    y = sine_record(1e-6, 0.2e-3, 100e3, 0.7, {})
    with pytest.raises(ModelError, match="Nyquist"):
        measure.thd(y, 1e-6, 100e3)


def two_tone_record(low, high, tones=(0.2, 0.21), step=0.5e-6, length=2.2e-3):
    t = np.arange(int(round(length / step))) * step
    f1, f2 = 98.5e3, 101.5e3
    return (tones[0] * np.sin(2 * math.pi * f1 * t) + tones[1] * np.sin(2 * math.pi * f2 * t + 0.4)
            + low * np.sin(2 * math.pi * (2 * f1 - f2) * t + 1.0) + high * np.sin(2 * math.pi * (2 * f2 - f1) * t))


@pytest.mark.parametrize("low, high", [(2e-4, 5e-5), (5e-5, 2e-4)], ids=["lower larger", "upper larger"])
def test_im3_takes_the_larger_product(low, high):
    y = two_tone_record(low, high)
    expected = 20 * math.log10(2e-4 / 0.205)
    assert measure.im3(y, 0.5e-6, 98.5e3, 101.5e3) == pytest.approx(expected, abs=1e-3)


def test_im3_rejects_equal_or_fractional_tones():
    y = two_tone_record(1e-4, 1e-4)
    with pytest.raises(ModelError):
        measure.im3(y, 0.5e-6, 100e3, 100e3)
    with pytest.raises(ModelError):
        measure.im3(y, 0.5e-6, 98.5e3 + 0.25, 101.5e3)


def test_noise_rms_of_white_noise_of_known_density():
    rng = np.random.default_rng(7)
    step, density = 0.1e-6, (50e-9) ** 2
    y = rng.normal(0.0, math.sqrt(density / (2 * step)), 1 << 20)
    rms = measure.noise_rms(y, step, 1e3, 1e6)
    assert rms == pytest.approx(math.sqrt(density * (1e6 - 1e3)), rel=0.02)


def test_noise_rms_counts_only_its_band():
    rng = np.random.default_rng(8)
    step = 0.1e-6
    t = np.arange(1 << 18) * step
    white = rng.normal(0.0, math.sqrt((20e-9) ** 2 / (2 * step)), t.size)
    inside = 1e-4 * math.sqrt(2) * np.sin(2 * math.pi * 200e3 * t)
    outside = 1e-2 * np.sin(2 * math.pi * 2e6 * t) + 1e-2 * np.sin(2 * math.pi * 300.0 * t)
    base = measure.noise_rms(white, step, 1e3, 1e6)
    total = measure.noise_rms(white + inside + outside, step, 1e3, 1e6)
    assert total ** 2 - base ** 2 == pytest.approx(1e-8, rel=0.02)


def test_noise_rms_rejects_a_band_it_cannot_resolve():
    y = np.random.default_rng(9).normal(size=4096)
    with pytest.raises(ModelError, match="too short"):
        measure.noise_rms(y, 0.1e-6, 1e3, 1e6)
    with pytest.raises(ModelError, match="within"):
        measure.noise_rms(np.random.default_rng(9).normal(size=1 << 16), 1e-6, 1e3, 1e6)


# --- records and parameter files that must fail ------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "0.1\n0.2\n# end\n",
    "# livq model impulse record: step 1e-07 s, 3 samples\n0.1\n0.2\n# end\n",
    "# livq model impulse record: step 1e-07 s, 2 samples\n0.1\n0.2\n",
    "# livq model impulse record: step 1e-07 s, 2 samples\n0.1\nabc\n# end\n",
], ids=["empty", "no header", "short", "no end", "garbled sample"])
def test_a_missing_short_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_record(path)
    with pytest.raises(ModelError, match="no record"):
        read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("edit, message", [
    (dict(drop=line_of("i2a_tau", 4)), "no value for i2a_tau 4"),
    (dict(drop=line_of("cin_b", 0)), "no value for cin_b 0"),
    (dict(add="i2c_tau 0 1e-9"), "unknown parameter i2c_tau"),
    (dict(add="vt 9 0.7"), "outside"),
    (dict(add=line_of("cq_a", 0)), "given twice"),
    (dict(replace=(line_of("cq_a", 0), "cq_a 0 abc")), "not 'name index value'"),
], ids=["missing i2a_tau", "missing cin_b", "unknown name", "index beyond the grid", "twice", "garbled value"])
def test_a_bad_parameter_file_stops_the_model(tmp_path, verilator, edit, message):
    path = edited(tmp_path, "bad.par", **edit)
    with pytest.raises(ModelError, match=message):
        verilator.run(path, VT_TYPICAL, "impulse", 1e-5, amp=1e-3)


def test_a_missing_parameter_stops_icarus_too(tmp_path, icarus):
    path = edited(tmp_path, "bad.par", drop=line_of("inv_clip", 100))
    with pytest.raises(ModelError, match="no value for inv_clip 100"):
        icarus.run(path, VT_TYPICAL, "impulse", 1e-5, amp=1e-3)


def test_vtune_outside_the_grid_stops_the_model(verilator):
    with pytest.raises(ModelError, match="outside the grid"):
        verilator.run(TYPICAL, 0.65, "impulse", 1e-5, amp=1e-3)


def test_the_parameter_cases_are_the_generator_output(tmp_path):
    script = CASES / "model_par.py"
    text = script.read_text().replace('HERE = Path(__file__).resolve().parent', f'HERE = Path({str(tmp_path)!r})')
    (tmp_path / "model_par.py").write_text(text)
    subprocess.run([sys.executable, str(tmp_path / "model_par.py")], check=True, capture_output=True)
    for name in ("model_ideal.par", "model_typical.par"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} is not the generator's output"


# --- the model against the analytic biquad and filter -------------------------------------------------------

def test_ideal_biquads_match_the_formulas(verilator, progress):
    progress("ideal biquads against f0 = G/(2 pi sqrt(C1 C2)), Q = sqrt(C1 C2)/Cq, peak Cin/Cq")
    vtune = 0.27
    p = at_vtune(read_params(IDEAL), vtune)
    h_a = model_response(verilator, IDEAL, vtune, "bqa")
    h_ab = model_response(verilator, IDEAL, vtune, "bqb")
    measured = {"a": figures_of(h_a, h_a.grid()), "b": figures_of(*ratio_of(h_ab, h_a))}
    for which, m in measured.items():
        c = math.sqrt(p[f"c1_{which}"] * p[f"c2_{which}"])
        f0 = p["i1_g"] / (2 * math.pi * c)
        q = c / p[f"cq_{which}"]
        assert m["f0_hz"] == pytest.approx(f0, rel=0.002), which
        assert m["f0_hz"] / m["bw_hz"] == pytest.approx(q, rel=0.002), which
        assert m["peak_db"] == pytest.approx(20 * math.log10(p[f"cin_{which}"] / p[f"cq_{which}"]), abs=0.01)


def test_the_discretisation_error_falls_as_the_step_squared(verilator, progress):
    progress("ideal biquad A at steps of 100 and 50 ns")
    vtune = 0.27
    p = at_vtune(read_params(IDEAL), vtune)
    c = math.sqrt(p["c1_a"] * p["c2_a"])
    f0, q = p["i1_g"] / (2 * math.pi * c), c / p["cq_a"]
    errors = []
    for dt in (100e-9, 50e-9):
        h = model_response(verilator, IDEAL, vtune, "bqa", dt=dt)
        m = figures_of(h, h.grid())
        errors.append((m["f0_hz"] / f0 - 1, m["f0_hz"] / m["bw_hz"] / q - 1))
    (f_coarse, q_coarse), (f_fine, q_fine) = errors
    assert abs(f_coarse) < 5e-4 and abs(q_coarse) < 5e-4
    assert 3 < f_coarse / f_fine < 5
    assert 3 < q_coarse / q_fine < 5


def test_the_lossless_loop_neither_damps_nor_grows(tmp_path, verilator, progress):
    progress("biquad A with Cq = 0 and no loss, 20 ms after one impulse")
    path = edited(tmp_path, "lossless.par", source=IDEAL, replace=(line_of("cq_a", 0, IDEAL), "cq_a 0 0"))
    vtune = 0.27
    record = verilator.run(path, vtune, "impulse", 20e-3, amp=1e-3, probe="bqa")
    p = at_vtune(read_params(IDEAL), vtune)
    # leapfrog's own frequency: 2 sin(theta/2) = w0 dt
    theta = 2 * math.asin(p["i1_g"] / math.sqrt(p["c1_a"] * p["c2_a"]) * DT / 2)
    n = np.arange(record.samples.size)
    basis = np.column_stack([np.cos(theta * n), np.sin(theta * n)])
    window = 10000
    fits = [np.linalg.lstsq(basis[part], record.samples[part], rcond=None)
            for part in (slice(10, 10 + window), slice(-window, None))]
    first, last = (math.hypot(*fit[0]) for fit in fits)
    assert last / first == pytest.approx(1.0, abs=1e-9)
    # a sinusoid at exactly that frequency: at w0 itself the phase would be 0.8 rad off by the end
    residual = math.sqrt(fits[1][1][0] / window)
    assert residual < 1e-6 * last


def test_lagged_biquads_match_the_lagged_q(verilator, progress):
    progress("typical biquads against the lagged Q and the exact response")
    p = at_vtune(read_params(TYPICAL), VT_TYPICAL)
    h_a = model_response(verilator, TYPICAL, VT_TYPICAL, "bqa")
    h_ab = model_response(verilator, TYPICAL, VT_TYPICAL, "bqb")
    exact_a = analytic_response(p, "bqa")
    exact_ab = analytic_response(p, "bqb")
    cases = {"a": ((h_a, h_a.grid()), exact_a),
             "b": (ratio_of(h_ab, h_a), lambda f: exact_ab(f) / exact_a(f))}
    for which, (model_h, exact_h) in cases.items():
        m, e = figures_of(*model_h), figures_of(exact_h)
        q = m["f0_hz"] / m["bw_hz"]
        assert q == pytest.approx(lagged_q(biquad_parts(p, which), m["f0_hz"]), rel=0.01), which
        assert q == pytest.approx(e["f0_hz"] / e["bw_hz"], rel=0.002), which
        assert m["f0_hz"] == pytest.approx(e["f0_hz"], rel=5e-4), which
        # the lags carry much of the damping here, so Q is well above the capacitor ratio
        b = biquad_parts(p, which)
        assert q > 1.4 * math.sqrt(b["c1"] * b["c2"]) / b["cq"]


def test_filter_matches_the_analytic_cascade(verilator, progress):
    progress("typical filter against its analytic cascade")
    p = at_vtune(read_params(TYPICAL), VT_TYPICAL)
    record = verilator.run(TYPICAL, VT_TYPICAL, "impulse", 2e-3, amp=run.IMPULSE_AMP,
                           decim=round(run.IMPULSE_STEP / DT))
    m = measure.tuned(record.samples, record.step, run.IMPULSE_AMP * DT)
    e = figures_of(analytic_response(p))
    assert m["f0_hz"] == pytest.approx(e["f0_hz"], rel=1e-3)
    assert m["bw_hz"] == pytest.approx(e["bw_hz"], rel=3e-3)
    assert m["peak_db"] == pytest.approx(e["peak_db"], abs=0.02)


def test_noise_matches_the_analytic_integral(verilator, progress):
    progress("typical output noise, 80 ms record, against the analytic integral")
    p = at_vtune(read_params(TYPICAL), VT_TYPICAL)
    vn, vn_check = run.noise(verilator, TYPICAL, VT_TYPICAL)
    # one record's rms has a spread of about 2% (7 kHz of noise bandwidth over 80 ms), 6% over 10 ms
    assert vn == pytest.approx(analytic_noise_rms(p), rel=0.08)
    assert vn_check == pytest.approx(analytic_noise_rms(p), rel=0.2)
    assert vn_check != vn


def test_a_linear_model_makes_no_third_order_products(verilator):
    assert run.two_tone(verilator, IDEAL, 0.27) < -150


def test_icarus_and_verilator_give_the_same_records(icarus, verilator, progress):
    progress("the same records from Icarus and Verilator")
    runs = [dict(mode="impulse", tstop=2e-3, amp=1e-3, decim=5),
            dict(mode="sine", tstop=0.6e-3, amp=1.2, f1=100e3, tstart=0.4e-3, decim=2),
            dict(mode="noise", tstop=1e-3, seed=5)]
    for kw in runs:
        a = icarus.run(TYPICAL, VT_TYPICAL, **kw).samples
        b = verilator.run(TYPICAL, VT_TYPICAL, **kw).samples
        assert a.size == b.size and np.array_equal(a, b), kw["mode"]


# --- tuning, 1% THD search, figure set ----------------------------------------------------------------------

def test_tuning_reaches_100_khz(verilator, progress):
    progress("tuning the typical model")
    vtune, tuned, history = run.tune(verilator, TYPICAL)
    assert abs(tuned["f0_hz"] - 100e3) <= 100
    assert 0.1 < vtune < 0.6 and len(history) <= 12


def test_tuning_fails_when_100_khz_is_out_of_reach(tmp_path, verilator):
    path = tmp_path / "slow.par"
    lines = []
    for line in TYPICAL.read_text().splitlines():
        name, index, value = line.split()
        if name in ("c1_a", "c2_a", "cq_a", "cin_a", "c1_b", "c2_b", "cq_b", "cin_b"):
            value = repr(3 * float(value))
        lines.append(f"{name} {index} {value}")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="not bracketed"):
        run.tune(verilator, path)


def test_thd_search_fails_on_a_linear_model(verilator):
    with pytest.raises(ModelError, match="no 1% THD"):
        run.out_at_thd(verilator, IDEAL, 0.27)


def test_figure_set_of_the_typical_case(verilator, progress):
    progress("figure set of the typical case in Verilator")
    r = run.figures(verilator, TYPICAL, None)
    assert abs(r["f0_khz"] - 100) <= 0.1
    assert abs(r["thd_trials"][-1]["thd"] / 0.01 - 1) <= run.THD_TOL
    assert r["out_mv"] == pytest.approx(1e3 * r["thd_trials"][-1]["out_rms_v"])
    assert r["dr_db"] == pytest.approx(20 * math.log10(r["out_mv"] * 1e-3 / (r["vn_uv"] * 1e-6)))
    assert -60 < r["im3_dbc"] < -5
    progress(", ".join(f"{k} {r[k]:.4g}" for k in run.FIGURES))


def test_agreement_check_fails_on_a_difference(monkeypatch):
    base = {"f0_khz": 100.0, "bw_khz": 7.0, "peak_db": 0.1, "vtune_v": 0.3, "out_mv": 400.0, "vn_uv": 300.0,
            "dr_db": 62.5, "im3_dbc": -40.0, "vn_check_uv": 310.0}
    shifted = dict(base, bw_khz=7.0 * 1.02)
    results = {"icarus": base, "verilator": shifted}
    stops = {}

    def figures(name, params, work, dt=DT, noise_stop=run.NOISE_STOP):
        stops[name] = noise_stop
        return results[name]

    monkeypatch.setattr(run, "figures", figures)
    with pytest.raises(ModelError, match="bw_khz"):
        run.both(TYPICAL, None)
    assert stops == {"icarus": run.NOISE_CHECK_STOP, "verilator": run.NOISE_STOP}
    results["verilator"] = dict(base, bw_khz=7.0 * 1.01, im3_dbc=-40.09)
    assert run.both(TYPICAL, None)["verilator"] is results["verilator"]
    assert run.difference_db("im3_dbc", -40.0, -40.2) == pytest.approx(0.2)
    assert run.difference_db("out_mv", 400.0, 800.0) == pytest.approx(6.0206, abs=1e-3)


def test_agreement_holds_noise_to_the_span_both_simulators_run(monkeypatch):
    base = {"f0_khz": 100.0, "bw_khz": 7.0, "peak_db": 0.1, "vtune_v": 0.3, "out_mv": 400.0, "vn_uv": 300.0,
            "dr_db": 62.5, "im3_dbc": -40.0, "vn_check_uv": 310.0}
    # the whole records differ (Icarus runs a shorter one); the shared span agrees
    results = {"icarus": dict(base, vn_uv=330.0), "verilator": base}
    monkeypatch.setattr(run, "figures", lambda name, params, work, dt=DT, noise_stop=None: results[name])
    assert run.both(TYPICAL, None)["verilator"] is base
    # the shared span differs by 2 %, in either order
    for a, b in ((310.0, 316.2), (316.2, 310.0)):
        results = {"icarus": dict(base, vn_check_uv=a), "verilator": dict(base, vn_check_uv=b)}
        with pytest.raises(ModelError, match="vn_uv"):
            run.both(TYPICAL, None)


def test_numpy_scalars_reach_the_testbench_as_numbers(verilator):
    """numpy 2 writes np.float64(x) as its repr; every plusarg must still be a plain number."""
    plain = verilator.run(IDEAL, 0.27, "sine", 2e-4, amp=0.1, f1=100e3, decim=10)
    wrapped = verilator.run(IDEAL, np.float64(0.27), "sine", np.float64(2e-4), amp=np.float64(0.1),
                            f1=np.float64(100e3), decim=10)
    assert np.max(np.abs(plain.samples)) > 1e-3
    assert np.array_equal(plain.samples, wrapped.samples)
