"""Bench measurement tests"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S*)\s*$")


def run_deck(name, tmp_path, edits=()):
    """Run tests/cases/NAME after text edits (old, new); return (figures, whole output)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: these measurements cannot be checked")
    text = (CASES / name).read_text()
    for old, new in edits:
        assert old in text, f"{name} has no line {old!r}"
        text = text.replace(old, new)
    deck = tmp_path / name
    deck.write_text(text)
    print(f"ngspice {name}" + (f" with {len(edits)} edits" if edits else ""), flush=True)
    # run from the root, where the decks' includes resolve
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)
    out = proc.stdout + proc.stderr
    figures = {}
    for line in out.splitlines():
        m = LINE.match(line.strip())
        if m:
            figures[m.group(1)] = m.group(2)
    return figures, out


def num(figures, key):
    """A figure as a float; a missing or garbled one fails the test."""
    assert key in figures, f"no line '{key} = ...' was printed"
    return float(figures[key])


# --- tune.inc (design review D8) -------------------------------------------------------------------------

def test_tune_straight_line_converges_on_the_known_vtune(tmp_path):
    fig, _ = run_deck("tune_straight.sp", tmp_path)
    assert fig["tuned"] == "1"
    assert abs(num(fig, "vt_tuned") - 0.300) < 0.001
    assert abs(num(fig, "f0_tuned") - 100e3) <= 100
    # the two ends: f0 = 100 kHz * vtune / 0.3
    assert abs(num(fig, "f_at_lo") / 33.333e3 - 1) < 0.005
    assert abs(num(fig, "f_at_hi") / 200e3 - 1) < 0.005


def test_tune_falling_characteristic_converges_too(tmp_path):
    # f0 falling with vtune: 100 kHz at vtune = 0.4 V (a swapped sign must still be found, not missed)
    fig, _ = run_deck("tune_straight.sp", tmp_path, edits=[
        ("Bi1 0 v1 I = -gg*v(vtune)*v(v2)", "Bi1 0 v1 I = -gg*(0.7-v(vtune))*v(v2)"),
        ("Bi2 0 v2 I = gg*v(vtune)*v(v1)", "Bi2 0 v2 I = gg*(0.7-v(vtune))*v(v1)")])
    assert fig["tuned"] == "1"
    assert abs(num(fig, "vt_tuned") - 0.400) < 0.001


def test_tune_flattened_end_still_finds_a_reachable_target(tmp_path):
    fig, _ = run_deck("tune_flat.sp", tmp_path)
    assert fig["tuned"] == "1"
    assert abs(num(fig, "vt_tuned") - 0.300) < 0.001
    assert abs(num(fig, "f_at_hi") / 116.667e3 - 1) < 0.005


def test_tune_target_beyond_a_flattened_end_prints_nothing(tmp_path):
    fig, out = run_deck("tune_flat.sp", tmp_path, edits=[("set tune_target = 100e3", "set tune_target = 130e3")])
    assert fig["tuned"] == "0"
    assert "vt_tuned" not in fig and "f0_tuned" not in fig
    assert "not bracketed" in out


def test_tune_unreachable_target_prints_nothing(tmp_path):
    fig, _ = run_deck("tune_straight.sp", tmp_path, edits=[("set tune_target = 100e3", "set tune_target = 1e6")])
    assert fig["tuned"] == "0"
    assert "vt_tuned" not in fig


def test_tune_failing_measure_is_never_read_as_a_value(tmp_path):
    fig, out = run_deck("tune_dead.sp", tmp_path)
    assert fig["tuned"] == "0"
    assert num(fig, "f_at_lo") == -1 and num(fig, "f_at_hi") == -1
    assert "measure failed" in out


# --- range.inc (design review R3) ------------------------------------------------------------------------

def test_range_working_filter_prints_both_ends(tmp_path):
    fig, _ = run_deck("tune_range.sp", tmp_path)
    assert abs(num(fig, "f_low_khz") / 33.333 - 1) < 0.005
    assert abs(num(fig, "f_high_khz") / 200.0 - 1) < 0.005
    assert abs(num(fig, "vtune_100k_v") - 0.300) < 0.001


