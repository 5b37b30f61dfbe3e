"""livq model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.decks import (BenchError, expand, figures_of, joined_lines, run_deck, subckts_in,  # noqa: E402,F401
                           wrap)

BLOCK_DECKS = ["blk_int", "blk_inv", "blk_buf"]
BIQUADS = {"a": "livq_bqa", "b": "livq_bqb"}


def say(text):
    print(f"model: {text}", flush=True)


# --- capacitors of the biquads ---------------------------------------------------------------------------

def cell_text(texts, cell):
    for text in texts:
        m = re.search(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends\b", text, re.M | re.I | re.S)
        if m:
            return m.group(0)
    raise BenchError(f"subcircuit {cell} not found")


def value_si(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise BenchError(f"unreadable value {text}")
    scale = units.get(m.group(2)[:1].lower(), 1.0) if m.group(2) else 1.0
    return float(m.group(1)) * scale


def capacitors(sub):
    """Capacitors of one subcircuit: (node a, node b, kind, size); kind 'c' (farads), 'mim' (w, l, m), 'mos'."""
    caps = []
    for line in joined_lines(sub)[1:-1]:
        words = line.split()
        name = words[0].lower()
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        if name.startswith("c"):
            caps.append((plain[0], plain[1], "c", value_si(plain[2])))
        elif name.startswith("x") and plain[-1].lower() == "sky130_fd_pr__cap_mim_m3_1":
            size = (float(params["w"]), float(params["l"]), int(float(params.get("m", "1"))))
            caps.append((plain[0], plain[1], "mim", size))
        elif name.startswith("x") and plain[-1].lower() == "sky130_fd_pr__nfet_g5v0d10v5":
            d, g, s = plain[0], plain[1], plain[2]
            if d == s and d != g and (float(params["w"]), float(params["l"])) == (5.0, 12.0):
                caps.append((g, d, "mos", 1))
    return caps


def mim_values(sizes, header, folder):
    """Each MIM size at this corner, from a one-point AC run of the kit's model."""
    lines = ["* livq model bench: MIM sizes", f".include {header}"]
    for i, (w, l) in enumerate(sizes):
        lines += [f"V{i} n{i} 0 dc 0 ac 1", f"X{i} n{i} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l}"]
    lines += [".control", "set num_threads=1", "ac lin 1 100k 100k"]
    for i in range(len(sizes)):
        lines += [f"let c{i} = imag(-i(V{i}))/(2*pi*100k)", f'echo "mim_{i} = $&c{i}"']
    lines += [".endc", ".end", ""]
    figs = figures_of(run_deck("mim", "\n".join(lines), folder))
    values = {}
    for i, size in enumerate(sizes):
        if f"mim_{i}" not in figs or not figs[f"mim_{i}"] > 0:
            raise BenchError(f"MIM size {size}: no capacitance measured")
        values[size] = figs[f"mim_{i}"]
    return values


def node_totals(caps, mim, cmos, loads):
    """C1 and C2 with every load, Cq (out to x2) and Cin (in to x2), in farads."""
    def value(kind, size):
        if kind == "c":
            return size
        if kind == "mim":
            return mim[size[:2]] * size[2]
        return cmos

    def touching(node):
        return sum(value(k, s) for a, b, k, s in caps if node in (a, b) and a != b)

    def between(n1, n2):
        return sum(value(k, s) for a, b, k, s in caps if {a, b} == {n1, n2})

    return {
        "c1": touching("out") + loads["out"],
        "c2": touching("v2") + loads["v2"],
        "cq": between("out", "x2"),
        "cin": between("in", "x2"),
    }


# --- parameter file ----------------------------------------------------------------------------------------

def read_par(path):
    table = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"{path}:{n}: not 'name index value': {line!r}")
        try:
            table[(words[0], int(words[1]))] = float(words[2])
        except ValueError as exc:
            raise BenchError(f"{path}:{n}: {exc}") from None
    if not table:
        raise BenchError(f"{path}: empty")
    return table


def merge_pars(paths):
    """One table from several files; a name written twice must carry the same value."""
    merged = {}
    for path in paths:
        for key, val in read_par(path).items():
            if key in merged and abs(merged[key] - val) > 1e-9 * max(abs(val), 1e-30):
                raise BenchError(f"{key[0]} {key[1]}: {merged[key]} and {val} in two block benches")
            merged[key] = val
    return merged


