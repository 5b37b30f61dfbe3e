"""Model bench: netlist capacitors, parameter files, deck wrapping"""

import pytest

from benches import model as bench

BIQUAD = """\
.subckt bq in out vdd vss
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=3
XC1T out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=4
XCQ out x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
XCQMA x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT1 x2 vi vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDUM vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12
XCI in x2 sky130_fd_pr__cap_mim_m3_1
+ W=10 L=10 m=1
XC2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=4
CW1 out vss 500f
CK1 in x2 20f
CS vss vss 1p
.ends bq
"""
MIM = {(10.0, 10.0): 200e-15, (10.0, 4.0): 80e-15}


def test_capacitors_are_read_by_kind():
    print("reading the capacitors of a small biquad")
    caps = bench.capacitors(BIQUAD)
    kinds = sorted(k for _, _, k, _ in caps)
    assert kinds == ["c", "c", "c", "mim", "mim", "mim", "mim", "mim", "mos"]
    assert ("out", "x2", "mim", (10.0, 10.0, 2)) in caps
    assert ("in", "x2", "mim", (10.0, 10.0, 1)) in caps


def test_node_totals_known_answer():
    print("node totals against a hand sum")
    totals = bench.node_totals(bench.capacitors(BIQUAD), MIM, 50e-15, {"out": 100e-15, "v2": 10e-15})
    assert totals["c1"] == pytest.approx(3 * 200e-15 + 80e-15 + 2 * 200e-15 + 50e-15 + 500e-15 + 100e-15)
    assert totals["c2"] == pytest.approx(4 * 200e-15 + 10e-15)
    assert totals["cq"] == pytest.approx(2 * 200e-15 + 50e-15)
    assert totals["cin"] == pytest.approx(200e-15 + 20e-15)


def test_node_totals_need_every_mim_size():
    with pytest.raises(KeyError):
        bench.node_totals(bench.capacitors(BIQUAD), {(10.0, 10.0): 200e-15}, 0, {"out": 0, "v2": 0})


def test_missing_subckt_fails():
    with pytest.raises(bench.BenchError):
        bench.cell_text([BIQUAD], "nosuch")


def test_values_with_suffixes():
    assert bench.value_si("519f") == pytest.approx(519e-15)
    assert bench.value_si("2p") == pytest.approx(2e-12)
    assert bench.value_si("1.5e-16") == pytest.approx(1.5e-16)
    with pytest.raises(bench.BenchError):
        bench.value_si("abc")


def write(tmp_path, text):
    p = tmp_path / "t.par"
    p.write_text(text)
    return p


def test_par_interpolates_in_vtune(tmp_path):
    print("interpolating a parameter between vtune points, both orders of slope")
    table = bench.read_par(write(tmp_path, "vt 0 0.1\nvt 1 0.3\ng 0 1e-6\ng 1 3e-6\nh 0 5\nh 1 1\n"))
    assert bench.at_vtune(table, "g", 0.15) == pytest.approx(1.5e-6)
    assert bench.at_vtune(table, "h", 0.25) == pytest.approx(2.0)
    with pytest.raises(bench.BenchError):
        bench.at_vtune(table, "g", 0.35)


@pytest.mark.parametrize("text", ["", "vt 0\n", "vt zero 0.1\n", "vt 0 0.1 extra\n", "vt 0 nan-ish\n"])
def test_garbled_par_fails(tmp_path, text):
    with pytest.raises(bench.BenchError):
        bench.read_par(write(tmp_path, text))


def test_wrap_drops_cells_the_netlist_provides(tmp_path):
    print("wrapping a deck: the netlist's cells replace the deck's copies")
    text = bench.wrap("benches/ac.sp", "/h.spice", "/n.spice",
                      {"livq_bqa", "livq_amp", "livq_ampv", "livq_int", "livq_inv", "livq_bias", "livq_buf"})
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert ".subckt livq_bqa" not in text.lower()
    assert ".subckt livq_bqb" in text.lower()
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1


def test_wrap_missing_include_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* t\n.include benches/nosuch.inc\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.wrap(str(deck), "/h", "/n", set())


def test_figures_are_read_from_a_log():
    figs = bench.figures_of("noise\nbw_khz = 7.01\n  f0_khz = 1.0e2\nnot = a number\n")
    assert figs == {"bw_khz": 7.01, "f0_khz": 100.0}


def test_merge_keeps_one_copy_of_a_shared_grid(tmp_path):
    a, b = tmp_path / "a.par", tmp_path / "b.par"
    a.write_text("vt 0 0.1\ng 0 1e-6\n")
    b.write_text("vt 0 0.1\ninv_gain 0 0.999\n")
    assert bench.merge_pars([a, b]) == {("vt", 0): 0.1, ("g", 0): 1e-6, ("inv_gain", 0): 0.999}


def test_merge_refuses_two_values_of_one_name(tmp_path):
    a, b = tmp_path / "a.par", tmp_path / "b.par"
    a.write_text("vt 0 0.1\n")
    b.write_text("vt 0 0.2\n")
    with pytest.raises(bench.BenchError):
        bench.merge_pars([a, b])