def test_range_filter_dying_near_the_top_prints_no_range(tmp_path):
    # above 0.33 V the response is still a peak with a centre, but Q falls to 3
    fig, out = run_deck("tune_range.sp", tmp_path, edits=[(".param qhi = 14.29", ".param qhi = 3"),
                                                          (".param qedge = 0.5", ".param qedge = 0.33")])
    assert "f_low_khz" not in fig and "f_high_khz" not in fig
    assert "no range is printed" in out


def test_range_filter_dying_near_the_bottom_prints_no_range(tmp_path):
    fig, out = run_deck("tune_range.sp", tmp_path, edits=[(".param qlo = 14.29", ".param qlo = 3"),
                                                          (".param qedge = 0.5", ".param qedge = 0.28")])
    assert "f_low_khz" not in fig and "f_high_khz" not in fig
    assert "no range is printed" in out


@pytest.mark.parametrize("gain", ["1.26", "0.79"])
def test_range_peak_gain_off_by_2_db_either_way_prints_no_range(tmp_path, gain):
    fig, _ = run_deck("tune_range.sp", tmp_path, edits=[("Eo out 0 v1 0 1", f"Eo out 0 v1 0 {gain}")])
    assert "f_low_khz" not in fig and "f_high_khz" not in fig


def test_range_peak_gain_within_1_5_db_still_prints(tmp_path):
    fig, _ = run_deck("tune_range.sp", tmp_path, edits=[("Eo out 0 v1 0 1", "Eo out 0 v1 0 1.12")])
    assert abs(num(fig, "f_high_khz") / 200.0 - 1) < 0.005


@pytest.mark.parametrize("q", ["20", "11"])
def test_range_bandwidth_outside_6_to_8_pct_prints_no_range(tmp_path, q):
    fig, _ = run_deck("tune_range.sp", tmp_path, edits=[(".param qlo = 14.29", f".param qlo = {q}"),
                                                        (".param qhi = 14.29", f".param qhi = {q}")])
    assert "f_low_khz" not in fig and "f_high_khz" not in fig


def test_range_missing_output_node_prints_nothing(tmp_path):
    fig, _ = run_deck("tune_range.sp", tmp_path, edits=[("Eo out 0 v1 0 1", "Eo outx 0 v1 0 1")])
    assert "f_low_khz" not in fig and "f_high_khz" not in fig and "vtune_100k_v" not in fig


# --- harm.inc ----------------------------------------------------------------------------------------------

def test_harm_known_thd_and_amplitudes(tmp_path):
    fig, _ = run_deck("harm_known.sp", tmp_path)
    assert abs(num(fig, "thd_pct") - 1.000) < 0.01
    assert abs(num(fig, "h1_out") - 0.500) < 0.0005
    assert abs(num(fig, "h1_src") - 0.250) < 0.00025


def test_harm_swapped_harmonics_give_the_same_thd(tmp_path):
    fig, _ = run_deck("harm_known.sp", tmp_path, edits=[
        ("0.004*sin(2*pi*200e3*time+0.3) + 0.003*cos(2*pi*300e3*time)",
         "0.003*sin(2*pi*200e3*time+0.3) + 0.004*cos(2*pi*300e3*time)")])
    assert abs(num(fig, "thd_pct") - 1.000) < 0.01


def test_harm_empty_window_fails(tmp_path):
    fig, _ = run_deck("harm_known.sp", tmp_path, edits=[("set hm_t2 = 300e-6", "set hm_t2 = 100e-6")])
    with pytest.raises((AssertionError, ValueError)):
        num(fig, "thd_pct")


def test_harm_missing_source_node_fails(tmp_path):
    fig, _ = run_deck("harm_known.sp", tmp_path, edits=[("Vsig src 0 sin(0 0.25 100k)", "Vsig srcx 0 sin(0 0.25 100k)")])
    with pytest.raises((AssertionError, ValueError)):
        num(fig, "h1_src")


