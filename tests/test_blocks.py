"""Block measurement functions"""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches.blocks import blocks
from benches.loop import loop
from benches.loop.loop import LoopError
from benches.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def settling_edges(f_before, f_after, step_time, tau, stop, delay=0.0):
    """Rising edges of an oscillator whose frequency settles exponentially after a step."""
    time = np.linspace(0, stop, 400001)
    change = np.where(time < step_time + delay, 0.0,
                      (f_after - f_before) * (1 - np.exp(-(time - step_time - delay) / tau)))
    phase = np.concatenate([[0.0], np.cumsum((f_before + change[1:]) * np.diff(time))])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


# Phase and frequency

def test_phase_at_counts_cycles():
    edges = np.arange(10) * 1e-9
    assert blocks.phase_at(edges, [2.5e-9])[0] == pytest.approx(2.5)


def test_phase_at_rejects_instant_outside():
    with pytest.raises(MeasureError):
        blocks.phase_at(np.arange(4) * 1e-9, [5e-9])


def test_frequency_between_needs_edges():
    edges = np.arange(20) / 3e9
    assert blocks.frequency_between(edges, 0, 1e-8) == pytest.approx(3e9)
    with pytest.raises(MeasureError):
        blocks.frequency_between(edges, 1e-6, 2e-6)


# Fine-code step

@pytest.mark.parametrize("tau", [200e-12, 400e-12])
def test_step_tau_finds_time_constant(tau):
    edges = settling_edges(3.0e9, 3.02e9, 3e-9, tau, 9e-9)
    found = blocks.step_tau(edges, 3e-9, 6.5e-9, 9e-9, 3.0e9, 3.02e9)
    assert found == pytest.approx(tau, rel=0.02)


def test_step_tau_down_step():
    edges = settling_edges(3.02e9, 3.0e9, 3e-9, 300e-12, 9e-9)
    assert blocks.step_tau(edges, 3e-9, 6.5e-9, 9e-9, 3.02e9, 3.0e9) == pytest.approx(300e-12, rel=0.02)


def test_step_tau_includes_delay():
    edges = settling_edges(3.0e9, 3.02e9, 3e-9, 200e-12, 9e-9, delay=100e-12)
    assert blocks.step_tau(edges, 3e-9, 6.5e-9, 9e-9, 3.0e9, 3.02e9) == pytest.approx(300e-12, rel=0.02)


def test_step_tau_rejects_swapped_frequencies():
    edges = settling_edges(3.0e9, 3.02e9, 3e-9, 300e-12, 9e-9)
    with pytest.raises(MeasureError):
        blocks.step_tau(edges, 3e-9, 6.5e-9, 9e-9, 3.02e9, 3.0e9)


def test_step_tau_negative_for_overshoot():
    time = np.linspace(0, 9e-9, 400001)
    after = time >= 3e-9
    frequency = 3.0e9 + np.where(after, 20e6 + 40e6 * np.exp(-(time - 3e-9) / 250e-12), 0.0)
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    assert blocks.step_tau(edges, 3e-9, 6.5e-9, 9e-9, 3.0e9, 3.02e9) == pytest.approx(-500e-12, rel=0.02)


def test_step_tau_rejects_no_step():
    edges = np.arange(1, 20) / 3e9
    with pytest.raises(MeasureError):
        blocks.step_tau(edges, 1e-9, 4e-9, 6e-9, 3e9, 3e9)


# Impulse sensitivity

def kicked_runs(shifts_per_kick, period=1 / 3e9, spacing=2 + 9 / 20, start_periods=4):
    reference = np.arange(80) * period
    kicks = (start_periods + np.arange(len(shifts_per_kick)) * spacing) * period
    kicked = reference.copy()
    for time, shift in zip(kicks, shifts_per_kick):
        kicked[reference > time] += shift
    return reference, kicked, kicks


