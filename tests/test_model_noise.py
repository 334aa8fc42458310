"""Tests of the jitter and spur measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import linear, logic, noise, params as parameters, run
from model.dtloop import Ratio, shaped_noise

CASES = Path(__file__).parent / "cases"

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


# Folded term

@pytest.fixture(scope="module")
def typical():
    return parameters.load(CASES / "params_typ.json")


def test_folded_jitter_integrates_the_level_through_the_loop(typical):
    ratio = Ratio(24, 5, 48)
    gears = logic.default_gears(True)
    f_out = ratio.value * typical["f_ref_hz"]
    value, power = noise.folded_jitter(typical, ratio, gears, 1e-7)
    print(f"folded jitter {value * 1e12:.2f} ps for 1e-7 rad^2/Hz over {power / 1e6:.3f} MHz of |H|^2")
    assert 2e6 < power < 8e6
    assert value == pytest.approx(math.sqrt(1e-7 * power) / (2 * math.pi * f_out), rel=1e-9)
    assert noise.folded_jitter(typical, ratio, gears, 4e-7)[0] == pytest.approx(2 * value, rel=1e-9)

    # In band |H| is one, so 100 to 200 kHz gives about 100 kHz
    shape = linear.gear_bandwidths(typical, ratio.value, 5, 48, gears)
    low = linear.in_band_power(125e6, f_out, shape["fine_hz"], gears.kp_low, gears.ki_low, shape["sigma_t_s"],
                               100e3, 200e3)
    assert low == pytest.approx(100e3, rel=0.1)
    with pytest.raises(parameters.ParameterError):
        linear.in_band_power(125e6, f_out, shape["fine_hz"], gears.kp_low, gears.ki_low, shape["sigma_t_s"],
                             100e3, 80e6)


def test_folded_term_follows_rho_squared(typical):
    ratio = Ratio(24, 5, 48)
    levels = []
    for lag in (0.5e-9, 1.0e-9):
        params = dict(typical, dac_tau_up_s=-lag, dac_tau_down_s=lag)
        level, rho, sigma_dn = noise.folded_analytic(params, ratio)
        print(f"lags -{lag * 1e9:.1f} and +{lag * 1e9:.1f} ns: rho_e {rho:.4f}, sigma(dN) {sigma_dn:.3f}")
        assert rho == pytest.approx(2 * lag * 125e6)
        assert level == pytest.approx((2 * math.pi * rho * sigma_dn) ** 2 / 125e6)
        levels.append(level)
    assert levels[1] == pytest.approx(4 * levels[0])
    swapped = dict(typical, dac_tau_up_s=1e-9, dac_tau_down_s=-1e-9)
    assert noise.folded_analytic(swapped, ratio)[1] == pytest.approx(-0.25)


def test_folded_figures_add_in_quadrature():
    fractional = {"jitter_s": 30e-12, "folded": {"jitter_s": 40e-12, "rho_e": -0.4}}
    time_ps, folded_ps, total_ps, target_ps = run.folded_figures(fractional)
    assert (time_ps, folded_ps) == pytest.approx((30, 40))
    assert total_ps == pytest.approx(50)
    assert target_ps == pytest.approx(10)
