"""Sweep records: reading the sweeps' figures"""

import math

import pytest

from benches.sweep import records


def test_series_pairs_indexed_figures_in_index_order():
    print("pairing vtune_v_k with f0_khz_k")
    figs = {"vtune_v_2": 0.2, "f0_khz_2": 70.0, "vtune_v_1": 0.1, "f0_khz_1": 40.0, "vtune_v_10": 0.6,
            "f0_khz_10": 180.0, "vtune_v_3": 0.3}
    assert records.series(figs, "vtune_v", "f0_khz") == [(0.1, 40.0), (0.2, 70.0), (0.6, 180.0)]


def test_figures_of_a_missing_log_are_none(tmp_path):
    assert records.figures(tmp_path / "run.log") == {}


def test_figures_skip_unparsed_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f0_khz_1 = 40.5\nnoise: spot noise read at 1e5 Hz\nen_nv_1 = 1.2e3\nbad = x\n")
    assert records.figures(log) == {"f0_khz_1": 40.5, "en_nv_1": 1200.0}


def test_record_lists_its_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "RECORDS", tmp_path)
    records.write_record("x", "A record", ["signoff sim a b"], ["| a |"], ["tt: 2 of 11 points missing"])
    text = (tmp_path / "x.md").read_text()
    assert "    signoff sim a b" in text and "- tt: 2 of 11 points missing" in text
    records.write_record("y", "A record", ["c"], [], [])
    assert "None: every point was measured." in (tmp_path / "y.md").read_text()


# --- the 1 % THD level with mismatch ----------------------------------------------------------------------------

def test_thd_samples_list_each_miss_below_300_mv():
    print("listing samples below 300 mV")
    samples = {2: {"out_mv": 296.0, "thd_vi_b_pct": 3.1}, 1: {"out_mv": 310.0, "thd_vi_a_pct": 0.3}}
    rows, misses = records.thd_sample_rows("ss_hot", samples)
    assert rows[0].startswith("| ss_hot | 1 | 310.0 | 0.30 | - |") and rows[1].startswith("| ss_hot | 2 | 296.0 |")
    assert misses == ["ss_hot sample 2: 296.0 mV, below the 300 mV of row out_1pct_thd"]


def test_thd_samples_at_300_mv_and_above_are_met():
    rows, misses = records.thd_sample_rows("ff_cold", {1: {"out_mv": 300.0}, 2: {"out_mv": 450.0}})
    assert len(rows) == 2 and misses == []


def test_thd_sample_with_no_level_is_a_miss():
    rows, misses = records.thd_sample_rows("ff_cold", {1: {}, 2: {"out_mv": 320.0}})
    assert len(rows) == 1
    assert misses == ["ff_cold sample 1: no 1 % THD level was printed"]


def test_simulated_reads_the_cells_of_a_run(tmp_path):
    assert records.simulated(tmp_path) is None
    (tmp_path / "cells.spice").write_text("* The cells of bench thd\n* livq_bqa, extracted by Magic\n")
    assert records.simulated(tmp_path) == "schematic, biquad A extracted"
    (tmp_path / "cells.spice").write_text("* livq_bqa, extracted by Magic\n* livq_bqb, extracted by Magic\n")
    assert records.simulated(tmp_path) == "schematic, both biquads extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench thd\n.subckt livq_bqa in out\n")
    assert records.simulated(tmp_path) == "schematic"


# --- the two-tone products (benches/sweep/im3.inc) -----------------------------------------------------------

from test_benches import num, run_deck  # noqa: E402

LOW = "0.003*sin(2*pi*95.5e3*time+1)"
HIGH = "0.0003*cos(2*pi*104.5e3*time)"


def test_im3_known_products(tmp_path):
    fig, _ = run_deck("im3_known.sp", tmp_path)
    assert abs(num(fig, "im3_dbc") + 40) < 0.05
    assert abs(num(fig, "tone_mv") / (300 / 2 ** 0.5) - 1) < 1e-3


def test_im3_takes_the_larger_product_in_either_order(tmp_path):
    fig, _ = run_deck("im3_known.sp", tmp_path, edits=[(LOW, "0.0003*sin(2*pi*95.5e3*time+1)"),
                                                        (HIGH, "0.003*cos(2*pi*104.5e3*time)")])
    assert abs(num(fig, "im3_dbc") + 40) < 0.05


def test_im3_missing_output_fails(tmp_path):
    fig, _ = run_deck("im3_known.sp", tmp_path, edits=[("B1 out 0", "B1 outx 0")])
    with pytest.raises((AssertionError, ValueError)):
        num(fig, "im3_dbc")


# --- the products at inner nets (benches/sweep/im3_nodes.inc) ------------------------------------------------

def test_im3_nodes_known_products_and_shares(tmp_path):
    fig, _ = run_deck("im3_nodes_known.sp", tmp_path)
    assert abs(num(fig, "im3_lo_a_out") + 40) < 0.02 and abs(num(fig, "im3_hi_a_out") + 60) < 0.02
    assert abs(num(fig, "im3_lo_out") + 30.798) < 0.02 and abs(num(fig, "im3_hi_out") + 54.895) < 0.02
    assert abs(num(fig, "share_a_lo_pct") - 83.205) < 0.1 and abs(num(fig, "share_b_lo_pct") - 55.470) < 0.1
    assert abs(num(fig, "share_a_hi_pct") - 100.0) < 0.2 and abs(num(fig, "share_b_hi_pct") - 200.0) < 0.4


def test_im3_nodes_carry_phase_matters(tmp_path):
    # the lower gain's phase flipped: A's 6 mV now adds to B's 4 mV at 180 deg - 1 rad, not in quadrature
    fig, _ = run_deck("im3_nodes_known.sp", tmp_path, edits=[("set im_gain_lo_im = 0.958851", "set im_gain_lo_im = -0.958851")])
    # carried 0.006 at +0.5 rad; total 0.0072111 at 1.5 + atan(4/6) rad; the own part is what is left
    own = abs(0.0072111 * complex(math.cos(1.5 + math.atan2(4, 6)), math.sin(1.5 + math.atan2(4, 6)))
              - 0.006 * complex(math.cos(0.5), math.sin(0.5)))
    assert abs(num(fig, "share_a_lo_pct") - 83.205) < 0.1
    assert abs(num(fig, "share_b_lo_pct") - 100 * own / 0.0072111) < 0.2


def test_im3_nodes_nets_in_either_order(tmp_path):
    fig, _ = run_deck("im3_nodes_known.sp", tmp_path, edits=[
        ("set im_nets = ( va out )", "set im_nets = ( out va )"), ("set im_names = ( a_out out )", "set im_names = ( out a_out )"),
        ("set im_from = 1", "set im_from = 2"), ("set im_to = 2", "set im_to = 1")])
    assert abs(num(fig, "im3_lo_a_out") + 40) < 0.02 and abs(num(fig, "im3_lo_out") + 30.798) < 0.02
    assert abs(num(fig, "share_a_lo_pct") - 83.205) < 0.1


def test_im3_nodes_missing_net_prints_no_share(tmp_path):
    fig, out = run_deck("im3_nodes_known.sp", tmp_path, edits=[("set im_nets = ( va out )", "set im_nets = ( vax out )")])
    assert "im3_lo_a_out" not in fig and "share_a_lo_pct" not in fig
    assert abs(num(fig, "im3_lo_out") + 30.798) < 0.02
    assert "no share is printed" in out
