"""Tests of the discrete-time loop"""

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import dtloop, linear, logic, params as parameters, plant, run
from model.dtloop import Loop, Ratio

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def typical():
    return parameters.load(CASES / "params_typ.json")


# Parameters

@pytest.mark.parametrize("key", ["f_ref_hz", "dac_tau_up_s", "divider_delay_s", "release_error_cycles",
                                 "detector_offset_s", "codes"])
def test_missing_parameter_fails(typical, key):
    params = copy.deepcopy(typical)
    del params[key]
    with pytest.raises(parameters.ParameterError):
        parameters.check(params)
    with pytest.raises(parameters.ParameterError):
        run.figures(params, print)


def test_garbled_parameters_fail(typical, tmp_path):
    params = copy.deepcopy(typical)
    del params["noise"]["dco_flicker_c3"]
    with pytest.raises(parameters.ParameterError):
        Loop(params, Ratio(24, 5, 48))
    params = copy.deepcopy(typical)
    params["codes"]["7"][2] = [512, "fast"]
    with pytest.raises(parameters.ParameterError):
        parameters.code_table(params)
    params = copy.deepcopy(typical)
    params["codes"]["7"] = list(reversed(params["codes"]["8"]))
    with pytest.raises(parameters.ParameterError):
        parameters.code_table(params)
    params = copy.deepcopy(typical)
    del params["codes"]["59"]
    with pytest.raises(parameters.ParameterError):
        parameters.code_table(params)
    params = copy.deepcopy(typical)
    params["codes"]["60"] = params["codes"]["59"]
    with pytest.raises(parameters.ParameterError):
        parameters.code_table(params)
    params = copy.deepcopy(typical)
    params["codes"]["30"], params["codes"]["31"] = params["codes"]["31"], params["codes"]["30"]
    with pytest.raises(parameters.ParameterError):
        parameters.code_table(params)
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(typical)[:-40])
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)



@pytest.mark.parametrize("lag", [-6.5e-9, -1.0e-9, -0.3e-9, 0.0, 1.1e-9, 3.9e-9])
def test_signed_lags_are_accepted(typical, lag):
    params = copy.deepcopy(typical)
    params["dac_tau_up_s"] = lag
    params["dac_tau_down_s"] = -lag / 2
    parameters.check(params)


@pytest.mark.parametrize("key,lag", [("dac_tau_up_s", -8.5e-9), ("dac_tau_down_s", 4.5e-9),
                                     ("dac_tau_down_s", 4.0e-9)])
def test_lag_out_of_range_fails(typical, key, lag):
    params = copy.deepcopy(typical)
    params[key] = lag
    with pytest.raises(parameters.ParameterError):
        parameters.check(params)


# Fine-step settling

@pytest.mark.parametrize("lag_up,lag_down", [(-1.0e-9, 1.1e-9), (0.8e-9, -1.8e-9)])
@pytest.mark.parametrize("step", [110, -110])
def test_step_owes_its_signed_excess_phase(typical, lag_up, lag_down, step):
    print(f"fine step of {step} LSB with lags {lag_up * 1e9:+.1f} ns up and {lag_down * 1e9:+.1f} ns down")
    loop = Loop(typical, Ratio(24, 5, 48), tau=(lag_up, lag_down))
    loop.filter.load(15, 500)
    loop.set_code(15, 500)
    loop.owed = 0.0
    loop.f_now = loop.f_goal
    f_before = loop.f_goal
    loop.advance(1e-9)
    start_theta, start_time = loop.theta, loop.time
    loop.set_code(15, 500 + step)
    delta_f = loop.f_goal - f_before
    lag = lag_up if step > 0 else lag_down

    # Starting frequency and the phase paid after many time constants
    assert loop.f_now == pytest.approx(loop.f_goal - delta_f * lag / abs(lag), rel=1e-12)
    for _ in range(40):
        loop.advance(1e-9)
    gained = loop.theta - start_theta
    assert gained == pytest.approx(loop.f_goal * (loop.time - start_time) - delta_f * lag, abs=1e-6)
    assert loop.f_now == pytest.approx(loop.f_goal, rel=1e-9)