def test_kick_response_per_coulomb_and_sign():
    period = 1 / 3e9
    reference, kicked, kicks = kicked_runs([-1e-12, 2e-12, 0.0, -0.5e-12])
    phases, sensitivity = blocks.kick_response(reference, kicked, kicks, 1e-15)
    expected = [2 * math.pi * 1e-12 / period / 1e-15, -2 * 2 * math.pi * 1e-12 / period / 1e-15, 0.0,
                2 * math.pi * 0.5e-12 / period / 1e-15]
    assert sensitivity == pytest.approx(expected, rel=1e-6, abs=1e3)
    assert phases == pytest.approx([0.0, 9 / 20, 18 / 20, 7 / 20], abs=1e-9)


def test_kick_response_scales_with_charge():
    reference, kicked, kicks = kicked_runs([1e-12, 1e-12])
    _, once = blocks.kick_response(reference, kicked, kicks, 1e-15)
    _, twice = blocks.kick_response(reference, kicked, kicks, 2e-15)
    assert once == pytest.approx(2 * twice)


def test_kick_response_rejects_runs_that_differ_early():
    reference, kicked, kicks = kicked_runs([1e-12, 1e-12])
    kicked[1] += 1e-12
    with pytest.raises(MeasureError):
        blocks.kick_response(reference, kicked, kicks, 1e-15)


def test_kick_response_rejects_zero_charge():
    reference, kicked, kicks = kicked_runs([1e-12, 1e-12])
    with pytest.raises(MeasureError):
        blocks.kick_response(reference, kicked, kicks, 0.0)


# Noise arithmetic

def test_fit_white_flicker_recovers_parts():
    frequencies = np.logspace(2, 10, 41)
    white, flicker = blocks.fit_white_flicker(frequencies, 4e-24 + 2e-19 / frequencies)
    assert white == pytest.approx(4e-24, rel=0.05)
    assert flicker == pytest.approx(2e-19, rel=0.01)


def test_fit_white_flicker_rejects_garbage():
    frequencies = np.logspace(2, 10, 41)
    with pytest.raises(MeasureError):
        blocks.fit_white_flicker(frequencies, -np.ones(41))
    with pytest.raises(MeasureError):
        blocks.fit_white_flicker(frequencies, np.full(41, np.nan))
    with pytest.raises(MeasureError):
        blocks.fit_white_flicker(frequencies[:3], np.ones(3))


def test_periodic_interp_wraps():
    value = blocks.periodic_interp([0.0, 0.5], [0.0, 1.0], [0.75, 1.25])
    assert value == pytest.approx([0.5, 0.5])


def test_ring_phase_noise_constant_sensitivity():
    phases = np.arange(24) / 24
    h = np.full(24, 1e13)
    c2, c3 = blocks.ring_phase_noise(phases, h, np.arange(12) / 12, np.full(12, 1e-23), np.full(12, 4e-18), 6)
    assert c2 == pytest.approx(6 * 1e26 * 1e-23 / (4 * math.pi ** 2))
    assert c3 == pytest.approx(6 * (1e13 * 2e-9) ** 2 / (4 * math.pi ** 2))


def test_ring_phase_noise_symmetric_sensitivity_cancels_flicker():
    phases = np.arange(24) / 24
    h = 1e13 * np.sin(2 * math.pi * phases)
    c2, c3 = blocks.ring_phase_noise(phases, h, np.arange(12) / 12, np.full(12, 1e-23), np.full(12, 4e-18), 6)
    assert c2 == pytest.approx(6 * 0.5e26 * 1e-23 / (4 * math.pi ** 2), rel=0.02)
    assert c3 < 1e-3 * c2


def test_ring_phase_noise_rejects_mismatched_points():
    with pytest.raises(MeasureError):
        blocks.ring_phase_noise(np.arange(24) / 24, np.ones(24), np.arange(12) / 12, np.ones(11), np.ones(12), 6)


def test_timing_from_noise():
    assert blocks.timing_from_noise(1e-3, 1e10) == pytest.approx(1e-13)
    with pytest.raises(MeasureError):
        blocks.timing_from_noise(1e-3, -1e10)


# Detector

def test_switching_point_both_orders():
    offsets = [-2e-12, 1e-12, 3e-12, 0.5e-12]
    decisions = [True, False, False, True]
    assert blocks.switching_point(offsets, decisions) == pytest.approx(0.75e-12)
    assert blocks.switching_point(offsets[::-1], decisions[::-1]) == pytest.approx(0.75e-12)


