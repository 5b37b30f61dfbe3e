"""livq deck helpers"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


def subckts_in(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def expand(path, provided, seen=None):
    """Inline a deck's includes; drop a cell file whose every subcircuit the netlist already provides."""
    seen = set() if seen is None else seen
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if not m:
            out.append(line)
            continue
        name = m.group(1).strip("'\"")
        inc = (ROOT / name) if not os.path.isabs(name) else Path(name)
        if not inc.is_file():
            raise BenchError(f"{path}: included file {name} is missing")
        defined = subckts_in(inc.read_text())
        if defined and defined <= provided:
            out.append(f"* {name}: from the sign-off netlist")
            continue
        if inc in seen:
            continue
        seen.add(inc)
        out.extend(expand(inc, provided, seen))
    return out


def wrap(deck, header, netlist, provided):
    body = expand(ROOT / deck, provided)
    title, rest = body[0], body[1:]
    rest = [l for l in rest if not re.match(r"^\s*\.end\s*$", l, re.I)]
    return "\n".join([title, f".include {header}", f".include {netlist}", *rest, ".end", ""])


def run_deck(name, text, folder):
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh, stderr=subprocess.STDOUT).returncode
    out = log.read_text()
    if rc != 0:
        raise BenchError(f"{name}: ngspice exited with status {rc} (log {log})")
    if re.search(r"^\s*Error", out, re.M | re.I):
        raise BenchError(f"{name}: ngspice reported an error (log {log})")
    return out


def figures_of(log):
    figs = {}
    for m in re.finditer(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        figs[m.group(1)] = float(m.group(2))
    return figs


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    return lines
