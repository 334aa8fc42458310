"""Closed-loop benches"""

import argparse
import json
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from benches import measure
from benches.measure import MeasureError
from model.logic import SEARCH_CODE_MAX, split_code

ROOT = Path(__file__).absolute().parent.parent.parent
PARENTS = ["dco", "divider", "detector", "pll_analog"]

# Frequency plan
F_REF = 125e6
REF_PERIOD = 1 / F_REF
N_INT, NUM, DEN = 24, 5, 48
N_RATIO = N_INT + NUM / DEN
F_TARGET = N_RATIO * F_REF
DCO_PERIOD = 1 / F_TARGET
MODULATOR_PERIOD = 2 * DEN
STEP = -600e-12

# Trim after the logic's reset, which the dco bench's tables keep
RANGE_TRIM = 2

BAND = [f"band{index}" for index in range(31)]
TRIM = [f"trim{index}" for index in range(3)]
MSB = [f"msb{index}" for index in range(63)]
LSB = [f"lsb{index}" for index in range(4)]
CODE_LINES = BAND + TRIM + MSB + LSB
P_LINES = [f"p_in{index}" for index in range(4)]

# Start of every closed-loop run
# After the logic's reset, two reference pulses load run into the retiming
# flop and release the logic's reset synchronizer. The reference then stays
# low until its first real edge.
SUPPLY_RAMP = 2e-9
KICK_TIME = 1.5e-9
RESET_RELEASE = 3e-9
WAKE_RISES = [4e-9, 6e-9]
WAKE_HIGH = 1e-9
EDGE_TIME = 30e-12

# Output delay of the co-simulated logic
# It acts as a look-ahead that spares ngspice most step truncations. The
# behavioural divider subtracts it from its own delay.
COSIM_DELAY = 300e-12
LOGIC_DELAY = 1e-9

# Settling run
SETTLE_FIRST_EDGE = 20e-9
SETTLE_OFFSET_HZ = 2e6
SETTLE_LIMIT = 10e-6
SETTLE_CYCLES = 2 * MODULATOR_PERIOD + 2

# Transistor runs
# The planning stop needs one divider edge after the reset release, which the divider
# preset places at about 12 ns, and the DCO is within about 40 ppm of its final frequency.
CYCLES_FIRST_EDGE = 13e-9
CYCLES = 10
UNPLANNED_EDGE = 1.0
PLAN_TOLERANCE = 10e-12
PLAN_MARGIN = 0.5e-9
WHOLE_LIMIT = 6e-6

# Divider runs
# The reference pulse loads run, and the first division after it is the first one measured.
DIVIDER_RELEASE = 4e-9
DIVIDER_FREQUENCIES = [2.5e9, 3.3e9]
DIVIDER_RATIO = 24
DIVIDER_STATE_TIME = 14e-9

# DCO table points
BAND_SPACING_GUESS = 65e6
DCO_SETTLE_PERIODS = 4
DCO_MEASURE_PERIODS = 4
KICK_NODE = "xcore.col1_p"


class LoopError(RuntimeError):
    """A simulation that failed or a run that cannot be judged."""


class PlanLater(LoopError):
    """No divider edge after the reset release yet, so the run must go on to a later stop."""

    def __init__(self, stop):
        super().__init__(f"no divider edge after the reset release, planning again at {stop * 1e9:.3f} ns")
        self.stop = stop


PRINTING = threading.Lock()


def report(prefix, text):
    """Print one progress line whole, also when decks run side by side."""
    with PRINTING:
        print(f"{prefix}: {text}", flush=True)


def progress(text):
    report("loop", text)


class Corner:
    """The signoff corner and the folder that every deck runs in."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise LoopError(f"environment lacks {', '.join(missing)}")
        self.folder = Path(os.environ["SIGNOFF_DIR"]).absolute()
        self.header = Path(os.environ["SIGNOFF_HEADER"]).absolute()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).absolute()
        self.name = os.environ.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise LoopError(f"{path} does not exist")
        for parent in PARENTS:
            if not (ROOT / "spice" / f"{parent}.sp").is_file():
                raise LoopError(f"spice/{parent}.sp does not exist")
        if KICK_NODE.split(".")[1] not in (ROOT / "spice" / "dco_core.sp").read_text():
            raise LoopError(f"the ring has no node {KICK_NODE} for its start-up kick")
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not spiceinit.is_file():
            raise LoopError(f"{spiceinit} does not exist")
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        self.cpu_seconds = 0.0
        self.steps = 0
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False

    def stop(self):
        """End every deck that runs and refuse new ones, after a deck of another thread failed."""
        with self.lock:
            self.stopped = True
            for process in self.running:
                os.kill(process.pid, signal.SIGTERM)

    def deck_start(self, title):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'spice' / parent}.sp" for parent in PARENTS]
        return lines + [".option method=trap", ""]

    def ngspice(self, name, lines):
        """Run one deck in batch mode and return its log, once more without KLU if it fails."""
        try:
            return self.run_deck(name, lines)
        except LoopError as error:
            if DCO_SOLVER not in lines or self.stopped:
                raise

            # KLU misses some operating points of the extracted DCO at the corners, which the
            # sparse solver finds (doc/notes/dco-extracted-operating-point.md).
            progress(f"{name}: {error}; running it again with the sparse solver")
            return self.run_deck(f"{name}_sparse", [line for line in lines if line != DCO_SOLVER])

    def run_deck(self, name, lines):
        """Run one deck in batch mode and return its log."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join(lines) + "\n.end\n")
        env = dict(os.environ, PDK="ihp-sg13g2")
        env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
        start = time.time()
        with open(log, "w") as output:
            with self.lock:
                if self.stopped:
                    raise LoopError(f"{name}: not run, because another deck failed")
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, env=env,
                                           stdout=output, stderr=subprocess.STDOUT)
                self.running.add(process)

            # Reap the deck with wait4 for its own CPU time, because RUSAGE_CHILDREN would also
            # take in the decks of other threads that end meanwhile. The exit is awaited without
            # reaping, so stop() never signals a process ID that has been reused.
            os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
            with self.lock:
                _, status, usage = os.wait4(process.pid, 0)
                returncode = os.waitstatus_to_exitcode(status)
                process.returncode = returncode
                self.running.discard(process)
                cpu = usage.ru_utime + usage.ru_stime
                self.cpu_seconds += cpu
        text = log.read_text(errors="replace")
        progress(f"{name} ran in {time.time() - start:.0f} s, {cpu:.0f} s of CPU")

        # Fail on a crash, an aborted analysis or a deck that never finished
        # The co-simulated logic cannot step back when ngspice rejects a time step, and the
        # shim reports that as a time reversal. Inputs then reach the logic late by the
        # rejected part of the step, a few ps, so these lines are counted, not failed.
        if returncode != 0:
            raise LoopError(f"{name}: ngspice exited with {returncode}, see {log}")
        reversals = 0
        for line in text.splitlines():
            if line.startswith("Error: time reversal"):
                reversals += 1
                continue
            for marker in ("Timestep too small", "simulation(s) aborted", "Error", "ERROR",
                           "cannot open", "Could not find", "impossible"):
                if marker in line:
                    raise LoopError(f"{name}: '{line.strip()[:120]}' in {log}")
            if line.startswith("dco_divider:"):
                raise LoopError(f"{name}: {line.strip()}")
            if line.startswith("accepted steps"):
                with self.lock:
                    self.steps += int(line.split()[-1])
        if reversals:
            progress(f"{name}: {reversals} time steps rejected after the logic had advanced")
        if "deck finished" not in text:
            raise LoopError(f"{name}: the deck did not finish, see {log}")
        return text

    def waveform(self, name, vectors):
        return measure.read_wrdata(self.folder / f"{name}.txt", vectors)