def test_lags_of_both_steps_add(typical):
    print("an up step and a down step half a period later owe the sum of their excess phases")
    loop = Loop(typical, Ratio(24, 5, 48), tau=(-1.0e-9, 1.1e-9))
    loop.set_code(15, 500)
    loop.owed = 0.0
    f_low = loop.f_goal
    start_theta = loop.theta
    loop.set_code(15, 610)
    f_high = loop.f_goal
    loop.advance(0.5e-9)
    loop.set_code(15, 500)
    loop.advance(40e-9)
    excess = -(f_high - f_low) * -1.0e-9 - (f_low - f_high) * 1.1e-9
    gained = loop.theta - start_theta
    assert gained == pytest.approx(f_high * 0.5e-9 + f_low * 40e-9 + excess, abs=1e-6)


# Loop

def test_cold_start_locks_on_the_target(typical):
    print("cold start at N = 24 + 5/48 from the typical parameters")
    ratio = Ratio(24, 5, 48)
    loop = Loop(typical, ratio, record=True)
    loop.cold_start()
    loop.run(1400)
    events = [event for _, event in loop.events]
    assert "lock" in events and "cal_fail" not in events and loop.lock
    lock_cycle = [cycle for cycle, event in loop.events if event == "lock"][0]
    assert 650 < lock_cycle < 900
    cycles = 4 * 96
    phases = np.array(loop.phases)
    mean_ratio = (phases[-1] - phases[-1 - cycles]) / cycles
    assert mean_ratio == pytest.approx(ratio.value, abs=2e-5 * ratio.value)


def test_detector_sign_follows_the_phase(typical):
    ratio = Ratio(24, 0, 1, False)
    for delay, wanted in ((-100e-12, True), (100e-12, False)):
        loop = Loop(typical, ratio, record=True)
        trim, band, code = dtloop.preset_for(loop.table, ratio.value * typical["f_ref_hz"])
        loop.start_locked(trim, band, code, gear_low=False)
        loop.step_cycle = 1
        loop.step_delay = -delay
        loop.run(3)
        assert loop.decisions[1] is wanted


@pytest.mark.parametrize("count_phase", [index / 10 for index in range(10)])
def test_search_takes_code_0(typical, count_phase):
    print(f"a target just inside code 0 locks at trim 0 and band 0, which the search steps never count, "
          f"count phase {count_phase:.1f}")
    table = parameters.code_table(typical)
    ratio = Ratio(24, 5, 48)
    f_ref = (table[0, 0] + 0.1 * (table[0, -1] - table[0, 0])) / ratio.value
    loop = run.cold_loop(typical, ratio, run.default_gear_set(), count_phase, run.LOCK_SEEDS[0], f_ref=f_ref)
    result = run.judge(loop, 0, 2000, run.band_window(ratio), False)
    assert not loop.cal_fail and result.flag is not None and (loop.trim, loop.filter.band) == (0, 0)


def test_preset_stays_off_the_end_rails():
    print("a search preset in band 0 or band 31 is kept one high-gear step off the rail")
    assert logic.preset_off_rail(0, 1, 110) == 111
    assert logic.preset_off_rail(0, 140, 110) == 140
    assert logic.preset_off_rail(31, 1022, 110) == 912
    assert logic.preset_off_rail(31, 900, 110) == 900
    assert logic.preset_off_rail(1, 1, 110) == 1 and logic.preset_off_rail(30, 1022, 110) == 1022


def railed_start(typical):
    loop = Loop(typical, Ratio(24, 5, 48))
    loop.start_locked(0, 0, 0, gear_low=False)
    return loop


def test_cal_fail_waits_for_a_held_rail(typical):
    print(f"an integral railed in band 0 asserts cal_fail on its {logic.RAIL_CYCLES}th railed cycle in a row")
    loop = railed_start(typical)
    for _ in range(logic.RAIL_CYCLES - 1):
        loop.falling_edge(True)
        assert not loop.cal_fail
    loop.falling_edge(True)
    assert loop.cal_fail and not loop.lock


