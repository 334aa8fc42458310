"""Loop waveform measurements"""

import math
from pathlib import Path

import numpy as np

from model.settling import MeasureError, settling_time  # noqa: F401


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by "time" and the vector names given.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")

    # Check the header
    header = lines[0].split()
    expected = ["time"] + [name.lower() for name in names]
    if [word.lower() for word in header] != expected:
        raise MeasureError(f"{path}: header {header} is not {expected}")

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")

    # Require a time axis that never goes back
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time is not increasing")

    columns = {"time": time}
    for index, name in enumerate(names, start=1):
        columns[name] = data[:, index]
    return columns


def read_raw_state(path):
    """Node voltages at the last point of an ngspice ascii raw file, keyed by node name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()

    # Read the header
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ascii raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    if start + count != values_at or points < 1:
        raise MeasureError(f"{path}: variable list and values disagree")

    # Take the last point
    body = [line for line in lines[values_at + 1:] if line.strip()]
    if len(body) != points * count:
        raise MeasureError(f"{path}: {len(body)} value lines, expected {points * count}")
    last = body[-count:]
    if last[0].split()[0] != str(points - 1):
        raise MeasureError(f"{path}: last point is not numbered {points - 1}")
    try:
        values = [float(last[0].split()[1])] + [float(line) for line in last[1:]]
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: garbled values") from None
    state = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and name.endswith(")"):
            state[name[2:-1]] = value
        elif "(" not in name and name not in ("time", "frequency") and "#" not in name:
            state[name] = value
    return state


def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Interpolated times where value crosses level.

    A rising crossing counts only after the signal has been below
    level - hysteresis, and a falling one after it has been above
    level + hysteresis, so ringing near the level gives one edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("crossings need two equal one-dimensional arrays")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")

    # Flip a falling search into a rising one
    sign = 1.0 if edge == "rise" else -1.0
    signal = sign * (value - level)

    found = []
    armed = signal[0] < -hysteresis
    for index in range(1, len(signal)):
        if signal[index] < -hysteresis:
            armed = True
        if armed and signal[index - 1] < 0 <= signal[index]:
            span = signal[index] - signal[index - 1]
            fraction = -signal[index - 1] / span
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def frequency(edges):
    """Mean frequency of a train of same-direction edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("frequency needs at least two edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not increasing")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def count_between(fast_edges, slow_edges):
    """Fast edges in each interval [slow[k], slow[k+1]) of the slow train."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if len(slow_edges) < 2:
        raise MeasureError("counting needs at least two slow edges")
    if np.any(np.diff(slow_edges) <= 0) or np.any(np.diff(fast_edges) <= 0):
        raise MeasureError("edges are not increasing")
    if len(fast_edges) == 0 or fast_edges[0] > slow_edges[0] or fast_edges[-1] < slow_edges[-1]:
        raise MeasureError("fast edges do not cover the slow edges")
    positions = np.searchsorted(fast_edges, slow_edges, side="left")
    return np.diff(positions)


def sample(time, value, instants):
    """Values at the given instants by linear interpolation."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sample instant outside the waveform")
    return np.interp(instants, time, value)


def decode_bits(levels, threshold):
    """Unsigned integers from bit levels, bit 0 first, with no level near the threshold."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[0] == 0:
        raise MeasureError("bits need a two-dimensional array, bit 0 first")
    margin = 0.25 * threshold
    if np.any(np.abs(levels - threshold) < margin):
        raise MeasureError("a bit is sampled mid-transition")
    weights = 1 << np.arange(levels.shape[0])
    return ((levels > threshold).astype(int).T * weights).sum(axis=1)


def pair_edges(ref_edges, div_edges, window):
    """Index of the div edge nearest each ref edge, within window seconds."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) == 0:
        raise MeasureError("no divider edges to pair")
    indices = []
    for ref in ref_edges:
        distance = np.abs(div_edges - ref)
        nearest = int(np.argmin(distance))
        if distance[nearest] > window:
            raise MeasureError(f"no divider edge within {window:g} s of the reference edge at {ref:g} s")
        indices.append(nearest)
    if len(set(indices)) != len(indices):
        raise MeasureError("two reference edges paired with one divider edge")
    return np.array(indices)


def modulator_outputs(num, den, count):
    """Outputs -1 to +2 of the second-order error-feedback modulator from its cleared state."""
    if den < 1 or not 0 <= num < den:
        raise MeasureError(f"fraction {num}/{den} out of range")
    outputs = []
    err_1 = err_2 = 0
    for _ in range(count):
        total = num + 2 * err_1 - err_2
        out = min(2, max(-1, math.floor(total / den)))
        err_1, err_2 = total - out * den, err_1
        outputs.append(out)
    return outputs


def check_modulator(observed, num, den, held):
    """Check observed modulator outputs against the sequence from the cleared state.

    The held modulator puts out 0, so the first held outputs must be 0 and
    the rest must be the sequence from the cleared state.
    """
    observed = [int(value) for value in observed]
    if not 0 <= held < len(observed):
        raise MeasureError(f"{held} held divisions out of {len(observed)}")
    if any(observed[:held]):
        raise MeasureError("a held division has a modulated ratio")
    reference = modulator_outputs(num, den, len(observed) - held)
    for index, (seen, wanted) in enumerate(zip(observed[held:], reference)):
        if seen != wanted:
            raise MeasureError(f"modulator output {index} is {seen}, the sequence gives {wanted}")


def quantization_phase(outputs, num, den, held):
    """Modulator phase in DCO periods at each division edge.

    Edge k ends division k - 1. The running modulator's accumulated
    quantization has zero mean over its period. Each held division before
    it started adds -num/den, so edges before the start sit that far ahead.
    """
    outputs = np.asarray(outputs, dtype=float)
    fraction = num / den
    phase = np.zeros(len(outputs) + 1)
    for edge in range(held - 1, -1, -1):
        phase[edge] = phase[edge + 1] + fraction
    for edge in range(held + 1, len(outputs) + 1):
        phase[edge] = phase[edge - 1] + outputs[edge - 1] - fraction
    return phase


def corrected_error(div_times, ref_times, phase, period):
    """Timing error of the divider edges against the reference with the modulator's phase removed.

    Positive when the divider edge is late.
    """
    div_times = np.asarray(div_times, dtype=float)
    ref_times = np.asarray(ref_times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if not (div_times.shape == ref_times.shape == phase.shape):
        raise MeasureError("edge and phase arrays differ in length")
    if period <= 0:
        raise MeasureError("period must be positive")
    return div_times - ref_times - period * phase


def correction_share(errors, step, cycles):
    """Share of the step removed after the given number of cycles, negative for a wrong sign."""
    errors = np.asarray(errors, dtype=float)
    if step == 0:
        raise MeasureError("step must not be zero")
    if len(errors) <= cycles:
        raise MeasureError(f"need {cycles + 1} edges, have {len(errors)}")
    if errors[0] / step < 0.5:
        raise MeasureError(f"the first error {errors[0]:g} is not the step {step:g}")
    return (errors[0] - errors[cycles]) / step


def ppm_error(cycles, duration, target_hz):
    """Frequency error of a cycle count over a duration, in ppm."""
    if duration <= 0 or target_hz <= 0 or cycles <= 0:
        raise MeasureError("count, duration and target must be positive")
    return (cycles / duration / target_hz - 1.0) * 1e6