def test_switching_point_rejects_crossed_decisions():
    with pytest.raises(MeasureError):
        blocks.switching_point([-1e-12, 1e-12], [False, True])
    with pytest.raises(MeasureError):
        blocks.switching_point([-1e-12, 1e-12], [True, True])


def test_crossing_slope():
    time = np.linspace(0, 1e-9, 101)
    value = np.clip((time - 0.4e-9) * 2e10, 0, 1.2)
    assert blocks.crossing_slope(time, value, 0.6) == pytest.approx(2e10)
    with pytest.raises(MeasureError):
        blocks.crossing_slope(time, -value, 0.6)


# Divider release

def test_release_cycles_sign():
    period = 1 / 3e9
    ref = np.array([2.4e-9, 10.4e-9])
    early = 10.4e-9 + 19.35 * period
    late = 10.4e-9 + 25.5 * period
    assert blocks.release_cycles(ref, [5e-9, early], 9.4e-9, period, 24) == pytest.approx(-4.65)
    assert blocks.release_cycles(ref, [5e-9, late], 9.4e-9, period, 24) == pytest.approx(1.5)


def test_release_cycles_needs_edges():
    with pytest.raises(MeasureError):
        blocks.release_cycles([2.4e-9], [5e-9], 9.4e-9, 1 / 3e9, 24)


# DCO table pieces

def test_frequency_map_interpolates_and_checks_order():
    mapping = blocks.frequency_map([3e-3, 1e-3, 2e-3], [3e9, 2e9, 2.6e9])
    assert float(mapping(2e-3)) == pytest.approx(2.6e9)
    assert not math.isfinite(float(mapping(4e-3)))
    with pytest.raises(LoopError):
        blocks.frequency_map([1e-3, 2e-3, 3e-3], [2e9, 2.8e9, 2.6e9])


def test_printed_values_reads_and_rejects():
    text = "current_0 = 1.2345678900e-03\nother = 1\n"
    assert blocks.printed_values(text, "current_0") == [pytest.approx(1.23456789e-3)]
    with pytest.raises(MeasureError):
        blocks.printed_values("current_0 = nan?x\n", "current_0")


def test_code_step_sources_touch_only_changing_lines():
    corner = SimpleNamespace(vdd=1.2)
    lines = blocks.code_step_sources(corner, (3, 16, 457), (3, 16, 567), [3e-9, 9e-9])
    steps = [line for line in lines if "[pwl]" in line]
    changed = {line.split("@v")[1].split("[")[0] for line in steps}
    assert changed == {"lsb1", "lsb2", "lsb3", "msb28", "msb29", "msb30", "msb31", "msb32", "msb33", "msb34"}
    rising = next(line for line in steps if "@vmsb28[" in line)
    values = [float(value) for value in rising.split("[ ")[1].split(" ]")[0].split()]
    assert values[:6] == pytest.approx([0, 0, 3e-9, 0, 3.03e-9, 1.2])
    trims = {line.split()[1]: float(line.split()[-1]) for line in lines if line.startswith("alter vtrim")}
    assert trims == {"vtrim0": 1.2, "vtrim1": 1.2, "vtrim2": 0.0}
    with pytest.raises(LoopError):
        blocks.code_step_sources(corner, (3, 16, 457), (2, 16, 567), [3e-9, 9e-9])


def test_read_columns_rejects_garbled_file():
    with pytest.raises(MeasureError):
        blocks.read_columns(CASES / "noise_garbled.txt", ["frequency", "inoise_spectrum"])
    data = blocks.read_columns(CASES / "noise_spectrum.txt", ["frequency", "inoise_spectrum"])
    assert data["inoise_spectrum"][0] == pytest.approx(4.0713715295e-09)
    with pytest.raises(MeasureError):
        blocks.read_columns(CASES / "missing.txt", ["frequency"])


# Table sweep and divider delay

