#!/usr/bin/env python3
"""Whole transistor loop run"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop, measure  # noqa: E402

# Stop 32 reference cycles after the gear shift. Each cycle on transistors costs
# about a minute of CPU, so the frequency error over two modulator periods is
# taken from the settling run, and this run records the corrected timing error.
TAIL_CYCLES = 32


def tail_figures(wave, vdd, edges, ratios, first_edge):
    """Gear shift and lock times, and the corrected timing error after the shift."""
    shifts = loop.falling(wave, "v(gear)", vdd)
    locks = loop.rising(wave, "v(lock)", vdd)
    shifts = shifts[shifts > first_edge]
    locks = locks[locks > first_edge]
    if len(shifts) == 0 or len(locks) == 0:
        raise loop.LoopError("the gear shift or lock is missing from the waveform")

    # Corrected timing error at every reference edge after the shift
    clear_time, _ = loop.wake_edges(wave, vdd)
    held = loop.held_divisions(edges, clear_time)
    ref_edges, errors, _ = loop.timing_errors(wave, vdd, edges, ratios, held, first_edge - 1e-9)
    after = errors[ref_edges > shifts[0]]
    if len(after) < TAIL_CYCLES // 2:
        raise loop.LoopError(f"only {len(after)} reference edges after the gear shift")
    loop.progress("corrected timing error after the shift: "
                  + " ".join(f"{value * 1e12:.0f}" for value in after) + " ps")
    np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / "timing_error.txt", np.column_stack([ref_edges, errors]), header="ref_edge_s error_s")
    print(f"tail_error_mean_ps = {np.mean(after) * 1e12:.1f}")
    print(f"tail_error_pp_ps = {np.ptp(after) * 1e12:.1f}")
    return shifts[0] - first_edge, locks[0] - first_edge


def main():
    loop.SETTLE_CYCLES = TAIL_CYCLES

    def figures(corner, mode, first_edge):
        vdd = corner.vdd
        wave = corner.waveform(f"{mode}_run", loop.CYCLES_VECTORS)
        edges, ratios = loop.divider_edges(wave, vdd, loop.CYCLES_P)
        shift, lock = tail_figures(wave, vdd, edges, ratios, first_edge)
        print(f"gear_shift_us = {shift * 1e6:.4f}")
        print(f"lock_us = {lock * 1e6:.4f}")
        print(f"steps = {corner.steps}")
        print(f"cpu_s = {corner.cpu_seconds:.0f}")

    loop.transistor_figures = figures
    try:
        corner = loop.Corner()
        loop.progress(f"whole at corner {corner.name}, vdd {corner.vdd} V, vcc {corner.vcc} V")
        loop.transistor_run(corner, "whole")
        loop.progress(f"{corner.cpu_seconds:.0f} s of simulation CPU, {corner.steps} steps")
    except (loop.LoopError, measure.MeasureError) as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
