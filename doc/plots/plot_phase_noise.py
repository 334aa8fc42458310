#!/usr/bin/env python3
"""Phase noise by source"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).absolute().parent.parent.parent))

from model import logic, noise, params as parameters  # noqa: E402
from model.dtloop import Ratio  # noqa: E402

SHOWN = ("all", "dco_thermal", "dco_flicker", "current_thermal", "current_flicker", "detector",
         "reference", "loop, no noise")


def panel(axes, params, ratio, gears, title):
    print(f"plot: running the noise budget at {ratio}", flush=True)
    result = noise.budget(params, ratio, gears, lambda text: print(f"plot: {text}", flush=True))
    frequencies = result["frequencies"][1:]
    for name in SHOWN:
        psd = result["psd"][name][1:]
        jitter_ps = result["sources"][name]["jitter_s"] * 1e12
        axes.semilogx(frequencies, 10 * np.log10(psd / 2), linewidth=0.8 if name != "all" else 1.4,
                      label=f"{name} ({jitter_ps:.2f} ps)")
    if ratio.fractional and result["folded"]["analytic_rad2_hz"] > 0:
        folded = result["folded"]
        axes.axhline(10 * math.log10(folded["analytic_rad2_hz"] / 2), color="black", linestyle=":",
                     linewidth=0.8, label=f"folded term, analytic (rho_e {folded['rho_e']:.4f})")
    axes.axvline(noise.JITTER_LOW, color="grey", linewidth=0.5)
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.set_ylim(-160, -60)
    axes.set_title(title, fontsize=8)
    axes.set_xlabel("offset frequency (Hz)", fontsize=8)
    axes.set_ylabel("L(f) (dBc/Hz), estimate", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", linewidth=0.2)
    axes.legend(fontsize=5.5, loc="lower left")


def main(params_path, target, kp_low_int, ki_low_int):
    params = parameters.load(params_path)
    corner = params.get("corner", "?")
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    panel(left, params, Ratio(24, 0, 1, False), logic.Gears(110, 96, kp_low_int, ki_low_int),
          f"integer mode, N = 24, low gear {kp_low_int}/{ki_low_int} ({corner}, model)")
    panel(right, params, Ratio(24, 5, 48), logic.default_gears(True),
          f"fractional mode, N = 24 + 5/48, low gear {logic.KP_LOW}/{logic.KI_LOW} ({corner}, model)")
    figure.suptitle(f"Phase noise by source, estimate, parameters from the model bench at {corner} on the schematic",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_phase_noise.py PARAMS_JSON OUT.png KP_LOW_INT KI_LOW_INT")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
