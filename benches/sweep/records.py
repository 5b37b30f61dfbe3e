"""livq sweep records"""

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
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
    body = ["Centre frequency (kHz, geometric mean of the -3 dB points) at fixed vtune, untuned; both biquads",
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
    body = ["Output noise density (nV/sqrt(Hz), .noise) of the tuned filter; both biquads extracted (C only), the rest",
            "schematic.", "", "| frequency (kHz) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for f in freqs:
        cells = [f"{table[c][f]:.1f}" if f in table[c] else "-" for c in CORNERS]
        body.append(f"| {f / 1e3:.2f} | " + " | ".join(cells) + " |")
    write_record("noise_density", "Output noise density", [cmd], body, failures)


# --- 100 mismatch samples at tt and ff_cold (transistors) ------------------------------------------------------

MISMATCH_CORNERS = ["tt", "ff_cold"]


def record_mismatch():
    commands, failures = [], []
    body = ["The ac bench, 100 fixed-seed mismatch samples at each corner, each tuned to 100 kHz; both biquads",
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


# --- model records ------------------------------------------------------------------------------------------------

MODEL_OUT = "build/records/model"


def model_params():
    """Run the model bench at the five corners; return its command and each corner's parameter file."""
    cmd, rc, text = signoff_sim("signoff/livq.toml", "model", CORNERS, MODEL_OUT, ["-j", "5"])
    params, failures = {}, [] if rc == 0 else [f"the model bench exited with status {rc}"]
    for c in CORNERS:
        par = ROOT / MODEL_OUT / "spec" / "model" / c / "model.par"
        if par.is_file():
            params[c] = par
        else:
            failures.append(f"{c}: the model bench wrote no parameter file")
    return cmd, params, failures


def model_tuned(corner, par, work):
    from model import run as model_run
    from model.sim import Simulator
    sim = Simulator("verilator", ROOT / work / corner)
    vtune, fig, _ = model_run.tune(sim, par)
    return model_run, sim, vtune


THD_LEVELS = [0.07 * 1.35 ** k for k in range(14)]


def record_thd_level():
    from model.sim import ModelError
    cmd, params, failures = model_params()
    tcmd, rc, _ = signoff_sim(SWEEPS, "thd_point", CORNERS, "build/records/thd_point", ["--at", "amp=0.2,0.6", "-j", "5"])
    if rc != 0:
        failures.append(f"the transistor points exited with status {rc}")
    body = ["THD at 100 kHz against the rms output, on the model (Verilator, tuned to 100 kHz at each corner) from",
            "50 mV up to clipping, and at two input levels (0.2 and 0.6 V peak) on the transistors (both biquads",
            "extracted, C only, the rest schematic) to anchor it.", "",
            "| corner | source | input (V peak) | output (mV rms) | THD (%) |", "|---|---|---|---|---|"]
    for c, par in params.items():
        try:
            model_run, sim, vtune = model_tuned(c, par, "build/records/thd_model")
        except ModelError as exc:
            failures.append(f"{c}: the model did not tune: {exc}")
            continue
        for amp in THD_LEVELS:
            try:
                ratio, rms = model_run.sine_thd(sim, par, vtune, amp)
            except ModelError as exc:
                failures.append(f"{c}: model at {amp:.3f} V peak: {str(exc).splitlines()[0]}")
                break
            body.append(f"| {c} | model | {amp:.3f} | {1e3 * rms:.1f} | {100 * ratio:.3f} |")
            if ratio > 0.1:
                break
        for amp in ("0.2", "0.6"):
            figs = figures(ROOT / "build/records/thd_point/spec/thd_point" / f"{c}_amp_{amp}" / "run.log")
            if "thd_pct" in figs and "out_mv" in figs:
                body.append(f"| {c} | transistors | {amp} | {figs['out_mv']:.1f} | {figs['thd_pct']:.3f} |")
            else:
                failures.append(f"{c}: no transistor point at {amp} V peak")
    write_record("thd_level", "THD against output level", [cmd, tcmd], body, failures)


IM3_LEVELS_MV = [25, 50, 75, 100, 150, 200, 300]


def record_im3_level():
    from model.sim import ModelError
    from model import measure
    cmd, params, failures = model_params()
    tcmd, rc, _ = signoff_sim(SWEEPS, "two_tone", ["tt"], "build/records/two_tone")
    body = ["IM3 (the larger of the products at 95.5 and 104.5 kHz against the output tones) with two tones at",
            "98.5 and 101.5 kHz, each at the rms input level shown, on the model (Verilator, tuned to 100 kHz);",
            "one point at tt on the transistors (both biquads extracted, C only, the rest schematic) anchors it.", "",
            "| corner | source | tone level (mV rms) | IM3 (dBc) |", "|---|---|---|---|"]
    for c, par in params.items():
        try:
            model_run, sim, vtune = model_tuned(c, par, "build/records/im3_model")
        except ModelError as exc:
            failures.append(f"{c}: the model did not tune: {exc}")
            continue
        for mv in IM3_LEVELS_MV:
            try:
                rec = sim.run(par, vtune, "twotone", model_run.IM3_STOP, amp=mv * 1e-3 * math.sqrt(2),
                              f1=model_run.IM3_F1, f2=model_run.IM3_F2, tstart=model_run.IM3_START,
                              decim=int(round(model_run.IM3_STEP / sim_dt())))
                body.append(f"| {c} | model | {mv} | {measure.im3(rec.samples, rec.step, model_run.IM3_F1, model_run.IM3_F2):.2f} |")
            except ModelError as exc:
                failures.append(f"{c}: model at {mv} mV: {str(exc).splitlines()[0]}")
    figs = figures(ROOT / "build/records/two_tone/spec/two_tone/tt/run.log")
    if "im3_dbc" in figs:
        body.append(f"| tt | transistors | 150 | {figs['im3_dbc']:.2f} |")
    else:
        failures.append(f"tt: no transistor two-tone figure (signoff sim exited with status {rc})")
    write_record("im3_level", "Two-tone IM3 against tone level", [cmd, tcmd], body, failures)


def sim_dt():
    from model.sim import DT
    return DT


def record_speed():
    import time
    from model.sim import ModelError, Simulator
    from model import run as model_run
    cmd, params, failures = model_params()
    tcmd, rc, _ = signoff_sim(SWEEPS, "two_tone", ["tt"], "build/records/speed_tr", ["--at", "tstop=1m"])
    log = ROOT / "build/records/speed_tr/spec/two_tone/tt_tstop_1m/run.log"
    m = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log.read_text()) if log.is_file() else None
    body = ["The same 1 ms two-tone run (98.5 and 101.5 kHz, 150 mV rms each, tuned at tt) on the transistors",
            "in ngspice (both biquads extracted, C only, the rest schematic; transient analysis time as ngspice",
            "reports it) and on the model (run time of the simulator process, its build left out), one after the",
            "other on one core each.", "", "| simulator | seconds | ngspice over this |", "|---|---|---|"]
    if not m:
        failures.append(f"no ngspice transient time (signoff sim exited with status {rc})")
    t_ng = float(m.group(1)) if m else math.nan
    body.append(f"| ngspice, transistors | {t_ng:.1f} | 1 |")
    par = params.get("tt")
    if par is None:
        failures.append("no model parameters at tt")
    else:
        for name in ("icarus", "verilator"):
            try:
                sim = Simulator(name, ROOT / "build/records/speed_model")
                sim.build()
                vtune, _, _ = model_run.tune(sim, par)
                start = time.perf_counter()
                sim.run(par, vtune, "twotone", 1e-3, amp=0.15 * math.sqrt(2), f1=98.5e3, f2=101.5e3)
                t = time.perf_counter() - start
                body.append(f"| {name}, model | {t:.2f} | {t_ng / t:.0f} |")
            except ModelError as exc:
                failures.append(f"{name}: {str(exc).splitlines()[0]}")
    write_record("model_speed", "Model speed against ngspice", [cmd, tcmd], body, failures)


# --- 1 % THD level with mismatch at ss_hot and ff_cold (transistors) -----------------------------------------

THD_MISMATCH_CORNERS = ["ss_hot", "ff_cold"]
THD_SAMPLES = 10
THD_MIN_MV = 300
THD_NETS = [("thd_vi_a_pct", "A's vi"), ("thd_vi_b_pct", "B's vi"), ("thd_va_pct", "va"), ("thd_vb_pct", "vb")]


def simulated(run_dir):
    """What a run simulated, from its cells: which biquads were extracted, the rest schematic."""
    cells = run_dir / "cells.spice"
    if not cells.is_file():
        return None
    text = cells.read_text()
    drawn = [name for name in ("A", "B") if f"livq_bq{name.lower()}, extracted by Magic" in text]
    if len(drawn) == 2:
        return "schematic, both biquads extracted"
    return f"schematic, biquad {drawn[0]} extracted" if drawn else "schematic"


def thd_sample_rows(corner, samples, least_mv=THD_MIN_MV):
    """Table rows and misses for one corner's samples, a dict of sample number to figures in sample order."""
    rows, misses = [], []
    for n in sorted(samples):
        figs = samples[n]
        if "out_mv" not in figs:
            misses.append(f"{corner} sample {n}: no 1 % THD level was printed")
            continue
        cells = [f"{figs[k]:.2f}" if k in figs else "-" for k, _ in THD_NETS]
        rows.append(f"| {corner} | {n} | {figs['out_mv']:.1f} | " + " | ".join(cells) + " |")
        if figs["out_mv"] < least_mv:
            misses.append(f"{corner} sample {n}: {figs['out_mv']:.1f} mV, below the {least_mv} mV of row out_1pct_thd")
    return rows, misses


def record_thd_mismatch():
    commands, failures, sources = [], [], set()
    rows = []
    for corner in THD_MISMATCH_CORNERS:
        out = f"build/records/thd_mismatch/{corner}"
        cmd, rc, text = signoff_sim("signoff/livq.toml", "thd", [corner], out,
                                    ["--samples", str(THD_SAMPLES), "-j", "8"])
        commands.append(cmd)
        if rc != 0:
            failures.append(f"{corner}: signoff sim exited with status {rc}")
        samples = {}
        for n in range(1, THD_SAMPLES + 1):
            run_dir = ROOT / out / "spec" / "thd" / f"{corner}_sample_{n}"
            samples[n] = figures(run_dir / "run.log")
            sources.add(simulated(run_dir))
        corner_rows, misses = thd_sample_rows(corner, samples)
        rows += corner_rows
        failures += misses
    if sources == {"schematic, both biquads extracted"}:
        source = "schematic, both biquads extracted (C only)"
    else:
        source = "not all samples had both biquads extracted"
        failures.append("a sample ran without both biquads' extractions, or left no cells")
    body = [f"The thd bench at ss_hot and ff_cold, {THD_SAMPLES} fixed-seed mismatch samples at each corner, each",
            f"tuned to 100 kHz, {source}.",
            "The bench brackets the 1 % THD drive within 2 % in drive and output level and prints the largest",
            "run measured at or below 1 %, with the THD at each biquad's inverter output and output in that run.",
            f"Row out_1pct_thd asks for at least {THD_MIN_MV} mV at every sample, and each miss is listed under",
            "Failures.", "",
            "| corner | sample | output at 1 % THD (mV rms) | THD A's vi (%) | THD B's vi (%) | THD va (%) | THD vb (%) |",
            "|---|---|---|---|---|---|---|", *rows]
    write_record("thd_mismatch", "1 % THD level with mismatch", commands, body, failures)


# --- two-tone products inside the biquads (transistors) --------------------------------------------------------

IM3_NODES = [("a_v2", "A", "v2"), ("a_vi", "A", "vi (inverter output)"), ("a_out", "A", "va (output)"),
             ("b_v2", "B", "v2"), ("b_vi", "B", "vi (inverter output)"), ("b_out", "B", "vb (output)"),
             ("out", "filter", "out (follower output)")]


def record_im3_mechanism():
    out = "build/records/im3_mechanism"
    cmd, rc, text = signoff_sim(SWEEPS, "im3_nodes", ["tt"], out, ["-j", "1"])
    failures = [] if rc == 0 else [f"signoff sim exited with status {rc}"]
    run_dir = ROOT / out / "spec" / "im3_nodes" / "tt"
    figs = figures(run_dir / "run.log")
    source = simulated(run_dir) or "no cells were left"
    body = ["Two tones at 98.5 and 101.5 kHz, 150 mV rms each at the source, through the filter tuned to 100 kHz at",
            f"tt, {source} (C only). Each product (95.5 and 104.5 kHz) is given against its neighbouring",
            "tone at the same net, from a Hann window over 1 ms after 500 us of settling.", "",
            "| block | net | lower product (dBc) | upper product (dBc) |", "|---|---|---|---|"]
    for key, block, net in IM3_NODES:
        lo, hi = figs.get(f"im3_lo_{key}"), figs.get(f"im3_hi_{key}")
        if lo is None or hi is None:
            failures.append(f"{block} {net}: no products were printed")
            continue
        body.append(f"| {block} | {net} | {lo:.2f} | {hi:.2f} |")
    body += ["", "A's share is its product at va carried to the output by the small-signal gain of B and the follower",
             "(va to out, an AC run at the same tuning), as a phasor, against the product at the output, and B's",
             "share is what is left of the output's phasor against the same total, so the two need not add to",
             "100 %.", "", "| product | gain va to out (dB) | A's share (%) | B's share (%) |", "|---|---|---|---|"]
    for side, label in (("lo", "95.5 kHz"), ("hi", "104.5 kHz")):
        keys = [f"gain_b_{side}_db", f"share_a_{side}_pct", f"share_b_{side}_pct"]
        if not all(k in figs for k in keys):
            failures.append(f"{label}: no share was printed")
            continue
        body.append(f"| {label} | {figs[keys[0]]:.2f} | {figs[keys[1]]:.1f} | {figs[keys[2]]:.1f} |")
    write_record("im3_mechanism", "Two-tone products inside the biquads", [cmd], body, failures)


RECORD_MAKERS = {
    "f0_vtune": record_f0_vtune,
    "noise_density": record_noise_density,
    "mismatch": record_mismatch,
    "thd_level": record_thd_level,
    "im3_level": record_im3_level,
    "model_speed": record_speed,
    "thd_mismatch": record_thd_mismatch,
    "im3_mechanism": record_im3_mechanism,
}


def main():
    parser = argparse.ArgumentParser(description="livq sweep records (outside CI)")
    parser.add_argument("record", choices=sorted(RECORD_MAKERS))
    args = parser.parse_args()
    RECORD_MAKERS[args.record]()


if __name__ == "__main__":
    sys.exit(main())
