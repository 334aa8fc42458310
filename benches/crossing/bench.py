"""Crossing bench"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches.crossing import deck as crossing_deck
from benches.crossing import netlist, stress
from benches.crossing.netlist import NetlistError
from benches.measure import MeasureError

ROOT = Path(__file__).absolute().parent.parent.parent
PARENTS = ["dco", "divider", "detector"]

# Solvers in the order tried
# KLU with pivrel=0.1 misses the operating point at code 0 that pivrel=0.01 finds, and
# KLU misses some operating points of the extracted DCO that the sparse solver finds
# (doc/notes/dco-extracted-operating-point.md).
SOLVERS = [".option klu pivrel=0.01", ".option klu pivrel=0.1", None]
FAILURES = ("Timestep too small", "simulation(s) aborted", "Error", "ERROR", "cannot open",
            "Could not find", "impossible", "no such vector", "not found")
RUSAGE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


class BenchError(RuntimeError):
    """A simulation that failed or a run that cannot be judged."""


def progress(text):
    print(f"crossing: {text}", flush=True)


class Run:
    """Folder, corner supplies and CPU of the bench's ngspice runs."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"environment lacks {', '.join(missing)}")
        self.folder = Path(os.environ["SIGNOFF_DIR"]).absolute()
        self.header = Path(os.environ["SIGNOFF_HEADER"]).absolute()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).absolute()
        self.parents = [ROOT / "spice" / f"{parent}.sp" for parent in PARENTS]
        self.name = os.environ.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        for path in [self.header, self.netlist] + self.parents:
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not spiceinit.is_file():
            raise BenchError(f"{spiceinit} does not exist")
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        self.cpu_seconds = 0.0

    def ngspice(self, name, lines):
        """Run one deck in batch mode, return its log and fail on any sign of a failed run."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join(lines) + "\n")
        start = time.time()
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                       env=dict(os.environ, PDK="ihp-sg13g2"),
                                       stdout=output, stderr=subprocess.STDOUT)

            # Reap the deck with wait4 for its own CPU time
            _, status, usage = os.wait4(process.pid, 0)
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu_seconds += cpu
        text = log.read_text(errors="replace")
        found = RUSAGE.findall(text)
        analysis = f"{float(found[-1]):.1f} s" if found else "none"
        progress(f"{name} ran in {time.time() - start:.0f} s, {cpu:.1f} s of CPU (ngspice analysis time {analysis})")
        returncode = os.waitstatus_to_exitcode(status)
        failures = [line.strip() for line in text.splitlines() if any(marker in line for marker in FAILURES)]
        if returncode != 0:
            reason = f" after '{failures[0][-160:]}'" if failures else ""
            raise BenchError(f"{name}: ngspice exited with {returncode}{reason}, see {log}")
        if failures:
            raise BenchError(f"{name}: '{failures[0][:160]}' in {log}")
        if "deck finished" not in text:
            raise BenchError(f"{name}: the deck did not finish, see {log}")
        return text


def simulate(run, name, lines_for):
    """Run a deck with each solver in turn until one runs through."""
    raw = run.folder / f"{name}.raw"
    for attempt, solver in enumerate(SOLVERS):
        raw.unlink(missing_ok=True)
        try:
            run.ngspice(name if attempt == 0 else f"{name}_{attempt}", lines_for(solver, raw.name))
            return stress.read_raw(raw)
        except BenchError as error:
            if attempt == len(SOLVERS) - 1:
                raise
            progress(f"{error}; running the deck again with {SOLVERS[attempt + 1] or 'the sparse solver'}")


def windows(wave, segments):
    """Settled read window of each code point, and the first point's ring start."""
    time_axis = wave["time"]
    difference = stress.node(wave, "ckv_p") - stress.node(wave, "ckv_n")
    if time_axis[0] != 0 or time_axis[-1] < segments[-1].stop * (1 - 1e-6):
        raise MeasureError(f"the transient runs from {time_axis[0]:.4g} to {time_axis[-1]:.4g} s, "
                           f"not from 0 to {segments[-1].stop:.4g} s")
    spans = []
    for number, segment in enumerate(segments):
        start = segment.start + segment.settle
        if number == 0:
            inside = time_axis <= segment.stop
            try:
                started = stress.ring_start(time_axis[inside], difference[inside])
                progress(f"{crossing_deck.describe(segment.point)}: the ring reaches {stress.START_LEVEL} V "
                         f"at {started * 1e9:.3f} ns")
                start = min(started + crossing_deck.START_SETTLE, segment.stop)
            except MeasureError as error:
                progress(f"{crossing_deck.describe(segment.point)}: {error}")
        spans.append((start, segment.stop))
    return spans


