"""Tests of the loop measurements"""

from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

CASES = Path(__file__).parent / "cases"
F_REF = 125e6
N_RATIO = 24 + 5 / 48


# Waveform files

def test_read_wrdata_known_sine():
    wave = measure.read_wrdata(CASES / "wrdata_sine.txt", ["v(a)", "v(b)"])
    assert len(wave["time"]) == 401
    assert wave["time"][-1] == pytest.approx(4e-9)
    assert wave["v(a)"][25] == pytest.approx(1.1, abs=1e-6)
    assert wave["v(b)"][0] == 1.2 and wave["v(b)"][300] == 0.0


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_read_wrdata_garbled_row():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["v(a)", "v(b)"])


def test_read_wrdata_wrong_header():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_sine.txt", ["v(b)", "v(a)"])


def test_read_wrdata_time_going_back(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(a)\n 0 0\n 2e-12 1\n 1e-12 0\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_not_a_number(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-12 nan\n 2e-12 0\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_raw_state_takes_last_point():
    state = measure.read_raw_state(CASES / "raw_state.txt")
    assert set(state) == {"a", "b", "xs.m"}
    assert state["a"] == 1.0
    assert state["b"] == pytest.approx(0.5446647574, rel=1e-9)
    assert state["xs.m"] == pytest.approx(state["b"] / 2, rel=1e-9)


def test_read_raw_state_truncated(tmp_path):
    lines = (CASES / "raw_state.txt").read_text().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasureError):
        measure.read_raw_state(path)
    with pytest.raises(MeasureError):
        measure.read_raw_state(tmp_path / "absent.raw")


# Edges and counts

def test_crossings_of_sine_rise_and_fall():
    wave = measure.read_wrdata(CASES / "wrdata_sine.txt", ["v(a)", "v(b)"])
    rises = measure.crossings(wave["time"], wave["v(a)"], 0.6, "rise")
    falls = measure.crossings(wave["time"], wave["v(a)"], 0.6, "fall")
    assert rises == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9], abs=1e-13)
    assert falls == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=2e-13)
    assert measure.frequency(rises) == pytest.approx(1e9, rel=1e-4)


def test_crossings_hysteresis_ignores_ringing():
    time = np.arange(8) * 1e-12
    value = np.array([0.0, 0.7, 0.55, 0.65, 1.2, 1.2, 0.0, 1.2])
    assert len(measure.crossings(time, value, 0.6, "rise")) == 3
    edges = measure.crossings(time, value, 0.6, "rise", hysteresis=0.2)
    assert edges == pytest.approx([6 / 7 * 1e-12, 6.5e-12])


def test_crossings_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency_needs_two_increasing_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(MeasureError):
        measure.frequency([2e-9, 1e-9])


def test_count_between_uneven_intervals():
    fast = np.arange(100) * 0.3e-9
    slow = np.array([0.0, 24 * 0.3e-9, 49 * 0.3e-9, 67 * 0.3e-9])
    assert list(measure.count_between(fast, slow)) == [24, 25, 18]


def test_count_between_needs_coverage():
    with pytest.raises(MeasureError):
        measure.count_between(np.arange(10) * 1e-9, [0.0, 20e-9])


def test_sample_and_decode_bits():
    time = np.array([0.0, 1e-9, 2e-9])
    bit0 = np.array([0.0, 1.2, 1.2])
    bit1 = np.array([1.2, 1.2, 0.0])
    levels = [measure.sample(time, bit, [0.0, 1e-9, 2e-9]) for bit in (bit0, bit1)]
    assert list(measure.decode_bits(levels, 0.6)) == [2, 3, 1]
    with pytest.raises(MeasureError):
        measure.decode_bits([[0.6]], 0.6)
    with pytest.raises(MeasureError):
        measure.sample(time, bit0, [3e-9])


def test_pair_edges_takes_nearest_either_side():
    ref = np.array([8e-9, 16e-9])
    assert list(measure.pair_edges(ref, [7.7e-9, 8.2e-9, 16.3e-9, 15.6e-9], 2e-9)) == [1, 2]
    assert list(measure.pair_edges(ref, [8.3e-9, 7.8e-9, 15.9e-9, 16.2e-9], 2e-9)) == [1, 2]


def test_pair_edges_rejects_far_or_shared_edge():
    with pytest.raises(MeasureError):
        measure.pair_edges([8e-9], [3e-9], 2e-9)
    with pytest.raises(MeasureError):
        measure.pair_edges([8e-9, 8.5e-9], [8.2e-9], 2e-9)


# Modulator phase

def test_modulator_period_and_sum():
    outputs = measure.modulator_outputs(5, 48, 192)
    assert outputs[:96] == outputs[96:]
    assert sum(outputs[:96]) == 10
    assert outputs[:48] != outputs[48:96]
    assert min(outputs) >= -1 and max(outputs) <= 2


