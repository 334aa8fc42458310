#!/usr/bin/env python3
"""Lock transient plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target, title):
    # Read the corrected timing error at each reference edge
    data = np.loadtxt(source)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise SystemExit(f"{source}: expected two columns of reference edge and error")
    time_us = data[:, 0] * 1e6
    error_ps = data[:, 1] * 1e12

    # Draw it small
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(time_us, error_ps, marker=".", linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("corrected timing error (ps)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py TIMING_ERROR.txt OUT.png TITLE")
    main(*sys.argv[1:])
