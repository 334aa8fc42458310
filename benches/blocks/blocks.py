"""Block measurements for the loop model"""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from benches import measure
from benches.loop import loop
from benches.loop.loop import CODE_LINES, LoopError, control, count_steps, set_codes
from benches.measure import MeasureError
from model.logic import SEARCH_CODE_MAX, split_code

F_REF = loop.F_REF
F_INTEGER = 24 * F_REF
F_FRACTIONAL = loop.F_TARGET

# DCO tables
TABLE_CODES = [0, 512, 1023]
CALIBRATION_CODES = [(0, 0), (10, 512), (20, 512), (30, 512), (40, 512), (50, 512), (59, 1023)]
# Search codes read once more at other trims, as (search code, trim), at mid-scale
SAME_CODE_TRIMS = [(16, 2), (16, 4), (30, 2), (44, 4)]
STEPS_PER_PERIOD = 50
TABLE_PERIODS = 9
ROUGH_PERIODS = 6
SWEEP_STEP = 0.25
CURRENT_AGREEMENT = 1e-4
# Currents this close are one point of the frequency map: 1e-6 of 3 mA is 3 nA, under the 20 nA of a fine LSB
SAME_CURRENT = 1e-6
SENSE_NODE = "xdco.xcore.mirror_gate"
SENSE_CURRENT = 10e-6

# Fine-code step through the drivers
PROPORTIONAL_STEP = 110
STEP_START = 4e-9
STEP_HOLD = 10e-9
STEP_WINDOW = 2e-9
CODE_EDGE = 30e-12

# Impulse sensitivity
KICK_NODE = "xdco.xcore.col1_p"
KICKS = 20
KICK_SPACING = 2 + 9 / 20
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 10e-12
KICK_SETTLE_PERIODS = 6
BIAS_POINTS = 12
COLLECTOR_NODES = 6
STAGE_INPUTS = ["out1_p", "out1_n", "out2_p", "out2_n", "out3_p", "out3_n"]

# Noise sweeps
NOISE_START = 100.0
NOISE_STOP = 10e9
NOISE_PER_DECADE = 5
FIT_TOP = 300e6

# Detector
DETECTOR_SPAN = 60e-12
BISECTIONS = 9
DIV_EDGE = 40e-12


def progress(text):
    loop.report("blocks", text)


# Waveform arithmetic

