"""Block benches: known answers and failures."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S*)\s*$")
PAR_LINE = re.compile(r"^([a-z][a-z0-9_]*) (\d+) (\S+)$")

W = 2 * math.pi * 100e3
VT = [0.10 + 0.0625 * k for k in range(9)]
CLIPV = [0.05 * (m - 20) for m in range(41)]


def tanh_1pct():
    """x where tanh(x)/x = 0.99, by bisection."""
    low, high = 0.01, 1.0
    for _ in range(100):
        mid = (low + high) / 2
        if math.tanh(mid) / mid > 0.99:
            low = mid
        else:
            high = mid
    return low


X1PCT = tanh_1pct()


def run_case(name, tmp_path, edits=(), stale=None):
    """Run tests/cases/NAME in tmp_path after text edits; return (figures, output, exit status)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the block benches cannot be checked")
    text = (CASES / name).read_text()
    for old, new in edits:
        assert old in text, f"{name} has no text {old!r}"
        text = text.replace(old, new)
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    deck = tmp_path / name
    deck.write_text(text)
    if stale:
        (tmp_path / stale).write_text("stale 0 1\n")
    print(f"running {name} ({len(edits)} edits)")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600)
    out = proc.stdout + proc.stderr
    figures = {}
    for line in out.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = m.group(2)
    print(f"  exit {proc.returncode}, {len(figures)} figures")
    return figures, out, proc.returncode


def read_par(path):
    """A parameter file as {name: {index: value}}; a garbled or repeated line fails the test."""
    assert path.exists(), f"{path.name} was not written"
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        m = PAR_LINE.match(line.strip())
        assert m, f"{path.name} line {number} is not 'name index value': {line!r}"
        name, index, value = m.group(1), int(m.group(2)), float(m.group(3))
        assert math.isfinite(value), f"{path.name} line {number}: {value}"
        assert index not in table.setdefault(name, {}), f"{path.name}: {name} {index} written twice"
        table[name][index] = value
    return table


def series(table, name, count):
    """The values of one parameter, indices 0 to count-1 exactly."""
    assert name in table, f"no parameter {name}"
    assert sorted(table[name]) == list(range(count)), f"{name}: indices {sorted(table[name])[:5]}..."
    return [table[name][i] for i in range(count)]


def close(value, expected, rel, what):
    assert abs(value - expected) <= rel * abs(expected), f"{what}: {value} against {expected}"


def num(figures, key):
    assert key in figures, f"no line '{key} = ...' was printed"
    return float(figures[key])


def assert_failed(figures, out, status, par_path, keys):
    assert status != 0, "the deck exited with status 0"
    for key in keys:
        assert key not in figures, f"{key} printed by a failing deck"
    assert not par_path.exists(), f"{par_path.name} exists after a failing deck"
    assert "no figure is printed and no parameter is written" in out


# --- blk_int on ideal cells --------------------------------------------------------------------------------

GK, VLIN, TAUG, TAUQ = 46e-6, 0.5, 20e-9, 10e-9
ROUT, CGI, COUT, RN = 100e6, 150e-15, 60e-15, 50e3
CMOS = 3e-15 * 5 * 12
# Cq (MIM and four MOS units) plus Cin at 2 fF/um2, as in ip/livq_bqa.sp and ip/livq_bqb.sp
CINJ = {"i2a": 2e-15 * (600 + 81.0) + 4 * CMOS + 2e-15 * (500 + 62.0),
        "i2b": 2e-15 * (600 + 53.9) + 4 * CMOS + 2e-15 * (1000 + 65.6)}
INT_FIGURES = ("g_us_030", "a0_030", "xi_030", "i2b_clip_mv_030")


def g_at(vtune):
    return GK * vtune / math.hypot(1, W * TAUG)