def test_a_broken_rail_starts_again(typical):
    print("a late decision that lifts the integral off the rail restarts the count")
    loop = railed_start(typical)
    for _ in range(logic.RAIL_CYCLES - 2):
        loop.falling_edge(True)
    loop.falling_edge(False)
    loop.falling_edge(True)
    assert loop.filter.rail_low
    for _ in range(logic.RAIL_CYCLES - 1):
        loop.falling_edge(True)
        assert not loop.cal_fail
    loop.falling_edge(True)
    assert loop.cal_fail


def test_unreachable_target_fails(typical):
    ratio = Ratio(24, 0, 1, False)
    loop = run.cold_loop(typical, ratio, run.default_gear_set(), 0.0, run.LOCK_SEEDS[0], f_ref=200e6)
    result = run.judge(loop, 0, 800, run.band_window(ratio), False)
    assert loop.cal_fail and not loop.lock and result.flag is None and result.bound >= 800



@pytest.mark.parametrize("code_end", [0, logic.SEARCH_CODE_MAX])
def test_no_lock_beside_cal_fail(typical, code_end):
    print(f"a target just beyond code {code_end} rails the integral, asserts cal_fail and never lock")
    table = parameters.code_table(typical)
    ratio = Ratio(17, 5, 48) if code_end == 0 else Ratio(29, 5, 48)
    span = table[code_end, -1] - table[code_end, 0]
    edge = table[0, 0] - 0.02 * span if code_end == 0 else table[code_end, -1] + 0.02 * span
    loop = run.cold_loop(typical, ratio, run.default_gear_set(), 0.0, run.LOCK_SEEDS[0], f_ref=edge / ratio.value)
    loop.run(3000)
    fails = [cycle for cycle, event in loop.events if event == "cal_fail"]
    assert loop.cal_fail and fails and not loop.lock
    assert run.judge(loop, 0, 3000, run.band_window(ratio), False).flag is None
    assert not [cycle for cycle, event in loop.events if event == "lock" and cycle >= fails[0]]



def stored_release(typical):
    ratio = Ratio(24, 5, 48)
    loop = Loop(typical, ratio)
    trim, band, code = dtloop.preset_for(loop.table, ratio.value * typical["f_ref_hz"])
    loop.begin_hold(trim, band, code, stored=True)
    loop.state = dtloop.TRACK
    return loop, code


def test_capture_ends_at_a_turn_after_a_run(typical):
    print("after a stored-code release only a turn after four equal decisions ends the capture")
    loop, code = stored_release(typical)
    for early in (False, True, False, True, True, True, True):
        loop.falling_edge(early)
        assert loop.capturing and loop.filter.integral_code == code
    loop.falling_edge(False)
    assert not loop.capturing and loop.filter.code == code + loop.gears.kp_high


def test_capture_ends_at_a_later_turn(typical):
    print("after the first 16 cycles any turn ends the capture")
    loop, code = stored_release(typical)
    for cycle in range(logic.CAPTURE_TURN_AGE):
        loop.falling_edge(cycle % 2 == 0)
        assert loop.capturing and loop.filter.integral_code == code
    loop.falling_edge(True)
    assert not loop.capturing


def test_capture_times_out(typical):
    print("a capture whose decisions never turn ends after 128 cycles")
    loop, code = stored_release(typical)
    for cycle in range(logic.CAPTURE_CYCLES - 1):
        loop.falling_edge(False)
        assert loop.capturing and loop.filter.integral_code == code
    loop.falling_edge(False)
    assert not loop.capturing


def test_capture_doubles_the_proportional_step(typical):
    print("the capture steps twice the high gear's proportional step, and the gear's own step follows")
    loop, code = stored_release(typical)
    loop.falling_edge(False)
    assert loop.filter.code == code + logic.CAPTURE_GAIN * loop.gears.kp_high
    for _ in range(logic.CAPTURE_RUN):
        loop.falling_edge(False)
    integral_code = loop.filter.integral_code
    loop.falling_edge(True)
    assert not loop.capturing and loop.filter.code == integral_code - loop.gears.kp_high