def test_harm_window_end_sample_weighs_once(tmp_path):
    # a cosine peaks at the window's ends, so a doubled end sample moves THD by about 4 %
    fig, _ = run_deck("harm_windows.sp", tmp_path)
    for k in range(1, 13):
        assert abs(num(fig, f"thd_pct_{k}") - 1.000) < 0.002, f"window {k}"


def test_harm_inner_nets_in_list_order(tmp_path):
    fig, _ = run_deck("harm_known.sp", tmp_path)
    assert abs(num(fig, "thd_net_1") - 2.000) < 0.01
    assert abs(num(fig, "thd_net_2") - 0.500) < 0.005
    assert abs(num(fig, "thd_pct") - 1.000) < 0.01


def test_harm_inner_nets_swapped_swap_their_thd(tmp_path):
    fig, _ = run_deck("harm_known.sp", tmp_path, edits=[("set hm_nets = ( n2 n3 )", "set hm_nets = ( n3 n2 )")])
    assert abs(num(fig, "thd_net_1") - 0.500) < 0.005
    assert abs(num(fig, "thd_net_2") - 2.000) < 0.01


@pytest.mark.parametrize("nets", ["( n2 n9 )", "( n9 n2 n3 )"])
def test_harm_missing_inner_net_gives_no_list(tmp_path, nets):
    fig, _ = run_deck("harm_known.sp", tmp_path, edits=[("set hm_nets = ( n2 n3 )", f"set hm_nets = {nets}")])
    assert "thd_net_1" not in fig and "thd_net_2" not in fig
    assert abs(num(fig, "thd_pct") - 1.000) < 0.01


def test_harm_dead_output_gives_no_thd_and_a_gain_that_fails(tmp_path):
    fig, _ = run_deck("harm_known.sp", tmp_path, edits=[
        ("B1 out 0 V = 1.0 + 0.5*sin(2*pi*100e3*time)", "B1 out 0 V = 1.0 + 0*sin(2*pi*100e3*time)")])
    with pytest.raises((AssertionError, ValueError)):
        num(fig, "thd_pct")
    # the working checks take a gain from the amplitudes, which must read far below -1.5 dB
    assert 20 * math.log10(num(fig, "h1_out") / num(fig, "h1_src")) < -100


# --- tone.inc ----------------------------------------------------------------------------------------------

CUBIC_MV = 583.18   # out = x + 0.064433 x^3: 1 % THD at 0.8 V peak in, 0.824742 V peak out
KNEE_MV = {"20": 381.600, "2000": 331.737}   # tone_knee.sp's knees (harmonics 2 to 9)


def below_within_2pct(level_mv, true_mv):
    """A search's level: at most 2 % below the true crossing, never above it (0.1 % for the THD's rounding)."""
    return 0.98 * true_mv <= level_mv <= 1.001 * true_mv


@pytest.mark.parametrize("start", ["0.6", "1.2"])
def test_tone_search_brackets_the_cubic_level_from_below(tmp_path, start):
    fig, out = run_deck("tone_cubic.sp", tmp_path, edits=[("set tone_amp = 0.6", f"set tone_amp = {start}")])
    assert "Error" not in out
    assert fig["tone_found"] == "1"
    assert below_within_2pct(num(fig, "out1pct_mv"), CUBIC_MV), fig["out1pct_mv"]
    assert num(fig, "thd_lo_pct") <= 1


@pytest.mark.parametrize("knee", ["20", "2000"])
@pytest.mark.parametrize("start", ["0.4", "0.9"])
def test_tone_search_stays_below_a_sharp_knee(tmp_path, knee, start):
    # THD 0.08 % at 0.4 V and several % at 0.6 V: a line through the two runs lands far off the crossing
    fig, out = run_deck("tone_knee.sp", tmp_path, edits=[("set tone_amp = 0.4", f"set tone_amp = {start}"),
                                                         (".param knee = 20", f".param knee = {knee}")])
    assert "Error" not in out
    assert fig["tone_found"] == "1"
    assert below_within_2pct(num(fig, "out1pct_mv"), KNEE_MV[knee]), fig["out1pct_mv"]


