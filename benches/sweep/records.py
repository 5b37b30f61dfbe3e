"""livq sweep records"""

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RECORDS = ROOT / "doc" / "records"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SWEEPS = "signoff/extra/sweeps.toml"


def say(text):
    print(f"records: {text}", flush=True)


def signoff_sim(config, bench, corners, out, extra=()):
    cmd = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--out", out, *extra]
    say(" ".join(cmd))
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return " ".join(cmd), run.returncode, run.stdout + run.stderr


def figures(log_path):
    """The name = number lines of one run's log; an absent log gives none."""
    if not log_path.is_file():
        return {}
    figs = {}
    for m in re.finditer(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", log_path.read_text(), re.M):
        figs[m.group(1)] = float(m.group(2))
    return figs


def series(figs, xname, yname):
    """Pairs (x_k, y_k) of indexed figures x_1, y_1, x_2, ...; a point lacking either is left out."""
    points = []
    for key, x in figs.items():
        m = re.fullmatch(rf"{xname}_(\d+)", key)
        if m and f"{yname}_{m.group(1)}" in figs:
            points.append((int(m.group(1)), x, figs[f"{yname}_{m.group(1)}"]))
    return [(x, y) for _, x, y in sorted(points)]


def write_record(name, title, command, body, failures):
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"{name}.md"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# {title}", "", f"Written by `benches/sweep/records.py {name}` on {stamp}, from:", "",
             *[f"    {c}" for c in command], "", *body, "", "## Failures", ""]
    lines += [f"- {f}" for f in failures] if failures else ["None: every point was measured."]
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}")


def run_folder(out, bench, corner):
    return ROOT / out / "spec" / bench / corner / "run.log"


# --- f0 against vtune (transistors) ----------------------------------------------------------------------------

def record_f0_vtune():
    out = "build/records/f0_vtune"
    cmd, rc, text = signoff_sim(SWEEPS, "f0_vtune", CORNERS, out)
    failures = [] if rc == 0 else [f"signoff sim exited with status {rc}"]
    table = {}
    for c in CORNERS:
        figs = figures(run_folder(out, "f0_vtune", c))
        pts = series(figs, "vtune_v", "f0_khz")
        if len(pts) < 11:
            failures.append(f"{c}: {11 - len(pts)} of 11 vtune points gave no centre")
        table[c] = dict(pts)
    vts = sorted({v for t in table.values() for v in t})
    body = ["Centre frequency (kHz, geometric mean of the -3 dB points) at fixed vtune, untuned; biquad A",
            "extracted (C only), the rest schematic.", "",
            "| vtune (V) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for v in vts:
        cells = [f"{table[c][v]:.2f}" if v in table[c] else "-" for c in CORNERS]
        body.append(f"| {v:.2f} | " + " | ".join(cells) + " |")
    write_record("f0_vtune", "Centre frequency against vtune", [cmd], body, failures)


# --- output noise density (transistors) --------------------------------------------------------------------------

def record_noise_density():
    out = "build/records/noise_density"
    cmd, rc, text = signoff_sim(SWEEPS, "noise_density", CORNERS, out)
    failures = [] if rc == 0 else [f"signoff sim exited with status {rc}"]
    table = {}
    for c in CORNERS:
        pts = series(figures(run_folder(out, "noise_density", c)), "f_hz", "en_nv")
        if len(pts) < 41:
            failures.append(f"{c}: {41 - len(pts)} of 41 frequencies missing (the tuning failed?)")
        table[c] = dict(pts)
    freqs = sorted({f for t in table.values() for f in t})
    body = ["Output noise density (nV/sqrt(Hz), .noise) of the tuned filter; biquad A extracted (C only), the rest",
            "schematic.", "", "| frequency (kHz) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for f in freqs:
        cells = [f"{table[c][f]:.1f}" if f in table[c] else "-" for c in CORNERS]
        body.append(f"| {f / 1e3:.2f} | " + " | ".join(cells) + " |")
    write_record("noise_density", "Output noise density", [cmd], body, failures)


# --- 100 mismatch samples at tt and ff_cold (transistors) ------------------------------------------------------

MISMATCH_CORNERS = ["tt", "ff_cold"]


def record_mismatch():
    commands, failures = [], []
    body = ["The ac bench, 100 fixed-seed mismatch samples at each corner, each tuned to 100 kHz; biquad A",
            "extracted (C only), the rest schematic. ff_cold has the least tuned vds, where the regulating",
            "amplifiers' offsets weigh most. Sigma is the sample standard deviation; its standard error from n",
            "samples is sigma/sqrt(2(n - 1)).", "",
            "| corner | figure | samples | mean | sigma | its standard error | least | most |",
            "|---|---|---|---|---|---|---|---|"]
    for corner in MISMATCH_CORNERS:
        out = f"build/records/mismatch/{corner}"
        cmd, rc, text = signoff_sim("signoff/livq.toml", "ac", [corner], out, ["--samples", "100", "-j", "3"])
        commands.append(cmd)
        if rc != 0:
            failures.append(f"{corner}: signoff sim exited with status {rc}")
        samples = {k: [] for k in ("peak_db", "bw_khz", "f0_khz")}
        for n in range(1, 101):
            figs = figures(ROOT / out / "spec" / "ac" / f"{corner}_sample_{n}" / "run.log")
            if not all(k in figs for k in samples):
                failures.append(f"{corner} sample {n}: no tuned figures")
                continue
            for k in samples:
                samples[k].append(figs[k])
        for k, vals in samples.items():
            if len(vals) < 2:
                continue
            n = len(vals)
            mean = sum(vals) / n
            sigma = math.sqrt(sum((v - mean) ** 2 for v in vals) / (n - 1))
            body.append(f"| {corner} | {k} | {n} | {mean:.4g} | {sigma:.3g} | {sigma / math.sqrt(2 * (n - 1)):.2g} | "
                        f"{min(vals):.4g} | {max(vals):.4g} |")
    write_record("mismatch", "Mismatch, 100 samples", commands, body, failures)


RECORD_MAKERS = {
    "f0_vtune": record_f0_vtune,
    "noise_density": record_noise_density,
    "mismatch": record_mismatch,
}


def main():
    parser = argparse.ArgumentParser(description="livq sweep records (outside CI)")
    parser.add_argument("record", choices=sorted(RECORD_MAKERS))
    args = parser.parse_args()
    RECORD_MAKERS[args.record]()


if __name__ == "__main__":
    sys.exit(main())