def test_table_order_changes_one_code_group_at_a_time():
    points = blocks.table_order()
    assert len(points) == 60 * len(blocks.TABLE_CODES)
    assert sorted(blocks.search_code(point) for point in points) == sorted(
        code for code in range(60) for _ in blocks.TABLE_CODES)
    for (trim_a, band_a, fine_a), (trim_b, band_b, fine_b) in zip(points, points[1:]):
        assert (4 * trim_a + band_a == 4 * trim_b + band_b) != (fine_a == fine_b)
    print("table splits:", sorted({point[:2] for point in points})[:6], "...")
    assert (0, 0, 0) in points and (7, 31, 1023) in points and (4, 14, 512) in points


def test_calibration_spans_every_code():
    codes = [blocks.search_code(point) for point in blocks.CALIBRATION]
    assert codes[0] == 0 and codes[-1] == 59 and codes == sorted(codes)
    assert blocks.CALIBRATION[0][2] == 0 and blocks.CALIBRATION[-1][2] == 1023
    assert set(blocks.CALIBRATION) <= set(blocks.table_order())


def test_same_code_points_are_second_splits():
    checks = blocks.same_code_points()
    assert [blocks.search_code(point) for point in checks] == [code for code, _ in blocks.SAME_CODE_TRIMS]
    table = set(blocks.table_order())
    for point in checks:
        assert point not in table
        assert blocks.code_point(blocks.search_code(point), point[2]) in table


def test_same_code_differences_read_the_map():
    # Frequency 1 GHz a milliamp, so a point that draws 1 uA more is 1 MHz higher
    mapping = blocks.frequency_map([0.0, 10e-3, 20e-3], [0.0, 10e9, 20e9])
    checks = [(2, 8, 512)]
    currents = {(0, 16, 512): 3.0e-3, (0, 17, 512): 3.06e-3, (0, 15, 512): 2.94e-3, (2, 8, 512): 3.001e-3}
    rows = blocks.same_code_differences(currents, mapping, checks)
    code, trim, own, current, frequency, steps = rows[0]
    assert (code, trim, own) == (16, 2, 0)
    assert current == pytest.approx(1 / 3000)
    assert frequency == pytest.approx(1e6, rel=1e-6)
    assert steps == pytest.approx(1 / 60, rel=1e-6)
    currents[(2, 8, 512)] = 2.999e-3
    assert blocks.same_code_differences(currents, mapping, checks)[0][4] == pytest.approx(-1e6, rel=1e-6)


def test_index_drivers_follow_the_point_levels():
    corner = SimpleNamespace(vdd=1.2)
    points = [(3, 0), (3, 17), (4, 17)]
    lines = blocks.index_drivers(corner, points)
    with_trim = blocks.index_drivers(corner, [(2, 3, 0), (2, 3, 17), (2, 4, 17)])
    assert with_trim == lines
    drivers = {line.split()[0]: line for line in lines if line.startswith("b")}
    assert len(drivers) == len(blocks.CODE_LINES)
    assert not any(line.startswith("vband0 ") for line in lines)
    assert drivers["bband2"].endswith("pwl(v(code_index), 0, 1.2, 2, 1.2)")
    assert drivers["bband3"].endswith("pwl(v(code_index), 0, 0, 1, 0, 2, 1.2)")
    assert drivers["bmsb0"].endswith("pwl(v(code_index), 0, 0, 1, 1.2, 2, 1.2)")
    assert drivers["blsb0"].endswith("pwl(v(code_index), 0, 0, 1, 1.2, 2, 1.2)")
    assert drivers["blsb1"].endswith("pwl(v(code_index), 0, 0, 2, 0)")
    assert drivers["btrim1"].endswith("pwl(v(code_index), 0, 1.2, 2, 1.2)")
    lines = blocks.index_drivers(corner, [(0, 16, 512), (2, 8, 512)])
    drivers = {line.split()[0]: line for line in lines if line.startswith("b")}
    assert drivers["btrim1"].endswith("pwl(v(code_index), 0, 0, 1, 1.2)")
    assert drivers["bband8"].endswith("pwl(v(code_index), 0, 1.2, 1, 0)")