def shift_after(loop):
    loop.capturing = False
    loop.detect.restart(loop.filter.integral_code)
    loop.detect.count = logic.LOCK_CYCLES - 1
    loop.detect.code_sum = (logic.LOCK_CYCLES - 1) * loop.filter.code
    loop.falling_edge(True)
    assert loop.lock
    return loop.filter.integral


@pytest.mark.parametrize("stored", (True, False))
def test_shift_takes_the_stored_integral(typical, stored):
    print(f"the shift {'after a stored-code relock loads the stored integral' if stored else 'after a search loads the mean code'}")
    ratio = Ratio(24, 5, 48)
    loop = Loop(typical, ratio)
    trim, band, code = dtloop.preset_for(loop.table, ratio.value * typical["f_ref_hz"])
    loop.begin_hold(trim, band, code, stored=stored)
    loop.state = dtloop.TRACK
    loop.falling_edge(False)
    loop.falling_edge(True)
    integral = shift_after(loop)
    if stored:
        assert integral == code << logic.FRACTION
    else:
        assert integral == loop.detect.shift_integral != code << logic.FRACTION


def test_relock_holds_the_integral_to_the_shift(typical):
    print("after a stored-code relock the high gear holds the integral, and the low gear steps it")
    loop, code = stored_release(typical)
    for early in (True,) * logic.CAPTURE_RUN + (False,):
        loop.falling_edge(early)
    assert not loop.capturing
    for early in (False, False, True, False, False):
        loop.falling_edge(early)
        assert loop.filter.integral_code == code
    assert shift_after(loop) == code << logic.FRACTION
    loop.falling_edge(False)
    assert loop.filter.integral == (code << logic.FRACTION) + loop.gears.ki_low


def test_shift_after_a_loss_takes_the_mean_code(typical):
    print("a shift after a loss of lock loads the mean code, not the stored integral")
    loop, code = stored_release(typical)
    for early in (True,) * logic.CAPTURE_RUN + (False,):
        loop.falling_edge(early)
    shift_after(loop)
    loop.detect.blank = 0
    for _ in range(logic.LOSS_RUN):
        loop.falling_edge(True)
    assert not loop.lock
    loop.falling_edge(False)
    assert loop.filter.integral_code != code
    assert shift_after(loop) == loop.detect.shift_integral != code << logic.FRACTION


def test_a_run_without_lock_gives_a_lower_bound(typical):
    print("a cold start that never locks gives the run's length and says it is a lower bound")
    params = copy.deepcopy(typical)
    params["f_ref_hz"] = 200e6
    lines = []
    value = run.worst_cold_start(params, [(Ratio(24, 0, 1, False), 0.0)], run.default_gear_set(),
                                 lines.append, "cold start")
    assert value == pytest.approx(run.COLD_CYCLES * 5e-3)
    assert any("lower bound" in line for line in lines)


# Step settling

def test_step_settling_slews_at_the_high_gear_step(typical):
    print("settling of a 600 ps step in the high gear")
    loop = Loop(typical, Ratio(24, 5, 48))
    trim, band, code = dtloop.preset_for(loop.table, (24 + 5 / 48) * typical["f_ref_hz"])
    late = run.step_settling(typical, {"trim": trim, "band": band, "integral": code})
    early = run.step_settling(typical, {"trim": trim, "band": band, "integral": code, "step_s": 600e-12})
    # 240 ps at about 50 ps a cycle
    assert 30e-9 < late < 46e-9
    assert early == pytest.approx(late, rel=0.25)


def test_step_settling_needs_its_start(typical):
    with pytest.raises(run.FigureError):
        run.step_settling(typical, {"trim": 2, "band": 15})
    with pytest.raises(run.FigureError):
        run.step_settling(typical, {"trim": 2, "band": 15, "integral": 600, "f_hz": 3.01e9})


# Linearised loop and plant file

