"""Generator of doc/response.png: the tuned response of livq at the five corners (biquad A extracted).

Runs `signoff sim signoff/livq.toml blk_response --corner C` for each corner of the locked limits, reads the
response.txt that benches/blk_response.sp writes in each run's folder, and plots gain against frequency.
Needs matplotlib (not used by CI). Usage, from the project's root: python3 doc/make_plots.py
"""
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


def main():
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
    fig.text(0.01, 0.01, "biquad A extracted (C only), the rest schematic; signoff sim ... blk_response; doc/make_plots.py",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = ROOT / "doc" / "response.png"
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
