"""DCO code table bench"""

import math
import sys
import time

import numpy as np

from benches import measure
from benches.blocks.blocks import frequency_map, level_drivers, read_columns
from benches.loop import loop
from benches.loop.loop import CODE_LINES, Corner, LoopError, control
from benches.measure import MeasureError

CODES = 60
TOP_CODE = CODES - 1
TRIMS = 8
BAND_TOP = 31
FULL_FINE = 1023
MIDDLE_CODE = 24

# Calibration codes
# The ring's frequency follows its tail current whichever code sets it, so one map from the
# DCO supply current to the frequency serves every code end. These codes span that current,
# and the first one also starts from the operating point alone for start_ns. The middle
# code is trim 2, band 16.
CALIBRATION = [(0, 0), (4, FULL_FINE), (11, FULL_FINE), (18, FULL_FINE), (MIDDLE_CODE, 0),
               (MIDDLE_CODE, FULL_FINE), (32, FULL_FINE), (41, FULL_FINE), (50, FULL_FINE),
               (TOP_CODE, FULL_FINE)]

# Reads
# A read takes 20 whole periods after the settling. The stop time holds 21 periods at 0.72
# of the fixture's guess (the cold slow crossing), and the time step gives 50 steps a period
# at 1.35 of the guess (the hot fast crossing).
PERIODS = 20
SLOW_SHARE = 0.72
FAST_SHARE = 1.35
STEPS_PER_PERIOD = 50
KICK_SETTLE = 3.5e-9
START_SETTLE = 4.5e-9
START_ALLOWANCE = 3e-9
START_LEVEL = 0.1
EDGE_HYSTERESIS = 0.05
SWEEP_STEP = 0.25
CURRENT_AGREEMENT = 1e-4
KICK_ON = "alter @ikick[pulse] = [ 0 300e-6 5e-12 10e-12 10e-12 1e-12 1 ]"
KICK_OFF = "alter @ikick[pulse] = [ 0 0 5e-12 10e-12 10e-12 1e-12 1 ]"
WAVE = ["v(ckv_p)", "v(ckv_n)", "i(vdco)"]

FIGURES = ["f_low_ghz", "f_high_ghz", "overlap_pct", "monotonic_faults", "band_step_mhz", "fine_lsb_khz",
           "dco_vcc_ma", "start_ns", "halves_pct"]


def progress(text):
    loop.report("dco", text)