def phase_at(edges, instants):
    """Oscillator phase in cycles at each instant, linear between same-direction edges."""
    edges = np.asarray(edges, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("phase needs two or more increasing edges")
    if len(instants) and (instants.min() < edges[0] or instants.max() > edges[-1]):
        raise MeasureError("phase instant outside the edges")
    return np.interp(instants, edges, np.arange(len(edges), dtype=float))


def frequency_between(edges, start, stop):
    """Mean frequency from the edges inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} edges between {start:g} s and {stop:g} s")
    return measure.frequency(inside)


def step_tau(edges, step_time, settled_from, settled_to, f_before, f_after):
    """Lag of a frequency step, the phase that it lost against an instant step over the frequency change.

    Cycles counted from step_time to settled_from are compared with f_after times
    that interval. For first-order settling the lag is the time constant plus any
    pure delay. A negative lag means that the frequency overshot and the ring
    gained phase on an instant step.
    """
    if settled_from <= step_time:
        raise MeasureError("the settled window must start after the step")
    change = f_after - f_before
    if abs(change) < 1e-6 * abs(f_after):
        raise MeasureError("the step does not change the frequency")
    edges = np.asarray(edges, dtype=float)
    before = edges[edges <= step_time]
    if len(before) == 0:
        raise MeasureError("no edge before the step")
    if abs(frequency_between(edges, settled_from, settled_to) - f_after) > 0.5 * abs(change):
        raise MeasureError("the settled window does not run at the final frequency")

    # Phase at the step from the last edge before it, because the next one is already moving
    start = (len(before) - 1) + (step_time - before[-1]) * f_before
    stop = phase_at(edges, [settled_from])[0]
    deficit = f_after * (settled_from - step_time) - (stop - start)
    lag = deficit / change
    if abs(lag) > settled_from - step_time:
        raise MeasureError(f"step lag {lag:g} s is longer than its window")
    return lag


def kick_response(reference_edges, kicked_edges, kick_times, charge):
    """Phase of each kick in the cycle and the phase shift that it caused per coulomb.

    The kicked run follows the reference until its first kick. The edge shift
    just before each kick, less the shift just before the one before it, is that
    kick's effect. Phase is counted from a reference edge, and an earlier edge
    is a positive phase shift.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if charge == 0:
        raise MeasureError("the kick charge must not be zero")
    if len(kick_times) < 2 or np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kicks must be two or more increasing times")
    count = min(len(reference_edges), len(kicked_edges))
    if count < 4:
        raise MeasureError("too few edges for the kick response")
    reference_edges = reference_edges[:count]
    shifts = kicked_edges[:count] - reference_edges
    period = float(np.median(np.diff(reference_edges)))
    if np.any(np.abs(shifts) > 0.25 * period):
        raise MeasureError("a kick moved an edge by more than a quarter period")

    # Shift settled before each kick and after the last one
    marks = list(kick_times[1:]) + [reference_edges[-1] + period / 2]
    settled = [0.0]
    for mark in marks:
        before = np.nonzero(reference_edges < mark - 0.1 * period)[0]
        if len(before) < 2:
            raise MeasureError("no edges between two kicks")
        settled.append(float(np.mean(shifts[before[-2:]])))
    if np.any(np.abs(shifts[reference_edges < kick_times[0]]) > 1e-14):
        raise MeasureError("the runs differ before the first kick")

    phases, sensitivity = [], []
    for index, time in enumerate(kick_times):
        earlier = reference_edges[reference_edges <= time]
        if len(earlier) == 0:
            raise MeasureError("a kick comes before the first edge")
        phases.append(((time - earlier[-1]) / period) % 1.0)
        shift = settled[index + 1] - settled[index]
        sensitivity.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(sensitivity)


def fit_white_flicker(frequencies, density):
    """White and flicker parts A and B of a power density A + B / f, fitted in relative error."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or len(frequencies) < 4:
        raise MeasureError("the fit needs four or more points")
    if np.any(frequencies <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("frequencies and densities must be positive and finite")
    inside = frequencies <= FIT_TOP
    if np.sum(inside) < 4:
        raise MeasureError("too few points under the top of the white band")
    matrix = np.column_stack([np.ones(np.sum(inside)), 1 / frequencies[inside]]) / density[inside, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(np.sum(inside)), rcond=None)
    if white <= 0:
        raise MeasureError(f"white part {white:g} is not positive")
    if flicker < 0:
        raise MeasureError(f"flicker part {flicker:g} is negative")
    return float(white), float(flicker)


def periodic_interp(phases, values, at):
    """Linear interpolation of a quantity over one cycle, wrapping at 1."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases, values, period=1.0)


def ring_phase_noise(kick_phases, sensitivity, bias_phases, white, flicker, nodes):
    """c2 and c3 of S_phi(f) = c2 / f^2 + c3 / f^3 for equal, uncorrelated collector nodes.

    Thermal noise adds as the cycle mean of h^2 A, flicker as the square of the
    cycle mean of h sqrt(B), with h in rad/C and A, B of the node's noise current.
    """
    kick_phases = np.asarray(kick_phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if kick_phases.shape != sensitivity.shape or len(kick_phases) < 8:
        raise MeasureError("the sensitivity needs eight or more phases")
    if len(bias_phases) != len(white) or len(white) != len(flicker) or len(white) < 4:
        raise MeasureError("bias points and their noise differ in number")
    if nodes < 1:
        raise MeasureError("at least one node")
    grid = (np.arange(96) + 0.5) / 96
    h = periodic_interp(kick_phases, sensitivity, grid)
    white_grid = periodic_interp(bias_phases, white, grid)
    flicker_grid = periodic_interp(bias_phases, flicker, grid)
    c2 = nodes * float(np.mean(h ** 2 * white_grid)) / (4 * math.pi ** 2)
    c3 = nodes * float(np.mean(h * np.sqrt(flicker_grid))) ** 2 / (4 * math.pi ** 2)
    return c2, c3


def switching_point(offsets, decisions):
    """Offset where decisions turn from early (True) to late, midway between the nearest runs."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if offsets.shape != decisions.shape or len(offsets) < 2:
        raise MeasureError("offsets and decisions differ or are too few")
    early = offsets[decisions]
    late = offsets[~decisions]
    if len(early) == 0 or len(late) == 0:
        raise MeasureError("the sweep does not cross the switching point")
    if early.max() >= late.min():
        raise MeasureError("an early decision lies later than a late one")
    return float((early.max() + late.min()) / 2)


def crossing_slope(time, value, level):
    """Slope at the first rising crossing of level, from the samples either side."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    if len(above) == 0:
        raise MeasureError("no rising crossing")
    index = above[0]
    low, high = max(index - 1, 0), min(index + 2, len(time) - 1)
    return float((value[high] - value[low]) / (time[high] - time[low]))


def read_columns(path, names):
    """Columns of an ngspice wrdata file whose first column is not time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path}: too few lines")
    header = [word.lower() for word in lines[0].split()]
    if header != [name.lower() for name in names]:
        raise MeasureError(f"{path}: header {header} is not {names}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: garbled rows")
    return {name: data[:, index] for index, name in enumerate(names)}


def printed_values(text, name):
    """Every value that ngspice printed as 'name = value', in order."""
    values = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "=":
            try:
                values.append(float(fields[2]))
            except ValueError:
                raise MeasureError(f"garbled value in {line!r}") from None
    return values


# DCO decks

def noise_deck(corner, title):
    """DCO fixture without KLU, which breaks .noise."""
    if not loop.DCO_FIXTURE.is_file():
        raise LoopError(f"{loop.DCO_FIXTURE} does not exist")
    return corner.deck_start(title) + [
        f".include {loop.DCO_FIXTURE}", f"isense {SENSE_NODE} 0 dc 0 ac 1",
        "* Newton from zero never reaches these operating points at any corner, and the",
        "* failed iterations cost the sparse solver more than the gmin stepping after them.",
        ".option noopiter"]


def code_point(search_code, fine):
    """Table point (trim, band, fine) of a search code split as the logic splits it."""
    return (*split_code(search_code), fine)


def search_code(point):
    trim, band, _ = point
    return 4 * trim + band


def point_name(point):
    trim, band, fine = point
    return f"code {search_code(point)} (trim {trim}, band {band}), fine {fine}"


CALIBRATION = [code_point(code, fine) for code, fine in CALIBRATION_CODES]


def table_order():
    """Table points of every search code, each next to the one before it in its code or fine code."""
    points = []
    for code in range(SEARCH_CODE_MAX + 1):
        fines = TABLE_CODES if code % 2 == 0 else TABLE_CODES[::-1]
        points += [code_point(code, fine) for fine in fines]
    return points


def same_code_points():
    """Mid-scale points of a few search codes at a trim other than their own split."""
    points = []
    for code, trim in SAME_CODE_TRIMS:
        if split_code(code)[0] == trim or not 0 <= code - 4 * trim <= 31:
            raise LoopError(f"code {code} at trim {trim} is not a second split of that code")
        points.append((trim, code - 4 * trim, 512))
    return points


def point_levels(point):
    """Code line levels of a (trim, band, fine) point, or of a (band, fine) point at the reset trim."""
    if len(point) == 3:
        trim, band, fine = point
        return loop.code_levels(band, fine, trim)
    return loop.code_levels(*point)


def index_drivers(corner, points):
    """Fixture lines with every code driver following the point index on code_index.

    Each driver ramps linearly from one point's level to the next one's, so that a
    dc sweep of the index walks through the points and starts every one from the
    solution before it.
    """
    return level_drivers(corner, [point_levels(point) for point in points])


def level_drivers(corner, levels):
    """Fixture lines whose code drivers step through the given code levels on code_index."""
    last = len(levels) - 1
    replaced = {}
    for line in CODE_LINES:
        corners = [(0, levels[0][line])]
        for index in range(1, len(levels)):
            if levels[index][line] != levels[index - 1][line]:
                corners += [(index - 1, levels[index - 1][line]), (index, levels[index][line])]
        corners.append((max(last, 1), levels[-1][line]))
        knots = []
        for index, level in corners:
            if not knots or knots[-1][0] != index:
                knots.append((index, level))
        shape = ", ".join(f"{index}, {corner.vdd * level:.4g}" for index, level in knots)
        replaced[f"v{line} {line}_drive 0 0"] = f"b{line} {line}_drive 0 v = pwl(v(code_index), {shape})"
    lines = loop.DCO_FIXTURE.read_text().splitlines()
    found = [line for line in lines if line in replaced]
    if len(found) != len(CODE_LINES):
        raise LoopError(f"{loop.DCO_FIXTURE} has {len(found)} of {len(CODE_LINES)} code drivers")
    return [replaced.get(line, line) for line in lines]


def sweep_deck(corner, title, points):
    """DCO fixture with its code lines set by the point index, and the sense node's source."""
    if not loop.DCO_FIXTURE.is_file():
        raise LoopError(f"{loop.DCO_FIXTURE} does not exist")
    return corner.deck_start(title) + index_drivers(corner, points) + [
        "vindex code_index 0 0", f"isense {SENSE_NODE} 0 dc 0", loop.DCO_SOLVER]


def sweep_lines(name, count):
    return [f"dc vindex 0 {max(count - 1, 1)} {SWEEP_STEP}", f"wrdata {name}.txt i(vdco)", "destroy all"]


def swept_currents(corner, name, points):
    """DCO supply current at each point of an index sweep."""
    sweep = read_columns(corner.folder / f"{name}.txt", ["v-sweep", "i(vdco)"])
    index = sweep["v-sweep"]
    whole = np.abs(index - np.round(index)) < 1e-6
    values = dict(zip(np.round(index[whole]).astype(int), -sweep["i(vdco)"][whole]))
    if any(number not in values for number in range(len(points))):
        raise LoopError(f"{name}: the sweep has {len(values)} of {len(points)} points")
    return {point: float(values[number]) for number, point in enumerate(points)}


def point_tran(index, frequency, name, periods=TABLE_PERIODS, steps=STEPS_PER_PERIOD):
    """One table point's transient, which reports the time it reached, and its stop time."""
    period = 1 / frequency
    step = period / steps
    stop = float(f"{0.3e-9 + periods * period / 0.85:.4g}")
    lines = [f"alter vindex dc = {index}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
             *count_steps(name, ["v(ckv_p)", "v(ckv_n)"]),
             "let last = length(time) - 1", f"let shortfall = {stop:.4g} - time[last]",
             f"echo {name} short by $&shortfall", "destroy all"]
    return name, stop, lines


def reached_stop(text, name, stop):
    """Whether a deck's log says that the named transient ran to its stop time.

    echo prints four digits, so the transient reports how far it fell short of its stop.
    """
    shortfalls = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:3] != [name, "short", "by"]:
            continue
        try:
            shortfalls.append(float(fields[3]) if len(fields) == 4 else math.nan)
        except ValueError:
            shortfalls.append(math.nan)
    return len(shortfalls) == 1 and abs(shortfalls[0]) <= 1e-6 * stop


def run_points(corner, name, lines, sweeps, transients, sweeps_complete):
    """Run a DCO deck of sweeps and table transients, and on a failure only what failed without KLU.

    KLU misses the operating point of some codes that the sparse solver finds
    (doc/notes/dco-extracted-operating-point.md), and ngspice goes on with the next
    transient. When every failure is a transient that did not reach its stop and the
    sweeps are complete, only those transients run again with the sparse solver.
    Otherwise the whole deck does.
    """
    analysis = list(sweeps)
    for _, _, point in transients:
        analysis += point
    try:
        text = corner.run_deck(name, lines + control(analysis))
        check_reached(name, text, transients)
        return
    except LoopError as error:
        if corner.stopped or loop.DCO_SOLVER not in lines:
            raise
        log = corner.folder / f"{name}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        failed = [item for item in transients if not reached_stop(text, item[0], item[1])]
        sparse = [line for line in lines if line != loop.DCO_SOLVER]
        whole = "deck finished" not in text or not failed or len(failed) == len(transients)
        if whole or not sweeps_complete():
            progress(f"{name}: {error}; running it again with the sparse solver")
            text = corner.run_deck(f"{name}_sparse", sparse + control(analysis))
            check_reached(f"{name}_sparse", text, transients)
            return
        progress(f"{name}: {error}; running {', '.join(item[0] for item in failed)} again with the sparse solver")
        rerun = [line for _, _, point in failed for line in point]
        text = corner.run_deck(f"{name}_sparse", sparse + control(["set numdgt=10", *rerun]))
        check_reached(f"{name}_sparse", text, failed)


def check_reached(name, text, transients):
    short = [item[0] for item in transients if not reached_stop(text, item[0], item[1])]
    if short:
        raise LoopError(f"{name}: {', '.join(short)} did not reach the stop time")


def sweep_complete(corner, name, points):
    try:
        swept_currents(corner, name, points)
    except (LoopError, MeasureError):
        return False
    return True


def settled_frequency(corner, name, point, edges_needed=8):
    edges = loop.ckv_edges(corner.waveform(name, ["v(ckv_p)", "v(ckv_n)"]))
    if len(edges) < edges_needed:
        raise LoopError(f"DCO at {point_name(point)} gives {len(edges)} edges")
    return measure.frequency(edges[-5:])


def frequency_map(currents, frequencies):
    """Monotonic map from the DCO supply current to its frequency.

    Two codes one coarse unit apart in band and 341 LSB apart in fine code draw the same
    current to within a few nA, and their frequencies then differ only by the read's own
    error, so points whose currents agree within SAME_CURRENT are read as one point.
    """
    pairs = sorted(zip(currents, frequencies))
    groups = []
    for current, frequency in pairs:
        if groups and abs(current - groups[-1][-1][0]) <= SAME_CURRENT * abs(current):
            groups[-1].append((current, frequency))
        else:
            groups.append([(current, frequency)])
    current = np.array([np.mean([pair[0] for pair in group]) for group in groups])
    frequency = np.array([np.mean([pair[1] for pair in group]) for group in groups])
    if len(current) < 2 or np.any(np.diff(current) <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("DCO frequency does not rise with its supply current")
    return PchipInterpolator(current, frequency, extrapolate=False)


def dco_tables(corner):
    """Frequency of every search code at the table codes and near the two targets.

    Every point's frequency is read from its operating-point supply current through
    a map of transient points, because a transient a point costs 8 to 12 s of CPU.
    The ring sees the codes only through the array current, and the trim and band
    units are the same cells on the same tail, so the map holds for every code. The
    points near the targets are transients of their own.
    """
    points = table_order()
    checks = same_code_points()
    swept = points + checks
    order = {point: index for index, point in enumerate(swept)}

    # Currents of every table point, and rough frequencies to size the calibration
    lines = sweep_deck(corner, "arubang DCO table currents and rough calibration", swept)
    sweeps = ["set numdgt=10", *sweep_lines("dco_currents", len(swept))]
    transients = [point_tran(order[point], loop.guess_frequency(point[1], point[2], point[0]),
                             f"dco_rough_{index}", ROUGH_PERIODS)
                  for index, point in enumerate(CALIBRATION)]
    run_points(corner, "dco_table", lines, sweeps, transients,
               lambda: sweep_complete(corner, "dco_currents", swept))
    currents = swept_currents(corner, "dco_currents", swept)
    sized = {point: settled_frequency(corner, f"dco_rough_{index}", point, 6)
             for index, point in enumerate(CALIBRATION)}
    mapping = frequency_map([currents[point] for point in CALIBRATION], list(sized.values()))
    progress(f"{len(swept)} operating points, {len(CALIBRATION)} rough transients from "
             f"{sized[CALIBRATION[0]] / 1e9:.4f} to {sized[CALIBRATION[-1]] / 1e9:.4f} GHz")

    # Codes near the targets, the two nearest mid-scale
    rough = {point: float(mapping(currents[point])) for point in points}
    near = {}
    for target in (F_INTEGER, F_FRACTIONAL):
        found = []
        for code in range(SEARCH_CODE_MAX + 1):
            values = [rough[code_point(code, fine)] for fine in TABLE_CODES]
            if values[0] < target < values[-1]:
                fine = int(round(np.interp(target, values, TABLE_CODES)))
                found.append((abs(fine - 512), code, fine))
        if not found:
            raise LoopError(f"no search code reaches {target / 1e9:.4f} GHz")
        near[target] = [code_point(code, fine) for _, code, fine in sorted(found)[:2]]
    extra = sorted({point for target in near for point in near[target]})
    noise_point = near[F_FRACTIONAL][0]
    for point in extra:
        row = [rough[code_point(search_code(point), fine)] for fine in TABLE_CODES]
        sized[point] = float(np.interp(point[2], TABLE_CODES, row))

    # Calibration and target transients sized from their rough frequencies
    second = sorted(set(CALIBRATION) | set(extra))
    lines = sweep_deck(corner, "arubang DCO calibration and points near the targets", second)
    sweeps = ["set numdgt=10", *sweep_lines("dco_target_currents", len(second))]

    # Array current with and without the sense current at the noise point
    # Both dc sweeps run ahead of the transients, because a dc sweep after a transient in the
    # same session converges to a state that draws about 70 mA.
    sweeps += [f"alter vindex dc = {second.index(noise_point)}",
               f"dc isense 0 {SENSE_CURRENT:.4g} {SENSE_CURRENT:.4g}", "wrdata dco_sense.txt i(vdco)",
               "destroy all"]
    transients = [point_tran(index, sized[point], f"dco_target_{index}") for index, point in enumerate(second)]
    run_points(corner, "dco_target", lines, sweeps, transients,
               lambda: sweep_complete(corner, "dco_target_currents", second)
               and (corner.folder / "dco_sense.txt").is_file())
    second_currents = swept_currents(corner, "dco_target_currents", second)
    measured = {point: settled_frequency(corner, f"dco_target_{index}", point) for index, point in enumerate(second)}
    for point in extra:
        currents[point] = second_currents[point]
    for point in CALIBRATION:
        if abs(second_currents[point] / currents[point] - 1) > CURRENT_AGREEMENT:
            raise LoopError(f"{point_name(point)} draws {second_currents[point]:.6g} A in one "
                            f"sweep and {currents[point]:.6g} A in the other")
    calibration_map = frequency_map([currents[point] for point in CALIBRATION],
                                    [measured[point] for point in CALIBRATION])
    mapping = frequency_map([currents[point] for point in measured], list(measured.values()))
    progress(f"{len(CALIBRATION)} calibration transients from {measured[CALIBRATION[0]] / 1e9:.5f} to "
             f"{measured[CALIBRATION[-1]] / 1e9:.5f} GHz, each sized from its rough frequency")
    for point in extra:
        progress(f"{point_name(point)}: {measured[point] / 1e9:.5f} GHz, "
                 f"{(float(calibration_map(currents[point])) / measured[point] - 1) * 1e6:.0f} ppm from the map")
    same_code = same_code_differences(currents, mapping, checks)

    # Noise of the array current at the noise point
    trim, band, fine = noise_point
    analysis = set_codes(corner, band, fine, trim)
    analysis += [f"noise v({SENSE_NODE}) isense dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                 "setplot noise1", "wrdata dco_sense_noise.txt inoise_spectrum", "destroy all"]
    corner.ngspice("dco_sense_noise", noise_deck(corner, "arubang DCO array current noise") + control(analysis))

    # Table from the map, with every transient point as measured
    codes = {}
    for code in range(SEARCH_CODE_MAX + 1):
        trim, band = split_code(code)
        fines = sorted({point[2] for point in currents if point[:2] == (trim, band)})
        row = []
        for fine in fines:
            point = (trim, band, fine)
            value = measured.get(point)
            if value is None:
                value = float(mapping(currents[point]))
            if not math.isfinite(value):
                raise LoopError(f"{point_name(point)} lies outside the calibrated currents")
            row.append([fine, value])
        if np.any(np.diff([value for _, value in row]) <= 0):
            raise LoopError(f"code {code} does not rise with the fine code")
        codes[str(code)] = row

    # Frequency gain of the array current at the noise point
    sense = read_columns(corner.folder / "dco_sense.txt", ["i-sweep", "i(vdco)"])
    if len(sense["i-sweep"]) != 2 or abs(sense["i-sweep"][1] - SENSE_CURRENT) > 1e-3 * SENSE_CURRENT:
        raise LoopError("the sense sweep does not hold two points")
    sense_off, sense_on = -sense["i(vdco)"]
    if abs(sense_off / currents[noise_point] - 1) > CURRENT_AGREEMENT:
        raise LoopError("the noise point draws a different current in the sense sweep")
    slope = float(mapping.derivative()(sense_off))
    gain = slope * (sense_on - sense_off) / SENSE_CURRENT
    spectrum = read_columns(corner.folder / "dco_sense_noise.txt", ["frequency", "inoise_spectrum"])
    return {
        "codes": codes, "measured": measured, "noise_point": noise_point, "same_code": same_code,
        "frequency_gain": gain,
        "sense_noise": fit_white_flicker(spectrum["frequency"], spectrum["inoise_spectrum"] ** 2),
    }


def same_code_differences(currents, mapping, checks):
    """Current and frequency of each check point against the same search code at its own split.

    Returns rows of (search code, trim, own trim, relative current difference, frequency
    difference in Hz, that difference over the code's step to the next code).
    """
    rows = []
    for point in checks:
        code = search_code(point)
        own = code_point(code, point[2])
        neighbour = code_point(min(code + 1, SEARCH_CODE_MAX), point[2])
        lower = code_point(max(code - 1, 0), point[2])
        current, reference = currents[point], currents[own]
        f_point, f_own = float(mapping(current)), float(mapping(reference))
        step = (float(mapping(currents[neighbour])) - float(mapping(currents[lower]))) \
            / max(search_code(neighbour) - search_code(lower), 1)
        if not all(math.isfinite(value) for value in (f_point, f_own, step)) or step <= 0:
            raise LoopError(f"{point_name(point)} lies outside the calibrated currents")
        rows.append((code, point[0], own[0], current / reference - 1, f_point - f_own, (f_point - f_own) / step))
        progress(f"same code {code} at trim {point[0]} against trim {own[0]}: current "
                 f"{(current / reference - 1) * 1e6:+.0f} ppm, frequency {(f_point - f_own) / 1e6:+.3f} MHz, "
                 f"{(f_point - f_own) / step:+.3f} of a code step")
    return rows


def printed(text, name):
    values = printed_values(text, name)
    if len(values) != 1:
        raise LoopError(f"{name} printed {len(values)} times")
    return values[0]


def code_step_sources(corner, start, end, times):
    """alter lines that move the code lines from start to end and back at the given times."""
    trim, band, _ = start
    if end[:2] != (trim, band):
        raise LoopError("a fine-code step keeps its trim and band")
    levels = [loop.code_levels(band, code, trim) for code in (start[2], end[2])]
    lines = set_codes(corner, band, start[2], trim)
    for line in CODE_LINES:
        if levels[0][line] == levels[1][line]:
            continue
        first, second = (corner.vdd * levels[0][line], corner.vdd * levels[1][line])
        points = [0, first]
        for index, time in enumerate(times):
            old, new = (first, second) if index % 2 == 0 else (second, first)
            points += [time, old, time + CODE_EDGE, new]
        lines.append(f"alter @v{line}[pwl] = [ {' '.join(f'{value:.6g}' for value in points)} ]")
    return lines


def dac_settling(corner, point, frequency):
    """Time constants of the ring frequency after a proportional step up and down."""
    trim, band, code = point
    low = max(0, code - PROPORTIONAL_STEP // 2)
    high = low + PROPORTIONAL_STEP
    turns = [STEP_START, STEP_START + STEP_HOLD]
    stop = STEP_START + 2 * STEP_HOLD
    step = 1 / frequency / STEPS_PER_PERIOD
    analysis = code_step_sources(corner, (trim, band, low), (trim, band, high), turns)
    analysis += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", *count_steps("dac_step", ["v(ckv_p)", "v(ckv_n)"])]
    corner.ngspice("dac_step", loop.dco_deck(corner, "arubang fine-code step") + control(analysis))
    edges = loop.ckv_edges(corner.waveform("dac_step", ["v(ckv_p)", "v(ckv_n)"]))

    f_low = frequency_between(edges, turns[0] - STEP_WINDOW, turns[0])
    f_high = frequency_between(edges, turns[1] - STEP_WINDOW, turns[1])
    f_back = frequency_between(edges, stop - STEP_WINDOW, stop)
    tau_up = step_tau(edges, turns[0], turns[1] - STEP_WINDOW, turns[1], f_low, f_high)
    tau_down = step_tau(edges, turns[1], stop - STEP_WINDOW, stop, f_high, f_back)
    progress(f"fine {low} to {high} at trim {trim}, band {band}: {f_low / 1e9:.5f} to {f_high / 1e9:.5f} GHz and back to "
             f"{f_back / 1e9:.5f} GHz, lag up {tau_up * 1e12:.0f} ps, down {tau_down * 1e12:.0f} ps")
    return tau_up, tau_down


# Ring noise

def kick_source(times, charge):
    """pwl values of a triangle of the given charge at each time."""
    peak = 2 * charge / KICK_WIDTH
    points = [0.0, 0.0]
    for time in times:
        points += [time, 0.0, time + KICK_WIDTH / 2, peak, time + KICK_WIDTH, 0.0]
    return " ".join(f"{value:.9g}" for value in points)


def ring_noise(corner, point, frequency, sense):
    """Phase noise of the ring from kicks and noise at frozen bias points, and of the array current."""
    trim, band, code = point
    period = 1 / frequency
    step = period / STEPS_PER_PERIOD
    start = KICK_SETTLE_PERIODS * period
    kick_times = start + np.arange(KICKS) * KICK_SPACING * period
    stop = kick_times[-1] + 3 * period
    inputs = [f"v(xdco.xcore.{node})" for node in STAGE_INPUTS]

    # Reference and kicked transients
    lines = loop.dco_deck(corner, "arubang DCO impulse sensitivity")
    lines += [f"ikickisf {KICK_NODE} 0 pwl({kick_source(kick_times, 0.0)})"]
    analysis = set_codes(corner, band, code, trim)
    analysis += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                 *count_steps("isf_reference", ["v(ckv_p)", "v(ckv_n)", *inputs]), "destroy all",
                 f"alter @ikickisf[pwl] = [ {kick_source(kick_times, KICK_CHARGE)} ]",
                 f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                 *count_steps("isf_kicked", ["v(ckv_p)", "v(ckv_n)"])]
    corner.ngspice("isf", lines + control(analysis))
    reference = corner.waveform("isf_reference", ["v(ckv_p)", "v(ckv_n)", *inputs])
    kicked = corner.waveform("isf_kicked", ["v(ckv_p)", "v(ckv_n)"])
    reference_edges = loop.ckv_edges(reference)
    phases, sensitivity = kick_response(reference_edges, loop.ckv_edges(kicked), kick_times, KICK_CHARGE)
    progress(f"{KICKS} kicks of {KICK_CHARGE * 1e15:.2f} fC: sensitivity {sensitivity.min():.3g} to "
             f"{sensitivity.max():.3g} rad/C, mean {np.mean(sensitivity):.3g}")

    # Stage inputs at the bias points of the last whole cycle
    last = reference_edges[reference_edges < kick_times[0]][-2]
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = last + bias_phases * period
    states = {node: measure.sample(reference["time"], reference[vector], instants)
              for node, vector in zip(STAGE_INPUTS, inputs)}

    # Noise current into a collector with the stage inputs held
    lines = noise_deck(corner, "arubang DCO noise at frozen bias points")
    lines += [f"iprobe {KICK_NODE} 0 dc 0 ac 1"]
    lines += [f"vhold_{node} xdco.xcore.{node} 0 dc {states[node][0]:.6g}" for node in STAGE_INPUTS]
    analysis = set_codes(corner, band, code, trim)
    for index in range(BIAS_POINTS):
        analysis += [f"alter vhold_{node} dc = {states[node][index]:.6g}" for node in STAGE_INPUTS]
        analysis += [f"noise v({KICK_NODE}) iprobe dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                     "setplot noise1", f"wrdata bias_noise_{index}.txt inoise_spectrum", "destroy all"]
    corner.ngspice("bias_noise", lines + control(analysis))
    white, flicker = [], []
    for index in range(BIAS_POINTS):
        spectrum = read_columns(corner.folder / f"bias_noise_{index}.txt", ["frequency", "inoise_spectrum"])
        parts = fit_white_flicker(spectrum["frequency"], spectrum["inoise_spectrum"] ** 2)
        white.append(parts[0])
        flicker.append(parts[1])
    progress("collector noise over the cycle: white " + " ".join(f"{value:.3g}" for value in white) + " A^2/Hz")
    progress("flicker " + " ".join(f"{value:.3g}" for value in flicker) + " A^2")

    c2, c3 = ring_phase_noise(phases, sensitivity, bias_phases, white, flicker, COLLECTOR_NODES)
    gain, (sense_white, sense_flicker) = sense
    return {
        "f_osc_hz": frequency,
        "dco_thermal_c2": c2, "dco_flicker_c3": c3,
        "current_thermal_c2": gain ** 2 * sense_white, "current_flicker_c3": gain ** 2 * sense_flicker,
    }


# Divider delay

def divider_delay(corner):
    """Delay from the ckv edge that ends a division to div_out, from the loop bench's divider run.

    That run holds VCC and the bias at their operating point and steps ckv from 2.5 to 3.3 GHz
    in one transient, and it takes the whole periods of the delay from the division across
    the step, which two separate runs could alias by 1.2 ns.
    """
    delay, _ = loop.measure_divider(corner)
    return delay


# Divider release

def release_error(corner, frequency):
    """First div_out edge after a hold, in DCO cycles from one division after the loading ref_clk edge."""
    period = 1 / frequency
    lines = corner.deck_start("arubang divider release after a hold")
    lines += [
        "* VCC is steady for the bias and the CML cells, because at slow a VCC ramp from zero saturates",
        "* the unit sources and stops the transient. Only VDD ramps, so the CMOS cells start clean.",
        f"vvdd vdd_rail 0 pwl(0 0 {loop.SUPPLY_RAMP:.3g} {{vdd}})",
        "vvcc vcc_rail 0 {vcc}",
        "xbias vbn vcc_rail 0 bias_ptat",
        "",
        "* ckv at CML levels through 50 ohm with 30 ps edges",
        f"vckp ckp_s 0 pulse({{vcc-1.2}} {{vcc-0.9}} 0 30p 30p {period / 2 - 30e-12:.5g} {period:.5g})",
        f"vckn ckn_s 0 pulse({{vcc-0.9}} {{vcc-1.2}} 0 30p 30p {period / 2 - 30e-12:.5g} {period:.5g})",
        "rckp ckp_s ckv_p 50",
        "rckn ckn_s ckv_n 50",
        "",
        "* reference from 2.4 ns, run_in raised after its fall at 6.4 ns and loaded at 10.4 ns",
        "vref ref_s 0 pulse(0 {vdd} 2.375n 50p 50p 3.95n 8n)",
        "rref ref_s ref_clk 100",
        "vrun run_s 0 pwl(0 0 6.5n 0 6.55n {vdd})",
        "rrun run_s run_in 100",
        "",
        "* divider at ratio 24, loaded by the detector and 100 um of wire",
        "xdiv ckv_p ckv_n ref_clk 0 0 0 vdd_rail run_in div_out vbn vcc_rail vdd_rail 0 divider",
        "xdet 0 div_out ref_det early vdd_rail 0 detector",
        "cwire_div_out div_out 0 17f",
    ]
    step = period / 30
    vectors = ["v(ref_clk)", "v(div_out)"]
    lines += control([f"tran {step:.4g} 19.5n 0 {step:.4g}", *count_steps("release", vectors)])
    corner.ngspice("release", lines)
    wave = corner.waveform("release", vectors)
    return release_cycles(loop.rising(wave, "v(ref_clk)", corner.vdd), loop.rising(wave, "v(div_out)", corner.vdd),
                          9.4e-9, period, 24)


def release_cycles(ref_edges, div_edges, after, period, ratio):
    """DCO cycles from one division after the first ref_clk edge past after to the next div_out edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    loading = ref_edges[ref_edges > after]
    if len(loading) == 0:
        raise MeasureError("no ref_clk edge loads the release")
    released = div_edges[div_edges > loading[0]]
    if len(released) == 0:
        raise MeasureError("no div_out edge after the release")
    return float((released[0] - loading[0]) / period - ratio)


# Detector

def detector_deck(corner, title):
    """Detector with its ref_clk and early loads, the reference and div_out through real source impedances."""
    lines = corner.deck_start(title)
    lines += [
        "* supplies",
        "vdet vdd_det 0 {vdd}",
        "vlog vdd_log 0 {vdd}",
        "",
        "* reference through 50 ohm with 50 ps edges, falling at 0.3 ns and 6 ns, rising at 2 ns and 10 ns",
        "vref ref_s 0 pwl(0 {vdd} 0.275n {vdd} 0.325n 0 1.975n 0 2.025n {vdd} 5.975n {vdd} 6.025n 0 "
        "9.975n 0 10.025n {vdd} 13.975n {vdd} 14.025n 0)",
        "rref ref_s ref_in 50",
        "",
        "* div_out through the CMOS cell's output resistance, a preset pulse and the pulse under test",
        "vdiv_pre div_a 0 pulse(0 {vdd} 0.5n 40p 40p 2.7n 100n)",
        "vdiv_test div_s div_a pulse(0 {vdd} 9n 40p 40p 2.7n 100n)",
        "rdiv div_s div_out 300",
        "",
        "xdet ref_in div_out ref_clk early vdd_det 0 detector",
        "",
        "* ref_clk loads, retiming flop and logic clock input, and 200 um of wire",
        "xnrl1 ref_load1 ref_clk 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xprl1 ref_load1 ref_clk vdd_log vdd_log sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xnrl2 ref_load2 ref_clk 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xprl2 ref_load2 ref_clk vdd_log vdd_log sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "cwire_ref_clk ref_clk 0 20f",
        "",
        "* early load, the logic input inverter and 50 um of wire",
        "xnel early_load early 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u",
        "xpel early_load early vdd_log vdd_log sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u",
        "cwire_early early 0 5f",
        ".option method=trap reltol=1e-4",
    ]
    return lines


DETECTOR_VECTORS = ["v(ref_clk)", "v(div_out)", "v(early)", "v(xdet.div_win)", "v(xdet.div_win_n)",
                    "v(xdet.xsa.ck)", "v(xdet.sa_p)", "v(xdet.sa_n)"]


def pulse(vdd, start):
    return f"[ 0 {vdd:.4g} {start:.6e} {DIV_EDGE:.3g} {DIV_EDGE:.3g} 2.7e-9 100e-9 ]"


def detector_offset(corner):
    """Switching point of the detector after an early and after a late decision, by bisection in one session.

    Returns the offset (mean of the two), the input slope at the decision and the
    comparator's integration time from a run far from the switching point.
    """
    vdd = corner.vdd
    nominal = 10.07e-9
    analysis = ["set numdgt=10"]
    runs = []
    for preset, pre_start in (("early", 2.04e-9 - 1.5e-9), ("late", 2.04e-9 + 1e-9)):
        analysis += [f"alter @vdiv_pre[pulse] = {pulse(vdd, pre_start)}",
                     f"let low = {-DETECTOR_SPAN:.4g}", f"let high = {DETECTOR_SPAN:.4g}"]
        for attempt in range(BISECTIONS):
            analysis += ["let middle = (low + high) / 2",
                         f"let start = {nominal:.6e} + middle",
                         f"alter @vdiv_test[pulse] = [ 0 {vdd:.4g} $&start {DIV_EDGE:.3g} {DIV_EDGE:.3g} 2.7e-9 100e-9 ]",
                         "tran 10p 11.5n 0 10p",
                         f"wrdata detector_{preset}_{attempt}.txt {' '.join(DETECTOR_VECTORS)}",
                         "let last = length(time) - 1",
                         f"let decision = v(early)[last] gt {vdd / 2:.4g}",
                         "setplot const",
                         "if tran1.decision", "  let low = middle", "else", "  let high = middle", "end",
                         "destroy all"]
        runs.append(preset)
    analysis += [f"alter @vdiv_test[pulse] = {pulse(vdd, nominal - 100e-12)}", "tran 10p 11.5n 0 10p",
                 *count_steps("detector_wide", DETECTOR_VECTORS)]
    corner.ngspice("detector", detector_deck(corner, "arubang detector switching point") + control(analysis))

    thresholds = {}
    for preset in runs:
        offsets, decisions = [], []
        for index in range(BISECTIONS):
            name = f"detector_{preset}_{index}"
            wave = corner.waveform(name, DETECTOR_VECTORS)
            ref = loop.rising(wave, "v(ref_clk)", vdd)
            div = loop.rising(wave, "v(div_out)", vdd)
            ref, div = ref[ref > 9e-9], div[div > 9e-9]
            if len(ref) == 0 or len(div) == 0:
                raise LoopError(f"{name}: no ref_clk or div_out edge under test")
            offsets.append(div[0] - ref[0])
            decisions.append(wave["v(early)"][-1] > vdd / 2)
        thresholds[preset] = switching_point(offsets, decisions)
    offset = (thresholds["early"] + thresholds["late"]) / 2

    # Input slope and integration time of a decided run
    wave = corner.waveform("detector_wide", DETECTOR_VECTORS)
    difference = wave["v(xdet.div_win)"] - wave["v(xdet.div_win_n)"]
    late = wave["time"] > 9e-9
    slope = crossing_slope(wave["time"][late], difference[late], 0.0)
    clock = loop.rising(wave, "v(xdet.xsa.ck)", vdd)
    clock = clock[clock > 9.9e-9]
    split = np.abs(wave["v(xdet.sa_p)"] - wave["v(xdet.sa_n)"])
    resolved = measure.crossings(wave["time"], split, vdd / 2, "rise")
    if len(clock) == 0:
        raise LoopError("the comparator clock does not rise at the decision")
    resolved = resolved[resolved > clock[0]]
    if len(resolved) == 0:
        raise LoopError("the comparator does not resolve")
    integration = float(resolved[0] - clock[0])
    progress(f"detector switching point {thresholds['early'] * 1e12:.2f} ps after early, "
             f"{thresholds['late'] * 1e12:.2f} ps after late, input slope {slope / 1e9:.2f} V/ns, "
             f"comparator resolves in {integration * 1e12:.0f} ps")
    return offset, slope, integration


def detector_noise(corner, slope, integration):
    """Input-referred timing noise of the comparator's input stage, an estimate.

    The input pair and tail switch of the StrongARM are copied at the start of
    evaluation (tail on, inputs at half the supply, drains 0.3 V below it on
    noiseless resistors). Their white input noise, over the noise bandwidth of an
    integration of the measured length, is divided by the input slope.
    """
    vdd = corner.vdd
    lines = corner.deck_start("arubang comparator input stage noise")
    lines += [
        "vsupply vdd_s 0 {vdd}",
        f"vcommon common 0 {vdd / 2:.4g}",
        "vinput in_p common dc 0 ac 1",
        "xninp node_p in_p tail 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xninn node_n common tail 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xntail tail vdd_s 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "rload_p vdd_s node_p 1k noisy=0",
        "rload_n vdd_s node_n 1k noisy=0",
    ]
    analysis = ["op", "let half_current = -i(vsupply) / 2", "print half_current"]
    corner.ngspice("comparator_op", lines + control(analysis))
    text = (corner.folder / "comparator_op.log").read_text(errors="replace")
    current = printed(text, "half_current")
    if current <= 0:
        raise LoopError("the comparator input stage draws no current")
    resistance = 0.3 / current
    lines = [line if not line.startswith("rload") else line.replace(" 1k ", f" {resistance:.6g} ") for line in lines]
    analysis = [f"noise v(node_p, node_n) vinput dec {NOISE_PER_DECADE} 1e6 1e11",
                "setplot noise1", "wrdata comparator_noise.txt inoise_spectrum"]
    corner.ngspice("comparator_noise", lines + control(analysis))
    spectrum = read_columns(corner.folder / "comparator_noise.txt", ["frequency", "inoise_spectrum"])
    white = float(np.median(spectrum["inoise_spectrum"][spectrum["frequency"] >= 1e8] ** 2))
    sigma_v = math.sqrt(white / (2 * integration))
    sigma_t = sigma_v / slope
    progress(f"comparator input noise {math.sqrt(white) * 1e9:.2f} nV/rtHz, {sigma_v * 1e3:.3f} mV rms, "
             f"{sigma_t * 1e15:.1f} fs rms")
    return sigma_t


def timing_from_noise(total_rms, slew):
    if slew <= 0 or total_rms < 0:
        raise MeasureError("slew must be positive and noise not negative")
    return total_rms / slew


def reference_jitter(corner):
    """Jitter a reference edge adds in the input buffer, an estimate.

    Each inverter is biased with its own output at half the supply, and its whole
    output noise is divided by the slew rate of that output at a real edge. Both
    inverters trip at almost the same input, so the second one is measured with its
    input held by a source, which takes the first one's noise. The two add in power.
    """
    vdd = corner.vdd
    outputs = ["v(xdet.xref.mid)", "v(ref_clk)"]
    lines = detector_deck(corner, "arubang reference buffer trip points and edge")
    analysis = ["alter vref dc = 0", f"dc vref 0 {vdd:.4g} 0.1m",
                f"wrdata reference_dc.txt {' '.join(outputs)}", "destroy all",
                "tran 2p 2.4n 1.8n 2p", *count_steps("reference_edge", outputs)]
    corner.ngspice("reference_edge", lines + control(analysis))
    sweep = read_columns(corner.folder / "reference_dc.txt", ["v-sweep", *outputs])
    wave = corner.waveform("reference_edge", outputs)

    trips, slews = [], []
    for output in outputs:
        level = sweep[output]
        index = np.nonzero(np.diff(np.sign(level - vdd / 2)) != 0)[0]
        if len(index) != 1:
            raise LoopError(f"{output} crosses half the supply {len(index)} times in the sweep")
        index = index[0]
        fraction = (level[index] - vdd / 2) / (level[index] - level[index + 1])
        trips.append(float(sweep["v-sweep"][index] + fraction * (sweep["v-sweep"][index + 1] - sweep["v-sweep"][index])))
        edge = wave[output] if output == "v(ref_clk)" else vdd - wave[output]
        slews.append(crossing_slope(wave["time"], edge, vdd / 2))
    middle = float(np.interp(trips[1], sweep["v-sweep"], sweep[outputs[0]]))

    # First stage at its trip point, then the second with its input held there
    analysis = ["alter @vref[acmag] = 1", "set numdgt=10", f"alter vref dc = {trips[0]:.8g}",
                f"noise {outputs[0]} vref dec {NOISE_PER_DECADE} 1e3 1e11",
                "setplot noise2", "let noise_first = onoise_total", "print noise_first", "destroy all"]
    corner.ngspice("reference_noise", lines + control(analysis))
    text = (corner.folder / "reference_noise.log").read_text(errors="replace")
    first = printed(text, "noise_first")
    held = lines + [f"vhold xdet.xref.mid 0 dc {middle:.8g} ac 1"]
    analysis = ["set numdgt=10", f"alter vref dc = {trips[1]:.8g}",
                f"noise {outputs[1]} vhold dec {NOISE_PER_DECADE} 1e3 1e11",
                "setplot noise2", "let noise_second = onoise_total", "print noise_second"]
    corner.ngspice("reference_noise_held", held + control(analysis))
    text = (corner.folder / "reference_noise_held.log").read_text(errors="replace")
    second = printed(text, "noise_second")
    stages = [timing_from_noise(first, slews[0]), timing_from_noise(second, slews[1])]
    jitter = math.sqrt(sum(value ** 2 for value in stages))
    progress(f"reference buffer: trip points {trips[0]:.4f} and {trips[1]:.4f} V, "
             f"{stages[0] * 1e15:.0f} and {stages[1] * 1e15:.0f} fs, {jitter * 1e15:.0f} fs rms")
    return jitter
