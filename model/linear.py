"""Linearised loop"""

import math

import control
import numpy as np

from model import logic, params as parameters

BANG_BANG = math.sqrt(2 / math.pi)


def modulator_sigma(num, den, count=None):
    """rms of the modulator's accumulated phase in DCO periods, over whole periods."""
    modulator = logic.Modulator(num, den, True)
    count = count or 2 * den * max(1, 4096 // (2 * den))
    outputs = np.array([modulator.step() for _ in range(count)], dtype=float)
    phase = np.cumsum(outputs - num / den)
    return float(np.std(phase))


def detector_gain(sigma_t):
    """Gain of a sign detector with Gaussian timing error of rms sigma_t, decisions per second."""
    if sigma_t <= 0:
        raise parameters.ParameterError("sigma_t must be positive")
    return BANG_BANG / sigma_t


def open_loop(f_ref, f_out, fine_hz, kp, ki, gain):
    """Open-loop gain from divider timing error to itself, one sample a reference cycle.

    The code is applied half a cycle after the decision, so its phase shows up half in the
    next sample and half in the one after.
    """
    period = 1 / f_ref
    z = control.tf([1, 0], [1], period)
    step = fine_hz * period / f_out
    filter_ = kp + (ki / 2 ** logic.FRACTION) * z / (z - 1)
    delay = (0.5 + 0.5 / z) / z
    return gain * step * filter_ * delay * z / (z - 1)


def bandwidth(f_ref, f_out, fine_hz, kp, ki, sigma_t):
    """-3 dB bandwidth of the closed loop in Hz."""
    loop = open_loop(f_ref, f_out, fine_hz, kp, ki, detector_gain(sigma_t))
    closed = control.feedback(loop, 1)
    frequencies = np.logspace(4, math.log10(f_ref / 2 * 0.999), 2000)
    response = np.abs(closed(np.exp(2j * np.pi * frequencies / f_ref)))
    below = np.nonzero(response < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise parameters.ParameterError("the closed loop never falls 3 dB under Nyquist")
    return float(frequencies[below[0]])


def crossover(f_ref, f_out, fine_hz, kp, ki, sigma_t):
    """Frequency in Hz where the open-loop gain falls through one."""
    loop = open_loop(f_ref, f_out, fine_hz, kp, ki, detector_gain(sigma_t))
    frequencies = np.logspace(4, math.log10(f_ref / 2 * 0.999), 4000)
    gain = np.abs(loop(np.exp(2j * np.pi * frequencies / f_ref)))
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0:
        raise parameters.ParameterError("the open-loop gain never falls under one")
    return float(frequencies[below[0]])


def gear_bandwidths(params, ratio_value, num, den, gears, f_out=None):
    """Closed-loop -3 dB bandwidths and open-loop crossovers of both gears, with the
    detector gain set by the modulator's timing spread alone."""
    f_ref = params["f_ref_hz"]
    f_out = f_out or ratio_value * f_ref
    table = parameters.code_table(params)
    code = int(np.argmin(np.abs(table[:, 512] - f_out)))
    fine_hz = float((table[code, 767] - table[code, 256]) / 511)
    sigma_t = modulator_sigma(num, den) / f_out
    return {
        "sigma_t_s": sigma_t,
        "fine_hz": fine_hz,
        "high_hz": bandwidth(f_ref, f_out, fine_hz, gears.kp_high, gears.ki_high, sigma_t),
        "low_hz": bandwidth(f_ref, f_out, fine_hz, gears.kp_low, gears.ki_low, sigma_t),
        "high_crossover_hz": crossover(f_ref, f_out, fine_hz, gears.kp_high, gears.ki_high, sigma_t),
        "low_crossover_hz": crossover(f_ref, f_out, fine_hz, gears.kp_low, gears.ki_low, sigma_t),
    }


def in_band_power(f_ref, f_out, fine_hz, kp, ki, sigma_t, low, high, points=4000):
    """Integral of |H|^2 in Hz from low to high, H the closed loop from the detector input to the output.

    H is L/(1 + L) of the linearised loop on the unit circle, which is 1 in band.
    """
    if not 0 < low < high <= f_ref / 2:
        raise parameters.ParameterError(f"band {low:g} to {high:g} Hz is not inside 0 to {f_ref / 2:g} Hz")
    loop = open_loop(f_ref, f_out, fine_hz, kp, ki, detector_gain(sigma_t))
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    gain = loop(np.exp(2j * np.pi * frequencies / f_ref))
    response = np.abs(gain / (1 + gain)) ** 2
    return float(np.trapezoid(response, frequencies))
