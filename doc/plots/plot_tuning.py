#!/usr/bin/env python3
"""DCO tuning curves over the search code"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TABLE = re.compile(r"table code (\d+) trim \d+ band \d+ fine (\d+) ghz ([0-9.eE+-]+)")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green",
           "slow_cold": "tab:purple", "fast_hot_low": "tab:orange"}
CODES = 60
VIEWS = {"extracted": "extracted layout", "schematic": "schematic"}


def read(log):
    rows = {}
    for code, fine, ghz in TABLE.findall(Path(log).read_text(errors="replace")):
        rows[(int(code), int(fine))] = float(ghz)
    if len(rows) < 2 * CODES:
        sys.exit(f"plot_tuning: {log} holds {len(rows)} table rows, not a whole dco run")
    return rows


def main(argv):
    if len(argv) < 5 or (len(argv) - 3) % 2 or argv[2] not in VIEWS:
        sys.exit("usage: plot_tuning.py OUT.png extracted|schematic CORNER RUN_LOG [CORNER RUN_LOG ...]")
    output, view, pairs = argv[1], argv[2], list(zip(argv[3::2], argv[4::2]))
    figure, axes = plt.subplots(figsize=(7, 4.2))

    # Draw each code's fine span at each corner
    for corner, log in pairs:
        print(f"plot_tuning: reading {corner} from {log}")
        rows = read(log)
        for code in range(CODES):
            low, high = rows[(code, 0)], rows[(code, 1023)]
            axes.plot([code, code], [low, high], color=COLOURS.get(corner, "black"), linewidth=2.0,
                      solid_capstyle="butt", label=corner if code == 0 else None)

    # Mark the specified range
    for limit in (2.4, 3.2):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("search code 4 trim + band (each bar: fine code 0 to 1023)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO tuning, {VIEWS[view]} (dco bench)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot_tuning: wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