def test_tone_search_past_its_run_count_prints_nothing(tmp_path):
    fig, out = run_deck("tone_knee.sp", tmp_path, edits=[("set tone_amp = 0.4", "set tone_amp = 0.004")])
    assert fig["tone_found"] == "0"
    assert "out1pct_mv" not in fig
    assert "not bracketed within 2 % in 12 runs" in out


def test_tone_linear_output_never_brackets(tmp_path):
    fig, out = run_deck("tone_cubic.sp", tmp_path, edits=[("+ 0.064433*(v(src)-1.65)*(v(src)-1.65)*(v(src)-1.65)", "")])
    assert fig["tone_found"] == "0"
    assert "out1pct_mv" not in fig
    assert "not bracketed" in out


def test_tone_missing_output_prints_nothing(tmp_path):
    fig, out = run_deck("tone_cubic.sp", tmp_path, edits=[("B1 out 0 V", "B1 outx 0 V"), ("R1 out 0 1k", "R1 outx 0 1k")])
    assert fig["tone_found"] == "0"
    assert "out1pct_mv" not in fig and "thd_net_1" not in fig
    assert "measured no THD" in out


def cubic_thd_pct(c, amp):
    """THD of x + c x^3 for a tone of amp V peak: H3 = c A^3/4 over H1 = A + 3 c A^3/4."""
    return 100 * (c * amp ** 3 / 4) / (amp + 3 * c * amp ** 3 / 4)


def test_tone_inner_nets_from_the_reported_run(tmp_path):
    fig, _ = run_deck("tone_cubic.sp", tmp_path)
    amp = num(fig, "amp_lo")
    # dbl carries twice the cubic, half is the output halved
    assert abs(num(fig, "thd_net_1") / cubic_thd_pct(0.128866, amp) - 1) < 0.005
    assert abs(num(fig, "thd_net_2") / num(fig, "thd_lo_pct") - 1) < 1e-3


def test_tone_inner_nets_swapped_swap_their_thd(tmp_path):
    fig, _ = run_deck("tone_cubic.sp", tmp_path, edits=[("set tone_nets = ( dbl half )", "set tone_nets = ( half dbl )")])
    amp = num(fig, "amp_lo")
    assert abs(num(fig, "thd_net_1") / num(fig, "thd_lo_pct") - 1) < 1e-3
    assert abs(num(fig, "thd_net_2") / cubic_thd_pct(0.128866, amp) - 1) < 0.005


def test_tone_missing_inner_net_prints_no_inner_thd(tmp_path):
    fig, _ = run_deck("tone_cubic.sp", tmp_path, edits=[("set tone_nets = ( dbl half )", "set tone_nets = ( dbl halfx )")])
    assert "thd_net_1" not in fig and "thd_net_2" not in fig
    assert below_within_2pct(num(fig, "out1pct_mv"), CUBIC_MV)


def test_tone_single_run_gain(tmp_path):
    fig, _ = run_deck("tone_cubic.sp", tmp_path, edits=[("set tone_search = 1", "set tone_search = 0"),
                                                         ("set tone_amp = 0.6", "set tone_amp = 0.141421")])
    assert fig["tone_found"] == "1"
    gain_db = 20 * math.log10(num(fig, "h1_out") / num(fig, "h1_src"))
    # 1 + 3*c*A^2/4 = 1.000966 at A = 0.141421 V: 0.0084 dB
    assert abs(gain_db - 0.0084) < 0.002


# --- level.inc (the gain_at_level bench) -------------------------------------------------------------------

@pytest.mark.parametrize("gain, db", [("0.5", -6.0206), ("2", 6.0206)])
def test_level_known_gain_at_300_mv(tmp_path, gain, db):
    fig, out = run_deck("level_ideal.sp", tmp_path, edits=[("V = 1.65 + 0.5*(v(src)-1.65)", f"V = 1.65 + {gain}*(v(src)-1.65)")])
    assert "Error" not in out
    assert fig["level_found"] == "1"
    assert abs(num(fig, "gain_db") - db) < 0.005
    assert abs(num(fig, "out_mv") / 300 - 1) <= 0.02


