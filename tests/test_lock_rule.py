"""Tests of the lock-time rule"""

from pathlib import Path

import numpy as np
import pytest

from model import logic, params as parameters, run
from model.dtloop import Loop, Ratio

CASES = Path(__file__).parent / "cases"
RATIO = Ratio(24, 5, 48)
WINDOW = run.band_window(RATIO)


@pytest.fixture(scope="module")
def typical():
    return parameters.load(CASES / "params_typ.json")


# Synthetic records

class RecordedLoop:
    """Stand-in for a finished noiseless run with a known timing error record."""

    def __init__(self, typical, errors):
        self.errors = np.asarray(errors, dtype=float)
        self.cycle = len(errors)
        self.table = parameters.code_table(typical)
        self.trim = 2
        self.filter = logic.LoopFilter(15, 600)
        self.gears = logic.default_gears(True)
        self.ratio = RATIO
        self.f_ref = 125e6
        self.period = 8e-9

    def timing_errors(self, first=0):
        return np.arange(self.cycle)[first:] * self.period, self.errors[first:]


class ScriptedLoop:
    """Stand-in for a running loop whose lock events follow a script of cycle and event."""

    def __init__(self, script):
        self.script = dict(script)
        self.cycle = 0
        self.lock = False
        self.cal_fail = False
        self.events = []

    def run(self, cycles):
        for _ in range(cycles):
            event = self.script.get(self.cycle)
            if event in ("lock", "lol"):
                self.lock = event == "lock"
                self.events.append((self.cycle, event))
            self.cycle += 1


def record_for(flag, settle_at, dither=10e-12):
    """A record that sits at 300 ps until settle_at and then dithers, long enough for its window."""
    length = flag + 1 + run.HELD_CYCLES + WINDOW + run.SMOOTH_CYCLES // 2
    errors = np.where(np.arange(length) < settle_at, 300e-12, 0.0)
    errors[settle_at:] += dither * np.sin(np.arange(length - settle_at))
    return errors


def step_of(typical):
    return run.low_gear_step(RecordedLoop(typical, [0.0]))


def test_band_window_takes_whole_periods():
    windows = {ratio: run.band_window(ratio) for ratio in
               (Ratio(24, 5, 48), Ratio(19, 1, 5), Ratio(24, 6, 1000), Ratio(24, 0, 1, False), Ratio(24, 7, 2999))}
    print("band windows:", {repr(ratio): window for ratio, window in windows.items()})
    assert list(windows.values()) == [4032, 4000, 4000, 4000, 5998]


def test_convergence_follows_the_last_excursion(typical):
    print("convergence of a record that settles at cycle 300, with the flag at 100")
    cycles, half, reason = run.convergence(RecordedLoop(typical, record_for(100, 300)), 0, 100, WINDOW)
    assert reason is None and 300 <= cycles <= 300 + run.SMOOTH_CYCLES
    assert half == pytest.approx(step_of(typical))
    later, _, _ = run.convergence(RecordedLoop(typical, record_for(100, 300)), 50, 100, WINDOW)
    assert later == cycles - 50


def test_dither_is_not_settling_but_a_tail_is(typical):
    print("a record with 30 ps of dither, and the same with a slow 60 ps tail")
    generator = np.random.default_rng(2)
    length = 101 + run.HELD_CYCLES + WINDOW + run.SMOOTH_CYCLES // 2
    record = 30e-12 * generator.choice([-1.0, 1.0], length)
    quiet, _, _ = run.convergence(RecordedLoop(typical, record), 0, 100, WINDOW)
    assert quiet <= run.SMOOTH_CYCLES
    record[100:900] += 60e-12 * np.exp(-np.arange(800) / 200)
    tail, _, _ = run.convergence(RecordedLoop(typical, record), 0, 100, WINDOW)
    print(f"settled at cycle {quiet} with dither alone and at {tail} with the tail")
    assert tail > 300


