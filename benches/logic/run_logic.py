#!/usr/bin/env python3
"""Logic bench runner"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = ["benches/logic/logic_tb.sv", "benches/logic/logic_plant.sv"]

# Two builds: the normal cold start, and the running start of the co-simulated benches
BUILDS = [("cold", 0), ("running", 1)]


def compile_bench(work, name, running):
    vvp = work / f"logic_tb_{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "logic_tb", "-P", f"logic_tb.RESET_RUNNING={running}", "-o", str(vvp)]
    command += [str(ROOT / source) for source in SOURCES]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"iverilog failed for the {name} build")
    print(f"logic: compiled the {name} build", flush=True)
    return vvp


def run_bench(work, vvp, plant, only):
    command = ["vvp", "-n", str(vvp), f"+plant={plant}"]
    if only:
        command.append(f"+only={only}")
    process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        lines.append(line.rstrip("\n"))
    process.wait()
    if process.returncode != 0 or "logic_tb: done" not in lines:
        raise RuntimeError(f"vvp stopped before the end of {vvp.name} (exit {process.returncode})")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", default=str(ROOT / "benches" / "logic" / "plant_typ.txt"))
    parser.add_argument("--only", default="", help="one case group, while debugging")
    parser.add_argument("--strict", action="store_true", help="exit non-zero on any failed check")
    args = parser.parse_args()

    plant = Path(args.plant).resolve()
    if not plant.is_file():
        raise RuntimeError(f"plant file {plant} is missing")
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic" / "bench"
    work.mkdir(parents=True, exist_ok=True)
    print(f"logic: plant {plant}, working in {work}", flush=True)

    # Compile and run both builds
    lines = []
    for name, running in BUILDS:
        vvp = compile_bench(work, name, running)
        lines += run_bench(work, vvp, plant, args.only)

    # Count the checks and unknown outputs from the bench's own lines
    passes = [line for line in lines if line.startswith("PASS ")]
    misses = [line for line in lines if line.startswith("FAIL ")]
    unknown = 0
    summaries = 0
    for line in lines:
        match = re.match(r"logic_tb: (\d+) passed, (\d+) failed, (\d+) unknown output samples$", line)
        if match:
            summaries += 1
            unknown += int(match.group(3))
    if summaries != len(BUILDS):
        raise RuntimeError(f"{summaries} summary lines for {len(BUILDS)} builds")
    if not passes and not misses:
        raise RuntimeError("the bench ran no check")

    for line in misses:
        print(f"logic: missed: {line[5:]}")
    print(f"checks = {len(passes) + len(misses)}")
    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {unknown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{usage.ru_utime + usage.ru_stime:.1f} s of simulation CPU")
    if args.strict and (misses or unknown):
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
