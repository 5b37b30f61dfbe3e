"""Kit table reader"""

import json
import math
import tomllib
from pathlib import Path

import numpy as np

from budget import design

KIT_JSON = Path(__file__).resolve().parent / "kit_params.json"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "livq.limits.toml"

_NFET_KEYS = ("vds_v", "vg0_v", "mucox_a_per_v2", "gm_s", "gds_s", "id_a", "vth_v", "cgg_f",
              "sid_100k_a2_per_hz", "gm_at_swing_bottom_rel", "cgd_f", "cmos_f")
_T4_KEYS = ("id_ua", "vsg_v", "vdsat_v", "gm_s", "sid_100k_a2_per_hz")
_T3_KEYS = ("id_ua", "vdsat_v")


class KitError(ValueError):
    """kit_params.json is missing, stale (other device sizes) or garbled: every accessor raises it."""


def _num(x, what, positive=True):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise KitError(f"{what}: not a finite number ({x!r})")
    if positive and x <= 0:
        raise KitError(f"{what}: must be positive ({x!r})")
    return float(x)


def _table(d, keys, what):
    if not isinstance(d, dict):
        raise KitError(f"{what}: missing")
    out = {}
    n = None
    for k in keys:
        if k not in d:
            raise KitError(f"{what}.{k}: missing")
        arr = np.array([_num(v, f"{what}.{k}[{i}]", positive=k not in ("vth_v",))
                        for i, v in enumerate(d[k])])
        if n is None:
            n = len(arr)
            if n < 3:
                raise KitError(f"{what}: fewer than 3 rows")
            if np.any(np.diff(arr) <= 0):
                raise KitError(f"{what}.{k}: not increasing")
        elif len(arr) != n:
            raise KitError(f"{what}.{k}: {len(arr)} rows, {n} expected")
        out[k] = arr
    return out


def limits_corners(path=LIMITS):
    """The corners of the locked limits file (name, process, vdd, temp, res, cap)."""
    with open(path, "rb") as fh:
        lim = tomllib.load(fh)
    out = []
    for c in lim.get("corner", []):
        for k in ("name", "process", "vdd", "temp"):
            if k not in c:
                raise ValueError(f"{path}: a corner lacks {k}")
        out.append(c)
    if not out:
        raise ValueError(f"{path}: no corners")
    return out


class CornerKit:
    """One corner's device parameters, with interpolation in the tuned Vds (T1) or the current (PMOS)."""

    def __init__(self, name, raw):
        self.name = name
        w = f"corner {name}"
        try:
            self.process = str(raw["process"])
            self.temp_c = _num(raw["temp_c"], f"{w}.temp_c", positive=False)
            self.vdd = _num(raw["vdd_v"], f"{w}.vdd_v")
            n = raw["nfet_t1"]
            self.vt_edge = _num(n["vt_edge_v"], f"{w}.vt_edge_v")
            self.one_plus_delta = _num(n["one_plus_delta"], f"{w}.one_plus_delta")
            self.t1 = _table(n["bias"], _NFET_KEYS, f"{w}.nfet_t1.bias")
            self.t4 = _table(raw["pfet_t4"], _T4_KEYS, f"{w}.pfet_t4")
            self.t3 = _table(raw["pfet_t3"], _T3_KEYS, f"{w}.pfet_t3")
            self.mim_rel = _num(raw["mim"]["rel_to_tt"], f"{w}.mim.rel_to_tt")
            self.mim_unit_f = _num(raw["mim"]["c_unit_f"], f"{w}.mim.c_unit_f")
        except (KeyError, TypeError) as e:
            raise KitError(f"{w}: missing entry {e}") from None
        if not 1.0 < self.one_plus_delta < 2.0:
            raise KitError(f"{w}: body factor 1+delta = {self.one_plus_delta} outside (1, 2)")
        if not 0.5 < self.mim_rel < 1.5:
            raise KitError(f"{w}: MIM corner factor {self.mim_rel} outside (0.5, 1.5)")
        if np.any(self.t1["cgd_f"] >= self.t1["cgg_f"]):
            raise KitError(f"{w}: T1 feedthrough cgd_f not below its gate capacitance cgg_f")
        self.temp_k = self.temp_c + 273.15

    def _t1(self, key, vds):
        v = self.t1["vds_v"]
        if not v[0] <= vds <= v[-1]:
            raise KitError(f"corner {self.name}: Vds = {vds:.3f} V outside the table ({v[0]} .. {v[-1]} V)")
        return float(np.interp(vds, v, self.t1[key]))

    def beta_per_square(self, vds):
        """muCox (A/V^2) at the bias point with drain voltage vds (gate at Vg0 tracking vds)."""
        return self._t1("mucox_a_per_v2", vds)

    def t1_value(self, key, vds):
        return self._t1(key, vds)

    def _pmos(self, table, key, i_a):
        i_ua = i_a * 1e6
        x = table["id_ua"]
        if not x[0] <= i_ua <= x[-1]:
            raise KitError(f"corner {self.name}: PMOS current {i_ua:.2f} uA outside the table "
                           f"({x[0]} .. {x[-1]} uA)")
        return float(np.interp(i_ua, x, table[key]))

    def t4_value(self, key, i_a):
        return self._pmos(self.t4, key, i_a)

    def t3_value(self, key, i_a):
        return self._pmos(self.t3, key, i_a)


def load(path=KIT_JSON, corners=None):
    """Load and check the kit table. corners: names that must be present (default: all in the limits file)."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path} missing: run `python3 -m budget.kit_params`")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise KitError(f"{path}: not JSON ({e})") from None
    if not str(raw.get("generated", "")).startswith("GENERATED"):
        raise KitError(f"{path}: no 'generated' line; the file must come from budget.kit_params")
    geo = raw.get("geometry_um", {})
    want = {"t1": [design.T1_W_UM, design.T1_L_UM], "t4": [design.T4_W_UM, design.T4_L_UM],
            "t3": [design.T3_W_UM, design.T3_L_UM], "mim_unit": [design.MIM_UNIT_W_UM, design.MIM_UNIT_L_UM]}
    for k, v in want.items():
        if [float(x) for x in geo.get(k, [])] != [float(x) for x in v]:
            raise KitError(f"{path}: generated for {k} = {geo.get(k)} um, the design table has {v} um; "
                           "rerun `python3 -m budget.kit_params`")
    if raw.get("v_sw_v") != design.V_SW or raw.get("swing_peak_v") != design.SWING_PEAK_V:
        raise KitError(f"{path}: generated for another V_sw or swing; rerun `python3 -m budget.kit_params`")
    table = raw.get("corners")
    if not isinstance(table, dict) or not table:
        raise KitError(f"{path}: no corners")
    if corners is None:
        corners = [c["name"] for c in limits_corners()]
    missing = [c for c in corners if c not in table]
    if missing:
        raise KitError(f"{path}: corner(s) {missing} missing")
    return {name: CornerKit(name, table[name]) for name in corners}