def test_band_is_widened_by_the_window_deviation(typical):
    # The 33-cycle average passes 0.817 of a 96-cycle tone
    record = record_for(100, 300)
    record[300:] = 40e-12 * np.sin(2 * np.pi * np.arange(len(record) - 300) / 96)
    _, half, _ = run.convergence(RecordedLoop(typical, record), 0, 100, WINDOW)
    print(f"band of a 40 ps wander with the pattern's period: ±{half * 1e12:.1f} ps")
    assert half > step_of(typical)
    assert half == pytest.approx(1.5 * 0.817 * 40e-12, rel=0.02)


def test_drift_in_the_window_is_not_settled(typical):
    print("a drift of two low-gear steps over the window is not settled, one of half a step is")
    for steps, settled in ((2.0, False), (0.5, True)):
        record = record_for(100, 300)
        first = 101 + run.HELD_CYCLES
        record[first:] += steps * step_of(typical) * np.linspace(0, 4 / 3, len(record) - first)
        cycles, half, reason = run.convergence(RecordedLoop(typical, record), 0, 100, WINDOW)
        print(f"  {steps} steps: convergence {cycles}, {reason}")
        assert (cycles is not None) is settled and (reason is None) is settled
        assert half is not None


def test_missing_edge_after_the_flag_is_not_settled(typical):
    record = record_for(100, 300)
    record[2000] = np.nan
    cycles, _, reason = run.convergence(RecordedLoop(typical, record), 0, 100, WINDOW)
    assert cycles is None and "divider edge" in reason
    record = record_for(100, 300)
    record[:50] = np.nan
    assert run.convergence(RecordedLoop(typical, record), 0, 100, WINDOW)[0] is not None


def test_a_record_short_of_its_window_fails(typical):
    with pytest.raises(run.FigureError):
        run.convergence(RecordedLoop(typical, record_for(100, 300)[:-20]), 0, 100, WINDOW)


# Flags

def test_held_flag_takes_the_last_lock():
    print("lock at 100, lost at 2000, locked again at 2100")
    loop = ScriptedLoop([(100, "lock"), (2000, "lol"), (2100, "lock")])
    assert run.held_flag(loop, 0, run.COLD_CYCLES, run.TAIL_CYCLES) == 2100
    assert loop.cycle == 2101 + run.TAIL_CYCLES


def test_held_flag_needs_its_tail_and_its_limit():
    loop = ScriptedLoop([(100, "lock"), (3000, "lol")])
    assert run.held_flag(loop, 0, run.COLD_CYCLES, run.TAIL_CYCLES) is None
    loop = ScriptedLoop([(100, "lock"), (2000, "lol"), (2900, "lock")])
    assert run.held_flag(loop, 0, run.COLD_CYCLES, run.TAIL_CYCLES) is None
    assert run.held_flag(ScriptedLoop([]), 0, run.COLD_CYCLES, run.TAIL_CYCLES) is None


def test_lock_time_is_the_later_of_convergence_and_flags():
    quiet = run.LockRun(700, 6000, False, 1, convergence=820, half_width=20e-12)
    seeds = [run.LockRun(flag, 6000, False, 1) for flag in (760, 905, 790)]
    assert run.LockTime(quiet, seeds).cycles == 905
    quiet.convergence = 950
    assert run.LockTime(quiet, seeds).cycles == 950
    seeds[1] = run.LockRun(None, 8000, False, 0, reason="no lock flag")
    time = run.LockTime(quiet, seeds)
    print(time.text(8e-9))
    assert time.cycles is None and time.bound == 8000 and "lower bound" in time.text(8e-9)


def test_a_failed_calibration_bounds_at_its_limit(typical):
    print("a cold start that fails calibration early still bounds its lock time at the limit")
    result = run.cold_run(typical, Ratio(24, 0, 1, False), run.default_gear_set(), 0.0, run.LOCK_SEEDS[0],
                          f_ref=200e6)
    assert result.cal_fail and result.flag is None and result.bound == run.COLD_CYCLES


