"""livq stab loops in place"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.decks import BenchError, figures_of, joined_lines, run_deck, subckts_in  # noqa: E402

BIQUADS = {"a": "livq_bqa", "b": "livq_bqb"}
LOOPS = {"int1": "g1", "int2": "g2", "inv": "gv"}
GATE_PORT = {"livq_int": 4, "livq_inv": 4}
VTUNES = (0.10, 0.60)


def say(text):
    print(f"stab: {text}", flush=True)


def subckt_span(lines, name):
    """First and last line index of a subcircuit, .subckt and .ends included."""
    for first, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            for last in range(first + 1, len(lines)):
                if lines[last].split()[:1] and lines[last].split()[0].lower() == ".ends":
                    return first, last
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"subcircuit {name} not found")


def is_mos(words):
    return words[0][:1].lower() in "xm" and any("fet" in w.lower() for w in words[1:])


def split_net(lines, name, net):
    """Move every gate on net inside subcircuit name to net_b; return the count moved."""
    first, last = subckt_span(lines, name)
    moved = 0
    for n in range(first + 1, last):
        words = lines[n].split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        index = None
        if is_mos(words):
            index = 2
        elif words[0][:1].lower() == "x":
            cells = [w.lower() for w in words[1:] if "=" not in w]
            index = GATE_PORT.get(cells[-1]) if cells else None
        if index is not None and len(words) > index and words[index].lower() == net:
            words[index] = f"{net}_b"
            lines[n] = " ".join(words)
            moved += 1
    if moved == 0:
        raise BenchError(f"{name}: no gate on {net} to break")
    lines[first] += f" {net} {net}_b"
    return moved


def rename_node(lines, name, instance, node, new):
    first, last = subckt_span(lines, name)
    for n in range(first + 1, last):
        words = lines[n].split()
        if words and words[0].lower() == instance:
            if node not in [w.lower() for w in words[1:-1]]:
                raise BenchError(f"{name}: {instance} has no node {node}")
            lines[n] = " ".join(new if w.lower() == node else w for w in words)
            return
    raise BenchError(f"{name}: instance {instance} not found")


def broken_netlist(netlist_text, top_text, bqb_text):
    """The filter with each regulating loop opened at its amplifier's output; returns lines and loop names."""
    lines = joined_lines(netlist_text)
    if "livq_bqb" not in subckts_in(netlist_text):
        lines += joined_lines(bqb_text)
    lines += joined_lines(top_text)
    names, extra = ["rep"], {"a": [], "b": []}

    # open each biquad's loops at g1, g2 and gv
    for tag, cell in BIQUADS.items():
        for loop, net in LOOPS.items():
            split_net(lines, cell, net)
            names.append(f"{tag}_{loop}")
            extra[tag] += [f"a_{tag}_{loop}", f"b_{tag}_{loop}"]

    # open the replica's loop at gr
    rename_node(lines, "livq", "xbamp", "gr", "a_rep")
    rename_node(lines, "livq", "xbias", "gr", "b_rep")
    first, last = subckt_span(lines, "livq")
    lines[first] += " a_rep b_rep " + " ".join(extra["a"] + extra["b"])
    for n in range(first + 1, last):
        words = lines[n].split()
        for tag, cell in BIQUADS.items():
            if words and words[-1].lower() == cell:
                words[-1:] = extra[tag] + [cell]
                lines[n] = " ".join(words)
    return lines, names


def deck(header, lines, names):
    body = [
        "* livq stab loops in place",
        ".options klu",
        f".include {header}",
        *lines,
        "Vdd vdd 0 {vdd}",
        "Vtune vtune 0 0.3",
        "Iref vdd iref 5u",
        "Vsig src 0 dc 1.65",
        "Rsrc src in 1k",
        "XDUT in out vtune iref vdd 0 " + " ".join(f"a_{n} b_{n}" for n in names) + " livq",
        "Cload out 0 2p",
    ]
    for n in names:
        body += [f"Vp_{n} b_{n} a_{n} dc 0 ac 0", f"Ip_{n} 0 a_{n} dc 0 ac 0"]
    body += [
        ".control",
        "set num_threads=1",
        f"set lg_list = ( {' '.join(names)} )",
        f"set lg_vtunes = ( {' '.join(f'{v:.2f}' for v in VTUNES)} )",
        ".endc",
        *(ROOT / "benches/loopgain.inc").read_text().splitlines(),
        ".control",
        "if $lg_ok = 1",
        '  echo "pm_deg = $lg_min"',
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(body)


def margins(log, names):
    """Least margin of each loop over the vtune ends, from the bench's loop lines."""
    found = {}
    for m in re.finditer(r"^loop (\S+) at vtune (\S+): T\(1 kHz\) = \S+, crossover \S+ Hz, phase margin (\S+) deg",
                         log, re.M):
        found.setdefault(m.group(1), []).append(float(m.group(3)))
    missing = [n for n in names if len(found.get(n, [])) != len(VTUNES)]
    if missing:
        raise BenchError(f"no margin for loop {', '.join(missing)} at both vtune ends")
    return {n: min(found[n]) for n in names}


def main():
    env = os.environ
    try:
        header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], Path(env["SIGNOFF_DIR"])
    except KeyError as exc:
        raise BenchError(f"{exc.args[0]} is not set: run this bench from signoff") from None

    say("opening the loops in the sign-off netlist")
    lines, names = broken_netlist(Path(netlist).read_text(), (ROOT / "ip/livq.sp").read_text(),
                                  (ROOT / "ip/livq_bqb.sp").read_text())
    say(f"running {len(names)} loops at vtune {', '.join(str(v) for v in VTUNES)}")
    log = run_deck("stab", deck(header, lines, names), folder)
    figures = figures_of(log)
    if "pm_deg" not in figures:
        raise BenchError("a loop gave no margin")
    for name, pm in margins(log, names).items():
        print(f"pm_{name}_deg = {pm:.4g}")
    print(f"pm_deg = {figures['pm_deg']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"stab: {exc}", file=sys.stderr)
        sys.exit(1)
