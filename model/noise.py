"""Noise budget from time-domain runs of the loop"""

import math

import numpy as np
from scipy import signal

from model import linear, logic, params as parameters
from model.dtloop import Loop, Noise, preset_for

JITTER_LOW = 100e3
JITTER_HIGH = 62.5e6
SEGMENT = 8192
SETTLE_CYCLES = 3000
RECORD_CYCLES = 96 * 683
SEED = 20261


class NoiseError(ValueError):
    """A phase record that cannot give a jitter figure."""


def phase_psd(phase_cycles, f_ref, segment=SEGMENT):
    """One-sided PSD of the output phase in rad^2/Hz from its samples at the reference edges."""
    phase = np.asarray(phase_cycles, dtype=float)
    if phase.ndim != 1 or len(phase) < 2 * segment:
        raise NoiseError(f"phase record of {len(phase)} samples is shorter than two segments of {segment}")
    if not np.all(np.isfinite(phase)):
        raise NoiseError("phase record holds a value that is not finite")
    radians = 2 * math.pi * signal.detrend(phase, type="linear")
    frequencies, psd = signal.welch(radians, fs=f_ref, window="hann", nperseg=segment,
                                    noverlap=segment // 2, detrend="constant", scaling="density")
    return frequencies, psd


def integrate(frequencies, psd, low, high):
    """Integral of a PSD from low to high, trapezoidal on the bins inside."""
    frequencies = np.asarray(frequencies)
    psd = np.asarray(psd)
    inside = (frequencies >= low) & (frequencies <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 8:
        raise NoiseError(f"fewer than 8 bins from {low:g} to {high:g} Hz")
    return float(np.trapezoid(psd[inside], frequencies[inside]))


def jitter(frequencies, psd, f_out, low=JITTER_LOW, high=None):
    """rms jitter in seconds of the output phase integrated from low to high (Nyquist by default)."""
    high = high if high is not None else frequencies[-1]
    return math.sqrt(integrate(frequencies, psd, low, high)) / (2 * math.pi * f_out)


def spur_dbc(phase_cycles, period):
    """Largest line at the multiples of f_ref/period in the output phase, in dBc."""
    phase = np.asarray(phase_cycles, dtype=float)
    length = (len(phase) // period) * period
    if length < 8 * period:
        raise NoiseError(f"{len(phase)} samples hold fewer than eight modulator periods")
    radians = 2 * math.pi * signal.detrend(phase[-length:], type="linear")
    spectrum = np.fft.rfft(radians)
    lines = np.arange(length // period, len(spectrum) - 1, length // period)
    amplitude = 2 * np.abs(spectrum[lines]) / length
    return float(20 * math.log10(max(amplitude.max(), 1e-30) / 2))


def folded_analytic(params, ratio):
    """In-band output phase noise folded by the up/down asymmetry, rad^2/Hz, two-sided.

    The level is that of a white sequence of rho_e * dN(k) DCO periods a reference cycle,
    with dN(k) the first difference of the modulator's output and 2*pi rad a DCO period,
    so the one-sided density and the single-sideband L(f) in band are twice and once it.
    """
    rho = parameters.rho_e(params)
    outputs = modulator_outputs(ratio)
    sigma_dn = float(np.std(np.diff(outputs)))
    return (2 * math.pi) ** 2 * rho ** 2 * sigma_dn ** 2 / params["f_ref_hz"], rho, sigma_dn


def folded_jitter(params, ratio, gears, level, low=JITTER_LOW, high=JITTER_HIGH):
    """rms jitter in seconds of a one-sided in-band density in rad^2/Hz through the low gear's closed loop.

    The loop is linearised with the detector gain of the modulator's timing spread alone,
    which is the widest the low gear gets, and |H|^2 is integrated from low to high.
    Returns the jitter and the integral of |H|^2 in Hz.
    """
    f_ref = params["f_ref_hz"]
    f_out = ratio.value * f_ref
    shape = linear.gear_bandwidths(params, ratio.value, ratio.num, ratio.den, gears)
    power = linear.in_band_power(f_ref, f_out, shape["fine_hz"], gears.kp_low, gears.ki_low, shape["sigma_t_s"],
                                 low, high)
    return math.sqrt(level * power) / (2 * math.pi * f_out), power


def modulator_outputs(ratio, count=None):
    """Modulator outputs from the cleared state over whole periods."""
    modulator = logic.Modulator(ratio.num, ratio.den, True)
    count = count or 2 * ratio.den * max(8, 4096 // (2 * ratio.den))
    return np.array([modulator.step() for _ in range(count)], dtype=float)


def locked_run(params, ratio, gears, sources, tau=None, seed=SEED, record=RECORD_CYCLES):
    """Phase record of a run that starts locked in the low gear, after a settling stretch."""
    f_out = ratio.value * params["f_ref_hz"]
    total = SETTLE_CYCLES + record
    noise = Noise(params, f_out, total, sources, seed) if sources else None
    loop = Loop(params, ratio, gears=gears, noise=noise, tau=tau, record=True)
    trim, band, code = preset_for(loop.table, f_out)
    loop.start_locked(trim, band, code)
    loop.run(total)
    losses = sum(1 for _, event in loop.events if event == "lol")
    return np.array(loop.phases[SETTLE_CYCLES:]), losses


def budget(params, ratio, gears, progress=None, seed=SEED):
    """Integrated jitter of every source alone and of all together, with the folded term."""
    f_ref = params["f_ref_hz"]
    f_out = ratio.value * f_ref
    say = progress or (lambda text: None)
    mean_tau = (params["dac_tau_up_s"] + params["dac_tau_down_s"]) / 2
    runs = {"all": (Noise.SOURCES, None)}
    for source in Noise.SOURCES:
        runs[source] = ((source,), None)
    runs["loop, no noise"] = ((), None)
    if ratio.fractional:
        runs["loop, no noise, equal settling"] = ((), (mean_tau, mean_tau))

    result = {"f_out_hz": f_out, "sources": {}, "psd": {}}
    records = {}
    for name, (sources, tau) in runs.items():
        phase, losses = locked_run(params, ratio, gears, sources, tau=tau, seed=seed)
        frequencies, psd = phase_psd(phase, f_ref)
        value = jitter(frequencies, psd, f_out)
        result["sources"][name] = {"jitter_s": value, "losses": losses}
        result["psd"][name] = psd
        records[name] = phase
        say(f"{ratio}: {name}: {value * 1e12:.3f} ps, {losses} losses of lock")
    result["frequencies"] = frequencies
    result["jitter_s"] = result["sources"]["all"]["jitter_s"]
    result["losses"] = result["sources"]["all"]["losses"]

    # Folded term, analytic and from the runs with and without the asymmetry
    if ratio.fractional:
        analytic, rho, sigma_dn = folded_analytic(params, ratio)
        band = (frequencies >= JITTER_LOW) & (frequencies <= 1e6)
        folded_s, power = folded_jitter(params, ratio, gears, 2 * analytic)
        # One-sided, as the run densities beside it
        result["folded"] = {
            "rho_e": rho, "sigma_dn": sigma_dn, "analytic_rad2_hz": 2 * analytic,
            "jitter_s": folded_s, "in_band_hz": power,
            "run_rad2_hz": float(np.mean(result["psd"]["loop, no noise"][band])),
            "run_equal_rad2_hz": float(np.mean(result["psd"]["loop, no noise, equal settling"][band])),
        }
        result["spur_dbc"] = spur_dbc(records["all"], 2 * ratio.den)
    return result


def share_table(result):
    """Each run's jitter and the power it adds to the noiseless loop, as a share of the total.

    The loop is not linear, so the shares need not add up to one.
    """
    total = result["jitter_s"] ** 2
    floor = result["sources"]["loop, no noise"]["jitter_s"] ** 2
    return {name: (entry["jitter_s"], (entry["jitter_s"] ** 2 - floor) / total)
            for name, entry in result["sources"].items()}