def test_worst_cold_start_in_either_order(typical):
    print("worst of two cold starts, in both orders")
    cases = [(Ratio(19, 1, 5), 0.0), (Ratio(25, 3, 5), 0.5)]
    gears = run.default_gear_set()
    single = [run.worst_cold_start(typical, [case], gears, print, "cold start") for case in cases]
    assert single[0] != single[1]
    assert run.worst_cold_start(typical, cases, gears, print, "cold start") == max(single)
    assert run.worst_cold_start(typical, cases[::-1], gears, print, "cold start") == max(single)


# Controls on the real loop

def moved_at_shift(codes):
    """Loop whose integral is moved by a number of codes at every gear shift."""

    class Moved(Loop):
        def falling_edge(self, early):
            locked = self.lock
            super().falling_edge(early)
            if self.lock and not locked:
                self.filter.integral += codes << logic.FRACTION

    return Moved


class Ramped:
    """Noise sequences, or none, with a steady ramp of the DCO frequency added."""

    def __init__(self, noise, cycles, slope_hz):
        self.frequency = slope_hz * np.arange(cycles)
        self.reference = np.zeros(cycles)
        self.detector = np.zeros(cycles)
        if noise is not None:
            self.frequency += noise.frequency[:cycles]
            self.reference += noise.reference[:cycles]
            self.detector += noise.detector[:cycles]


def control(typical, label, gears, loop_class=Loop, ramp_hz=0.0):
    """Cold start at 24 + 5/48 judged by the rule, without noise and at the three seeds."""
    cycles = run.COLD_CYCLES + run.TAIL_CYCLES + run.POLL_CYCLES
    runs = []
    for seed in (None,) + run.LOCK_SEEDS:
        noise = None if seed is None else run.lock_noise(typical, RATIO, cycles, seed)
        if ramp_hz:
            noise = Ramped(noise, cycles, ramp_hz)
        loop = loop_class(typical, RATIO, gears=gears, noise=noise, record=seed is None)
        loop.cold_start()
        runs.append(run.judge(loop, 0, run.COLD_CYCLES, WINDOW, seed is None))
    time = run.LockTime(runs[0], runs[1:])
    print(f"{label}: {time.text(8e-9)}")
    return time


@pytest.fixture(scope="module")
def baseline(typical):
    return control(typical, "default gears", logic.default_gears(True))


def test_control_integral_moved_at_the_shift_is_late(typical, baseline):
    time = control(typical, "integral moved by 60 codes at the shift", logic.default_gears(True),
                   moved_at_shift(60))
    assert time.cycles is not None and time.cycles == time.noiseless.convergence
    assert time.cycles > time.worst_flag + 50 and time.cycles > baseline.cycles + 50


def test_control_slow_low_gear_with_an_offset_is_late(typical, baseline):
    gears = logic.default_gears(True)
    slow = logic.Gears(gears.kp_high, gears.ki_high, gears.kp_low, 8)
    time = control(typical, "low-gear Ki 8 and the integral moved by 30 codes at the shift", slow,
                   moved_at_shift(30))
    assert time.cycles is not None and time.cycles == time.noiseless.convergence
    assert time.cycles > time.worst_flag + 200 and time.cycles > baseline.cycles + 200


def test_control_drift_after_the_flag_is_not_settled(typical, baseline):
    # A fixed offset beyond the proportional reach slips the phase and loses lock, so a
    # ramp of the DCO frequency against the frozen integral makes the drift in its place
    gears = logic.default_gears(True)
    frozen = logic.Gears(gears.kp_high, gears.ki_high, gears.kp_low, 0)
    time = control(typical, "integral frozen at the shift, DCO ramped by 500 Hz a cycle", frozen, ramp_hz=500.0)
    assert all(result.flag is not None for result in time.seeds)
    assert time.cycles is None and time.noiseless.convergence is None and "quarter" in time.noiseless.reason
    tracked = control(typical, "default gears, DCO ramped by 500 Hz a cycle", gears, ramp_hz=500.0)
    assert tracked.cycles is not None
