"""Datasheet tables"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_tables", ROOT / "doc" / "make_tables.py")
make_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_tables)


def rows(noise, out, model=57.0, drop=None):
    values = []
    for c in make_tables.CORNERS:
        for row, value in (("noise", noise), ("out_1pct_thd", out), ("dynamic_range", model)):
            if (row, c) != drop:
                values.append({"row": row, "where": c, "value": str(value)})
    values.append({"row": "noise", "where": "tt, sample 3", "value": "1"})
    return values


def test_dynamic_range_known_answer():
    print("dynamic range: 300 mV over 300 uV is 60 dB, 600 mV over 300 uV 66.02 dB")
    assert make_tables.dynamic_range_db(300, 300) == pytest.approx(60.0)
    assert make_tables.dynamic_range_db(600, 300) == pytest.approx(66.0206, abs=1e-4)
    assert make_tables.dynamic_range_db(300, 600) == pytest.approx(53.9794, abs=1e-4)


@pytest.mark.parametrize("out, noise", [(0, 300), (300, 0), (-300, 300)])
def test_dynamic_range_of_a_missing_figure_fails(out, noise):
    with pytest.raises(ValueError):
        make_tables.dynamic_range_db(out, noise)


def test_range_table_takes_the_corner_figures_not_the_samples():
    lines = make_tables.range_table(rows(noise=500, out=400, model=58.25))
    assert lines[-2] == "| transistors | " + " | ".join(["58.1"] * 5) + " |"
    assert lines[-1] == "| model | " + " | ".join(["58.2"] * 5) + " |"


def test_range_table_without_a_figure_fails():
    with pytest.raises(SystemExit):
        make_tables.range_table(rows(noise=500, out=400, drop=("out_1pct_thd", "ff_cold")))


def test_rows_at_two_supplies_keep_both_figures(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "signoff" / "livq" / "spec"
    folder.mkdir(parents=True)
    (folder.parent / "report.json").write_text('{"verdict": "OPEN"}')
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                      "supply_rejection,tt vdd=3.0,-29.9081,dB,schematic\n"
                                      "supply_rejection,tt vdd=3.6,-29.6903,dB,schematic\n")
    monkeypatch.setattr(make_tables, "ROOT", tmp_path)
    monkeypatch.setattr(make_tables, "limits", lambda config: {"supply_rejection": ("at most -20", "dB", "", "psrr.x")})
    lines = make_tables.table("livq", "note")
    assert "| supply_rejection | at most -20 | dB | -29.908 (3.0 V), -29.69 (3.6 V) |" in lines[-1]