def test_level_first_run_within_tolerance_needs_no_second(tmp_path):
    fig, _ = run_deck("level_ideal.sp", tmp_path, edits=[("V = 1.65 + 0.5*(v(src)-1.65)", "V = 1.65 + 1.01*(v(src)-1.65)")])
    assert num(fig, "runs") == 1
    assert abs(num(fig, "gain_db") - 0.0864) < 0.005


def test_level_gain_rising_with_level_needs_more_runs(tmp_path):
    # out = x + 0.9 x^3: 300 mV rms (0.424264 V peak) needs 0.3857 V peak in, where the gain is 1 + 0.675 A^2
    fig, out = run_deck("level_ideal.sp", tmp_path, edits=[
        ("V = 1.65 + 0.5*(v(src)-1.65)", "V = 1.65 + (v(src)-1.65) + 0.9*(v(src)-1.65)*(v(src)-1.65)*(v(src)-1.65)")])
    assert "Error" not in out
    assert fig["level_found"] == "1"
    assert num(fig, "runs") > 2
    assert abs(num(fig, "out_mv") / 300 - 1) <= 0.02
    amp = num(fig, "amp")
    assert abs(num(fig, "gain_db") - 20 * math.log10(1 + 0.675 * amp ** 2)) < 0.01


def test_level_dead_output_prints_nothing(tmp_path):
    fig, out = run_deck("level_ideal.sp", tmp_path, edits=[("V = 1.65 + 0.5*(v(src)-1.65)", "V = 1.65 + 0*(v(src)-1.65)")])
    assert fig["level_found"] == "0"
    assert "gain_db" not in fig and "out_mv" not in fig
    assert "no output" in out


def test_level_out_of_reach_prints_nothing_after_its_runs(tmp_path):
    # a limiter at 0.2 V peak: the output never reaches 300 mV rms
    fig, out = run_deck("level_ideal.sp", tmp_path, edits=[("V = 1.65 + 0.5*(v(src)-1.65)", "V = 1.65 + 0.2*tanh(5*(v(src)-1.65))")])
    assert fig["level_found"] == "0"
    assert num(fig, "runs") == 8
    assert "gain_db" not in fig
    assert "not within the tolerance" in out
    assert "Error" not in out


# --- loopgain.inc -------------------------------------------------------------------------------------------

def test_loopgain_known_margins_and_the_least(tmp_path):
    fig, out = run_deck("loopgain_known.sp", tmp_path)
    assert fig["lg_ok"] == "1"
    assert abs(num(fig, "lg_min") - 65.65) < 0.3
    pm = {m.group(1): float(m.group(2)) for m in re.finditer(r"loop (t\d) .* phase margin (\S+) deg", out)}
    assert abs(pm["t1"] - 65.65) < 0.3 and abs(pm["t2"] - 80.77) < 0.3


def test_loopgain_least_margin_in_either_order(tmp_path):
    fig, _ = run_deck("loopgain_known.sp", tmp_path, edits=[("set lg_list = ( t1 t2 )", "set lg_list = ( t2 t1 )")])
    assert abs(num(fig, "lg_min") - 65.65) < 0.3


def test_loopgain_positive_feedback_fails(tmp_path):
    fig, out = run_deck("loopgain_known.sp", tmp_path, edits=[("set lg_list = ( t1 t2 )", "set lg_list = ( t1 t3 )")])
    assert fig["lg_ok"] == "0"
    assert "loop t3 at vtune 0: no margin" in out


def test_loopgain_missing_probe_fails(tmp_path):
    fig, _ = run_deck("loopgain_known.sp", tmp_path, edits=[("set lg_list = ( t1 t2 )", "set lg_list = ( t1 t9 )")])
    assert fig["lg_ok"] == "0"


# --- settle.inc ---------------------------------------------------------------------------------------------

def test_settle_known_time(tmp_path):
    fig, _ = run_deck("settle_known.sp", tmp_path)
    assert fig["st_ok"] == "1"
    assert abs(num(fig, "st_us") - 460.517) < 1.0
    assert abs(num(fig, "st_final") - 1.0) < 1e-3


