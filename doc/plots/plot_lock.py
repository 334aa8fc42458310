#!/usr/bin/env python3
"""Lock transient plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_errors(source):
    data = np.loadtxt(source)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise SystemExit(f"{source}: expected two columns of reference edge and error")
    return (data[:, 0] - data[0, 0]) * 1e6, data[:, 1] * 1e12


def main(target, title, runs):
    # Draw the corrected timing error of each run at its reference edges
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    for label, source in runs:
        time_us, error_ps = read_errors(source)
        axes.plot(time_us, error_ps, marker=".", markersize=3, linewidth=0.8, label=label)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time from the first reference edge (us)")
    axes.set_ylabel("corrected timing error (ps)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    if len(runs) > 1:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) < 4 or any("=" not in run for run in sys.argv[3:]):
        raise SystemExit("usage: plot_lock.py OUT.png TITLE LABEL=TIMING_ERROR.txt ...")
    main(sys.argv[1], sys.argv[2], [tuple(run.split("=", 1)) for run in sys.argv[3:]])
