#!/usr/bin/env python3
"""DCO tuning curves at the three corners"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TABLE = re.compile(r"^table band (\d+) fine (\d+) ghz ([0-9.eE+-]+)", re.M)
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def read(log):
    rows = {}
    for band, fine, ghz in TABLE.findall(Path(log).read_text(errors="replace")):
        rows[(int(band), int(fine))] = float(ghz)
    if len(rows) < 64:
        sys.exit(f"plot_tuning: {log} holds {len(rows)} table rows, not a whole dco run")
    return rows


def main(argv):
    if len(argv) < 3 or (len(argv) - 2) % 2:
        sys.exit("usage: plot_tuning.py OUT.png CORNER RUN_LOG [CORNER RUN_LOG ...]")
    output, pairs = argv[1], list(zip(argv[2::2], argv[3::2]))
    figure, axes = plt.subplots(figsize=(7, 4.2))

    # Draw each band's fine span at each corner
    for corner, log in pairs:
        print(f"plot_tuning: reading {corner} from {log}")
        rows = read(log)
        for band in range(32):
            low, high = rows[(band, 0)], rows[(band, 1023)]
            axes.plot([band, band], [low, high], color=COLOURS.get(corner, "black"), linewidth=2.5,
                      solid_capstyle="butt", label=corner if band == 0 else None)

    # Mark the specified range
    for limit in (2.4, 3.2):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("band code (each bar: fine code 0 to 1023)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("DCO tuning, extracted layout (dco bench)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot_tuning: wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
