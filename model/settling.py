"""Settling of the corrected timing error"""

import numpy as np


class MeasureError(ValueError):
    """A waveform or a measurement that cannot be trusted."""


def settling_time(times, errors, step, start=0.9, stop=0.5):
    """Time for the error to fall from start to stop of the step, interpolated between edges."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or len(times) < 2:
        raise MeasureError("settling needs equal arrays of two or more edges")
    if step == 0 or not 0 < stop < start <= 1:
        raise MeasureError("bad step or levels")
    share = errors / step
    if share[0] < start:
        raise MeasureError(f"the error starts at {share[0]:.2f} of the step, under {start}")

    def first_fall(level, begin):
        for index in range(max(begin, 1), len(share)):
            if share[index - 1] >= level > share[index]:
                fraction = (share[index - 1] - level) / (share[index - 1] - share[index])
                return times[index - 1] + fraction * (times[index] - times[index - 1]), index
        raise MeasureError(f"the error never falls under {level} of the step")

    start_time, index = first_fall(start, 1)
    stop_time, _ = first_fall(stop, index)
    return stop_time - start_time
