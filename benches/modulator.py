#!/usr/bin/env python3
"""Modulator bench"""

import os
import resource
import subprocess
import sys
import tempfile
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import modulator_stats as stats  # noqa: E402

N_INT = 24
PERIODIC = (5, 48, 1920)
BUSY = (3871, 10000, 20100)
BUSY_START = 100


def simulate(work, vvp, num, den, cycles):
    out = work / f"ratios_{num}_{den}.txt"
    if out.exists():
        out.unlink()
    command = ["vvp", "-n", str(vvp), f"+n_int={N_INT}", f"+num={num}", f"+den={den}",
               f"+cycles={cycles}", f"+out={out}"]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        sys.stderr.write(result.stderr)
        raise RuntimeError(f"vvp failed for {num}/{den}")
    return stats.read_stream(out)


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else Path(tempfile.mkdtemp(prefix="modulator_"))
    work.mkdir(parents=True, exist_ok=True)
    print(f"modulator: working in {work}")

    # Compile the modulator with its testbench
    vvp = work / "modulator_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "modulator_tb",
                       str(ROOT / "benches" / "modulator_tb.sv"), str(ROOT / "rtl" / "dsm2.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError("iverilog failed")
    print("modulator: compiled dsm2")

    # Periodic input 5/48
    num, den, cycles = PERIODIC
    periodic = simulate(work, vvp, num, den, cycles)
    length = stats.period(periodic)
    periods = len(periodic) // length
    if periods < 10:
        raise RuntimeError(f"only {periods} whole periods of {length} cycles")
    mean = stats.mean_error(periodic, N_INT, num, den, length)
    window = stats.window_error(periodic[: 2 * length], N_INT, num, den, 48)
    low_a, high_a = stats.output_range(periodic, N_INT)
    print(f"modulator: {num}/{den} repeats every {length} cycles, {periods} periods, sum over one period {int(periodic[:length].sum()) - N_INT * length}")

    # Busy input 0.3871
    num, den, cycles = BUSY
    busy = simulate(work, vvp, num, den, cycles)[BUSY_START:]
    n_in = N_INT + num / den
    low_b, high_b = stats.output_range(busy, N_INT)
    print(f"modulator: {num}/{den} over {len(busy)} cycles, mean ratio {busy.mean():.5f}")

    # Figures
    print(f"mean_error = {float(mean):.6g}")
    print(f"out_min = {min(low_a, low_b)}")
    print(f"out_max = {max(high_a, high_b)}")
    print(f"sigma_n = {stats.sigma_n(busy, n_in):.4f}")
    print(f"sigma_dn = {stats.sigma_dn(busy):.4f}")
    print(f"period_cycles = {length}")
    print(f"window48_error = {float(window):.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{usage.ru_utime + usage.ru_stime:.1f} s of simulation CPU")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, stats.StreamError, OSError) as error:
        print(f"modulator: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
