"""Datasheet tables from a sign-off run"""

import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TARGETS = [ROOT / "doc" / "datasheet.md", ROOT / "README.md"]
BEGIN, END = "<!-- rows: begin -->", "<!-- rows: end -->"
SOURCE = {"schematic": "schematic, both biquads extracted", "layout": "extracted", "model": "model"}


def say(text):
    print(f"make_tables: {text}", flush=True)


def load(config):
    folder = ROOT / "build" / "signoff" / config
    report = json.loads((folder / "report.json").read_text())
    with open(folder / "spec" / "values.csv") as fh:
        values = list(csv.DictReader(fh))
    if not values:
        sys.exit(f"{folder}/spec/values.csv holds no figure")
    return report, values


def limits(config):
    """Row name to (limit text, unit, about, figure) from the included limits and the project's rows."""
    import tomllib
    rows = {}
    path = ROOT / "signoff" / f"{config}.toml"
    texts = [path.read_text()]
    inc = tomllib.loads(texts[0]).get("include") or []
    for name in [inc] if isinstance(inc, str) else inc:
        texts.insert(0, (ROOT / name).read_text())
    for text in texts:
        for spec in tomllib.loads(text).get("spec", []):
            lo, hi = spec.get("min"), spec.get("max")
            lim = " to ".join(f"{v:g}" for v in (lo, hi) if v is not None) if lo is not None and hi is not None \
                else (f"at least {lo:g}" if lo is not None else (f"at most {hi:g}" if hi is not None else "none"))
            if spec.get("stretch"):
                lim += " (stretch)"
            rows[spec["name"]] = (lim, spec.get("unit", ""), spec.get("about", ""), spec["figure"])
    return rows


def source_of(figure, netlist):
    if figure.startswith("model."):
        return "model"
    return SOURCE.get(netlist, netlist)


def table(config, title_note):
    report, values = load(config)
    rows = limits(config)
    cells, where_extra, netlists = {}, {}, {}
    for v in values:
        name, where = v["row"], v["where"]
        if name not in rows:
            continue
        corner, _, at = where.split(",")[0].strip().partition(" ")
        text = f"{float(v['value']):.5g}"
        if "sample" in where:
            text += f" ({where.split(',', 1)[1].strip()})"
        if at:
            text += f" ({at.replace('vdd=', '')} V)"
        got = cells.setdefault(name, {})
        got[corner] = f"{got[corner]}, {text}" if corner in got else text
        netlists[name] = v.get("netlist", "")
    lines = [f"{title_note} Verdict of that run: {report.get('verdict', 'none recorded')}.", "",
             "| row | limit | unit | " + " | ".join(CORNERS) + " | from |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, (lim, unit, about, figure) in rows.items():
        got = cells.get(name, {})
        marks = [got.get(c, "") for c in CORNERS]
        src = source_of(figure, netlists.get(name, "")) if got else "not measured"
        lines.append(f"| {name} | {lim} | {unit} | " + " | ".join(marks) + f" | {src} |")
    return lines


def dynamic_range_db(out_mv, noise_uv):
    """Output at 1% THD over integrated noise, in dB."""
    if not (out_mv > 0 and noise_uv > 0):
        raise ValueError(f"no dynamic range from {out_mv} mV and {noise_uv} uV")
    return 20 * math.log10(out_mv * 1e-3 / (noise_uv * 1e-6))


def range_table(values):
    """Dynamic range at each corner from the transistor rows noise and out_1pct_thd, the model's beside it."""
    got = {}
    for v in values:
        if v["row"] in ("noise", "out_1pct_thd", "dynamic_range") and "sample" not in v["where"]:
            got[(v["row"], v["where"].split(",")[0].strip())] = float(v["value"])
    transistors, model = [], []
    for c in CORNERS:
        if ("noise", c) not in got or ("out_1pct_thd", c) not in got or ("dynamic_range", c) not in got:
            sys.exit(f"build/signoff/livq/spec/values.csv: no noise, out_1pct_thd or dynamic_range figure at {c}")
        transistors.append(f"{dynamic_range_db(got[('out_1pct_thd', c)], got[('noise', c)]):.1f}")
        model.append(f"{got[('dynamic_range', c)]:.1f}")
    return ["Dynamic range, the 1% THD level over the integrated noise, from the rows out_1pct_thd and noise of the "
            "same run (schematic, both biquads extracted), and the model's stretch row dynamic_range beside it.", "",
            "| dynamic range (dB) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS),
            "| transistors | " + " | ".join(transistors) + " |", "| model | " + " | ".join(model) + " |"]


def logged(config, bench, corner, name):
    folder = ROOT / "build" / "signoff" / config / "spec" / bench / corner
    for log in ("command.log", "run.log"):
        path = folder / log
        if path.is_file():
            m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M)
            if m:
                return float(m.group(1))
    sys.exit(f"{folder}: no figure {name}")


def agreement():
    """Model against transistors at each corner: bandwidth, integrated noise, 1% THD level."""
    lines = ["# Model against transistors", "",
             "Written by `python3 doc/make_tables.py` from the logs of `signoff run signoff/livq.toml`",
             "(build/signoff/livq): the model bench's figures against the transistor rows of the same run",
             "(both biquads extracted, C only, the rest schematic). The model is tuned to 100 kHz on its own.", "",
             "| corner | bw, transistors (kHz) | bw, model (kHz) | difference | noise, transistors (uV) | "
             "noise, model (uV) | difference | 1% THD, transistors (mV) | 1% THD, model (mV) | difference |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        pairs = [(logged("livq", "model", c, "bw_khz_tr"), logged("livq", "model", c, "bw_khz_model")),
                 (logged("livq", "noise", c, "vn_uv"), logged("livq", "model", c, "vn_uv_model")),
                 (logged("livq", "thd", c, "out_mv"), logged("livq", "model", c, "out_mv_model"))]
        cells = [f"{t:.4g} | {m:.4g} | {100 * (m / t - 1):+.1f}%" for t, m in pairs]
        lines.append(f"| {c} | " + " | ".join(cells) + " |")
    path = ROOT / "doc" / "records" / "model_agreement.md"
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path.relative_to(ROOT)}")


def main():
    lines = table("livq", "From `signoff run signoff/livq.toml` (build/signoff/livq). An empty cell is a corner that "
                  "the row does not hold.")
    lines += [""] + table("bqa", "Biquad A alone, from `signoff run signoff/bqa.toml` (build/signoff/bqa).")
    lines += [""] + table("bqb", "Biquad B alone, from `signoff run signoff/bqb.toml` (build/signoff/bqb).")
    lines += [""] + range_table(load("livq")[1])
    block = "\n".join([BEGIN, *lines, END])
    for target in TARGETS:
        text = target.read_text()
        if BEGIN not in text or END not in text:
            sys.exit(f"{target} has no {BEGIN} ... {END} block")
        text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda m: block, text, flags=re.S)
        target.write_text(text)
        say(f"wrote the rows into {target.relative_to(ROOT)}")
    agreement()


if __name__ == "__main__":
    main()
