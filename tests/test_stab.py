"""stab bench tests"""

import pytest

from benches import stab
from benches.decks import BenchError

FLAT = """.subckt livq_bqa in out vdd vss vds vbp vbpc vba vbl vnw
X1 g1 x1 t1 vnw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10
X2 out g1 x1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X3 out g1 x1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X4 g1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 v2 g2 x2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X6 vi gv xv vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
C1 g1 x1 45f
.ends livq_bqa
"""

SCHEMATIC = """.subckt livq_bqb in out vdd vss vds vbp vbpc vba vbl vnw
XI1 v2 x1 out g1 vdd vss vbp vbpc vbl livq_int
XA1 vds x1 g1 vdd vss vba vnw livq_amp
XI2 vi x2 v2 g2 vdd vss vbp vbpc vbl livq_int
XA2 vds x2 g2 vdd vss vba vnw livq_amp
XV out vi xv gv vdd vss vbp vbpc vbl livq_inv
XAV1 vds xv gv vdd vss vba vnw livq_ampv
.ends livq_bqb
"""

TOP = """.subckt livq in out vtune iref vdd vss
XBIAS vtune iref vdd vss vds vg0 vbp vbpc vba vbs vbl xr gr vnw livq_bias
XBAMP vds xr gr vdd vss vba vnw livq_ampv
XA in va vdd vss xr vbp vbpc vba vbl vnw livq_bqa
XB va vb vdd vss xr vbp vbpc vba vbl vnw livq_bqb
.ends livq
"""


def test_split_moves_only_gates_of_the_flat_netlist():
    print("stab: opening g1 in an extracted biquad")
    lines = FLAT.splitlines()
    assert stab.split_net(lines, "livq_bqa", "g1") == 2
    text = "\n".join(lines)
    assert "X1 g1 x1 t1" in text
    assert "X2 out g1_b x1" in text and "X3 out g1_b x1" in text
    assert "X4 g1 vss" in text and "C1 g1 x1" in text
    assert lines[0].endswith(" g1 g1_b")


def test_split_moves_the_cascode_port_of_the_schematic():
    lines = SCHEMATIC.splitlines()
    assert stab.split_net(lines, "livq_bqb", "gv") == 1
    text = "\n".join(lines)
    assert "XV out vi xv gv_b" in text and "XAV1 vds xv gv " in text


def test_split_fails_without_a_gate():
    with pytest.raises(BenchError):
        stab.split_net(FLAT.splitlines(), "livq_bqa", "g9")
    with pytest.raises(BenchError):
        stab.split_net(FLAT.splitlines(), "livq_bqx", "g1")


def test_broken_netlist_brings_every_break_out():
    lines, names = stab.broken_netlist(FLAT, TOP, SCHEMATIC)
    assert names == ["rep", "a_int1", "a_int2", "a_inv", "b_int1", "b_int2", "b_inv"]
    text = "\n".join(lines)
    assert "XBAMP vds xr a_rep" in text and " xr b_rep vnw livq_bias" in text
    assert "XA in va vdd vss xr vbp vbpc vba vbl vnw a_a_int1 b_a_int1" in text
    top = [l for l in lines if l.startswith(".subckt livq ")][0]
    assert top.split()[-12:] == [w for n in names[1:] for w in (f"a_{n}", f"b_{n}")]
    deck = stab.deck("header.spice", lines, names)
    assert "Vp_b_inv b_b_inv a_b_inv dc 0 ac 0" in deck and "Ip_rep 0 a_rep dc 0 ac 0" in deck


LOG = """loop rep at vtune 0.1: T(1 kHz) = 90, crossover 8e5 Hz, phase margin 61.5 deg
loop a_int2 at vtune 0.1: T(1 kHz) = 114, crossover 6e5 Hz, phase margin 44.0 deg
loop rep at vtune 0.6: T(1 kHz) = 80, crossover 7e5 Hz, phase margin 55.25 deg
loop a_int2 at vtune 0.6: T(1 kHz) = 100, crossover 5e5 Hz, phase margin 70 deg
"""


def test_margins_take_the_least_of_both_ends():
    assert stab.margins(LOG, ["rep", "a_int2"]) == {"rep": 55.25, "a_int2": 44.0}
    swapped = LOG.replace("61.5", "X").replace("55.25", "61.5").replace("X", "55.25")
    assert stab.margins(swapped, ["rep", "a_int2"])["rep"] == 55.25


def test_margins_fail_for_a_missing_or_dead_loop():
    with pytest.raises(BenchError):
        stab.margins(LOG, ["rep", "a_int1"])
    dead = LOG.replace("loop a_int2 at vtune 0.6: T(1 kHz) = 100, crossover 5e5 Hz, phase margin 70 deg",
                       "loop a_int2 at vtune 0.6: no margin (T(1 kHz) = 0.4, crossover -1 Hz)")
    with pytest.raises(BenchError):
        stab.margins(dead, ["rep", "a_int2"])
