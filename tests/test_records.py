"""Sweep records: reading the sweeps' figures"""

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