def test_gear_bandwidths(typical):
    result = linear.gear_bandwidths(typical, 24 + 5 / 48, 5, 48, logic.default_gears(True))
    assert result["sigma_t_s"] * (24 + 5 / 48) * 125e6 == pytest.approx(0.41, abs=0.03)
    assert 1.5e6 < result["low_hz"] < 3e6
    assert 5e6 < result["high_hz"] < 11e6


def test_plant_file(typical, tmp_path):
    path = plant.write(typical, tmp_path / "plant.txt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ") and lines[2] == "corner typ"
    assert lines[4] == "fine_codes 5 0 256 512 768 1023"
    assert lines[5].split()[:3] == ["code", "0", "1464000000.0"]
    assert lines[5 + 8].split()[:3] == ["code", "8", "1968000000.0"]
    assert lines[5 + 59].split()[:2] == ["code", "59"] and len(lines[5 + 59].split()) == 7
    assert not lines[5 + 60].startswith("code")
    assert lines[-2:] == ["release_error_cycles -4.650", "detector_offset_ps 2.000"]
    params = copy.deepcopy(typical)
    del params["divider_delay_s"]
    with pytest.raises(parameters.ParameterError):
        plant.write(params, tmp_path / "bad.txt")


# Loop bench planning and divider measurement

def ckv_wave(edges, stop, step=1e-12):
    """Sine ckv pair whose rising zero crossings fall on the given edges."""
    time = np.arange(0.0, stop, step)
    phase = np.interp(time, edges, np.arange(len(edges)))
    swing = 0.15 * np.sin(2 * np.pi * phase)
    return time, swing


def schedule_rises(points):
    """Times where the ckv schedule starts a rising edge."""
    return np.array([time for (time, value), (_, following) in zip(points, points[1:])
                     if value == 0.0 and following == 0.3])


def divider_wave(delay, high, segments, stop, ratio=24, drop=None):
    """ckv at the given segments and div_out rising delay after every ratio-th ckv edge from 4 ns."""
    from benches.loop import loop

    edges = schedule_rises(loop.ckv_schedule(segments, stop + 1e-9))
    time, swing = ckv_wave(edges, stop)
    start = np.nonzero(edges > 4e-9)[0][0]
    triggers = list(edges[start::ratio])
    if drop is not None:
        triggers.pop(drop)
    div = np.zeros_like(time)
    for trigger in triggers:
        rise = trigger + delay
        div += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - rise - high) / 20e-12 + 0.5, 0, 1)
    return {"time": time, "v(ckv_p)": swing, "v(ckv_n)": -swing, "v(div_out)": 1.2 * div}


def test_ckv_schedule_changes_its_period_at_the_segment():
    from benches.loop import loop

    starts = schedule_rises(loop.ckv_schedule([(0.0, 1e9), (5e-9, 2e9)], 8e-9))
    print("ckv schedule:", np.round(starts * 1e9, 3).tolist())
    assert starts * 1e9 == pytest.approx([0, 1, 2, 3, 4, 5, 5.5, 6, 6.5, 7, 7.5], abs=1e-6)


def test_divider_runs_give_residue_and_high_time():
    from benches.loop import loop

    segments, stop = loop.divider_segments()
    wave = divider_wave(0.95e-9, 3.0e-9, segments, stop)
    runs = loop.divider_runs(wave, segments, stop, 1.2)
    print("divider runs:", runs)
    assert [run[0] for run in runs] == pytest.approx([0.4e-9, 1 / 3.3e9])
    assert runs[0][1] == pytest.approx(0.95e-9 - 2 * 0.4e-9, abs=0.5e-12)
    assert runs[1][1] == pytest.approx(0.95e-9 - 3 / 3.3e9, abs=0.5e-12)
    assert runs[0][2] == pytest.approx(3.0e-9, abs=0.5e-12)
    assert runs[1][2] == pytest.approx(3.0e-9, abs=0.5e-12)
    wholes = loop.whole_periods(wave, segments, 1.2)
    assert wholes == (2, 3)
    delay, spread = loop.divider_delay(runs, wholes)
    assert delay == pytest.approx(0.95e-9, abs=0.5e-12)
    assert spread < 1e-12