def test_swept_currents_take_whole_indices(tmp_path):
    (tmp_path / "sweep.txt").write_text(" v-sweep i(vdco)\n 0 -1e-3\n 0.5 -1.5e-3\n 1 -2e-3\n")
    corner = SimpleNamespace(folder=tmp_path)
    currents = blocks.swept_currents(corner, "sweep", [(0, 0), (0, 512)])
    assert currents == {(0, 0): pytest.approx(1e-3), (0, 512): pytest.approx(2e-3)}
    with pytest.raises(LoopError):
        blocks.swept_currents(corner, "sweep", [(0, 0), (0, 512), (0, 1023)])


# Table decks and their sparse reruns

class FakeCorner:
    """Corner whose decks fail as told and whose runs are recorded."""

    def __init__(self, folder, logs):
        self.folder = folder
        self.stopped = False
        self.logs = list(logs)
        self.runs = []

    def run_deck(self, name, lines):
        self.runs.append((name, lines))
        text = self.logs.pop(0)
        (self.folder / f"{name}.log").write_text(text)
        if "Error" in text:
            raise LoopError(f"{name}: Error")
        return text


def table_transients():
    return [blocks.point_tran(index, 3e9, f"point_{index}") for index in range(3)]


def test_point_tran_reports_its_stop():
    name, stop, lines = blocks.point_tran(2, 3e9, "point_2")
    assert stop == pytest.approx(0.3e-9 + 9 / 3e9 / 0.85, rel=1e-3)
    assert f"tran 6.667e-12 {stop:.4g} 0 6.667e-12" in lines
    assert "echo point_2 short by $&shortfall" in lines
    assert f"let shortfall = {stop:.4g} - time[last]" in lines


def test_reached_stop_needs_one_report_without_shortfall():
    assert blocks.reached_stop("point_0 short by 0\n", "point_0", 3.8e-9)
    assert blocks.reached_stop("point_0 short by -1.654E-24\n", "point_0", 3.8e-9)
    assert not blocks.reached_stop("point_0 short by 7E-10\n", "point_0", 3.8e-9)
    assert not blocks.reached_stop("point_0 short by 1E-14\n", "point_0", 3.8e-9)
    assert not blocks.reached_stop("point_1 short by 0\n", "point_0", 3.8e-9)
    assert not blocks.reached_stop("point_0 short by\n", "point_0", 3.8e-9)
    assert not blocks.reached_stop("point_0 short by $&shortfall\n", "point_0", 3.8e-9)
    assert not blocks.reached_stop("point_0 short by 0\npoint_0 short by 0\n", "point_0", 3.8e-9)


def test_run_points_runs_only_the_failed_transient_again(tmp_path):
    transients = table_transients()
    stop = transients[0][1]
    log = f"point_0 short by 0\nError: Transient op failed\npoint_2 short by 0\ndeck finished\n"
    corner = FakeCorner(tmp_path, [log, f"point_1 short by 0\ndeck finished\n"])
    lines = ["title", loop.DCO_SOLVER]
    blocks.run_points(corner, "table", lines, ["dc vindex 0 2 0.25"], transients, lambda: True)
    assert [name for name, _ in corner.runs] == ["table", "table_sparse"]
    rerun = corner.runs[1][1]
    assert loop.DCO_SOLVER not in rerun
    assert "wrdata point_1.txt v(ckv_p) v(ckv_n)" in rerun
    assert not any("point_0" in line or "point_2" in line or line.startswith("dc ") for line in rerun)


@pytest.mark.parametrize("complete, reached", [(False, [0, 2]), (True, [0, 1, 2]), (True, [])])
def test_run_points_runs_the_whole_deck_again(tmp_path, complete, reached):
    transients = table_transients()
    stop = transients[0][1]
    log = "".join(f"point_{index} short by 0\n" for index in reached) + "Error: x\ndeck finished\n"
    rerun_log = "".join(f"point_{index} short by 0\n" for index in range(3)) + "deck finished\n"
    corner = FakeCorner(tmp_path, [log, rerun_log])
    blocks.run_points(corner, "table", ["title", loop.DCO_SOLVER], ["dc vindex 0 2 0.25"], transients,
                      lambda: complete)
    rerun = corner.runs[1][1]
    assert loop.DCO_SOLVER not in rerun
    assert "dc vindex 0 2 0.25" in rerun
    assert all(f"wrdata point_{index}.txt v(ckv_p) v(ckv_n)" in rerun for index in range(3))


