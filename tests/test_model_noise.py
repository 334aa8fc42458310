"""Tests of the jitter and spur measurements"""

import math

import numpy as np
import pytest

from model import noise
from model.dtloop import shaped_noise

F_REF = 125e6
F_OUT = 3e9
CYCLES = 8 * 8192


def tone(amplitude_rad, frequency, cycles=CYCLES):
    time = np.arange(cycles) / F_REF
    return amplitude_rad / (2 * math.pi) * np.sin(2 * math.pi * frequency * time)


# Integrated jitter

def test_jitter_of_a_tone_in_band():
    print("integrating a 1 MHz phase tone of 0.01 rad")
    frequencies, psd = noise.phase_psd(tone(0.01, 1e6), F_REF)
    wanted = 0.01 / math.sqrt(2) / (2 * math.pi * F_OUT)
    assert noise.jitter(frequencies, psd, F_OUT) == pytest.approx(wanted, rel=0.03)


def test_jitter_leaves_out_a_tone_under_100_khz():
    phase = tone(0.01, 1e6) + tone(0.1, 30e3)
    frequencies, psd = noise.phase_psd(phase, F_REF)
    wanted = 0.01 / math.sqrt(2) / (2 * math.pi * F_OUT)
    assert noise.jitter(frequencies, psd, F_OUT) == pytest.approx(wanted, rel=0.05)


def test_jitter_of_white_phase():
    print("integrating white phase of 1 mrad rms")
    generator = np.random.default_rng(3)
    phase = generator.normal(0, 1e-3 / (2 * math.pi), CYCLES)
    frequencies, psd = noise.phase_psd(phase, F_REF)
    wanted = 1e-3 * math.sqrt(1 - 100e3 / (F_REF / 2)) / (2 * math.pi * F_OUT)
    assert noise.jitter(frequencies, psd, F_OUT) == pytest.approx(wanted, rel=0.03)


def test_white_frequency_noise_has_its_level():
    print("checking the generated DCO noise against c2/f^2")
    generator = np.random.default_rng(5)
    frequency = shaped_noise(generator, CYCLES, F_REF, 1000.0, 0.0)
    phase = np.cumsum(frequency) / F_REF
    frequencies, psd = noise.phase_psd(phase, F_REF)
    band = (frequencies > 0.5e6) & (frequencies < 2e6)
    ratio = np.mean(psd[band] * frequencies[band] ** 2) / 1000.0
    assert ratio == pytest.approx(1.0, rel=0.15)


def test_flicker_noise_has_its_level():
    generator = np.random.default_rng(6)
    frequency = shaped_noise(generator, CYCLES, F_REF, 0.0, 1e9)
    phase = np.cumsum(frequency) / F_REF
    frequencies, psd = noise.phase_psd(phase, F_REF)
    band = (frequencies > 0.5e6) & (frequencies < 2e6)
    ratio = np.mean(psd[band] * frequencies[band] ** 3) / 1e9
    assert ratio == pytest.approx(1.0, rel=0.2)


def test_short_or_broken_record_fails():
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(np.zeros(1000), F_REF)
    phase = tone(0.01, 1e6)
    phase[100] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(phase, F_REF)


# Spurs

def test_spur_of_a_known_tone():
    print("reading a -40 dBc line at f_ref/96")
    beta = 2 * 10 ** (-40 / 20)
    phase = tone(beta, F_REF / 96, 96 * 200)
    assert noise.spur_dbc(phase, 96) == pytest.approx(-40, abs=0.1)


def test_spur_picks_the_larger_line_in_either_order():
    small, large = 2 * 10 ** (-50 / 20), 2 * 10 ** (-30 / 20)
    first = tone(small, F_REF / 96, 9600) + tone(large, 3 * F_REF / 96, 9600)
    second = tone(large, F_REF / 96, 9600) + tone(small, 3 * F_REF / 96, 9600)
    assert noise.spur_dbc(first, 96) == pytest.approx(-30, abs=0.1)
    assert noise.spur_dbc(second, 96) == pytest.approx(-30, abs=0.1)


def test_spur_needs_whole_periods():
    with pytest.raises(noise.NoiseError):
        noise.spur_dbc(np.zeros(500), 96)


# Folded term

def test_folded_term_from_the_settling_asymmetry():
    import copy
    from pathlib import Path

    from model import params as parameters
    from model.dtloop import Ratio

    typical = parameters.load(Path(__file__).parent / "cases" / "params_typ.json")
    params = copy.deepcopy(typical)
    params["dac_tau_up_s"], params["dac_tau_down_s"] = 1e-9, 3e-9
    assert parameters.rho_e(params) == pytest.approx(0.5)
    analytic, rho, sigma_dn = noise.folded_analytic(params, Ratio(24, 3871, 10000))
    assert sigma_dn == pytest.approx(1.29, rel=0.1)
    assert analytic == pytest.approx((2 * math.pi) ** 2 * 0.25 * sigma_dn ** 2 / 125e6, rel=1e-9)
    params["dac_tau_up_s"], params["dac_tau_down_s"] = 3e-9, 1e-9
    assert parameters.rho_e(params) == pytest.approx(-0.5)

    # An overshoot on the rising code gives a negative lag, which adds to the asymmetry
    params["dac_tau_up_s"], params["dac_tau_down_s"] = -1e-9, 1e-9
    assert parameters.rho_e(params) == pytest.approx(0.25)
    params["dac_tau_up_s"], params["dac_tau_down_s"] = 1e-9, -1e-9
    assert parameters.rho_e(params) == pytest.approx(-0.25)