@pytest.mark.parametrize("delay", [0.95e-9, 2.15e-9])
def test_whole_periods_tell_delays_that_alias(delay):
    from benches.loop import loop

    # 2.15 ns leaves nearly the residues of 0.95 ns at both frequencies
    segments, stop = loop.divider_segments()
    wave = divider_wave(delay, 2.0e-9, segments, stop)
    runs = loop.divider_runs(wave, segments, stop, 1.2)
    found, _ = loop.divider_delay(runs, loop.whole_periods(wave, segments, 1.2))
    print(f"delay {delay * 1e12:.0f} ps measured as {found * 1e12:.1f} ps")
    assert found == pytest.approx(delay, abs=0.5e-12)


def test_divider_runs_fail_on_a_wrong_count():
    from benches.loop import loop
    from benches.loop.loop import LoopError

    segments, stop = loop.divider_segments()
    wave = divider_wave(0.95e-9, 3.0e-9, segments, stop, drop=1)
    with pytest.raises(LoopError):
        loop.divider_runs(wave, segments, stop, 1.2)


def test_divider_runs_fail_without_edges():
    from benches.loop import loop
    from benches.loop.loop import LoopError

    segments, stop = loop.divider_segments()
    wave = divider_wave(0.95e-9, 3.0e-9, segments, stop)
    wave["v(div_out)"] = np.zeros_like(wave["time"])
    with pytest.raises(LoopError):
        loop.divider_runs(wave, segments, stop, 1.2)


def test_divider_delay_fails_on_disagreeing_residues():
    from benches.loop import loop
    from benches.loop.loop import LoopError

    with pytest.raises(LoopError):
        loop.divider_delay([(0.4e-9, 150e-12, 3e-9), (1 / 3.3e9, 190e-12, 3e-9)], (2, 3))
    with pytest.raises(LoopError):
        loop.divider_delay([(0.4e-9, 150e-12, 3e-9)], (2,))


def test_next_division_edge_counts_the_known_dco_edges():
    from benches.loop import loop

    # The DCO runs at 0.30 ns and then at 0.33 ns, so only the unknown edges take the recent period
    ckv = np.concatenate([np.arange(10) * 0.30e-9, 2.7e-9 + np.arange(1, 12) * 0.33e-9])
    edge = ckv[3] + 0.2e-9
    known = loop.next_division_edge(ckv, edge, 17, 5e-9)
    assert known == pytest.approx(ckv[20] + 0.2e-9, abs=1e-15)
    later = loop.next_division_edge(ckv, edge, 24, 5e-9)
    assert later == pytest.approx(ckv[20] + 7 * 0.33e-9 + 0.2e-9, abs=1e-15)
    print(f"predicted divider edges {known * 1e9:.4f} and {later * 1e9:.4f} ns")


def test_next_division_edge_fails_without_dco_edges():
    from benches.loop import loop
    from benches.loop.loop import LoopError

    ckv = np.arange(10) * 0.33e-9
    with pytest.raises(LoopError):
        loop.next_division_edge(ckv, -0.1e-9, 24, 1e-9)
    with pytest.raises(LoopError):
        loop.next_division_edge(ckv, 1e-9, 24, 2.8e-9)


def test_guess_code_takes_the_nearest_code():
    from benches.loop import loop

    # Code 30 splits into trim 4 and band 14, code 29 into trim 3 and band 17
    spacing = loop.guess_frequency(14, 512, 4) - loop.guess_frequency(17, 512, 3)
    assert spacing == pytest.approx(loop.guess_frequency(18, 512) - loop.guess_frequency(17, 512))
    assert loop.guess_code(loop.guess_frequency(17, 512, 3) + 0.4 * spacing) == 29
    assert loop.guess_code(loop.guess_frequency(17, 512, 3) + 0.6 * spacing) == 30
    assert loop.guess_code(loop.guess_frequency(17, 512, 3) - 0.6 * spacing) == 28