def test_settle_falling_approach_gives_the_same_time(tmp_path):
    fig, _ = run_deck("settle_known.sp", tmp_path, edits=[
        ("B1 out 0 V = time < 10e-6 ? 0 : 1 - exp(-(time-10e-6)/100e-6)",
         "B1 out 0 V = time < 10e-6 ? 2 : 1 + exp(-(time-10e-6)/100e-6)")])
    assert abs(num(fig, "st_us") - 460.517) < 1.0


def test_settle_never_outside_the_band_is_zero(tmp_path):
    fig, _ = run_deck("settle_known.sp", tmp_path, edits=[
        ("B1 out 0 V = time < 10e-6 ? 0 : 1 - exp(-(time-10e-6)/100e-6)", "B1 out 0 V = 1")])
    assert num(fig, "st_us") == 0


# --- working.inc (design review D7; the startup and overload benches) ----------------------------------------

def test_working_known_levels_current_and_gain(tmp_path):
    fig, _ = run_deck("working_known.sp", tmp_path)
    assert fig["wk_ok"] == "1"
    assert abs(num(fig, "wk_ir") - 1.1) < 0.001
    assert abs(num(fig, "wk_da") - 25.0) < 0.1
    assert abs(num(fig, "wk_db") + 20.0) < 0.1
    assert abs(num(fig, "wk_g") + 0.9151) < 0.005


def test_working_half_gain_burst_fails(tmp_path):
    fig, _ = run_deck("working_known.sp", tmp_path, edits=[("V = 1 + 0.9*v(src)", "V = 1 + 0.45*v(src)")])
    assert abs(num(fig, "wk_g") + 6.936) < 0.005
    assert fig["wk_ok"] == "0"


def test_working_twice_the_idle_current_fails(tmp_path):
    fig, _ = run_deck("working_known.sp", tmp_path, edits=[("Rload vdd 0 30k", "Rload vdd 0 15k")])
    assert abs(num(fig, "wk_ir") - 2.2) < 0.002
    assert fig["wk_ok"] == "0"


@pytest.mark.parametrize("old, new", [("Vva va 0 1.625", "Vva va 0 1.54"), ("Vvb vb 0 1.58", "Vvb vb 0 1.66"),
                                      ("Vva va 0 1.625", "Vva va 0 1.56"), ("Vvb vb 0 1.58", "Vvb vb 0 1.635")])
def test_working_either_output_off_vg0_fails(tmp_path, old, new):
    # 40 mV below is the replica-bleed fault's least shift (ss_cold), and 35 mV either way must fail too
    fig, _ = run_deck("working_known.sp", tmp_path, edits=[(old, new)])
    assert fig["wk_ok"] == "0"


@pytest.mark.parametrize("old, new", [("Vvb vb 0 1.58", "Vvb vbx 0 1.58"), ("set wk_idle = -100e-6\n", "")])
def test_working_missing_input_fails(tmp_path, old, new):
    fig, _ = run_deck("working_known.sp", tmp_path, edits=[(old, new)])
    assert fig.get("wk_ok") == "0"


# --- acmeas.inc ---------------------------------------------------------------------------------------------

def test_acmeas_known_bandpass(tmp_path):
    fig, _ = run_deck("acmeas_known.sp", tmp_path)
    assert abs(num(fig, "f0_khz") - 100.0) < 0.05
    assert abs(num(fig, "bw_khz") / 10.0 - 1) < 0.005
    assert abs(num(fig, "peak_db") - 6.0206) < 0.01
    assert abs(num(fig, "att50_db") - 23.541) < 0.02
    assert abs(num(fig, "att200_db") - 23.541) < 0.02


def test_acmeas_lower_q_gives_the_wider_band(tmp_path):
    # Q = 5: bw 20 kHz, and 1/sqrt(1 + 25*2.25) of the peak at 50 and 200 kHz (17.578 dB)
    fig, _ = run_deck("acmeas_known.sp", tmp_path, edits=[
        (".param gq = {2*3.14159265358979*1e-9*1e4}", ".param gq = {2*3.14159265358979*1e-9*2e4}")])
    assert abs(num(fig, "bw_khz") / 20.0 - 1) < 0.005
    assert abs(num(fig, "att50_db") - 17.578) < 0.02
    assert abs(num(fig, "att200_db") - 17.578) < 0.02