def test_run_points_fails_on_a_transient_that_stopped_short(tmp_path):
    transients = table_transients()
    stop = transients[0][1]
    log = f"point_0 short by 0\npoint_1 short by {stop / 2:.6g}\npoint_2 short by 0\n"
    corner = FakeCorner(tmp_path, [log + "deck finished\n", f"point_1 short by {stop / 2:.6g}\ndeck finished\n"])
    with pytest.raises(LoopError, match="point_1"):
        blocks.run_points(corner, "table", ["title", loop.DCO_SOLVER], [], transients, lambda: True)
    assert [name for name, _ in corner.runs] == ["table", "table_sparse"]
    corner = FakeCorner(tmp_path, [log + "deck finished\n"])
    with pytest.raises(LoopError, match="point_1"):
        blocks.run_points(corner, "table", ["title"], [], transients, lambda: True)


def test_run_points_fails_when_the_rerun_fails(tmp_path):
    transients = table_transients()
    corner = FakeCorner(tmp_path, ["Error: a\ndeck finished\n", "Error: b\n"])
    with pytest.raises(LoopError):
        blocks.run_points(corner, "table", ["title", loop.DCO_SOLVER], [], transients, lambda: True)


# Crossing record

def run_folder(root, corner, case):
    folder = root / corner
    log = folder / "spec" / "model" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text((CASES / case).read_text())
    return folder


def test_record_reads_figures_and_failures(tmp_path):
    from benches.blocks import record

    done = run_folder(tmp_path, "fast_hot_low", "model_bench_done.log")
    failed = run_folder(tmp_path, "slow_cold", "model_bench_failed.log")
    corner, figures, failure = record.read_run(done)
    assert corner == "fast_hot_low" and failure is None
    assert figures["cold_lock_us"] == 7.125 and figures["folded_ps"] == 29.375 and figures["rho_e"] == 0.4375
    corner, figures, failure = record.read_run(failed)
    assert corner == "slow_cold" and "gives 0 edges" in failure
    out = tmp_path / "record.md"
    assert record.main(["record", str(out), str(failed), str(done)]) == 0
    text = out.read_text()
    print(text)
    assert "| cold start, fractional | failed | 7.125 us |" in text
    assert "At slow_cold the bench failed" in text


def test_record_fails_on_a_missing_or_garbled_log(tmp_path):
    from benches.blocks import record

    with pytest.raises(record.RecordError):
        record.read_run(tmp_path / "nothing")
    folder = run_folder(tmp_path, "typ", "model_bench_done.log")
    log = folder / "spec" / "model" / "typ" / "command.log"
    log.write_text(log.read_text().replace("relock_us = 1.25", "relock_us = 1.2.5"))
    with pytest.raises(record.RecordError):
        record.read_run(folder)
    log.write_text("\n".join(line for line in (CASES / "model_bench_done.log").read_text().splitlines()
                             if not line.startswith("relock_us")))
    corner, figures, failure = record.read_run(folder)
    assert "relock_us" in failure
    assert record.main(["record", str(tmp_path / "out.md"), str(tmp_path / "nothing")]) == 1


def test_frequency_map_reads_equal_currents_as_one_point():
    print("two codes at the same current with reads 2.6 kHz apart, in both orders")
    for first, second in ((3.016104e9, 3.016102e9), (3.016102e9, 3.016104e9)):
        mapping = blocks.frequency_map([3.0756004e-3, 3.0756010e-3, 2e-3, 4e-3], [first, second, 2.3e9, 3.8e9])
        assert float(mapping(3.0756007e-3)) == pytest.approx(3.016103e9, rel=1e-9)
    with pytest.raises(blocks.LoopError):
        blocks.frequency_map([3.0756e-3, 3.0766e-3], [3.0e9, 2.9e9])
    with pytest.raises(blocks.LoopError):
        blocks.frequency_map([3.0756004e-3, 3.0756010e-3], [3.0e9, 3.0e9])