def test_trim_and_band_units_add_in_the_guess():
    from benches.loop import loop

    assert loop.guess_frequency(8, 300, 2) == pytest.approx(loop.guess_frequency(16, 300, 0))
    assert loop.guess_frequency(0, 300, 4) == pytest.approx(loop.guess_frequency(16, 300, 0))
    assert loop.guess_frequency(9, 300, 2) > loop.guess_frequency(16, 300, 0)


def test_relock_waits_a_cycle_for_the_registered_port(typical):
    print("bin_go is taken one falling edge after the press, and the loop tracks the old bin meanwhile")
    ratio = Ratio(24, 5, 48)
    loop = Loop(typical, ratio)
    trim, band, code = dtloop.preset_for(loop.table, ratio.value * typical["f_ref_hz"])
    loop.start_locked(trim, band, code)
    loop.run(8)
    other = Ratio(25, 3, 5)
    loop.relock(other, (trim, band, code))
    assert loop.state == dtloop.TRACK and loop.ratio is ratio
    loop.run(1)
    assert loop.state == dtloop.HOLD and loop.ratio is other and not loop.lock


# Band search with the trim

@pytest.mark.parametrize("code,split", [(0, (0, 0)), (13, (0, 13)), (14, (0, 14)), (17, (0, 17)), (18, (1, 14)),
                                        (29, (3, 17)), (30, (4, 14)), (45, (7, 17)), (46, (7, 18)), (59, (7, 31))])
def test_split_code(code, split):
    assert logic.split_code(code) == split


def test_split_code_refuses_codes_outside_the_range():
    for code in (-1, 60):
        with pytest.raises(logic.LogicError):
            logic.split_code(code)


@pytest.mark.parametrize("window,fraction", [(32, 2), (64, 4), (128, 8)])
def test_target_count_takes_the_window(window, fraction):
    print(f"target over {window} cycles at N = 24 + 1/2")
    assert logic.target_count(window, 24, 1, 2, True) == window * 24 // 16 + fraction // 2
    assert logic.target_count(window, 24, 1, 2, False) == window * 24 // 16
    # 16 * 3/16 = 3 sixteenths round to 0, 1 and 2 counts with ties up
    assert logic.target_count(window, 24, 3, 16, True) - window * 24 // 16 == {32: 0, 64: 1, 128: 2}[window]
    with pytest.raises(logic.LogicError):
        logic.target_count(48, 24, 1, 2, True)


