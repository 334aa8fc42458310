"""DCO code table measurements"""

from pathlib import Path

import numpy as np
import pytest

from benches import dco_table
from benches.loop.loop import LoopError
from benches.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def ring(frequency, stop, steps=60, phase=0.0, amplitude=0.4):
    time = np.arange(0, stop, 1 / (steps * frequency))
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def write_wave(path, time, difference, supply):
    rows = [" time v(ckv_p) v(ckv_n) i(vdco)"]
    for instant, value, current in zip(time, difference, supply):
        rows.append(f" {instant:.9e} {1.6 + value / 2:.9e} {1.6 - value / 2:.9e} {current:.9e}")
    path.write_text("\n".join(rows) + "\n")


# Frequency reads

def test_read_frequency_of_a_known_ring():
    print("reading 20 periods of a 3 GHz ring")
    time, difference = ring(3e9, 12e-9)
    frequency, halves, window = dco_table.read_frequency(time, difference, 2e-9)
    assert frequency == pytest.approx(3e9, rel=2e-5)
    assert halves < 1e-3
    assert window[0] >= 2e-9
    assert window[1] - window[0] == pytest.approx(20 / 3e9, rel=2e-5)


def test_read_starts_on_a_rising_edge():
    print("checking that the read window starts on a rising crossing")
    time, difference = ring(2e9, 14e-9)
    _, _, window = dco_table.read_frequency(time, difference, 1.1e-9)
    assert window[0] == pytest.approx(1.5e-9, abs=1e-13)
    _, _, inverted = dco_table.read_frequency(time, -difference, 1.1e-9)
    assert inverted[0] == pytest.approx(1.25e-9, abs=1e-13)


def test_halves_see_a_frequency_step():
    print("stepping the ring by 1% in the middle of the window")
    first, second = 3e9, 3.03e9
    step_time = 10 / first
    time = np.arange(0, 8e-9, 1 / (60 * second))
    phase = np.where(time < step_time, first * time, 10 + second * (time - step_time))
    difference = 0.4 * np.sin(2 * np.pi * phase - 0.3)
    _, halves, _ = dco_table.read_frequency(time, difference, 0.0)
    assert halves == pytest.approx(200 * (second - first) / (first + second), rel=0.02)


def test_read_fails_without_its_periods():
    print("reading a ring that stops too early")
    time, difference = ring(3e9, 6e-9)
    with pytest.raises(MeasureError):
        dco_table.read_frequency(time, difference, 0.0)