def judge(wave, devices, segments, step):
    """Frequencies and the worst device voltages at the operating point and each read window."""
    stress.check_nodes(wave, devices)
    npn = netlist.npn_devices(devices)
    mos = netlist.mos_devices(devices)
    groups = [("vce_max_v", npn, stress.worst_vce), ("mos_max_v", mos, stress.worst_mos)]
    hv = netlist.hv_mos_devices(devices)
    if hv:
        groups.append(("hv_mos_max_v", hv, stress.worst_mos))
    spans = windows(wave, segments)
    time_axis = wave["time"]

    # Read every code point
    frequencies = {}
    places = [(f"the operating point at {crossing_deck.describe(segments[0].point)}", time_axis == 0)]
    for segment, (start, stop) in zip(segments, spans):
        label = crossing_deck.describe(segment.point)
        try:
            value, halves, window = stress.read_frequency(time_axis, stress.node(wave, "ckv_p"),
                                                          stress.node(wave, "ckv_n"), start, stop,
                                                          crossing_deck.PERIODS)
            frequencies[segment.point] = value
            progress(f"{label}: {value / 1e9:.5f} GHz over {crossing_deck.PERIODS} periods from "
                     f"{window[0] * 1e9:.3f} ns at {1 / (value * step):.0f} steps a period, "
                     f"halves differ by {halves:.3f}%")
        except MeasureError as error:
            progress(f"{label}: no frequency, {error}")
        places.append((label, (time_axis >= start) & (time_axis <= stop)))

    # Find the worst devices at each place
    # The blocks on the ramped VDD count only once it has settled.
    settled = time_axis >= crossing_deck.CMOS_SETTLE
    worst = []
    for label, mask in places:
        for figure, group, measure in groups:
            steady = [device for device in group if device.block not in crossing_deck.RAMPED_BLOCKS]
            ramped = [device for device in group if device.block in crossing_deck.RAMPED_BLOCKS]
            found = measure(steady, wave, mask)
            if ramped and np.any(mask & settled):
                late = measure(ramped, wave, mask & settled)
                found = late if late.value > found.value else found
            progress(f"{label}: {figure} {found.value:.4f} V across {found.pair} of {found.device} "
                     f"at {found.time * 1e9:.3f} ns")
            worst.append((figure, found, label))
    return frequencies, worst


def measure_crossing(run):
    sources = [run.netlist] + run.parents
    subckts, _, globals_ = netlist.read_files(sources)
    checked, _, _ = crossing_deck.top_instances(subckts)
    devices = netlist.flatten(subckts, checked, globals_)
    npn = netlist.npn_devices(devices)
    mos = netlist.mos_devices(devices) + netlist.hv_mos_devices(devices)
    nodes = {"ckv_p", "ckv_n"} | {pin for device in devices for pin in device.pins.values()}
    blocks = ", ".join(f"{instance.name} ({instance.model})" for instance in checked)
    progress(f"corner {run.name}: {len(npn)} npn and {len(mos)} MOS devices in {blocks}, "
             f"{len(nodes)} nodes saved")

    frequencies = {}
    worst = {}
    for name, points in crossing_deck.DECKS.items():
        segments = crossing_deck.schedule(points)
        step = crossing_deck.time_step(segments)
        for segment in segments:
            progress(f"{name}: {crossing_deck.describe(segment.point)} from {segment.start * 1e9:.3f} to "
                     f"{segment.stop * 1e9:.3f} ns, guess {segment.guess / 1e9:.3f} GHz, step {step * 1e12:.3g} ps")

        def lines_for(solver, raw, segments=segments):
            lines, _ = crossing_deck.deck(run.header, sources, subckts, nodes, run.vdd, solver, raw, segments)
            return lines

        wave = simulate(run, name, lines_for)
        found, places = judge(wave, devices, segments, step)
        frequencies.update(found)
        for figure, value, label in places:
            if figure not in worst or value.value > worst[figure][0].value:
                worst[figure] = (value, label)
    return frequencies, worst


def main():
    start = time.process_time()
    run = None
    try:
        run = Run()
        frequencies, worst = measure_crossing(run)
    except (BenchError, NetlistError, MeasureError) as error:
        print(f"crossing: FAILED: {error}", file=sys.stderr)
        return 1
    finally:
        # Print the CPU record, also after a failure
        if run is not None:
            print(f"{run.cpu_seconds:.1f} s of simulation CPU, {time.process_time() - start:.1f} s in Python")

    # Print the figures and what sets them
    for figure, point in (("f_low_ghz", crossing_deck.LOW_POINT), ("f_high_ghz", crossing_deck.HIGH_POINT)):
        if point in frequencies:
            print(f"{figure} = {frequencies[point] / 1e9:.6g}")
        else:
            print(f"crossing: {figure} has no value, the ring gives no frequency at "
                  f"{crossing_deck.describe(point)}")
    for figure, (found, label) in worst.items():
        print(f"crossing: {figure} is set by {found.device} ({found.block}), {found.pair} "
              f"at {label}, {found.time * 1e9:.3f} ns")
        print(f"{figure} = {found.value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