def search_with(table, f_ref, ratio):
    """Six-step search against a table of frequencies by search code, counting exactly.

    Returns the chosen code and the probes with their distances on the 128-cycle scale.
    """
    search = logic.BandSearch(ratio.n_int, ratio.num, ratio.den, ratio.fractional)
    probes = []
    while not search.done:
        code, window = search.code(), search.window()
        count = int(table[code] * window / (16 * f_ref))
        target = logic.target_count(window, ratio.n_int, ratio.num, ratio.den, ratio.fractional)
        probes.append((code, abs(count - target) * 128 // window))
        search.record(count)
    return search.chosen, probes


def test_search_takes_six_steps_and_the_nearest_code():
    table = 2.0e9 + 30e6 * np.arange(60)
    f_ref = 125e6
    for target_code in (3, 14, 30, 31, 45, 58):
        value = (table[target_code] + 7e6) / f_ref
        n_int = int(value)
        num = int(round((value - n_int) * 1000))
        ratio = Ratio(n_int, num, 1000) if num else Ratio(n_int, 0, 1, False)
        chosen, probes = search_with(table, f_ref, ratio)
        print(f"target at code {target_code}: probes and distances {probes}, chosen {chosen}")
        assert len(probes) == 6 and probes[0][0] == 32 and probes[1][0] in (16, 48)
        least = min(distance for _, distance in probes)
        assert chosen == [code for code, distance in probes if distance == least][-1]
        # One count of a 32-cycle window is 62.5 MHz
        assert abs(table[chosen] - ratio.value * f_ref) < 62.5e6 + 30e6


def test_search_clamps_its_probes_to_code_59():
    table = 2.0e9 + 50e6 * np.arange(60)
    chosen, probes = search_with(table, 200e6, Ratio(30, 0, 1, False))
    codes = [code for code, _ in probes]
    print(f"target above code 59: probes {codes}, chosen {chosen}")
    assert max(codes) == 59 and codes[-1] == 59 and chosen == 59


def test_search_ends_at_code_0_when_every_step_reads_fast():
    table = 2.0e9 + 50e6 * np.arange(60)
    chosen, probes = search_with(table, 125e6, Ratio(16, 0, 1, False))
    codes = [code for code, _ in probes]
    print(f"target below code 1: probes {codes}, chosen {chosen}")
    assert codes == [32, 16, 8, 4, 2, 1] and chosen == 0


def test_relock_loads_the_stored_trim(typical):
    print("a relock loads the stored trim with the band and the integral code")
    ratio = Ratio(24, 5, 48)
    loop = Loop(typical, ratio)
    trim, band, code = dtloop.preset_for(loop.table, ratio.value * typical["f_ref_hz"])
    loop.start_locked(trim, band, code)
    loop.run(4)
    other = (trim + 1, band - 4, code)
    loop.relock(Ratio(25, 3, 5), other)
    loop.run(2)
    assert loop.state == dtloop.HOLD and (loop.trim, loop.filter.band, loop.filter.integral_code) == other
    f_want = loop.table[4 * other[0] + other[1], other[2]]
    assert loop.f_goal == pytest.approx(f_want)


def test_cold_start_stores_the_chosen_trim(typical):
    print("a cold start at N = 24 + 5/48 stores the trim of the code it chose")
    ratio = Ratio(24, 5, 48)
    loop = Loop(typical, ratio)
    loop.cold_start()
    loop.run(1400)
    assert loop.lock and loop.stored is not None
    trim, band, integral = loop.stored
    table = parameters.code_table(typical)
    assert (trim, band) == logic.split_code(4 * trim + band)
    assert table[4 * trim + band, 0] < ratio.value * 125e6 < table[4 * trim + band, -1]


# Loop bench start codes

def fake_dco(monkeypatch, frequency):
    from benches.loop import loop

    measured = []

    def measure_dco(corner, points, name):
        measured.extend(points)
        return {point: frequency(*point) for point in points}

    monkeypatch.setattr(loop, "measure_dco", measure_dco)
    return measured


def test_find_code_takes_the_code_nearest_the_target(monkeypatch):
    from benches.loop import loop

    # 60 MHz a code from 1.4 GHz, so 3.0130 GHz lies between codes 26 and 27, nearer 27
    measured = fake_dco(monkeypatch, lambda code, fine: 1.4e9 + 60e6 * code + 0.17e6 * (fine - 512))
    code, table = loop.find_code(None, "search")
    print(f"searched codes {sorted(point[0] for point in measured)}, chose {code}")
    assert code == 27 and all(fine == 512 for _, fine in measured)
    assert len(measured) <= 6 and table[(27, 512)] == pytest.approx(1.4e9 + 60e6 * 27)


def test_transistor_preset_splits_the_code(monkeypatch):
    from benches.loop import loop

    fake_dco(monkeypatch, lambda code, fine: 1.4e9 + 60e6 * code + 0.17e6 * (fine - 512))
    trim, band, integral, start = loop.transistor_preset(None)
    print(f"preset trim {trim}, band {band}, integral {integral}")
    assert (trim, band) == logic.split_code(27) == (3, 15)
    assert integral == round(512 + (loop.F_TARGET - 1.4e9 - 60e6 * 27) / 0.17e6)
    assert start["trim"] == 3 and start["band"] == 15
    assert start["code_spacing_hz"] == pytest.approx(60e6)
    settling = loop.model_settling(start)
    print(f"model settling of the start: {settling * 1e9:.2f} ns")
    assert 20e-9 < settling < 60e-9


def test_logic_presets_carry_the_trim():
    from benches.loop import loop

    assert loop.logic_parameters(3, 15, 400)["RESET_TRIM"] == 3
    assert loop.logic_parameters(6, 14, 400)["RESET_BAND"] == 14
