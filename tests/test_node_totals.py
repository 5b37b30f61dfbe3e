"""Biquad node totals from extracted netlists"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import node_totals as nt  # noqa: E402

CASES = ROOT / "tests" / "cases"
A, B = CASES / "node_totals_a.spice", CASES / "node_totals_b.spice"


def test_mim_unit_is_the_kits():
    print("a 10 um MIM unit against the kit's 206.045 fF at tt")
    assert nt.mim(10, 10) == pytest.approx(206.045e-15, rel=1e-3)
    assert nt.mim(10, 5) == pytest.approx(104.545e-15, rel=1e-3)


def test_capacitors_known_answer():
    print("reading the capacitors of a small biquad")
    caps = nt.capacitors(A)
    unit = nt.mim(10, 10)
    assert nt.between(caps, "out", "x2") == pytest.approx(unit + nt.CQ_MOS + 5e-15)
    assert nt.between(caps, "in", "x2") == pytest.approx(nt.mim(10, 5))
    assert nt.touching(caps, "out") == pytest.approx(3 * unit + nt.CQ_MOS + 15e-15)
    assert nt.touching(caps, "v2") == pytest.approx(unit + 2e-15)


def test_totals_known_answer():
    print("node totals of both biquads, A loaded by B's input")
    unit = nt.mim(10, 10)
    a = nt.totals(nt.capacitors(A), 10e-15)
    assert a["out"] == pytest.approx(3 * unit + nt.CQ_MOS + 15e-15 + nt.INT_OUT + nt.INV_IN + 10e-15)
    assert a["v2"] == pytest.approx(unit + 2e-15 + nt.INT_OUT + nt.T1_GATE)
    assert a["cq_eff"] == pytest.approx(unit + nt.CQ_MOS + 5e-15 - nt.LAG)
    b_input = nt.touching(nt.capacitors(B), "in")
    assert b_input == pytest.approx(2 * unit + 5e-15)


def test_main_reports_a_miss(capsys):
    print("cases far from the stagger fail the check")
    assert nt.main({"A": A, "B": B}) == 1
    assert "off by more than 0.1%" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        nt.main({"A": A, "B": tmp_path / "none.spice"})


def test_netlist_without_a_subcircuit_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("X1 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n")
    with pytest.raises(ValueError):
        nt.capacitors(path)


def test_netlist_without_labels_fails(tmp_path):
    path = tmp_path / "unlabelled.spice"
    path.write_text(A.read_text().replace(" x2 ", " net_12_5 "))
    with pytest.raises(ValueError):
        nt.totals(nt.capacitors(path), 0.0)


def test_totals_with_and_without_the_strip(tmp_path):
    # Magic booked the former 2 um met4 strip over each unit as 3.02 fF from top plate to bottom plate.
    print("node totals of the small biquad with and without the contact strip")
    strip = 3.02e-15
    with_strip = tmp_path / "strip.spice"
    with_strip.write_text(A.read_text().replace(".ends", "Cs0 out vss 6.04f\nCs1 v2 vss 3.02f\nCs2 out x2 3.02f\n"
                                                          "Cs3 in x2 1.51f\n.ends"))
    plain = nt.totals(nt.capacitors(A), 0.0)
    drawn = nt.totals(nt.capacitors(with_strip), 0.0)
    print(f"out {plain['out'] * 1e15:.2f} fF without, {drawn['out'] * 1e15:.2f} fF with")
    assert drawn["out"] - plain["out"] == pytest.approx(3 * strip)
    assert drawn["v2"] - plain["v2"] == pytest.approx(strip)
    assert drawn["cq_eff"] - plain["cq_eff"] == pytest.approx(strip)
    assert drawn["cin"] - plain["cin"] == pytest.approx(strip / 2)