def control(lines):
    """Wrap analysis lines in a control section."""
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *lines, "echo deck finished", ".endc"]


def count_steps(name, vectors):
    """Control lines that report the accepted steps and write the waveforms."""
    return ["let accepted = length(time)", "echo accepted steps $&accepted",
            f"wrdata {name}.txt {' '.join(vectors)}"]


def supplies():
    return [
        "* supplies, ramped from zero so the transient starts from a clean state",
        f"vvdd vdd_rail 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
        f"vvcc vcc_rail 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vcc}})",
        "",
    ]


def code_levels(band, fine, trim=RANGE_TRIM):
    """Logic levels of every code line for a band, fine code and trim."""
    if not 0 <= band <= 31 or not 0 <= fine <= 1023 or not 0 <= trim <= 7:
        raise LoopError(f"code out of range: band {band}, fine {fine}, trim {trim}")
    levels = {}
    for index in range(31):
        levels[f"band{index}"] = int(index < band)
    for index in range(3):
        levels[f"trim{index}"] = (trim >> index) & 1
    for index in range(63):
        levels[f"msb{index}"] = int(index < fine // 16)
    for index in range(4):
        levels[f"lsb{index}"] = ((fine % 16) >> index) & 1
    return levels


def ckv_edges(wave):
    difference = wave["v(ckv_p)"] - wave["v(ckv_n)"]
    return measure.crossings(wave["time"], difference, 0.0, "rise", hysteresis=0.05)


def rising(wave, vector, vdd):
    return measure.crossings(wave["time"], wave[vector], vdd / 2, "rise", hysteresis=0.1 * vdd)


def falling(wave, vector, vdd):
    return measure.crossings(wave["time"], wave[vector], vdd / 2, "fall", hysteresis=0.1 * vdd)


# Block measurements

DCO_FIXTURE = ROOT / "benches" / "dco_fixture.inc"
DCO_SOLVER = ".option klu pivrel=0.1"


def guess_frequency(band, fine, trim=RANGE_TRIM):
    """Rough DCO frequency of a code from the fixture's guess, only to size a transient.

    The guess is for the reset trim, and a trim step adds four band units.
    """
    guess = {}
    for line in DCO_FIXTURE.read_text().splitlines():
        if line.startswith(".param guess_"):
            for item in line.split()[1:]:
                key, value = item.split("=")
                guess[key] = float(value)
    if set(guess) != {"guess_base", "guess_band", "guess_fine"}:
        raise LoopError(f"{DCO_FIXTURE} has no frequency guess")
    units = band + 4 * (trim - RANGE_TRIM)
    return guess["guess_base"] + guess["guess_band"] * units + guess["guess_fine"] * fine / 1023


def dco_deck(corner, title):
    """DCO with bias, drivers, loads and start kick of the shared fixture."""
    if not DCO_FIXTURE.is_file():
        raise LoopError(f"{DCO_FIXTURE} does not exist")
    lines = corner.deck_start(title)
    lines += [f".include {DCO_FIXTURE}", DCO_SOLVER]
    return lines


def set_codes(corner, band, fine, trim=RANGE_TRIM):
    levels = code_levels(band, fine, trim)
    return [f"alter v{line} dc = {corner.vdd * levels[line]:.4g}" for line in CODE_LINES]


def measure_dco(corner, points, name):
    """DCO frequency at each (search code, fine) point, one transient each in one session.

    A search code is split into its trim and band as the logic splits it.
    """
    lines = dco_deck(corner, f"arubang DCO frequency table, {len(points)} points")
    analysis = []
    for index, (code, fine) in enumerate(points):
        trim, band = split_code(code)
        analysis += set_codes(corner, band, fine, trim)
        period = 1 / guess_frequency(band, fine, trim)
        stop = 0.3e-9 + (DCO_SETTLE_PERIODS + DCO_MEASURE_PERIODS + 1) * period / 0.85
        step = period / 50
        analysis += [
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            *count_steps(f"{name}_{index}", ["v(ckv_p)", "v(ckv_n)"]),
            "destroy all",
        ]
    lines += control(analysis)
    corner.ngspice(name, lines)

    table = {}
    for index, point in enumerate(points):
        edges = ckv_edges(corner.waveform(f"{name}_{index}", ["v(ckv_p)", "v(ckv_n)"]))
        if len(edges) < DCO_SETTLE_PERIODS + DCO_MEASURE_PERIODS:
            raise LoopError(f"DCO at code {point[0]}, fine {point[1]} gives {len(edges)} edges")
        table[point] = measure.frequency(edges[-DCO_MEASURE_PERIODS - 1:])
    return table


def running_divider_deck(corner, ckv_lines, title):
    """Divider at ratio 24 from a ckv source, loaded by the detector, on a steady VCC."""
    lines = corner.deck_start(title)
    lines += [
        "* VCC is steady, so the bias starts at its operating point and the CML tails never",
        "* saturate. Only VDD ramps, so the CMOS latches and flops start from 0 V.",
        f"vvdd vdd_rail 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
        "vvcc vcc_rail 0 {vcc}",
        "xbias vbn vcc_rail 0 bias_ptat",
        "",
        *ckv_lines,
        "rckp ckp_s ckv_p 50",
        "rckn ckn_s ckv_n 50",
        "",
        "* reference pulse that loads run",
        f"vref ref_s 0 pulse(0 {{vdd}} {DIVIDER_RELEASE:.3g} 30p 30p 1n 1u)",
        "rref ref_s ref_clk 100",
        "",
        "* divider at ratio 24, loaded by the detector and 100 um of wire",
        "xdiv ckv_p ckv_n ref_clk 0 0 0 vdd_rail vdd_rail div_out vbn vcc_rail vdd_rail 0 divider",
        "xdet 0 div_out ref_det early vdd_rail 0 detector",
        "cwire_div_out div_out 0 17f",
    ]
    return lines


def ckv_pulse(frequency):
    """ckv at CML levels with 30 ps edges at one frequency."""
    period = 1 / frequency
    high = f"{period / 2 - 30e-12:.5g}"
    return ["* ckv at CML levels through 50 ohm with 30 ps edges",
            f"vckp ckp_s 0 pulse({{vcc-1.2}} {{vcc-0.9}} 0 30p 30p {high} {period:.5g})",
            f"vckn ckn_s 0 pulse({{vcc-0.9}} {{vcc-1.2}} 0 30p 30p {high} {period:.5g})"]


def ckv_schedule(segments, stop):
    """Swing of ckv_p above its low level, as PWL points, for (start, frequency) segments."""
    points = [(0.0, 0.0)]
    time = 0.0
    index = 0
    while time < stop:
        while index + 1 < len(segments) and time >= segments[index + 1][0]:
            index += 1
        period = 1 / segments[index][1]
        points += [(time + EDGE_TIME, 0.3), (time + period / 2, 0.3),
                   (time + period / 2 + EDGE_TIME, 0.0), (time + period, 0.0)]
        time += period
    return points


def ckv_stepped(segments, stop):
    """ckv at CML levels with 30 ps edges, changing frequency at the start of each segment."""
    points = ckv_schedule(segments, stop)
    rows = []
    for start in range(0, len(points), 8):
        rows.append("+ " + " ".join(f"{time:.6e} {value:.3g}" for time, value in points[start:start + 8]))
    negative = [row.replace(" 0.3", " -0.3") for row in rows]
    return ["* ckv at CML levels through 50 ohm with 30 ps edges, one frequency after the other",
            "vckp_low ckp_m 0 {vcc-1.2}", "vckp ckp_s ckp_m pwl(", *rows, "+ )",
            "vckn_high ckn_m 0 {vcc-0.9}", "vckn ckn_s ckn_m pwl(", *negative, "+ )"]


def divider_segments():
    """Start and frequency of each segment, and the stop time.

    Each segment runs two divisions after the release or after the frequency change.
    The first division of a later segment is measured, because its last ckv edges
    all come at the new frequency.
    """
    segments = []
    time = 0.0
    for frequency in DIVIDER_FREQUENCIES:
        segments.append((time, frequency))
        time = max(time, DIVIDER_RELEASE) + 2 * DIVIDER_RATIO / frequency
    return segments, time + 0.5e-9


def divider_runs(wave, segments, stop, vdd):
    """Period, residue and high time of div_out in each segment."""
    ckv = ckv_edges(wave)
    rises = rising(wave, "v(div_out)", vdd)
    falls = falling(wave, "v(div_out)", vdd)
    rises = rises[rises > DIVIDER_RELEASE]
    runs = []
    ends = [start for start, _ in segments[1:]] + [stop]
    for (start, frequency), end in zip(segments, ends):
        period = 1 / frequency
        inside = rises[(rises > start) & (rises < end)]
        if len(inside) < 2:
            raise LoopError(f"divider gives {len(inside)} edges at {frequency / 1e9:.2f} GHz")

        # Count within the segment, because the division across a frequency change holds
        # one more or one fewer ckv edge when the delay spans a different number of periods
        counts = measure.count_between(ckv, inside)
        if np.any(counts != DIVIDER_RATIO):
            raise LoopError(f"divider counts {counts.tolist()} at ratio {DIVIDER_RATIO}")
        residue = np.mean([(rise - ckv[ckv <= rise][-1]) % period for rise in inside])
        later = [falls[falls > rise] for rise in inside[:-1]]
        if any(len(fall) == 0 for fall in later):
            raise LoopError(f"div_out does not fall at {frequency / 1e9:.2f} GHz")
        high = np.mean([fall[0] - rise for fall, rise in zip(later, inside[:-1])])
        runs.append((period, residue, high))
    return runs


def whole_periods(wave, segments, vdd, most=8):
    """Whole ckv periods from the counted ckv edge to div_out at each of two frequencies.

    A run at one frequency gives the delay only modulo its period, and 2.5 and 3.3 GHz
    nearly repeat together every 1.2 ns. The division across the frequency change settles
    it, because each period more in the delay moves one more ckv edge of that division
    from the first frequency to the second.
    """
    if len(segments) != 2:
        raise LoopError(f"the divider delay needs two frequencies, not {len(segments)}")
    ckv = ckv_edges(wave)
    rises = rising(wave, "v(div_out)", vdd)
    rises = rises[rises > DIVIDER_RELEASE]
    change = segments[1][0]
    before, after = rises[rises < change], rises[rises > change]
    if len(before) == 0 or len(after) == 0:
        raise LoopError("no divider edges on both sides of the frequency change")
    last, first = before[-1], after[0]
    edge = np.nonzero(ckv <= last)[0][-1]
    misses = []
    for whole in range(min(most, edge + 1)):
        counted = edge - whole
        if counted + DIVIDER_RATIO >= len(ckv):
            break
        predicted = ckv[counted + DIVIDER_RATIO] + last - ckv[counted]
        misses.append((abs(predicted - first), whole))
    if not misses:
        raise LoopError("too few ckv edges after the frequency change")
    miss, whole = min(misses)
    step = abs(1 / segments[0][1] - 1 / segments[1][1])
    if miss > 0.3 * step:
        raise LoopError(f"no whole number of ckv periods fits the division across the frequency "
                        f"change (nearest {miss * 1e12:.1f} ps off)")
    counted = edge - whole + DIVIDER_RATIO
    later = np.nonzero(ckv <= first)[0][-1] - counted
    if ckv[counted] < change:
        raise LoopError("the counted ckv edge after the change comes at the first frequency")
    return whole, int(later)


def divider_delay(runs, wholes):
    """Delay at each frequency from its residue and whole periods, their mean and their spread."""
    if len(runs) != 2 or len(wholes) != 2:
        raise LoopError("the divider delay needs two runs")
    delays = [residue + whole * period for (period, residue, _), whole in zip(runs, wholes)]
    spread = abs(delays[0] - delays[1])
    if spread > 0.1 * min(run[0] for run in runs):
        raise LoopError(f"divider delays {delays} disagree")
    return float(np.mean(delays)), spread


def measure_divider(corner):
    """Delay from ckv to div_out and div_out high time, from two ckv frequencies in one run."""
    segments, stop = divider_segments()
    name = "divider"
    vectors = ["v(ckv_p)", "v(ckv_n)", "v(div_out)"]
    lines = running_divider_deck(corner, ckv_stepped(segments, stop),
                                 "arubang divider delay at " + " and ".join(
                                     f"{frequency / 1e9:.2f}" for _, frequency in segments) + " GHz")
    step = min(1 / frequency for _, frequency in segments) / 30
    lines += control([f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", *count_steps(name, vectors)])
    corner.ngspice(name, lines)
    wave = corner.waveform(name, vectors)
    runs = divider_runs(wave, segments, stop, corner.vdd)
    delay, spread = divider_delay(runs, whole_periods(wave, segments, corner.vdd))
    high = float(np.mean([run[2] for run in runs]))
    progress(f"divider delay {delay * 1e12:.0f} ps ({spread * 1e12:.1f} ps apart), "
             f"div_out high {high * 1e9:.2f} ns")
    return delay, high


def instance_paths(instances):
    """Paths of every project subcircuit instance at and below the given top instances."""
    cells = {path.stem.lower() for path in (ROOT / "spice").glob("*.sp")}
    paths = set()

    def expand(prefix, cell):
        text = (ROOT / "spice" / f"{cell}.sp").read_text().replace("\n+", " ")
        for line in text.splitlines():
            tokens = line.split(";")[0].split()
            if not tokens or not tokens[0].lower().startswith("x"):
                continue
            model = [token for token in tokens[1:] if "=" not in token][-1].lower()
            if model in cells:
                path = f"{prefix}.{tokens[0].lower()}"
                paths.add(path)
                expand(path, model)

    for name, cell in instances.items():
        paths.add(name)
        expand(name, cell)
    return paths


def circuit_nodes(state, instances):
    """Nodes of the named instances and their project subcircuits, without device-internal nodes."""
    paths = instance_paths(instances)
    return {node: value for node, value in state.items()
            if "." in node and node.rsplit(".", 1)[0] in paths}


def dco_state(corner, trim, band, fine):
    """Operating point of the bias, DCO and output buffer at a code."""
    lines = dco_deck(corner, f"arubang DCO operating point at trim {trim}, band {band}, fine code {fine}")
    lines += control([*set_codes(corner, band, fine, trim), "op", "set filetype=ascii", "write dco_state.raw"])
    corner.ngspice("dco_state", lines)
    state = measure.read_raw_state(corner.folder / "dco_state.raw")
    nodes = circuit_nodes(state, {"xbias": "bias_ptat", "xdco": "dco", "xbuf": "out_buffer"})
    for node in ("vbn", "ckv_p", "ckv_n", "clk_out_p", "clk_out_n"):
        nodes[node] = state[node]
    return nodes


def divider_state(corner):
    """State of the divider and detector 4 ns after its first division at ratio 24.

    The cycles deck then sees its divider edges at about 4 and 12 ns.
    """
    step = 1 / F_TARGET / 30
    lines = running_divider_deck(corner, ckv_pulse(F_TARGET), "arubang divider state at ratio 24")
    lines += control([f"tran {step:.4g} {DIVIDER_STATE_TIME:.4g} {DIVIDER_STATE_TIME - 0.1e-9:.4g} {step:.4g}",
                      "set filetype=ascii", "write divider_state.raw"])
    corner.ngspice("divider_state", lines)
    state = measure.read_raw_state(corner.folder / "divider_state.raw")
    nodes = circuit_nodes(state, {"xdiv": "divider", "xdet": "detector"})
    for node in ("div_out", "early"):
        nodes[node] = state[node]
    nodes["ref_clk"] = state["ref_det"]
    return nodes


def choose_preset(table, target):
    """Search code whose fine range puts the target nearest mid-scale, and the fine code there."""
    choice = None
    for code in range(SEARCH_CODE_MAX + 1):
        fines = sorted(fine for point_code, fine in table if point_code == code)
        if len(fines) < 2:
            continue
        frequencies = [table[(code, fine)] for fine in fines]
        if np.any(np.diff(frequencies) <= 0):
            raise LoopError(f"code {code} frequency does not rise with the fine code")
        if frequencies[0] <= target <= frequencies[-1]:
            fine = float(np.interp(target, frequencies, fines))
            if choice is None or abs(fine - 512) < abs(choice[1] - 512):
                choice = (code, fine)
    if choice is None:
        raise LoopError(f"no search code reaches {target / 1e9:.4f} GHz")
    return choice


def refine_preset(corner, table, name):
    """Preset search code and fine code, with the table refined by a point at the interpolated code."""
    code, fine = choose_preset(table, F_TARGET)
    point = (code, int(round(fine)))
    if point not in table:
        table.update(measure_dco(corner, [point], name))
        progress(f"code {code} at fine code {point[1]}: {table[point] / 1e9:.5f} GHz")
    return choose_preset(table, F_TARGET)


def fine_slope(table, code):
    fines = sorted(fine for point_code, fine in table if point_code == code)
    return (table[(code, fines[-1])] - table[(code, fines[0])]) / (fines[-1] - fines[0])


# Closed-loop runs

def reference_source(first_edge):
    """Wake-up pulses, then a reference clock from first_edge, through 50 ohm."""
    points = ["0 0"]
    for rise in WAKE_RISES:
        points += [f"{rise:.6g} 0", f"{rise + EDGE_TIME:.6g} {{vdd}}",
                   f"{rise + WAKE_HIGH:.6g} {{vdd}}", f"{rise + WAKE_HIGH + EDGE_TIME:.6g} 0"]
    lines = ["* reference, wake-up pulses and then the clock, through 50 ohm",
             f"vwake ref_w 0 pwl({' '.join(points)})"]
    if first_edge is None:
        lines.append("vclock ref_s ref_w 0")
    else:
        lines.append(f"vclock ref_s ref_w pulse({' '.join(clock_pulse(first_edge, '{vdd}'))})")
    return lines + ["rref ref_s ref_in 50", ""]


def clock_pulse(first_edge, high_level):
    delay = first_edge - EDGE_TIME / 2
    high = REF_PERIOD / 2 - EDGE_TIME
    return ["0", str(high_level), f"{delay:.6e}", f"{EDGE_TIME:.3g}", f"{EDGE_TIME:.3g}",
            f"{high:.6e}", f"{REF_PERIOD:.6e}"]


def reset_source():
    return ["* logic reset",
            f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.3g} 0 {RESET_RELEASE + EDGE_TIME:.3g} {{vdd}})", ""]


def run_lines(stop_time, limit, step, name, vectors, vdd):
    """Transient to a fixed time, or until the gear shift and two modulator periods after it."""
    lines = [f"save {' '.join(vectors)}"]
    if stop_time is None:
        lines += [
            f"stop when v(lock) > {vdd / 2:.4g}",
            f"tran {step:.4g} {limit:.6e} 0 {step:.4g}",
            "let last = length(time) - 1",
            "let locked = v(lock)[last]",
            f"if locked > {vdd / 2:.4g}",
            f"  let finish = time[last] + {SETTLE_CYCLES * REF_PERIOD:.6e}",
            "  delete all",
            "  stop when time > $&finish",
            "  resume",
            "end",
        ]
    else:
        lines.append(f"tran {step:.4g} {stop_time:.6e} 0 {step:.4g}")
    return lines + count_steps(name, vectors)


def wake_edges(wave, vdd):
    """Reset release of the logic (second falling edge of ref_clk) and the delay from the source to ref_clk."""
    falls = falling(wave, "v(ref_clk)", vdd)
    rises = rising(wave, "v(ref_clk)", vdd)
    if len(falls) < 2 or len(rises) < 2:
        raise LoopError("the wake-up pulses did not reach ref_clk")
    delay = rises[1] - (WAKE_RISES[1] + EDGE_TIME / 2)
    if not 0 < delay < 1e-9:
        raise LoopError(f"reference buffer delay {delay * 1e12:.0f} ps")
    return falls[1], delay


def divider_edges(wave, vdd, p_vectors, least=3):
    """div_out rising edges and the ratio of the division each one starts."""
    edges = rising(wave, "v(div_out)", vdd)
    if len(edges) < least:
        raise LoopError(f"only {len(edges)} divider edges")
    levels = [measure.sample(wave["time"], wave[name], edges - 0.3e-9) for name in p_vectors]
    ratios = 16 + measure.decode_bits(levels, vdd / 2)
    return edges, ratios


def held_divisions(edges, clear_time):
    """Divisions that run on the held modulator's ratio before its first output applies."""
    if np.any(np.abs(edges - clear_time) < 50e-12):
        raise LoopError("a divider edge coincides with the reset release")
    return 1 + int(np.sum(edges < clear_time))


def plan_first_edge(wave, vdd, p_vectors, after):
    """Source time of the first reference edge, 600 ps after the lock phase at ref_clk."""
    clear_time, buffer_delay = wake_edges(wave, vdd)
    edges, ratios = divider_edges(wave, vdd, p_vectors)
    held = held_divisions(edges, clear_time)
    phase = measure.quantization_phase(ratios - N_INT, NUM, DEN, held)
    later = np.nonzero(edges > after)[0]
    if len(later) == 0:
        raise LoopError("no divider edge after the preroll")
    index = later[0]
    lock_edge = edges[index] - DCO_PERIOD * phase[index]
    first_edge = lock_edge - STEP - buffer_delay
    progress(f"lock phase at {lock_edge * 1e9:.4f} ns, first reference edge from the source at "
             f"{first_edge * 1e9:.4f} ns ({buffer_delay * 1e12:.0f} ps to ref_clk)")
    return first_edge


def timing_errors(wave, vdd, edges, ratios, held, first_edge, count=None):
    """Reference edges and the modulator-corrected timing error at each."""
    ref_edges = rising(wave, "v(ref_clk)", vdd)
    ref_edges = ref_edges[(ref_edges > first_edge) & (ref_edges < edges[-1] + REF_PERIOD / 2)]
    if count is not None:
        if len(ref_edges) < count:
            raise LoopError(f"{len(ref_edges)} reference edges, {count} wanted")
        ref_edges = ref_edges[:count]
    phase = measure.quantization_phase(ratios[:-1] - N_INT, NUM, DEN, held)
    pairs = measure.pair_edges(ref_edges, edges, REF_PERIOD / 2)
    errors = measure.corrected_error(edges[pairs], ref_edges, phase[pairs], DCO_PERIOD)
    return ref_edges, errors, pairs


def compile_logic(corner, top, sources, parameters):
    """Compile the co-simulated logic with its reset presets."""
    command = ["iverilog", "-g2012", "-s", top, "-o", f"{top}.vvp"]
    for name, value in parameters.items():
        command += ["-P", f"{top}.{name}={value}"]
    command += [str(ROOT / source) for source in sources]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError(f"iverilog failed: {result.stderr.strip()}")


def logic_parameters(trim, band, integral):
    return {
        "RESET_N_INT": N_INT, "RESET_NUM": NUM, "RESET_DEN": DEN, "RESET_FRAC": 1,
        "RESET_BAND": band, "RESET_INTEGRAL": integral, "RESET_TRIM": trim,
        "RESET_RUNNING": 1,
    }


def shift_and_lock(wave, vdd, first_edge):
    """Times of the gear shift and of lock after the first reference edge."""
    shifts = falling(wave, "v(gear)", vdd)
    locks = rising(wave, "v(lock)", vdd)
    shifts = shifts[shifts > first_edge]
    locks = locks[locks > first_edge]
    if len(shifts) == 0 or len(locks) == 0:
        raise LoopError("the gear shift or lock is missing from the waveform")
    return shifts[0], locks[0]


def shift_frequency_error(edges, ratios, shift):
    """Frequency error over two modulator periods after the gear shift, by DCO cycle count."""
    start = np.nonzero(edges > shift)[0]
    if len(start) == 0 or start[0] + 2 * MODULATOR_PERIOD >= len(edges):
        raise LoopError("too few divider edges after the gear shift")
    start = start[0]
    stop = start + 2 * MODULATOR_PERIOD
    cycles = int(np.sum(ratios[start:stop]))
    duration = edges[stop] - edges[start]
    progress(f"{cycles} DCO cycles in {duration * 1e9:.3f} ns after the gear shift")
    return measure.ppm_error(cycles, duration, F_TARGET)


def lock_figures(wave, vdd, edges, ratios, first_edge):
    """Gear shift and lock times from the first reference edge, and the frequency error after the shift."""
    shift, lock = shift_and_lock(wave, vdd, first_edge)
    error = shift_frequency_error(edges, ratios, shift)
    return error, shift - first_edge, lock - first_edge


# Settling run

SETTLE_VECTORS = ["v(ref_clk)", "v(div_out)", "v(early)", "v(lock)", "v(gear)",
                  "v(p0)", "v(p1)", "v(p2)", "v(p3)"]
SETTLE_P = ["v(p0)", "v(p1)", "v(p2)", "v(p3)"]


def write_dco_model(corner, table, delay, high):
    """Behavioural DCO table by the logic's band, every code of the table at one trim."""
    lines = [f"delay {delay * 1e12:.4f}", f"high {high * 1e12:.4f}"]
    trims = {split_code(point[0])[0] for point in table}
    if len(trims) != 1:
        raise LoopError(f"the behavioural DCO holds one trim, and its table has {len(trims)}")
    for code in sorted({point[0] for point in table}):
        fines = sorted(fine for point_code, fine in table if point_code == code)
        pairs = " ".join(f"{fine} {table[(code, fine)]:.9e}" for fine in fines)
        lines.append(f"band {split_code(code)[1]} {len(fines)} {pairs}")
    (corner.folder / "dco_table.txt").write_text("\n".join(lines) + "\n")


def settle_deck(corner, first_edge, stop_time, name):
    """Behavioural DCO and divider with the logic and the transistor detector.

    No block of this deck takes vbn, so the bias is left out.
    """
    vdd = corner.vdd
    lines = corner.deck_start("arubang settling run, behavioural DCO and divider")
    lines += supplies() + reset_source() + reference_source(first_edge)
    lines += [
        "* detector",
        "xdet ref_in div_out ref_clk early vdd_rail 0 detector",
        "",
        "* ref_clk and div_out loads, the input inverters of the retiming flop and wire",
    ]
    for net in ("ref_clk", "div_out"):
        lines += [
            f"xnload_{net} load_{net} {net} 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u",
            f"xpload_{net} load_{net} {net} vdd_rail vdd_rail sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u",
        ]
    lines += [
        "* 150 um at 0.17 fF/um",
        "cwire_ref_clk ref_clk 0 25.5f",
        "cwire_div_out div_out 0 25.5f",
        "",
        "* logic with the behavioural DCO and divider",
        "* A single threshold keeps the bridge from passing an unknown state, which the logic takes as an edge.",
        "aadc [rst_n ref_clk early] [d_rst_n d_ref_clk d_early] adc_logic",
        f".model adc_logic adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        "alogic [d_rst_n d_ref_clk d_early] [d_lock d_gear d_p3 d_p2 d_p1 d_p0 d_div] settle_model",
        f".model settle_model d_cosim simulation=\"ivlng\" sim_args=[\"settle_cosim.vvp\"] delay={COSIM_DELAY:.3g}",
        "",
        "* div_out with 30 ps edges through the CMOS cell's output resistance",
        "adiv [d_div] [div_drive] dac_edge",
        "rdiv div_drive div_out 200",
        "",
        "* monitors",
        "amon [d_lock d_gear d_p3 d_p2 d_p1 d_p0] [lock gear p3 p2 p1 p0] dac_edge",
        f".model dac_edge dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=30p t_fall=30p)",
    ]
    lines += [f"rmon_{node} {node} 0 100k" for node in ("lock", "gear", "p3", "p2", "p1", "p0")]

    # Bound the step by the output look-ahead, as nothing in the deck oscillates
    lines += control(run_lines(stop_time, SETTLE_LIMIT, COSIM_DELAY, name, SETTLE_VECTORS, vdd))
    return lines


def settle(corner):
    # Measure the target's search code and the divider at this corner
    # The behavioural DCO holds the preset code alone, because the logic never changes band
    # in this run. The target lies within half a code step of mid-scale (about 175 fine
    # codes), and the loop moves the code by a few MHz, which keeps it between 256 and 768.
    search_code, table = find_code(corner, "dco_search")
    trim, band = split_code(search_code)
    points = [(search_code, fine) for fine in (256, 768)]
    progress(f"DCO table: code {search_code} (trim {trim}, band {band}) at fine codes 256 and 768")
    table.update(measure_dco(corner, points, "dco_table"))
    table = {point: value for point, value in table.items() if point[0] == search_code}
    fines = sorted(fine for _, fine in table)
    progress(f"code {search_code}: " + ", ".join(f"{fine} {table[(search_code, fine)] / 1e9:.4f}"
                                                 for fine in fines) + " GHz")
    search_code, fine = refine_preset(corner, table, "dco_refine")
    delay, high = measure_divider(corner)
    write_dco_model(corner, table, delay, high)

    # Preset the codes for the target, then offset
    integral = int(round(fine + SETTLE_OFFSET_HZ / fine_slope(table, search_code)))
    progress(f"preset trim {trim}, band {band}, integral {integral}, the target at {fine:.1f} plus "
             f"{SETTLE_OFFSET_HZ / 1e6:.1f} MHz")
    parameters = logic_parameters(trim, band, integral)
    parameters["COSIM_DELAY_PS"] = f"{COSIM_DELAY * 1e12:.1f}"
    parameters["LOGIC_DELAY_PS"] = f"{LOGIC_DELAY * 1e12:.1f}"
    compile_logic(corner, "settle_cosim", ["benches/behav/dco_divider.v", "benches/cosim/ctrl_cosim.sv"],
                  parameters)

    # Find the lock phase in a preroll without the reference
    vdd = corner.vdd
    preroll_end = SETTLE_FIRST_EDGE + 12e-9
    corner.ngspice("settle_preroll", settle_deck(corner, None, preroll_end, "settle_preroll"))
    wave = corner.waveform("settle_preroll", SETTLE_VECTORS)
    first_edge = plan_first_edge(wave, vdd, SETTLE_P, SETTLE_FIRST_EDGE)

    # Run until two modulator periods after the gear shift
    corner.ngspice("settle_run", settle_deck(corner, first_edge, None, "settle_run"))
    wave = corner.waveform("settle_run", SETTLE_VECTORS)
    clear_time, _ = wake_edges(wave, vdd)
    edges, ratios = divider_edges(wave, vdd, SETTLE_P)
    held = held_divisions(edges, clear_time)
    measure.check_modulator(ratios - N_INT, NUM, DEN, held)
    _, errors, _ = timing_errors(wave, vdd, edges, ratios, held, first_edge - 1e-9)
    progress("timing error at the first edges: " + " ".join(f"{value * 1e12:.0f}" for value in errors[:12]) + " ps")
    error, shift, lock = lock_figures(wave, vdd, edges, ratios, first_edge)

    print(f"freq_error_ppm = {error:.2f}")
    print(f"gear_shift_us = {shift * 1e6:.4f}")
    print(f"lock_us = {lock * 1e6:.4f}")


# Transistor runs

def initial_state(corner, trim, band, integral):
    """Node voltages of the analog top at the preset, from the operating point of the DCO
    and a divider run, with the code, program and run lines at their logic levels."""
    dco = dco_state(corner, trim, band, integral)
    divider = divider_state(corner)
    state = {}
    for source in (divider, dco):
        for node, value in source.items():
            local = node in ("ckv_p", "ckv_n", "clk_out_p", "clk_out_n", "div_out", "early", "ref_clk")
            state[node if local else f"xpll.{node}"] = value
    levels = code_levels(band, integral, trim)
    for line in CODE_LINES:
        state[line] = corner.vdd * levels[line]
    for index, line in enumerate(P_LINES):
        state[line] = corner.vdd * (((N_INT - 16) >> index) & 1)
    state["run_in"] = corner.vdd
    progress(f"{len(state)} node voltages preset, vbn {state['xpll.vbn']:.4f} V")
    return state


def cycles_deck(corner, state, limit, name, tail):
    """Every analog block on transistors, with the logic co-simulated."""
    vdd = corner.vdd
    ctrl_out = ["lock", "lol", "cal_fail", "gear", "run_in", "p_in3", "p_in2", "p_in1", "p_in0",
                "trim2", "trim1", "trim0"] + LSB[::-1] + MSB[::-1] + BAND[::-1]
    driven = ctrl_out[4:]
    lines = corner.deck_start("arubang closed loop on transistors") + [DCO_SOLVER]
    lines += [
        "* supplies",
        "vvdd vdd_rail 0 {vdd}",
        "vvcc vcc_rail 0 {vcc}",
        "",
        "* start from the preset node voltages",
        "* The whole top has no operating point of its own, and the bias and the fine DAC",
        "* reference take microseconds to settle from a supply ramp.",
    ]
    items = sorted(state.items())
    for start in range(0, len(items), 6):
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in items[start:start + 6]))
    lines += [""] + reset_source() + reference_source(UNPLANNED_EDGE)
    lines += [
        "* analog top",
        f"xpll ref_in early ref_clk div_out ckv_p ckv_n clk_out_p clk_out_n {' '.join(CODE_LINES)} "
        f"{' '.join(P_LINES)} run_in vcc_rail vdd_rail 0 pll_analog",
        "cload_p clk_out_p 0 100f",
        "cload_n clk_out_n 0 100f",
        "* 200 um of ref_clk and div_out to the logic at 0.17 fF/um",
        "cwire_ref_logic ref_clk 0 34f",
        "cwire_div_logic div_out 0 34f",
        "",
        "* start-up kick, 2 fC into a stage 1 collector in place of the ring's noise",
        f"ikick xpll.xdco.{KICK_NODE} 0 pulse(0 100u {KICK_TIME:.3g} 10p 10p 1p 1)",
        "",
        "* logic, its outputs 1 ns after its clock edges",
        "* A single threshold keeps the bridge from passing an unknown state, which the logic takes as an edge.",
        "aadc [rst_n ref_clk early div_out] [d_rst_n d_ref_clk d_early d_div] adc_logic",
        f".model adc_logic adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        f"actrl [d_rst_n d_ref_clk d_early d_div] [{' '.join('d_' + net for net in ctrl_out)}] ctrl",
        f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"ctrl_cosim.vvp\"] delay={LOGIC_DELAY:.3g}",
        f"adac [{' '.join('d_' + net for net in ctrl_out)}] [{' '.join(net + '_s' for net in ctrl_out)}] dac_edge",
        f".model dac_edge dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=30p t_fall=30p)",
        "* outputs through the logic's output resistance",
    ]
    lines += [f"rlogic_{net} {net}_s {net} 1k" for net in driven]
    lines += [f"rmon_{net} {net}_s {net} 100k" for net in ("lock", "gear")]
    lines += [f"cmon_{net} {net} 0 1f" for net in ("lock", "gear")]
    lines += control(planned_run_lines(corner, limit, name, tail))
    return lines