def test_start_time_of_a_ramp():
    print("finding when a ramp reaches 0.1 V")
    time = np.linspace(0, 3e-9, 301)
    assert dco_table.start_time(time, 1e8 * time) == pytest.approx(1e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        dco_table.start_time(time, -1e8 * time)


def test_mean_between_instants():
    time = np.linspace(0, 10e-9, 101)
    assert dco_table.mean_between(time, 2e6 * time, 2e-9, 6e-9) == pytest.approx(8e-3)


def test_transient_file_is_read_and_checked(tmp_path):
    print("reading a written transient and one cut short")
    item = dco_table.transient(4, (2, 1023), "dco_read_1")
    time, difference = ring(2.1e9, item["stop"])
    time = np.append(time, item["stop"])
    difference = np.append(difference, 0.0)
    supply = -2e-3 - 1e-4 * np.sin(2 * np.pi * 2.1e9 * time)
    path = tmp_path / "dco_read_1.txt"
    write_wave(path, time, difference, supply)
    read = dco_table.read_transient(path, item)
    assert read["frequency"] == pytest.approx(2.1e9, rel=1e-4)
    assert read["supply"] == pytest.approx(2e-3, rel=1e-4)
    assert read["resting"] == pytest.approx(2e-3)

    keep = time < 0.8 * item["stop"]
    write_wave(path, time[keep], difference[keep], supply[keep])
    with pytest.raises(MeasureError):
        dco_table.read_transient(path, item)
    with pytest.raises(MeasureError):
        dco_table.read_transient(tmp_path / "missing.txt", item)


# Transient setup

def test_transients_hold_their_periods_and_steps():
    print("checking the calibration transients' steps and stop times")
    points = dco_table.code_ends()
    for number, point in enumerate(dco_table.CALIBRATION):
        item = dco_table.transient(points.index(point), point, f"dco_read_{number}")
        guess = dco_table.guess_frequency(*point)
        tran = next(line for line in item["lines"] if line.startswith("tran "))
        step = float(tran.split()[1])
        assert step * dco_table.STEPS_PER_PERIOD * dco_table.FAST_SHARE * guess == pytest.approx(1, rel=1e-3)
        settle = dco_table.KICK_SETTLE if item["kicked"] else dco_table.START_ALLOWANCE + dco_table.START_SETTLE
        periods = (item["stop"] - settle) * dco_table.SLOW_SHARE * guess
        assert periods == pytest.approx(dco_table.PERIODS + 1, rel=1e-3)
        assert item["lines"][0] == f"alter vindex dc = {points.index(point)}"
        assert item["kicked"] == (number != 0)


def test_code_ends_walk_one_step_at_a_time():
    print("walking the 120 code ends")
    points = dco_table.code_ends()
    assert len(set(points)) == 120
    assert points[:4] == [(0, 0), (0, 1023), (1, 1023), (1, 0)]
    assert points[-1] == (59, 0)
    for before, after in zip(points, points[1:]):
        assert (before[0] == after[0]) != (before[1] == after[1])
        assert after[0] - before[0] in (0, 1)


def test_codes_split_as_the_search_splits_them():
    print("splitting search codes into trim and band")
    assert dco_table.split(0) == (0, 0)
    assert dco_table.split(13) == (0, 13)
    assert dco_table.split(17) == (0, 17)
    assert dco_table.split(18) == (1, 14)
    assert dco_table.split(24) == (2, 16)
    assert dco_table.split(45) == (7, 17)
    assert dco_table.split(59) == (7, 31)
    for code in range(60):
        trim, band = dco_table.split(code)
        assert 4 * trim + band == code and 0 <= band <= 31 and 0 <= trim <= 7
        if 14 <= code <= 45:
            assert 14 <= band <= 17
    for code in (-1, 60):
        with pytest.raises(LoopError):
            dco_table.split(code)


def test_drivers_set_trim_band_and_fine_lines():
    print("checking the code drivers at the two range ends and at code 18")

    class Plain:
        vdd = 1.2

    points = [(0, 0), (18, 1023), (59, 1023)]
    lines = dco_table.code_drivers(Plain(), points)
    drivers = {line.split()[0]: line for line in lines if line.startswith("b")}
    assert drivers["btrim0"].endswith("pwl(v(code_index), 0, 0, 1, 1.2, 2, 1.2)")
    assert drivers["btrim1"].endswith("pwl(v(code_index), 0, 0, 1, 0, 2, 1.2)")
    assert drivers["btrim2"].endswith("pwl(v(code_index), 0, 0, 1, 0, 2, 1.2)")
    assert drivers["bband13"].endswith("pwl(v(code_index), 0, 0, 1, 1.2, 2, 1.2)")
    assert drivers["bband14"].endswith("pwl(v(code_index), 0, 0, 1, 0, 2, 1.2)")
    assert drivers["bmsb62"].endswith("pwl(v(code_index), 0, 0, 1, 1.2, 2, 1.2)")
    assert len(drivers) == 101


def test_guess_counts_codes_from_the_fixture_trim():
    guess = dco_table.guess_frequency
    assert guess(8, 512) == pytest.approx(dco_table.loop.guess_frequency(0, 512))
    assert guess(24, 0) == pytest.approx(dco_table.loop.guess_frequency(16, 0))
    assert guess(0, 0) < guess(1, 0) < guess(59, 1023)


# Sweep

def test_swept_currents_at_whole_indices():
    print("reading the supply current of a three-point sweep")
    points = [(0, 0), (0, 1023), (1, 1023)]
    currents = dco_table.swept_currents(CASES / "dco_sweep.txt", points)
    assert currents[(0, 0)] == pytest.approx(1.55315033e-3)
    assert currents[(0, 1023)] == pytest.approx(1.73199779e-3)
    assert currents[(1, 1023)] == pytest.approx(1.79326646e-3)


def test_swept_currents_fail_on_bad_input():
    print("reading garbled, short and missing sweeps")
    points = [(0, 0), (0, 1023), (1, 1023)]
    with pytest.raises(MeasureError):
        dco_table.swept_currents(CASES / "dco_sweep_garbled.txt", points)
    with pytest.raises(MeasureError):
        dco_table.swept_currents(CASES / "dco_sweep.txt", points + [(1, 0)])
    with pytest.raises(MeasureError):
        dco_table.swept_currents(CASES / "dco_sweep_missing.txt", points)


# Table and figures

def curve(current):
    return 2.05e9 * (current / 1.6e-3) ** 0.84


def test_band_table_follows_a_smooth_curve():
    print("mapping currents through a power-law curve")
    currents = {(code, fine): 1.6e-3 + 61e-6 * code + 183e-6 * fine / 1023 for code in range(60) for fine in (0, 1023)}
    measured = {point: curve(currents[point]) for point in dco_table.CALIBRATION}
    table = dco_table.band_table(currents, measured)
    for point, current in currents.items():
        assert table[point] == pytest.approx(curve(current), rel=2e-4)


def test_band_table_fails_outside_the_calibration():
    currents = {(0, 0): 1.5e-3, (1, 0): 1.6e-3, (2, 0): 1.7e-3, (3, 0): 1.4e-3}
    measured = {point: curve(currents[point]) for point in [(0, 0), (1, 0), (2, 0)]}
    with pytest.raises(LoopError):
        dco_table.band_table(currents, measured)


def test_band_table_fails_when_frequency_falls_with_current():
    currents = {(0, 0): 1.5e-3, (1, 0): 1.6e-3, (2, 0): 1.7e-3}
    measured = {(0, 0): 2.0e9, (1, 0): 1.9e9, (2, 0): 2.2e9}
    with pytest.raises(LoopError):
        dco_table.band_table(currents, measured)


def test_overlap_takes_the_least_in_either_order():
    print("picking the least band overlap")
    low = [1.0, 1.1, 1.2]
    high = [1.2, 1.3, 1.4]
    assert dco_table.overlap_pct(low, high) == pytest.approx(50)
    assert dco_table.overlap_pct([1.0, 1.15, 1.2], high) == pytest.approx(25)
    assert dco_table.overlap_pct([1.0, 1.1, 1.25], high) == pytest.approx(100 * 0.05 / 0.2)


def test_order_faults_count_falling_steps():
    low = [1.0, 1.1, 1.05, 1.3]
    high = [1.2, 1.3, 1.4, 1.35]
    assert dco_table.order_faults(low, high) == 2
    assert dco_table.order_faults(sorted(low), sorted(high)) == 0


def test_figures_from_a_table():
    print("computing the figures of a linear table")
    table = {(code, fine): 1.8e9 + 60e6 * code + 170e6 * fine / 1023 for code in range(60) for fine in (0, 1023)}
    reads = {point: {"frequency": table[point], "halves": 0.01, "start": 1.6e-9, "supply": 2.6e-3}
             for point in dco_table.CALIBRATION}
    reads[(24, 0)]["supply"] = 2.5e-3
    reads[(5, 0)] = {"frequency": 2.1e9, "halves": 0.03, "start": 0.0, "supply": 2e-3}
    values = dco_table.figures(table, reads)
    assert values["f_low_ghz"] == pytest.approx(1.8)
    assert values["f_high_ghz"] == pytest.approx(1.8 + 59 * 0.06 + 0.17)
    assert values["overlap_pct"] == pytest.approx(100 * 110 / 170)
    assert values["monotonic_faults"] == 0
    assert values["band_step_mhz"] == pytest.approx(60)
    assert values["fine_lsb_khz"] == pytest.approx(170e3 / 1023)
    assert values["dco_vcc_ma"] == pytest.approx(2.55)
    assert values["start_ns"] == pytest.approx(1.6)
    assert values["halves_pct"] == pytest.approx(0.03)


# Solver fallback

class FakeCorner:
    """Corner whose first deck leaves some outputs unwritten and fails."""

    def __init__(self, folder, skip):
        self.folder = folder
        self.stopped = False
        self.vdd = 1.2
        self.skip = skip
        self.decks = []

    def deck_start(self, title):
        return [title]

    def run_deck(self, name, lines):
        self.decks.append((name, lines))
        points = dco_table.code_ends()
        for line in lines:
            if line.startswith("dc vindex") and "dco_sweep" not in self.skip[len(self.decks) - 1]:
                rows = [" v-sweep i(vdco)"]
                rows += [f" {index / 4:.9e} {-1e-3 - 1e-5 * index:.9e}" for index in range(4 * len(points) - 3)]
                (self.folder / "dco_sweep.txt").write_text("\n".join(rows) + "\n")
            if line.startswith("wrdata dco_read_"):
                name_written = line.split()[1][:-4]
                if name_written in self.skip[len(self.decks) - 1]:
                    continue
                number = int(name_written.split("_")[-1])
                item = dco_table.transient(0, dco_table.CALIBRATION[number], name_written)
                guess = dco_table.guess_frequency(*item["point"])
                time, difference = ring(guess, item["stop"])
                time, difference = np.append(time, item["stop"]), np.append(difference, 0.0)
                write_wave(self.folder / f"{name_written}.txt", time, difference, -2e-3 + 0 * time)
        if len(self.decks) == 1:
            raise LoopError("deck failed")
        return "deck finished"


def calibration_items():
    points = dco_table.code_ends()
    return [dco_table.transient(points.index(point), point, f"dco_read_{number}")
            for number, point in enumerate(dco_table.CALIBRATION)]


def test_only_what_failed_runs_again_without_klu(tmp_path):
    print("failing one transient with KLU and running it again")
    corner = FakeCorner(tmp_path, [{"dco_read_2"}, set()])
    dco_table.run_table(corner, dco_table.code_ends(), calibration_items())
    assert [name for name, _ in corner.decks] == ["dco_table", "dco_table_sparse"]
    first, again = corner.decks[0][1], corner.decks[1][1]
    assert dco_table.loop.DCO_SOLVER in first and dco_table.loop.DCO_SOLVER not in again
    assert [line for line in again if line.startswith("wrdata")] == ["wrdata dco_read_2.txt v(ckv_p) v(ckv_n) i(vdco)"]
    assert not any(line.startswith("dc ") for line in again)


def test_a_failed_sweep_runs_again(tmp_path):
    corner = FakeCorner(tmp_path, [{"dco_sweep"}, set()])
    dco_table.run_table(corner, dco_table.code_ends(), calibration_items())
    again = corner.decks[1][1]
    assert any(line.startswith("dc vindex") for line in again)
    assert not any(line.startswith("wrdata dco_read_") for line in again)


def test_a_failure_with_every_output_is_not_hidden(tmp_path):
    corner = FakeCorner(tmp_path, [set()])
    with pytest.raises(LoopError):
        dco_table.run_table(corner, dco_table.code_ends(), calibration_items())
    assert len(corner.decks) == 1