def split(code):
    """Trim and band of a search code, as the band search splits it."""
    if not 0 <= code <= TOP_CODE:
        raise LoopError(f"search code {code} outside 0 to {TOP_CODE}")
    trim = min(TRIMS - 1, max(0, (code - 14) // 4))
    return trim, code - 4 * trim


def guess_frequency(code, fine):
    """Rough frequency of a search code from the fixture's guess, which is written at the loop's trim."""
    split(code)
    return loop.guess_frequency(code - 4 * loop.RANGE_TRIM, fine)


def code_ends():
    """Both fine ends of every search code, in an order where neighbours share a code or a fine end."""
    points = []
    for code in range(CODES):
        fines = (0, FULL_FINE) if code % 2 == 0 else (FULL_FINE, 0)
        points += [(code, fine) for fine in fines]
    return points


def code_drivers(corner, points):
    """Fixture lines with every code driver following the point index on code_index.

    Each driver ramps linearly from one point's level to the next one's, so that a dc
    sweep of the index walks through the points and starts every one from the solution
    before it.
    """
    levels = []
    for code, fine in points:
        trim, band = split(code)
        levels.append(loop.code_levels(band, fine, trim))
    return level_drivers(corner, levels)


# Transients

def transient(index, point, name):
    """Lines, stop time and kick of one calibration transient from its own operating point."""
    guess = guess_frequency(*point)
    step = 1 / (STEPS_PER_PERIOD * FAST_SHARE * guess)
    kicked = point != CALIBRATION[0]
    settle = KICK_SETTLE if kicked else START_ALLOWANCE + START_SETTLE
    stop = float(f"{settle + (PERIODS + 1) / (SLOW_SHARE * guess):.4g}")
    lines = [f"alter vindex dc = {index}", KICK_ON if kicked else KICK_OFF,
             f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
             f"wrdata {name}.txt {' '.join(WAVE)}", "destroy all"]
    return {"name": name, "point": point, "stop": stop, "kicked": kicked, "lines": lines}


def start_time(time_axis, difference, level=START_LEVEL):
    """Time at which the ring's differential output first reaches level."""
    found = measure.crossings(time_axis, difference, level, "rise")
    if len(found) == 0:
        raise MeasureError(f"the ring never reaches {level} V")
    return float(found[0])


def read_frequency(time_axis, difference, start, periods=PERIODS):
    """Frequency over the first whole periods after start, and the difference of its halves in %."""
    edges = measure.crossings(time_axis, difference, 0.0, "rise", hysteresis=EDGE_HYSTERESIS)
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges after {start * 1e9:.3f} ns, {periods + 1} needed")
    edges = edges[:periods + 1]
    half = periods // 2
    first = measure.frequency(edges[:half + 1])
    second = measure.frequency(edges[half:2 * half + 1])
    return measure.frequency(edges), 200 * abs(second - first) / (first + second), (edges[0], edges[-1])


def mean_between(time_axis, value, start, stop):
    """Time average of a waveform between two instants."""
    inside = (time_axis > start) & (time_axis < stop)
    points = np.concatenate(([start], time_axis[inside], [stop]))
    values = np.interp(points, time_axis, value)
    return float(np.trapezoid(values, points) / (stop - start))


def read_transient(path, item):
    """Frequency, halves, start time, window current and operating-point current of one transient."""
    wave = measure.read_wrdata(path, WAVE)
    time_axis = wave["time"]
    if abs(time_axis[0]) > 1e-15 or time_axis[-1] < item["stop"] * (1 - 1e-6):
        raise MeasureError(f"{path}: runs from {time_axis[0]:.4g} to {time_axis[-1]:.4g} s, "
                           f"not from 0 to {item['stop']:.4g} s")
    difference = wave["v(ckv_p)"] - wave["v(ckv_n)"]
    started = start_time(time_axis, difference)
    start = KICK_SETTLE if item["kicked"] else started + START_SETTLE
    frequency, halves, window = read_frequency(time_axis, difference, start)
    supply = -mean_between(time_axis, wave["i(vdco)"], *window)
    return {"frequency": frequency, "halves": halves, "start": started, "supply": supply,
            "resting": -float(wave["i(vdco)"][0])}


# Sweep of every code end

def swept_currents(path, points):
    """DCO supply current at the operating point of every point of an index sweep."""
    sweep = read_columns(path, ["v-sweep", "i(vdco)"])
    index = sweep["v-sweep"]
    whole = np.abs(index - np.round(index)) < 1e-6
    values = dict(zip(np.round(index[whole]).astype(int), -sweep["i(vdco)"][whole]))
    if sorted(values) != list(range(len(points))):
        raise MeasureError(f"{path}: the sweep has {len(values)} of {len(points)} points")
    return {point: float(values[number]) for number, point in enumerate(points)}


def deck(corner, points, solver):
    lines = corner.deck_start("arubang DCO band table") + code_drivers(corner, points)
    return lines + ["vindex code_index 0 0"] + ([loop.DCO_SOLVER] if solver else [])


def sweep_lines(points):
    return [f"dc vindex 0 {len(points) - 1} {SWEEP_STEP}", "wrdata dco_sweep.txt i(vdco)", "destroy all"]


def complete(corner, points, transients):
    """The sweep, if it is complete, and the transients that are not."""
    try:
        currents = swept_currents(corner.folder / "dco_sweep.txt", points)
    except MeasureError:
        currents = None
    missing = []
    for item in transients:
        try:
            read_transient(corner.folder / f"{item['name']}.txt", item)
        except MeasureError:
            missing.append(item)
    return currents, missing


def run_table(corner, points, transients):
    """Run the sweep and the transients, and again without KLU whatever failed with it.

    KLU misses the operating point of some codes of the extracted DCO, which the sparse
    solver finds. ngspice then goes on with the next analysis, so only what is missing
    runs again.
    """
    for item in ["dco_sweep"] + [item["name"] for item in transients]:
        (corner.folder / f"{item}.txt").unlink(missing_ok=True)
    analysis = sweep_lines(points) + [line for item in transients for line in item["lines"]]
    try:
        corner.run_deck("dco_table", deck(corner, points, True) + control(analysis))
        return
    except LoopError as error:
        if corner.stopped:
            raise
        currents, missing = complete(corner, points, transients)
        if currents is not None and not missing:
            raise
        progress(f"{error}; running what is missing again with the sparse solver")
    again = [] if currents is not None else sweep_lines(points)
    again += [line for item in missing for line in item["lines"]]
    corner.run_deck("dco_table_sparse", deck(corner, points, False) + control(again))


# Figures

def overlap_pct(low, high):
    """Least overlap of adjacent codes as a share of the lower code's span, in %."""
    shares = [100 * (high[code] - low[code + 1]) / (high[code] - low[code]) for code in range(len(low) - 1)]
    return min(shares)


def order_faults(low, high):
    """Code steps whose frequency at either fine end does not rise."""
    return sum(int(low[code + 1] <= low[code]) + int(high[code + 1] <= high[code]) for code in range(len(low) - 1))


def band_table(currents, measured):
    """Frequency of every code end, measured at the calibration codes and mapped elsewhere."""
    mapping = frequency_map([currents[point] for point in measured], list(measured.values()))
    table = {}
    for point, current in currents.items():
        value = measured[point] if point in measured else float(mapping(current))
        if not math.isfinite(value):
            raise LoopError(f"code {point[0]}, fine {point[1]} draws {current * 1e3:.5f} mA, "
                            f"outside the calibrated currents")
        table[point] = value
    return table


def figures(table, reads):
    low = [table[(code, 0)] for code in range(CODES)]
    high = [table[(code, FULL_FINE)] for code in range(CODES)]
    middle = (reads[(MIDDLE_CODE, 0)], reads[(MIDDLE_CODE, FULL_FINE)])
    return {
        "f_low_ghz": low[0] / 1e9,
        "f_high_ghz": high[-1] / 1e9,
        "overlap_pct": overlap_pct(low, high),
        "monotonic_faults": order_faults(low, high),
        "band_step_mhz": (low[-1] - low[0]) / TOP_CODE / 1e6,
        "fine_lsb_khz": (middle[1]["frequency"] - middle[0]["frequency"]) / FULL_FINE / 1e3,
        "dco_vcc_ma": 1e3 * (middle[0]["supply"] + middle[1]["supply"]) / 2,
        "start_ns": 1e9 * reads[CALIBRATION[0]]["start"],
        "halves_pct": max(read["halves"] for read in reads.values()),
    }


def measure_table(corner):
    points = code_ends()
    transients = [transient(points.index(point), point, f"dco_read_{number}")
                  for number, point in enumerate(CALIBRATION)]
    progress(f"corner {corner.name}: sweep of {len(points)} code ends, {len(transients)} calibration reads")
    run_table(corner, points, transients)
    currents = swept_currents(corner.folder / "dco_sweep.txt", points)

    # Read the calibration transients
    reads = {}
    for item in transients:
        read = read_transient(corner.folder / f"{item['name']}.txt", item)
        code, fine = item["point"]
        resting = currents[item["point"]]
        if abs(read["resting"] / resting - 1) > CURRENT_AGREEMENT:
            raise LoopError(f"code {code}, fine {fine} draws {read['resting'] * 1e3:.5f} mA at the start of its "
                            f"transient and {resting * 1e3:.5f} mA in the sweep")
        progress(f"code {code} fine {fine}: {read['frequency'] / 1e9:.5f} GHz at {resting * 1e3:.5f} mA, "
                 f"halves differ by {read['halves']:.3f}%")
        reads[item["point"]] = read

    # Map every code end
    table = band_table(currents, {point: read["frequency"] for point, read in reads.items()})
    for code, fine in points:
        trim, band = split(code)
        progress(f"table code {code} trim {trim} band {band} fine {fine} ghz {table[(code, fine)] / 1e9:.6f} "
                 f"ma {currents[(code, fine)] * 1e3:.6f}")
    return figures(table, reads)


def main():
    start = time.process_time()
    corner = None
    try:
        corner = Corner()
        values = measure_table(corner)
    except (LoopError, MeasureError) as error:
        print(f"dco: FAILED: {error}", file=sys.stderr)
        return 1
    finally:
        # Print the CPU record, also after a failure
        if corner is not None:
            print(f"{corner.cpu_seconds:.1f} s of simulation CPU, {time.process_time() - start:.1f} s in Python")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
