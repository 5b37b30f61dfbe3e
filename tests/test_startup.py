"""Startup bench tests"""
import pytest

from benches import startup
from benches.decks import BenchError
from tests.test_benches import CASES, num, run_deck

NETLIST = (CASES / "junctions_known.spice").read_text()
EXPECTED = {("xdut.vb", "vdd"), ("xdut.xa1.t", "vdd"), ("xdut.xa1.d1", "xdut.wl"), ("xdut.xa1.t", "xdut.wl"),
            ("out", "xdut.wl"), ("xdut.xa2.t", "vdd"), ("xdut.xa2.d1", "xdut.wl"), ("xdut.xa2.t", "xdut.wl"),
            ("xdut.g", "xdut.wl")}


# --- junctions (design review R13) ----------------------------------------------------------------------

def test_junctions_known_netlist():
    print("startup: junctions of a top with two amplifiers and a bias cell")
    assert set(startup.junctions(NETLIST)) == EXPECTED


def test_junctions_swapped_drain_and_source_give_the_same_pairs():
    text = NETLIST.replace("XM1 d1 ip t wl", "XM1 t ip d1 wl")
    assert set(startup.junctions(text)) == EXPECTED


def test_junctions_nmos_and_passives_add_nothing():
    text = NETLIST.replace("XMT t vb vdd vdd sky130_fd_pr__pfet", "XMT t vb vdd vdd sky130_fd_pr__nfet")
    assert set(startup.junctions(text)) == EXPECTED - {("xdut.xa1.t", "vdd"), ("xdut.xa2.t", "vdd")}


@pytest.mark.parametrize("old, new", [
    ("XA2 x x g vdd vss vb wl amp", "XA2 x x g vdd vss vb wl ampx"),
    ("XA2 x x g vdd vss vb wl amp", "XA2 x x g vdd vss vb amp"),
    ("XMD wl wl wl wl sky130_fd_pr__pfet", "XMD wl wl wl sky130_fd_pr__pfet"),
    (".subckt livq ", ".subckt livqx "),
])
def test_junctions_garbled_netlist_fails(old, new):
    assert old in NETLIST
    with pytest.raises(BenchError):
        startup.junctions(NETLIST.replace(old, new))


def test_junctions_without_pmos_fails():
    with pytest.raises(BenchError):
        startup.junctions(NETLIST.replace("pfet", "nfet"))


# --- overshoot.inc (design review R14) ------------------------------------------------------------------

def test_overshoot_known_rises(tmp_path):
    fig, _ = run_deck("overshoot_known.sp", tmp_path)
    assert fig["ov_ok"] == "1"
    assert abs(num(fig, "ov_vds") - 20.0) < 0.1
    assert abs(num(fig, "ov_xr") - 50.0) < 0.1
    assert abs(num(fig, "ov_vg0") - 30.0) < 0.1
    assert abs(num(fig, "ov_worst") - 50.0) < 0.1


def test_overshoot_worst_follows_the_largest_line(tmp_path):
    fig, _ = run_deck("overshoot_known.sp", tmp_path, edits=[("0.2 + 0.05*exp", "0.2 + 0.01*exp")])
    assert abs(num(fig, "ov_xr") - 10.0) < 0.1
    assert abs(num(fig, "ov_worst") - 30.0) < 0.1


def test_overshoot_missing_line_fails(tmp_path):
    fig, _ = run_deck("overshoot_known.sp", tmp_path, edits=[("Bxr xr 0", "Bxr xrx 0")])
    assert fig.get("ov_ok") == "0"
    assert "ov_worst" not in fig or fig["ov_worst"] == "none"


# --- wells.inc (design review R13) ----------------------------------------------------------------------

def test_wells_known_largest_forward(tmp_path):
    fig, out = run_deck("wells_known.sp", tmp_path)
    assert fig["wf_ok"] == "1"
    assert abs(num(fig, "wf_v") - 0.40) < 0.002
    assert "wf_at = b over w" in out


def test_wells_other_pair_largest(tmp_path):
    fig, out = run_deck("wells_known.sp", tmp_path, edits=[("V = v(w) + 0.40", "V = v(w) + 0.20")])
    assert abs(num(fig, "wf_v") - 0.25) < 0.002
    assert "wf_at = a over w" in out


@pytest.mark.parametrize("old, new", [("set wf_pairs = ( a w b w t w )\n", ""),
                                      ("( a w b w t w )", "( a w b w t )"),
                                      ("( a w b w t w )", "( a w b wx t w )")])
def test_wells_missing_or_garbled_pairs_fail(tmp_path, old, new):
    fig, _ = run_deck("wells_known.sp", tmp_path, edits=[(old, new)])
    assert fig.get("wf_ok") == "0"


# --- the bench's own run (may_fail of its probes) ---------------------------------------------------------

def test_run_lets_a_settling_probe_fail(tmp_path):
    print("startup: ngspice with a settling probe that finds no crossing")
    log = startup.run("probe", (CASES / "may_fail_probe.sp").read_text(), tmp_path)
    assert "probe = 1" in log


def test_run_fails_on_any_other_failed_measure(tmp_path):
    text = (CASES / "may_fail_probe.sp").read_text().replace("st_c1", "wk_va")
    with pytest.raises(BenchError):
        startup.run("probe", text, tmp_path)