def test_check_modulator_accepts_held_start():
    observed = [0, 0, 0] + measure.modulator_outputs(5, 48, 20)
    measure.check_modulator(observed, 5, 48, 3)
    measure.check_modulator(observed[3:], 5, 48, 0)


def test_check_modulator_rejects_garbled_or_shifted_sequence():
    observed = measure.modulator_outputs(5, 48, 20)
    garbled = list(observed)
    garbled[10] += 1
    with pytest.raises(MeasureError):
        measure.check_modulator(garbled, 5, 48, 0)
    with pytest.raises(MeasureError):
        measure.check_modulator([0] + observed, 5, 48, 0)
    with pytest.raises(MeasureError):
        measure.check_modulator(observed, 5, 48, 25)


def test_quantization_phase_zero_mean_and_held_offset():
    outputs = measure.modulator_outputs(5, 48, 96)
    phase = measure.quantization_phase(outputs, 5, 48, 0)
    assert phase[0] == 0 and phase[-1] == pytest.approx(0, abs=1e-12)
    assert np.mean(phase[:96]) == pytest.approx(0, abs=1e-12)
    held = measure.quantization_phase([0, 0] + outputs, 5, 48, 2)
    assert held[:3] == pytest.approx([10 / 48, 5 / 48, 0])
    assert held[2:] == pytest.approx(phase)


def test_corrected_error_removes_modulator_and_keeps_sign():
    period = 1 / (N_RATIO * F_REF)
    outputs = [0, 0] + measure.modulator_outputs(5, 48, 40)
    phase = measure.quantization_phase(outputs, 5, 48, 2)
    ratios = 24 + np.array(outputs)
    div = np.concatenate([[0.0], np.cumsum(ratios) * period]) + 1e-9
    ideal = div - period * phase
    ref = ideal[0] + 0.6e-9 + np.arange(len(div)) / F_REF
    error = measure.corrected_error(div, ref, phase, period)
    assert error == pytest.approx(np.full(len(div), -0.6e-9), abs=1e-15)
    assert np.ptp(div - ref) > 0.2e-9
    with pytest.raises(MeasureError):
        measure.corrected_error(div[:-1], ref, phase, period)


# Settling, correction and frequency error

def step_response(step, cycles=20, dither=0.0):
    times = np.arange(cycles) / F_REF
    errors = step * np.exp(-np.arange(cycles) / 5.0)
    errors += dither * np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0) * abs(step)
    return times, errors


def test_settling_time_of_exponential_step():
    times, errors = step_response(-600e-12)
    # Interpolate by hand: 0.9 between edges 0 and 1, 0.5 between edges 3 and 4
    share = np.exp(-np.arange(5) / 5.0)
    start = (1 - 0.9) / (1 - share[1])
    stop = 3 + (share[3] - 0.5) / (share[3] - share[4])
    expected = (stop - start) / F_REF
    assert measure.settling_time(times, errors, -600e-12) == pytest.approx(expected, rel=1e-9)
    assert measure.settling_time(times, -errors, 600e-12) == pytest.approx(expected, rel=1e-9)


def test_settling_time_with_dither_stays_near():
    clean = measure.settling_time(*step_response(600e-12), 600e-12)
    dithered = measure.settling_time(*step_response(600e-12, dither=0.03), 600e-12)
    assert abs(dithered - clean) < 1 / F_REF


def test_settling_time_fails_without_settling():
    times = np.arange(10) / F_REF
    with pytest.raises(MeasureError):
        measure.settling_time(times, np.full(10, 600e-12), 600e-12)
    with pytest.raises(MeasureError):
        measure.settling_time(times, np.full(10, 100e-12), 600e-12)


def test_correction_share_sign():
    times, errors = step_response(-600e-12, cycles=11)
    assert measure.correction_share(errors, -600e-12, 10) == pytest.approx(1 - np.exp(-2))
    growing = -600e-12 * (1 + 0.05 * np.arange(11))
    assert measure.correction_share(growing, -600e-12, 10) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        measure.correction_share(errors[:5], -600e-12, 10)


def test_ppm_error_one_slip():
    duration = 192 / F_REF
    assert measure.ppm_error(4628, duration, N_RATIO * F_REF) == pytest.approx(0, abs=1e-9)
    assert measure.ppm_error(4629, duration, N_RATIO * F_REF) == pytest.approx(216.08, abs=0.01)
    assert measure.ppm_error(4627, duration, N_RATIO * F_REF) == pytest.approx(-216.08, abs=0.01)
    with pytest.raises(MeasureError):
        measure.ppm_error(4628, 0.0, N_RATIO * F_REF)