def at_vtune(table, name, vtune):
    grid = sorted((k, v) for (n, k), v in table.items() if n == "vt")
    vals = [table[(name, k)] for k, _ in grid]
    vts = [v for _, v in grid]
    if not vts[0] <= vtune <= vts[-1]:
        raise BenchError(f"vtune {vtune} outside the block benches' grid")
    for i in range(len(vts) - 1):
        if vts[i] <= vtune <= vts[i + 1]:
            t = (vtune - vts[i]) / (vts[i + 1] - vts[i])
            return vals[i] + t * (vals[i + 1] - vals[i])
    raise BenchError("vtune grid not increasing")


def main():
    env = os.environ
    try:
        header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], Path(env["SIGNOFF_DIR"])
        temp_k = float(env["SIGNOFF_TEMP"]) + 273.15
    except KeyError as exc:
        raise BenchError(f"{exc.args[0]} is not set: run this bench from signoff") from None
    nettext = Path(netlist).read_text()
    provided = subckts_in(nettext)

    # run the block benches
    pars = []
    for name in BLOCK_DECKS:
        say(f"block bench {name}")
        par = folder / f"{name}.par"
        if par.exists():
            par.unlink()
        run_deck(name, wrap(f"benches/{name}.sp", header, netlist, provided), folder)
        if not par.is_file():
            raise BenchError(f"{name} wrote no {par.name}")
        pars.append(par)

    # tune the transistors
    say("transistors: tuned ac")
    tr = figures_of(run_deck("ac", wrap("benches/ac.sp", header, netlist, provided), folder))
    for key in ("f0_khz", "bw_khz", "peak_db", "vtune_v"):
        if key not in tr:
            raise BenchError(f"tuned ac printed no {key}")

    # node totals of both biquads
    blocks = merge_pars(pars)
    vt = tr["vtune_v"]
    cmos = at_vtune(blocks, "cmos", vt)
    texts = [nettext, (ROOT / "ip" / "livq_bqb.sp").read_text()]
    top = capacitors(cell_text([(ROOT / "ip" / "livq.sp").read_text()], "livq"))
    caps = {p: capacitors(cell_text(texts, cell)) for p, cell in BIQUADS.items()}
    sizes = sorted({s[:2] for c in caps.values() for _, _, k, s in c if k == "mim"})
    mim = mim_values(sizes, header, folder)
    b_input = sum(mim[s[:2]] * s[2] if k == "mim" else s for a, b, k, s in caps["b"] if "in" in (a, b) and k != "mos")
    top_load = {n: sum(s for a, b, k, s in top if n in (a, b)) for n in ("va", "vb")}
    dev = {
        "out": at_vtune(blocks, "i1_cout", vt) + at_vtune(blocks, "inv_cin", vt),
        "v2_a": at_vtune(blocks, "i2a_cout", vt) + at_vtune(blocks, "i1_cin", vt),
        "v2_b": at_vtune(blocks, "i2b_cout", vt) + at_vtune(blocks, "i1_cin", vt),
    }
    loads = {
        "a": {"out": dev["out"] + b_input + top_load["va"], "v2": dev["v2_a"]},
        "b": {"out": dev["out"] + blocks[("buf_cin", 0)] + top_load["vb"], "v2": dev["v2_b"]},
    }
    merged = merge_pars(pars)
    merged[("temp_k", 0)] = temp_k

    # int1 takes no injected current
    for (n, k), v in list(merged.items()):
        if n == "i1_tau":
            merged.setdefault(("i1_tauinj", k), v)
            merged.setdefault(("i1_cinj", k), 0.0)
    for p in BIQUADS:
        for key, val in node_totals(caps[p], mim, cmos, loads[p]).items():
            merged[(f"{key}_{p}", 0)] = val
            say(f"biquad {p}: {key} = {val * 1e12:.4f} pF")
    params = folder / "model.par"
    params.write_text("".join(f"{n} {k} {v:.9g}\n" for (n, k), v in merged.items()))

    # the model in both simulators
    from model import run as model_run
    say("model: Icarus and Verilator")
    fig = model_run.both(params, folder / "model")["verilator"]
    bw_err = 100 * abs(fig["bw_khz"] / tr["bw_khz"] - 1)

    print(f"bw_khz_tr = {tr['bw_khz']:.5g}")
    print(f"bw_khz_model = {fig['bw_khz']:.5g}")
    print(f"bw_err_pct = {bw_err:.4g}")
    print(f"vtune_v_model = {fig['vtune_v']:.5g}")
    print(f"peak_db_model = {fig['peak_db']:.4g}")
    print(f"out_mv_model = {fig['out_mv']:.4g}")
    print(f"vn_uv_model = {fig['vn_uv']:.4g}")
    print(f"dr_db = {fig['dr_db']:.4g}")
    print(f"im3_dbc = {fig['im3_dbc']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failure voids the run
        print(f"model: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
