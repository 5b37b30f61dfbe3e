"""Biquad layouts against their cells"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("livq_bqa", "livq_bqb")

# Magic's met4 over met3 area capacitance, which it books for met4 over a MIM top plate too
M4_OVER_M3 = 0.151e-15  # F/um2, 3.02 fF on the former 2 um x 10 um strip

# Read each GDS with KLayout: instances of each child, and met4 over each top plate.
READER = """
import json, sys
import klayout.db as db
found = {}
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    places = {}
    for inst in top.each_inst():
        places.setdefault(inst.cell.name, []).append(str(inst.trans))
    capm = db.Region(top.begin_shapes_rec(layout.layer(89, 44)))
    met4 = db.Region(top.begin_shapes_rec(layout.layer(71, 20))).merged()
    over = [(plate.area() / 1e6, (met4 & db.Region(plate)).area() / 1e6) for plate in capm.merged().each()]
    found[top.name] = {"places": places, "over": over}
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the layouts cannot be drawn")
    folder = tmp_path_factory.mktemp("gds")
    print("drawing both biquads", flush=True)
    subprocess.run([python, str(ROOT / "layout" / "biquad.py"), str(folder)], check=True, cwd=ROOT,
                   stdout=subprocess.DEVNULL, timeout=300)
    paths = [str(folder / f"{cell}.gds") for cell in CELLS]
    result = subprocess.run([python, "-c", READER, *paths], check=True, capture_output=True, text=True, timeout=300)
    return json.loads(result.stdout)


def schematic_instances(path):
    text = Path(path).read_text()
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and not any("=" in w for w in words):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


@pytest.mark.parametrize("cell", CELLS)
def test_each_amplifier_placed_once(drawn, cell):
    print(f"amplifier instances of {cell} in its GDS against its cell")
    wanted = schematic_instances(ROOT / "ip" / f"{cell}.sp")
    places = drawn[cell]["places"]
    for child, amplifier in ((f"{cell}_amp", "livq_amp"), (f"{cell}_ampv", "livq_ampv")):
        assert wanted[amplifier] in (2, 4)
        assert len(places[child]) == wanted[amplifier], child
        assert len(set(places[child])) == len(places[child]), f"{child} placed twice at one place"


def mim_units(path):
    """Array units of a biquad's cell: each m counts, and each trim."""
    count = 0
    for line in Path(path).read_text().splitlines():
        if line.startswith("XC") and "cap_mim_m3_1" in line:
            found = re.search(r"\bm=(\d+)", line)
            count += int(found.group(1)) if found else 1
    return count


@pytest.mark.parametrize("cell", CELLS)
def test_top_plates_carry_no_shielded_met4(drawn, cell):
    # A dummy's top plate and bottom plate are both on vss, so what Magic books over it joins no two nets.
    over = [shielded for area, shielded in drawn[cell]["over"] if area < 101]
    units = [shielded for shielded in over if shielded < 5.0]
    dummies = [shielded for shielded in over if shielded >= 5.0]
    strip = 2.0 * 10.0
    print(f"{cell}: {len(units)} units, met4 over them {sum(units):.1f} um2 "
          f"({sum(units) * M4_OVER_M3 * 1e15:.1f} fF booked); the former strip: {strip * len(units):.0f} um2 "
          f"({strip * len(units) * M4_OVER_M3 * 1e15:.0f} fF); {len(dummies)} dummies")
    assert len(units) == mim_units(ROOT / "ip" / f"{cell}.sp")
    assert max(units) < 0.4
    assert set(dummies) == {6.0}
    assert max(shielded for area, shielded in drawn[cell]["over"] if area >= 101) < 1.0


def test_mim_units_known_answer(tmp_path):
    path = tmp_path / "cut.sp"
    path.write_text("XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=88\n"
                    "XC1T out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=4.93\n"
                    "XCQMA x2 out x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12\n")
    assert mim_units(path) == 89


def test_schematic_instances_known_answer(tmp_path):
    path = tmp_path / "cut.sp"
    path.write_text("X1 a b livq_amp\nX2 a b livq_ampv\nX3 a b livq_ampv\n"
                    "XC a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n")
    assert schematic_instances(path) == {"livq_amp": 1, "livq_ampv": 2}


@pytest.mark.parametrize("cell", ["livq_amp", "livq_ampv"])
def test_pair_dummies_off_on_vnw(cell):
    print(f"dummies of {cell}: every terminal on vnw, each with its own junctions")
    dummies = [line.split() for line in (ROOT / "ip" / f"{cell}.sp").read_text().splitlines()
               if re.match(r"XMD\d", line)]
    assert len(dummies) == {"livq_amp": 8, "livq_ampv": 4}[cell]
    for words in dummies:
        assert words[1:5] == ["vnw"] * 4
        params = dict(w.lower().split("=") for w in words[6:])
        assert "m" not in params
        assert all(float(params[key]) > 0 for key in ("ad", "as", "pd", "ps"))
