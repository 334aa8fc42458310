"""Modulator output statistics"""

from fractions import Fraction
from pathlib import Path

import numpy as np


class StreamError(ValueError):
    pass


def read_stream(path):
    """Read a ratio stream written by the modulator testbench."""
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"{path}: no such stream")
    lines = path.read_text().splitlines()
    if not lines:
        raise StreamError(f"{path}: empty stream")

    # Check the closing count
    closing = lines[-1].split()
    if len(closing) != 2 or closing[0] != "done" or not closing[1].isdigit():
        raise StreamError(f"{path}: no closing count, the stream is cut short")
    expected = int(closing[1])

    # Parse every ratio strictly
    ratios = []
    for number, line in enumerate(lines[:-1], start=1):
        text = line.strip()
        if not text.isdigit():
            raise StreamError(f"{path}:{number}: not a ratio: {line!r}")
        ratios.append(int(text))
    if len(ratios) != expected or expected == 0:
        raise StreamError(f"{path}: {len(ratios)} ratios, closing count says {expected}")
    return np.array(ratios, dtype=np.int64)


def period(ratios, max_period=None):
    """Return the shortest period of the stream, which must show two whole periods."""
    ratios = np.asarray(ratios)
    limit = len(ratios) // 2 if max_period is None else min(max_period, len(ratios) // 2)
    for length in range(1, limit + 1):
        if np.array_equal(ratios[length:], ratios[:-length]):
            return length
    raise StreamError("the stream does not repeat within half its length")


def mean_error(ratios, n_int, num, den, length):
    """Mean ratio over whole periods minus n_int + num/den, exact."""
    ratios = np.asarray(ratios)
    periods = len(ratios) // length
    if periods < 1:
        raise StreamError("the stream is shorter than one period")
    used = ratios[: periods * length]
    return Fraction(int(used.sum()), len(used)) - Fraction(n_int * den + num, den)


def output_range(ratios, n_int):
    """Least and greatest modulator output, the ratio less n_int."""
    outputs = np.asarray(ratios) - n_int
    return int(outputs.min()), int(outputs.max())


def sigma_n(ratios, n_in):
    """Standard deviation of the ratio about the wanted N."""
    return float(np.sqrt(np.mean((np.asarray(ratios) - n_in) ** 2)))


def sigma_dn(ratios):
    """Standard deviation of the first difference of the ratio."""
    return float(np.std(np.diff(np.asarray(ratios))))


def window_error(ratios, n_int, num, den, window):
    """Window mean minus n_int + num/den, exact, at the start that deviates most."""
    ratios = np.asarray(ratios, dtype=np.int64)
    if len(ratios) < window:
        raise StreamError("the stream is shorter than the window")
    sums = np.convolve(ratios, np.ones(window, dtype=np.int64), mode="valid")
    excess = sums * den - window * (n_int * den + num)
    worst = int(excess[np.argmax(np.abs(excess))])
    return Fraction(worst, window * den)