def planned_run_lines(corner, limit, name, tail):
    """Run to the planning time, let the planner place the reference clock, and resume.

    Without a tail the run ends ten reference cycles after the first edge. With one it
    stops at the gear shift and goes on for that many cycles.
    """
    vdd = corner.vdd
    step = DCO_PERIOD / 50
    plan = {"name": name, "vdd": vdd, "vectors": CYCLES_VECTORS, "p_vectors": CYCLES_P}
    (corner.folder / f"{name}_plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    (corner.folder / f"{name}_plan.ngs").unlink(missing_ok=True)
    lines = [
        f"save {' '.join(CYCLES_VECTORS)}",
        f"stop when time > {CYCLES_FIRST_EDGE:.6e}",
        f"tran {step:.4g} {limit:.6e} 0 {step:.4g}",
        f"wrdata {name}_start.txt {' '.join(CYCLES_VECTORS)}",
        "let planned = 0",
        f"shell {sys.executable} -m benches.loop plan {name}_plan.json",
        f"source {name}_plan.ngs",

        # Without a divider edge after the reset release, go on to just after the next one
        "if planned < 0",
        "  delete all",
        "  stop when time > $&next_stop",
        "  resume",
        f"  wrdata {name}_start.txt {' '.join(CYCLES_VECTORS)}",
        "  let planned = 0",
        f"  shell {sys.executable} -m benches.loop plan {name}_plan.json",
        f"  source {name}_plan.ngs",
        "end",
        "if planned > 0",
        "  delete all",
    ]

    # A stop set in a sourced script never fires, so the stops stay in this section
    if tail is None:
        lines += ["  stop when time > $&stop_time", "  resume"]
    else:
        lines += [
            f"  stop when v(gear) < {vdd / 2:.4g}",
            "  resume",
            "  let last = length(time) - 1",
            "  let shifted = v(gear)[last]",
            f"  if shifted < {vdd / 2:.4g}",
            f"    let finish = time[last] + {tail * REF_PERIOD:.6e}",
            "    delete all",
            "    stop when time > $&finish",
            "    resume",
            "  end",
        ]
    return lines + ["end"] + count_steps(name, CYCLES_VECTORS)


def predict_first_edge(wave, vdd, p_vectors, after):
    """First reference edge for the first divider edge after the waveform's end.

    The DCO edge that ends the division in progress is counted from the one before the
    last divider edge, and the edges still to come are extrapolated with the DCO period
    over the last 3 ns. The DCO is still settling from its preset, so this is closer than
    the whole ratio at the last period.
    """
    clear_time, buffer_delay = wake_edges(wave, vdd)
    edges, ratios = divider_edges(wave, vdd, p_vectors, least=1)
    ckv = ckv_edges(wave)
    next_edge = next_division_edge(ckv, edges[-1], ratios[-1], after - 3e-9)
    if edges[-1] < clear_time:
        raise PlanLater(next_edge + PLAN_MARGIN)
    held = held_divisions(edges, clear_time)
    phase = measure.quantization_phase(ratios - N_INT, NUM, DEN, held)
    lock_edge = next_edge - DCO_PERIOD * phase[len(edges)]
    first_edge = lock_edge - STEP - buffer_delay
    if next_edge <= wave["time"][-1] or first_edge - EDGE_TIME < wave["time"][-1]:
        raise LoopError(f"the first reference edge at {first_edge * 1e9:.4f} ns is not after "
                        f"the planning stop at {wave['time'][-1] * 1e9:.4f} ns")
    return first_edge


def next_division_edge(ckv, edge, ratio, recent):
    """Divider edge that ends a division of ratio DCO cycles started by the divider edge at edge."""
    before = np.nonzero(ckv <= edge)[0]
    if len(before) == 0:
        raise LoopError("no DCO edge before the last divider edge")
    start = before[-1]
    latest = ckv[ckv > recent]
    if len(latest) < 3:
        raise LoopError("too few DCO edges before the planning stop")
    period = 1 / measure.frequency(latest)
    end = start + int(ratio)
    if end < len(ckv):
        end_time = ckv[end]
    else:
        end_time = ckv[-1] + (end - len(ckv) + 1) * period
    return end_time + edge - ckv[start]


def plan(path):
    """Planner that the transistor deck calls at its planning stop."""
    settings = json.loads(Path(path).read_text())
    name, vdd = settings["name"], settings["vdd"]
    wave = measure.read_wrdata(f"{name}_start.txt", settings["vectors"])
    try:
        first_edge = predict_first_edge(wave, vdd, settings["p_vectors"], wave["time"][-1])
    except PlanLater as later:
        print(f"loop: {later}", flush=True)
        Path(f"{name}_plan.ngs").write_text("\n".join([
            "*ng_script", f"let next_stop = {later.stop:.6e}", "let planned = -1"]) + "\n")
        return
    lines = [
        "*ng_script",
        f"* first_edge {first_edge:.6e}",
        f"alter @vclock[pulse] = [ {' '.join(clock_pulse(first_edge, f'{vdd:.4g}'))} ]",
        f"let stop_time = {first_edge + CYCLES * REF_PERIOD + 1.5e-9:.6e}",
        "let planned = 1",
    ]
    Path(f"{name}_plan.ngs").write_text("\n".join(lines) + "\n")


def planned_edge(corner, name):
    for line in (corner.folder / f"{name}_plan.ngs").read_text().splitlines():
        if line.startswith("* first_edge "):
            return float(line.split()[2])
    raise LoopError(f"{name}_plan.ngs holds no first edge")


CYCLES_VECTORS = ["v(ref_clk)", "v(div_out)", "v(ckv_p)", "v(ckv_n)", "v(lock)", "v(gear)",
                  "v(p_in0)", "v(p_in1)", "v(p_in2)", "v(p_in3)"]
CYCLES_P = ["v(p_in0)", "v(p_in1)", "v(p_in2)", "v(p_in3)"]


def guess_code(target):
    """Search code whose mid-scale frequency by the fixture's guess is nearest the target."""
    def guess(code):
        trim, band = split_code(code)
        return guess_frequency(band, 512, trim)

    return min(range(SEARCH_CODE_MAX + 1), key=lambda code: abs(guess(code) - target))


def find_code(corner, prefix):
    """Search code whose mid-scale frequency is nearest the target, by a secant search at fine code 512."""
    measured = {}
    top = SEARCH_CODE_MAX

    def frequency(code):
        if code not in measured:
            point = (code, 512)
            measured[code] = measure_dco(corner, [point], f"{prefix}_{code}")[point]
            trim, band = split_code(code)
            progress(f"code {code} (trim {trim}, band {band}) at fine code 512: {measured[code] / 1e9:.4f} GHz")
        return measured[code]

    # Close in on the first code at or above the target from both sides
    below, above, code = -1, top + 1, guess_code(F_TARGET)
    while True:
        if frequency(code) < F_TARGET:
            below = code
        else:
            above = code
        if above - below == 1:
            break
        nearest = sorted(measured, key=lambda number: abs(measured[number] - F_TARGET))
        spacing = BAND_SPACING_GUESS
        if len(nearest) >= 2:
            slope = (measured[nearest[0]] - measured[nearest[1]]) / (nearest[0] - nearest[1])
            spacing = slope if slope > 0 else spacing
        step = round((F_TARGET - measured[nearest[0]]) / spacing)
        code = min(max(nearest[0] + step, below + 1), above - 1)
    low = min(above, top)
    candidates = [number for number in (low - 1, low) if number >= 0]
    code = min(candidates, key=lambda number: abs(frequency(number) - F_TARGET))
    return code, {(number, 512): value for number, value in measured.items()}


def transistor_preset(corner):
    """Trim, band and integral code for the target from a short DCO measurement."""
    search_code, table = find_code(corner, "dco_search")

    # Interpolate between mid-scale and the end of the fine range on the target's side
    end = 1023 if table[(search_code, 512)] < F_TARGET else 0
    table.update(measure_dco(corner, [(search_code, end)], "dco_band"))
    code_table = {point: value for point, value in table.items() if point[0] == search_code}
    search_code, fine = choose_preset(code_table, F_TARGET)
    trim, band = split_code(search_code)
    integral = int(round(fine))
    slope = fine_slope(code_table, search_code)
    progress(f"preset code {search_code} (trim {trim}, band {band}), integral {integral}, "
             f"{slope / 1e3:.0f} kHz a fine code")
    return trim, band, integral, model_start(table, search_code, integral, slope)


def model_start(table, search_code, integral, slope):
    """The loop model's start for the same step: the preset code's fine line and code spacing."""
    mids = sorted((number, value) for (number, fine), value in table.items() if fine == 512)
    if len(mids) < 2:
        raise LoopError("the DCO search measured fewer than two codes")
    spacing = (mids[-1][1] - mids[0][1]) / (mids[-1][0] - mids[0][0])
    if spacing <= 0 or slope <= 0:
        raise LoopError("the DCO frequency does not rise with the search code and fine code")
    trim, band = split_code(search_code)
    f_hz = table[(search_code, 512)] + slope * (integral - 512)
    return {"trim": trim, "band": band, "integral": integral, "f_hz": f_hz, "slope_hz": slope,
            "code_spacing_hz": spacing, "step_s": STEP}


def model_settling(start):
    """Settling time of the same 600 ps step in the loop model, from the cycles bench's start.

    The transistor run is noiseless, so the model runs without noise. The divider delay
    moves every divider edge alike and the run starts with a divider edge on the reference,
    so 1 ns stands in for it (0.3 and 1.2 ns gave 34.98 and 35.03 ns at typ). The fine-step
    lag is left at zero, because the decisions stay one-signed from 90% to 50% of the step
    (the model bench's lags at typ gave 34.78 against 35.02 ns). Codes other than the preset
    one are its fine line moved by the measured code spacing, and the step never nudges
    the band.
    """
    from model import run

    fines = np.arange(1024)
    line = start["f_hz"] + start["slope_hz"] * (fines - start["integral"])
    own = 4 * start["trim"] + start["band"]
    codes = {}
    for number in range(SEARCH_CODE_MAX + 1):
        shifted = line + (number - own) * start["code_spacing_hz"]
        codes[str(number)] = [[0, float(shifted[0])], [1023, float(shifted[-1])]]
    params = {
        "corner": os.environ.get("SIGNOFF_CORNER", "typ"), "f_ref_hz": F_REF, "codes": codes,
        "dac_tau_up_s": 0.0, "dac_tau_down_s": 0.0, "divider_delay_s": 1e-9,
        "release_error_cycles": 0.0, "detector_offset_s": 0.0, "detector_noise_s": 0.0,
        "ref_jitter_s": 0.0,
        "noise": {"f_osc_hz": F_TARGET, "dco_thermal_c2": 0.0, "dco_flicker_c3": 0.0,
                  "current_thermal_c2": 0.0, "current_flicker_c3": 0.0},
    }
    return run.step_settling(params, {key: start[key] for key in
                                      ("trim", "band", "integral", "f_hz", "slope_hz", "step_s")})


def transistor_run(corner, mode, tail=None):
    trim, band, integral, start = transistor_preset(corner)
    state = initial_state(corner, trim, band, integral)
    compile_logic(corner, "ctrl_cosim", ["benches/cosim/ctrl_cosim.sv"], logic_parameters(trim, band, integral))
    vdd = corner.vdd

    # Plan the first reference edge at a stop and resume in the same session
    if mode == "cycles":
        limit = CYCLES_FIRST_EDGE + (CYCLES + 3) * REF_PERIOD
    else:
        limit = WHOLE_LIMIT
        tail = SETTLE_CYCLES if tail is None else tail
    name = f"{mode}_run"
    corner.ngspice(name, cycles_deck(corner, state, limit, name, tail))
    wave = corner.waveform(name, CYCLES_VECTORS)
    first_edge = planned_edge(corner, name)

    # Check the plan against the divider edge that the run went on to make
    ckv = ckv_edges(wave)
    early = ckv[(ckv > CYCLES_FIRST_EDGE - 5e-9) & (ckv < first_edge)]
    progress(f"DCO at {measure.frequency(early) / 1e9:.5f} GHz before the reference starts, "
             f"{(measure.frequency(early) / F_TARGET - 1) * 1e6:.0f} ppm from the target")
    check = plan_first_edge(wave, vdd, CYCLES_P, first_edge - REF_PERIOD / 4)
    progress(f"planned first edge {(first_edge - check) * 1e12:.2f} ps from that of the divider edge")
    if abs(first_edge - check) > PLAN_TOLERANCE:
        raise LoopError(f"the planned first edge is {(first_edge - check) * 1e12:.1f} ps off")
    transistor_figures(corner, mode, wave, first_edge, tail, start)


def transistor_figures(corner, mode, wave, first_edge, tail, start):
    vdd = corner.vdd
    clear_time, _ = wake_edges(wave, vdd)
    edges, ratios = divider_edges(wave, vdd, CYCLES_P)
    held = held_divisions(edges, clear_time)
    measure.check_modulator(ratios - N_INT, NUM, DEN, held)
    ref_edges, errors, pairs = timing_errors(wave, vdd, edges, ratios, held, first_edge - 1e-9,
                                             CYCLES + 1 if mode == "cycles" else None)
    progress("timing error: " + " ".join(f"{value * 1e12:.0f}" for value in errors[:CYCLES + 1]) + " ps")

    # Count DCO cycles in the divisions of the ten cycles
    first, last = pairs[0], pairs[CYCLES]
    counts = measure.count_between(ckv_edges(wave), edges[first:last + 1])
    wanted = ratios[first:last]
    progress(f"DCO cycles {counts.tolist()} against ratios {wanted.tolist()}")
    settling = measure.settling_time(ref_edges, errors, STEP)
    figures = {
        "count_errors": f"{int(np.sum(counts != wanted))}",
        "correction_pct": f"{100 * measure.correction_share(errors, STEP, CYCLES):.1f}",
        "settling_ns": f"{settling * 1e9:.2f}",
    }

    # Compare the model's settling of the same step
    if mode == "cycles":
        modelled = model_settling(start)
        progress(f"model settling {modelled * 1e9:.2f} ns against {settling * 1e9:.2f} ns on transistors")
        figures["model_settling_ns"] = f"{modelled * 1e9:.2f}"
        figures["settling_error_pct"] = f"{100 * abs(modelled - settling) / settling:.1f}"

    # Measure the tail after the gear shift
    if mode == "whole":
        shift, lock = shift_and_lock(wave, vdd, first_edge)
        after = errors[ref_edges > shift]
        if len(after) < tail // 2:
            raise LoopError(f"only {len(after)} reference edges after the gear shift")
        progress("corrected timing error after the shift: "
                 + " ".join(f"{value * 1e12:.0f}" for value in after) + " ps")
        np.savetxt(corner.folder / "timing_error.txt", np.column_stack([ref_edges, errors]),
                   header="ref_edge_s error_s")
        figures["tail_error_mean_ps"] = f"{np.mean(after) * 1e12:.1f}"
        figures["tail_error_pp_ps"] = f"{np.ptp(after) * 1e12:.1f}"
        if tail >= SETTLE_CYCLES:
            figures["freq_error_ppm"] = f"{shift_frequency_error(edges, ratios, shift):.2f}"
        figures["gear_shift_us"] = f"{(shift - first_edge) * 1e6:.4f}"
        figures["lock_us"] = f"{(lock - first_edge) * 1e6:.4f}"
        figures["steps"] = f"{corner.steps}"
        figures["cpu_s"] = f"{corner.cpu_seconds:.0f}"

    for key, value in figures.items():
        print(f"{key} = {value}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("settle", help="settling run with the behavioural DCO and divider")
    modes.add_parser("cycles", help="ten reference cycles on transistors")
    whole = modes.add_parser("whole", help="whole transistor loop to the gear shift and after")
    whole.add_argument("--tail", type=int, metavar="CYCLES",
                       help=f"reference cycles to run after the gear shift (default {SETTLE_CYCLES})")
    planner = modes.add_parser("plan", help="plan the first reference edge (called by ngspice)")
    planner.add_argument("settings")
    options = parser.parse_args(argv[1:])
    if options.mode == "whole" and options.tail is not None and options.tail < 2:
        parser.error("--tail needs at least 2 cycles")

    # The planner runs inside ngspice, which stops on an error line in its log
    if options.mode == "plan":
        try:
            plan(options.settings)
        except (LoopError, MeasureError, OSError, ValueError, KeyError) as error:
            print(f"Error: planning failed: {error}", flush=True)
            return 1
        return 0

    try:
        corner = Corner()
        progress(f"{options.mode} at corner {corner.name}, vdd {corner.vdd} V, vcc {corner.vcc} V")
        if options.mode == "settle":
            settle(corner)
        else:
            transistor_run(corner, options.mode, getattr(options, "tail", None))
        progress(f"{corner.cpu_seconds:.0f} s of simulation CPU, {corner.steps} steps")
    except (LoopError, MeasureError) as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