@pytest.fixture(scope="module")
def int_run(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("blk_int")
    figures, out, status = run_case("blk_int_ideal.sp", tmp)
    assert status == 0, out[-2000:]
    return figures, read_par(tmp / "blk_int.par")


def test_int_grid_and_small_signal_figures(int_run):
    _, par = int_run
    for k, v in enumerate(series(par, "vt", 9)):
        close(v, VT[k], 1e-5, f"vt {k}")
    for jig in ("i1", "i2a", "i2b"):
        g = series(par, f"{jig}_g", 9)
        for k in range(9):
            close(g[k], g_at(VT[k]), 1e-4, f"{jig}_g {k}")
        print(f"{jig}: G at 0.10 V {g[0] * 1e6:.4f} uS")
        for value in series(par, f"{jig}_gout", 9):
            close(value, 1 / ROUT, 1e-4, f"{jig}_gout")
        for value in series(par, f"{jig}_cin", 9):
            close(value, CGI, 1e-4, f"{jig}_cin")
        for value in series(par, f"{jig}_cout", 9):
            close(value, COUT, 1e-4, f"{jig}_cout")


def test_int_phase_to_lag(int_run):
    # a first-order lag: phase atan(w*tau), and the bench reports phase/w (positive for a lag)
    _, par = int_run
    for jig in ("i1", "i2a", "i2b"):
        for value in series(par, f"{jig}_tau", 9):
            close(value, math.atan(W * TAUG) / W, 1e-4, f"{jig}_tau")


def test_int_noise_factor(int_run):
    # rn's noise current alone: xi = (4kT/rn)/(4kT*G)
    _, par = int_run
    for jig in ("i1", "i2a", "i2b"):
        xi = series(par, f"{jig}_xi", 9)
        for k in range(9):
            close(xi[k], 1 / (RN * g_at(VT[k])), 1e-3, f"{jig}_xi {k}")


def test_int_noise_factor_uses_the_corner_temperature(tmp_path):
    figures, out, status = run_case("blk_int_ideal.sp", tmp_path, edits=[(".temp 27", ".temp 85")])
    assert status == 0, out[-2000:]
    close(num(figures, "xi_030"), 1 / (RN * g_at(0.30)), 1e-3, "xi_030 at 85 C")


def test_int_injected_capacitance_and_lag(int_run):
    _, par = int_run
    for jig, c in CINJ.items():
        for value in series(par, f"{jig}_cinj", 9):
            close(value, c / (1 + (W * TAUQ) ** 2), 1e-4, f"{jig}_cinj")
        for value in series(par, f"{jig}_tauinj", 9):
            close(value, math.atan(W * TAUQ) / W, 1e-3, f"{jig}_tauinj")
    assert "i1_cinj" not in par and "i1_tauinj" not in par
    for value in series(par, "cmos", 9):
        close(value, CMOS, 1e-4, "cmos")


def test_int_dc_curves_and_their_sign(int_run):
    # the output current into the hold falls as the input rises
    _, par = int_run
    for k, v in enumerate(series(par, "clipv", 41)):
        assert abs(v - CLIPV[k]) < 1e-9, f"clipv {k}: {v}"
    for jig in ("i1", "i2a", "i2b"):
        clip = series(par, f"{jig}_clip", 9 * 41)
        oclip = series(par, f"{jig}_oclip", 9 * 41)
        for k in range(9):
            for m in range(41):
                want = -GK * VT[k] * VLIN * math.tanh(CLIPV[m] / VLIN)
                assert abs(clip[k * 41 + m] - want) <= 1e-4 * abs(want) + 1e-13, f"{jig}_clip {k} {m}"
                want = -CLIPV[m] / ROUT
                assert abs(oclip[k * 41 + m] - want) <= 1e-4 * abs(want) + 1e-15, f"{jig}_oclip {k} {m}"


def test_int_printed_figures(int_run):
    figures, _ = int_run
    g = g_at(0.30)
    a0 = g / abs(complex(1 / ROUT, 2 * math.pi * 1e3 * COUT))
    close(num(figures, "g_us_030"), g * 1e6, 1e-4, "g_us_030")
    close(num(figures, "a0_030"), a0, 1e-4, "a0_030")
    close(num(figures, "phi_deg_030"), math.degrees(math.atan(W * TAUG)), 1e-4, "phi_deg_030")
    close(num(figures, "qint_030"), 1 / abs(1 / a0 - math.atan(W * TAUG)), 1e-3, "qint_030")
    close(num(figures, "tau_ns_030"), 1e9 * math.atan(W * TAUG) / W, 1e-4, "tau_ns_030")
    close(num(figures, "cinj_pf_030"), 1e12 * CINJ["i2b"] / (1 + (W * TAUQ) ** 2), 1e-4, "cinj_pf_030")
    close(num(figures, "cmos_ff_030"), 1e15 * CMOS, 1e-4, "cmos_ff_030")
    close(num(figures, "xi_030"), 1 / (RN * g), 1e-3, "xi_030")


def test_int_1pct_clipping_level_of_a_tanh(int_run):
    figures, _ = int_run
    for jig in ("i1", "i2a", "i2b"):
        level = num(figures, f"{jig}_clip_mv_030")
        print(f"{jig}: 1% level {level:.3f} mV against {1e3 * VLIN * X1PCT:.3f} mV")
        close(level, 1e3 * VLIN * X1PCT, 0.005, f"{jig}_clip_mv_030")


@pytest.mark.parametrize("side, vlin_low, vlin_high", [("negative", 0.25, 0.5), ("positive", 0.5, 0.25)])
def test_int_1pct_level_comes_from_the_side_that_bends_first(tmp_path, side, vlin_low, vlin_high):
    curve = "v(g)*gk*vlin*tanh(v(dl)/vlin)"
    both = (f"v(g)*gk*(v(dl) < 0 ? {vlin_low}*tanh(v(dl)/{vlin_low}) "
            f": {vlin_high}*tanh(v(dl)/{vlin_high}))")
    figures, out, status = run_case("blk_int_ideal.sp", tmp_path, edits=[(curve, both)])
    assert status == 0, out[-2000:]
    # the 10 mV grid's linear interpolation is good to about 0.3 mV at this low level
    level = num(figures, "i1_clip_mv_030")
    assert abs(level - 1e3 * 0.25 * X1PCT) < 0.5, f"level, {side} side first: {level} mV"


def test_int_rerun_replaces_a_stale_parameter_file(tmp_path):
    _, out, status = run_case("blk_int_ideal.sp", tmp_path, stale="blk_int.par")
    assert status == 0, out[-2000:]
    par = read_par(tmp_path / "blk_int.par")
    assert "stale" not in par
    lines = (tmp_path / "blk_int.par").read_text().count("\n")
    _, _, status = run_case("blk_int_ideal.sp", tmp_path)
    assert status == 0 and (tmp_path / "blk_int.par").read_text().count("\n") == lines


@pytest.mark.parametrize("what, edits", [
    ("no noise", [("Fn out vss Vn 1\n", "")]),
    ("no transconductance", [("Bo out vss I = v(g)*gk*vlin*tanh(v(dl)/vlin) - v(hn)/1k",
                              "Bo out vss I = -v(hn)/1k")]),
    ("non-inverting", [("Bo out vss I = v(g)*gk*vlin*tanh(v(dl)/vlin) - v(hn)/1k",
                        "Bo out vss I = -v(g)*gk*vlin*tanh(v(dl)/vlin) - v(hn)/1k")]),
    ("no current input", [("Fx vss hn Vx 1\n", "")]),
    ("operating point fails", [("Vg0 vg0 vss {vgz}\n", "Vg0 vg0 vss {vgz}\nVg0b vg0 vss 1.5\n")]),
])
def test_int_garbled_cell_fails_the_deck(tmp_path, what, edits):
    figures, out, status = run_case("blk_int_ideal.sp", tmp_path, edits=edits, stale="blk_int.par")
    print(f"  {what}")
    assert_failed(figures, out, status, tmp_path / "blk_int.par", INT_FIGURES)


# --- blk_inv on ideal cells --------------------------------------------------------------------------------

AINV, VLI, TAUI, RINV, CII = 0.98, 0.4, 30e-9, 100.0, 300e-15
KT27 = 1.380649e-23 * 300.15
# vi's load: the integrator input, CWVI and the inverter wiring to its own held nodes
CVI = 150e-15 + 45e-15 + 13.3e-15 + 9.7e-15
INV_FIGURES = ("inv_gain", "inv_lag_deg", "inv_vn_nv", "inv_clip_mv")


@pytest.fixture(scope="module")
def inv_run(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("blk_inv")
    figures, out, status = run_case("blk_inv_ideal.sp", tmp)
    assert status == 0, out[-2000:]
    return figures, read_par(tmp / "blk_inv.par")


def test_inv_gain_lag_noise_and_input(inv_run):
    figures, par = inv_run
    response = AINV / complex(1, W * TAUI) / complex(1, W * RINV * CVI)
    for value in series(par, "inv_gain", 9):
        close(value, abs(response), 1e-4, "inv_gain")
    for value in series(par, "inv_tau", 9):
        close(value, -math.atan2(response.imag, response.real) / W, 1e-3, "inv_tau")
    for value in series(par, "inv_vn", 9):
        close(value, math.sqrt(4 * KT27 * RINV), 2e-3, "inv_vn")
    for value in series(par, "inv_cin", 9):
        close(value, CII, 1e-4, "inv_cin")
    close(num(figures, "inv_gain"), abs(response), 1e-4, "inv_gain figure")
    close(num(figures, "inv_vn_nv"), 1e9 * math.sqrt(4 * KT27 * RINV), 2e-3, "inv_vn_nv")
    close(num(figures, "inv_lag_deg"), -math.degrees(math.atan2(response.imag, response.real)), 1e-3,
          "inv_lag_deg")


def test_inv_dc_curve_and_clipping_level(inv_run):
    figures, par = inv_run
    clip = series(par, "inv_clip", 9 * 41)
    for k in range(9):
        for m in range(41):
            want = -AINV * VLI * math.tanh(CLIPV[m] / VLI)
            assert abs(clip[k * 41 + m] - want) <= 1e-4 * abs(want) + 1e-8, f"inv_clip {k} {m}"
    print(f"inverter 1% level {num(figures, 'inv_clip_mv'):.3f} mV against {1e3 * VLI * X1PCT:.3f} mV")
    close(num(figures, "inv_clip_mv"), 1e3 * VLI * X1PCT, 0.005, "inv_clip_mv")


@pytest.mark.parametrize("what, edits", [
    ("noiseless output", [("Ro out vss {rinv}\n", "Ro out vss {rinv} noisy=0\n")]),
    ("non-inverting", [("(vgz - ainv*vli*tanh(v(dl)/vli))", "(vgz + ainv*vli*tanh(v(dl)/vli))")]),
    ("operating point fails", [("Vg0 vg0 vss {vgz}\n", "Vg0 vg0 vss {vgz}\nVg0b vg0 vss 1.5\n")]),
])
def test_inv_garbled_cell_fails_the_deck(tmp_path, what, edits):
    figures, out, status = run_case("blk_inv_ideal.sp", tmp_path, edits=edits, stale="blk_inv.par")
    print(f"  {what}")
    assert_failed(figures, out, status, tmp_path / "blk_inv.par", INV_FIGURES)


# --- blk_buf on an ideal follower --------------------------------------------------------------------------

def test_buf_known_follower(tmp_path):
    figures, out, status = run_case("blk_buf_ideal.sp", tmp_path, stale="blk_buf.par")
    assert status == 0, out[-2000:]
    par = read_par(tmp_path / "blk_buf.par")
    assert set(par) == {"buf_gain", "buf_vn", "buf_level", "buf_cin"}
    close(series(par, "buf_gain", 1)[0], 0.995, 1e-4, "buf_gain")
    close(series(par, "buf_level", 1)[0], 0.995 * 1.6 - 0.713 - 1.6, 1e-4, "buf_level")
    close(series(par, "buf_cin", 1)[0], 60e-15, 1e-4, "buf_cin")
    close(series(par, "buf_vn", 1)[0], math.sqrt(4 * KT27 * 100), 2e-3, "buf_vn")
    close(num(figures, "buf_vn_nv"), 1e9 * math.sqrt(4 * KT27 * 100), 2e-3, "buf_vn_nv")
    close(num(figures, "buf_idd_ua"), 10.0, 1e-3, "buf_idd_ua")
    close(num(figures, "buf_vout_dc"), 0.995 * 1.6 - 0.713, 1e-4, "buf_vout_dc")
    assert num(figures, "buf_thd_pct") < 1e-3


def test_buf_noiseless_output_fails_the_deck(tmp_path):
    figures, out, status = run_case("blk_buf_ideal.sp", tmp_path, stale="blk_buf.par",
                                    edits=[("Ro out vss {rbuf}\n", "Ro out vss {rbuf} noisy=0\n")])
    assert_failed(figures, out, status, tmp_path / "blk_buf.par", ("buf_gain", "buf_vn_nv"))


# --- the jigs stay in step with the biquads ------------------------------------------------------------------

@pytest.mark.parametrize("jig, cell", [("i2a", "livq_bqa.sp"), ("i2b", "livq_bqb.sp")])
def test_int_jig_carries_the_biquad_current_inputs(jig, cell):
    biquad = (ROOT / "ip" / cell).read_text()
    bench = (ROOT / "benches" / "blk_int.sp").read_text()
    for name in ("XCQ", "XCQT", "XCI", "XCIT"):
        m = re.search(rf"^{name} \S+ x2 (sky130_fd_pr__cap_mim_m3_1 .*)$", biquad, re.M)
        assert m, f"{name} not found in ip/{cell}"
        j = re.search(rf"^{name}_{jig} vq_{jig} x_{jig} (sky130_fd_pr__cap_mim_m3_1 .*)$", bench, re.M)
        assert j, f"{name}_{jig} not found in benches/blk_int.sp"
        assert j.group(1) == m.group(1), f"{name}: jig {j.group(1)} against ip/{cell} {m.group(1)}"
    mos_cell = re.findall(r"^XCQM\w+ x2 out x2 vss (.*)$", biquad, re.M)
    mos_jig = re.findall(rf"^XCQM\w+_{jig} x_{jig} vq_{jig} x_{jig} 0 (.*)$", bench, re.M)
    assert mos_cell and mos_jig == mos_cell, f"MOS part of Cq: jig {mos_jig} against ip/{cell} {mos_cell}"


@pytest.mark.xfail(reason="biquad B is drawn, so ip/livq_bqb.sp carries no wire loads to compare; the jigs keep "
                          "those of biquad A's first extraction", strict=True)
def test_jigs_carry_biquad_wire_loads():
    bqb = (ROOT / "ip" / "livq_bqb.sp").read_text()
    pairs = {"blk_int.sp": [("CWX1", "CWX_i1"), ("CWG1", "CWG_i1"), ("CKG1", "CKG_i1"),
                            ("CWX2", "CWX_i2a"), ("CWG2", "CWG_i2a"), ("CKG2", "CKG_i2a"),
                            ("CWX2", "CWX_i2b"), ("CWG2", "CWG_i2b"), ("CKG2", "CKG_i2b")],
             "blk_inv.sp": [(name, name) for name in ("CWXV", "CWGV", "CKGV", "CKXV", "CKGI", "CWVI")]}
    for bench, names in pairs.items():
        text = (ROOT / "benches" / bench).read_text()
        for cell_name, jig_name in names:
            m = re.search(rf"^{cell_name} \S+ \S+ (\S+)$", bqb, re.M)
            j = re.search(rf"^{jig_name} \S+ \S+ (\S+)$", text, re.M)
            assert m and j, f"{cell_name} or {jig_name} missing"
            assert j.group(1) == m.group(1), f"{jig_name}: {j.group(1)} against {cell_name} {m.group(1)}"
