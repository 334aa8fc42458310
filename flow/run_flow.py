#!/usr/bin/env python3
# Control logic through the stock flow

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
FLOW_DIR = PROJECT / "flow"
WORK = PROJECT / "build" / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "arubang_ctrl.sdc"
DESIGN = "arubang_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def say(text):
    print(text, flush=True)


def stage_dir(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


def number(pattern, text, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise FlowError(f"no {what} found")
    return float(match.group(1))


def check_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")
    for tool in ("yosys", "openroad", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return Path(flow_home)


def tree_cpu(root):
    """CPU seconds of a process, its waited children and its running descendants."""
    tick = os.sysconf("SC_CLK_TCK")
    parents = {}
    times = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        parents[int(entry.name)] = int(fields[1])
        times[int(entry.name)] = sum(int(value) for value in fields[11:15]) / tick
    total = 0.0
    for pid, seconds in times.items():
        ancestor = pid
        while ancestor not in (root, 0, 1) and ancestor in parents:
            ancestor = parents[ancestor]
        if ancestor == root:
            total += seconds
    return total


def run_flow(flow_home, cores):
    # Start from an empty work folder, because make would keep stale stages
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    log_path = WORK / "flow.log"

    env = dict(os.environ)
    env["HOME"] = env.get("HOME") or str(WORK)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}", "finish"]
    say(f"running the flow on {cores} cores, log in {log_path.relative_to(PROJECT)}")

    # Echo each stage as the flow starts it
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"^Running (\S+\.tcl), stage (\S+)", line)
            if stage:
                say(f"  {time.monotonic() - started:6.0f} s  {stage.group(2)} ({stage.group(1)}), "
                    f"{tree_cpu(process.pid):.0f} s of flow CPU so far")
        process.wait()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{usage.ru_utime + usage.ru_stime:.0f} s of flow CPU")
    if process.returncode != 0:
        tail = log_path.read_text().splitlines()[-20:]
        say("\n".join(tail))
        raise FlowError(f"the flow stopped with exit code {process.returncode}")
    return time.monotonic() - started


def route_violations():
    metrics = json.loads((stage_dir("logs") / "5_2_route.json").read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError("no routing violation count in the route metrics")
    return int(metrics[key])


TIMING_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"

# Count the cells, leaving out fill
set count 0
set area 0.0
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master isFiller] || [$master getType] eq "CORE_SPACER"}} continue
  incr count
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}}]
}}
puts "cells $count"
puts "area $area"

report_checks -path_delay max -group_path_count 3 -fields {{fanout slew}} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
"""


def signoff_timing():
    # Time the routed layout once a corner, with the committed SDC
    results = stage_dir("results")
    spef = results / "6_final.spef"
    odb = results / "6_final.odb"
    for path in (spef, odb):
        if not path.is_file():
            raise FlowError(f"{path.name} is missing")
    libraries = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    liberty = {
        "slow": libraries / "sg13g2_stdcell_slow_1p08V_125C.lib",
        "fast": libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    }
    figures = {}
    for corner in CORNERS:
        script = WORK / f"sta_{corner}.tcl"
        script.write_text(TIMING_SCRIPT.format(liberty=liberty[corner], odb=odb, sdc=SDC, spef=spef))
        log_path = WORK / f"sta_{corner}.log"
        with open(log_path, "w") as log:
            done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)],
                                  stdout=log, stderr=subprocess.STDOUT, timeout=600)
        text = log_path.read_text()
        if done.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
            raise FlowError(f"timing at the {corner} corner failed, see {log_path.relative_to(PROJECT)}")
        setup = number(r"^setup (\S+)", text, f"setup slack at {corner}")
        hold = number(r"^hold (\S+)", text, f"hold slack at {corner}")
        say(f"  {corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
        figures.setdefault("setup", []).append(setup)
        figures.setdefault("hold", []).append(hold)
        figures["cells"] = int(number(r"^cells (\S+)", text, "cell count"))
        figures["area"] = number(r"^area (\S+)", text, "cell area")
    return {"setup": min(figures["setup"]), "hold": min(figures["hold"]),
            "cells": figures["cells"], "area": figures["area"]}


def flow_power():
    # Take the larger of the two corners in the flow's power report
    report = (stage_dir("reports") / "6_finish.rpt").read_text()
    powers = {}
    for corner in CORNERS:
        section = re.search(rf"^Corner: {corner}\n(.*?)(?=^Corner: |\Z)", report, re.MULTILINE | re.DOTALL)
        if not section:
            raise FlowError(f"no power report for the {corner} corner")
        powers[corner] = number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section.group(1), f"total power at {corner}")
        say(f"  {corner}: power {powers[corner] * 1e3:.3f} mW")
    return max(powers.values()) * 1e3


def main():
    started = time.monotonic()
    cores = int(os.environ.get("NUM_CORES") or min(3, os.cpu_count() or 1))
    try:
        flow_home = check_tools()
        seconds = run_flow(flow_home, cores)
        say(f"flow done in {seconds:.0f} s")

        say("counting routing violations")
        violations = route_violations()

        say("timing the routed layout at each corner")
        timing = signoff_timing()

        say("reading the flow's power report")
        power = flow_power()
    except (FlowError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        say(f"flow failed: {error}")
        return 1

    # Print the figures
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {timing['setup']:.4f}")
    print(f"hold_slack_ns = {timing['hold']:.4f}")
    print(f"cell_count = {timing['cells']}")
    print(f"area_um2 = {timing['area']:.1f}")
    print(f"power_mw = {power:.3f}")
    print(f"flow_seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