def test_acmeas_missing_output_fails(tmp_path):
    fig, _ = run_deck("acmeas_known.sp", tmp_path, edits=[("Eo out 0 v1 0 1", "Eo outx 0 v1 0 1")])
    with pytest.raises((AssertionError, ValueError)):
        num(fig, "bw_khz")


# --- noisemeas.inc ------------------------------------------------------------------------------------------

def test_noisemeas_known_resistor(tmp_path):
    fig, _ = run_deck("noisemeas_known.sp", tmp_path)
    assert abs(num(fig, "vn_uv") / 4.0682 - 1) < 0.002
    assert abs(num(fig, "en_nv") / 4.0703 - 1) < 0.002


def test_noisemeas_four_times_the_resistance_doubles_the_noise(tmp_path):
    fig, _ = run_deck("noisemeas_known.sp", tmp_path, edits=[("R1 src n 1k", "R1 src n 4k")])
    assert abs(num(fig, "vn_uv") / 8.1364 - 1) < 0.002


def test_noisemeas_missing_output_fails(tmp_path):
    fig, _ = run_deck("noisemeas_known.sp", tmp_path, edits=[("Eo out 0 n 0 1", "Eo outx 0 n 0 1")])
    with pytest.raises((AssertionError, ValueError)):
        num(fig, "vn_uv")


# --- rejection.inc (review R5) --------------------------------------------------------------------------------

def test_rejection_known_bandpass(tmp_path):
    fig, _ = run_deck("rejection_known.sp", tmp_path)
    assert abs(num(fig, "centre_db") + 20.0) < 0.05
    assert abs(num(fig, "max_db") + 20.0) < 0.05
    assert abs(num(fig, "max_hz") / 100e3 - 1) < 0.02


def test_rejection_centre_is_read_at_the_tuned_frequency(tmp_path):
    # read at 95 kHz: 20 log10(0.1/sqrt(1 + (10*(0.95 - 1/0.95))^2)) = -23.17 dB
    fig, _ = run_deck("rejection_known.sp", tmp_path, edits=[("set f0_tuned = 100e3", "set f0_tuned = 95e3")])
    assert abs(num(fig, "centre_db") + 23.17) < 0.1
    assert abs(num(fig, "max_db") + 20.0) < 0.05


@pytest.mark.parametrize("low, high", [(1.0, 0.1), (0.1, 1.0)])
def test_rejection_max_ignores_the_band_below_10_khz(tmp_path, low, high):
    # a second resonance at 5 kHz, larger or smaller than the 100 kHz one, in both orders
    extra = (f"Bin 0 v1 I = {low}*gq*v(vdd)\nBlo 0 w1 I = {high}*gl*v(vdd)\nBql w1 0 I = gl*v(w1)\n"
             "Bl1 0 w1 I = -gk*v(w2)\nBl2 0 w2 I = gk*v(w1)\nCl1 w1 0 1n\nCl2 w2 0 1n\n")
    fig, _ = run_deck("rejection_known.sp", tmp_path, edits=[
        (".param gq = {2*3.14159265358979*1e-9*1e4}",
         ".param gq = {2*3.14159265358979*1e-9*1e4}\n.param gk = {2*3.14159265358979*1e-9*5e3}\n"
         ".param gl = {2*3.14159265358979*1e-9*5e2}"),
        ("Bin 0 v1 I = 0.1*gq*v(vdd)\n", extra),
        ("Eo out 0 v1 0 1", "Eo out 0 v1 w1 1")])
    assert abs(num(fig, "max_db") - 20 * math.log10(low)) < 0.5
    assert abs(num(fig, "max_hz") / 100e3 - 1) < 0.02


def test_rejection_missing_output_fails(tmp_path):
    fig, out = run_deck("rejection_known.sp", tmp_path, edits=[("Eo out 0 v1 0 1", "Eo outx 0 v1 0 1")])
    assert "centre_db" not in fig and "max_db" not in fig
