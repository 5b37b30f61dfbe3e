"""livq startup with every well junction"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.decks import BenchError, figures_of, joined_lines, run_deck, subckts_in, wrap  # noqa: E402

TOP = "livq"
TOP_NETS = ("in", "out", "vtune", "iref", "vdd", "0")
HELD = ("out", "src", "vdd", "xdut.va", "xdut.vb", "xdut.vg0", "xdut.vds", "xdut.xr")
MAY_FAIL = ("tn_f1", "tn_f2", "tn_pk", "st_c1", "st_c2")
KIT = "sky130_fd_pr__"


def say(text):
    print(f"startup: {text}", flush=True)


def parse_subckts(text):
    """Each subcircuit's ports and body lines, names in lower case."""
    cells, name = {}, None
    for line in joined_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            cells[name] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(words)
    return cells


def junctions(text, top=TOP, top_nets=TOP_NETS, prefix="xdut"):
    """Every (p+ diffusion, n-well) node pair of the PMOS devices under top, as ngspice names them."""
    cells = parse_subckts(text)
    if top not in cells:
        raise BenchError(f"subcircuit {top} not found")
    pairs = set()

    def walk(cell, nets, path):
        ports, body = cells[cell]
        if len(ports) != len(nets):
            raise BenchError(f"{path}: {cell} has {len(ports)} ports, called with {len(nets)}")
        local = dict(zip(ports, nets))

        def node(n):
            if n in local:
                return local[n]
            return "0" if n in ("0", "gnd") else f"{path}.{n}"

        for words in body:
            kind = words[0][:1]
            if words[0].startswith(".") or kind not in "xm":
                continue
            names = [w for w in words[1:] if "=" not in w]
            model = names[-1] if names else ""
            if "pfet" in model:
                if len(names) != 5:
                    raise BenchError(f"{path}.{words[0]}: a PMOS needs drain, gate, source and body")
                drain, _, source, body = (node(n) for n in names[:4])
                pairs.update((d, body) for d in (drain, source) if d not in (body, "0"))
            elif kind == "x" and model in cells:
                walk(model, [node(n) for n in names[:-1]], f"{path}.{words[0]}")
            elif kind == "x" and not model.startswith(KIT):
                raise BenchError(f"{path}.{words[0]}: cell {model or '?'} is not in the netlist")

    walk(top, list(top_nets), prefix)
    if not pairs:
        raise BenchError(f"no PMOS diffusion found under {top}")
    return sorted(pairs)


def deck(header, netlist, provided, pairs):
    """The startup deck with the junction pairs and the saved nodes in front."""
    lines = wrap("benches/startup.sp", header, netlist, provided).split("\n")
    nodes = sorted({n for pair in pairs for n in pair} | set(HELD))
    saves = [".save i(Vdd)"] + [f".save v({n})" for n in nodes]
    listed = [".control", "set wf_pairs = ( " + " ".join(" ".join(p) for p in pairs) + " )", ".endc"]
    return "\n".join(lines[:3] + saves + listed + lines[3:])


def run(name, text, folder):
    """Run a deck; a failed measure that the bench expects is no error."""
    try:
        return run_deck(name, text, folder)
    except BenchError as exc:
        if "reported an error" not in str(exc):
            raise
        log = (folder / f"{name}.log").read_text()
        errors = [l for l in log.splitlines() if re.match(r"^\s*Error", l, re.I)]
        expected = [l for l in errors if re.match(rf"^\s*Error: measure\s+({'|'.join(MAY_FAIL)})\s", l)]
        if not errors or len(errors) != len(expected):
            raise
        return log


def main():
    env = os.environ
    try:
        header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], Path(env["SIGNOFF_DIR"])
    except KeyError as exc:
        raise BenchError(f"{exc.args[0]} is not set: run this bench from signoff") from None
    nettext = Path(netlist).read_text()
    provided = subckts_in(nettext)

    # list the junctions
    text = nettext + "\n" + (ROOT / "ip/livq.sp").read_text()
    pairs = junctions(text)
    say(f"{len(pairs)} diffusion-to-well pairs from the netlist")

    # run both ramps
    log = run("startup", deck(header, netlist, provided, pairs), folder)
    for line in log.splitlines():
        if line.startswith("startup:"):
            print(line, flush=True)
    figures = figures_of(log)
    missing = [k for k in ("settle_us", "vds_overshoot_mv", "vds_rise_mv", "xr_rise_mv", "vg0_rise_mv", "well_forward_v")
               if k not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} printed")
    for key in ("settle_us", "vds_overshoot_mv", "vds_rise_mv", "xr_rise_mv", "vg0_rise_mv", "well_forward_v"):
        print(f"{key} = {figures[key]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"startup: {exc}", file=sys.stderr)
        sys.exit(1)
