"""livq datasheet plots"""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def run_corner(corner):
    run = subprocess.run(["signoff", "sim", "signoff/livq.toml", "blk_response", "--corner", corner],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"signoff sim failed at {corner}:\n{run.stdout}{run.stderr}")


def curve(corner, name):
    path = ROOT / "build/signoff/livq.sim.blk_response/spec/blk_response" / corner / name
    if not path.exists():
        sys.exit(f"{path} is missing: the bench did not tune at {corner}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        sys.exit(f"{path} is garbled")
    return data[:, 0], data[:, 1]


def plot_response():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for c in CORNERS:
        run_corner(c)
        f, g = curve(c, "response.txt")
        ax1.semilogx(f / 1e3, g, label=c, lw=1)
        f, g = curve(c, "passband.txt")
        ax2.plot(f / 1e3, g, label=c, lw=1)
    from matplotlib.ticker import ScalarFormatter, NullFormatter
    ax1.set_xticks([20, 50, 100, 200, 500])
    ax1.xaxis.set_major_formatter(ScalarFormatter())
    ax1.xaxis.set_minor_formatter(NullFormatter())
    ax1.set(xlabel="frequency (kHz)", ylabel="gain (dB)", ylim=(-80, 5), title="tuned response, five corners")
    ax2.set(xlabel="frequency (kHz)", xlim=(85, 115), ylim=(-6, 2), title="passband")
    for ax in (ax1, ax2):
        ax.grid(True, which="both", lw=0.3)
    ax2.axhline(-3, color="k", lw=0.5, ls=":")
    ax1.legend(fontsize=7)
    fig.text(0.01, 0.01, "both biquads extracted (C only), the rest schematic; signoff sim ... blk_response; doc/make_plots.py",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = ROOT / "doc" / "response.png"
    fig.savefig(out)
    print(f"wrote {out}")


def record_table(name):
    """Rows of the first table in doc/records/NAME.md, as lists of cell strings."""
    path = ROOT / "doc" / "records" / f"{name}.md"
    if not path.is_file():
        sys.exit(f"{path} is missing: run make record-{name}")
    rows = [l.strip().strip("|").split("|") for l in path.read_text().splitlines() if l.startswith("|")]
    rows = [[c.strip() for c in r] for r in rows if not set("".join(r)) <= set("-: ")]
    if len(rows) < 2:
        sys.exit(f"{path} holds no table")
    return rows[0], rows[1:]


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, plt.subplots(figsize=(5.2, 3.4), dpi=90)


def save(plt, fig, name, note):
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = ROOT / "doc" / name
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out}")


def plot_f0_vtune():
    head, rows = record_table("f0_vtune")
    plt, (fig, ax) = figure()
    for j, corner in enumerate(head[1:], start=1):
        pts = [(float(r[0]), float(r[j])) for r in rows if r[j] not in ("", "-")]
        ax.plot(*zip(*pts), marker=".", lw=1, label=corner)
    ax.axhspan(90, 112, color="0.9")
    ax.set(xlabel="vtune (V)", ylabel="centre (kHz)", title="centre against vtune, untuned")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    save(plt, fig, "f0_vtune.png", "transistors, both biquads extracted; doc/records/f0_vtune.md; doc/make_plots.py")


def plot_thd_level():
    head, rows = record_table("thd_level")
    plt, (fig, ax) = figure()
    corners = list(dict.fromkeys(r[0] for r in rows))
    for k, corner in enumerate(corners):
        color = f"C{k}"
        model = [(float(r[3]), float(r[4])) for r in rows if r[0] == corner and r[1] == "model"]
        trans = [(float(r[3]), float(r[4])) for r in rows if r[0] == corner and r[1] == "transistors"]
        ax.loglog(*zip(*model), lw=1, color=color, label=f"{corner} model")
        ax.loglog(*zip(*trans), ls="none", marker="o", color=color)
    ax.axhline(1, color="k", lw=0.5, ls=":")
    ax.set(xlabel="output (mV rms)", ylabel="THD (%)", title="THD at 100 kHz (dots: transistors)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6)
    save(plt, fig, "thd_level.png", "model and transistors; doc/records/thd_level.md; doc/make_plots.py")


def plot_noise_density():
    head, rows = record_table("noise_density")
    plt, (fig, ax) = figure()
    for j, corner in enumerate(head[1:], start=1):
        pts = [(float(r[0]), float(r[j])) for r in rows if r[j] not in ("", "-")]
        ax.loglog(*zip(*pts), lw=1, label=corner)
    ax.set(xlabel="frequency (kHz)", ylabel="nV/sqrt(Hz)", title="output noise density, tuned")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    save(plt, fig, "noise_density.png", "transistors (.noise), both biquads extracted; doc/records/noise_density.md")


def plot_two_tone():
    sys.path.insert(0, str(ROOT))
    from model import run as model_run
    from model.sim import Simulator
    par = ROOT / "build/records/model/spec/model/tt/model.par"
    if not par.is_file():
        sys.exit(f"{par} is missing: run make record-im3_level first")
    sim = Simulator("verilator", ROOT / "build/plots")
    vtune, _, _ = model_run.tune(sim, par)
    rec = sim.run(par, vtune, "twotone", model_run.IM3_STOP, amp=0.15 * np.sqrt(2), f1=model_run.IM3_F1,
                  f2=model_run.IM3_F2, tstart=model_run.IM3_START, decim=5)
    y = rec.samples - rec.samples.mean()
    spec = np.abs(np.fft.rfft(y * np.hanning(y.size))) / (np.sum(np.hanning(y.size)) / 2)
    f = np.fft.rfftfreq(y.size, rec.step)
    keep = (f > 80e3) & (f < 120e3)
    plt, (fig, ax) = figure()
    ax.plot(f[keep] / 1e3, 20 * np.log10(spec[keep] / spec[keep].max() + 1e-12), lw=0.8)
    ax.set(xlabel="frequency (kHz)", ylabel="dB below the tones", ylim=(-120, 5),
           title="two tones, 150 mV rms each, tt")
    ax.grid(True, lw=0.3)
    save(plt, fig, "two_tone.png", "model (Verilator) at tt, parameters from make record-im3_level; doc/make_plots.py")


PLOTS = {"response": plot_response, "f0_vtune": plot_f0_vtune, "thd_level": plot_thd_level,
         "noise_density": plot_noise_density, "two_tone": plot_two_tone}


def main():
    names = sys.argv[1:] or list(PLOTS)
    for name in names:
        print(f"make_plots: {name}", flush=True)
        PLOTS[name]()


if __name__ == "__main__":
    main()
