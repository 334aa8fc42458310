"""Model figures"""

import json
import math
import sys

import numpy as np

from model import logic, noise, params as parameters
from model.settling import settling_time
from model.dtloop import Loop, Noise, Ratio, preset_for

# Run lengths in reference cycles
COLD_CYCLES = 2800
RELOCK_CYCLES = 1500
HELD_CYCLES = 1200
TAIL_CYCLES = 600
SMOOTH_CYCLES = 33
EDGE_CYCLES = 4000
STEP_CYCLES = 60

# Cases
FRACTIONAL_POINTS = (Ratio(19, 1, 5), Ratio(24, 5, 48), Ratio(25, 3, 5))
INTEGER_POINTS = tuple(Ratio(n, 0, 1, False) for n in range(20, 26))
COUNT_PHASES = (0.0, 0.25, 0.5, 0.75)
SWEEP_PHASES = (0.0, 0.5)
SWEEP_POINTS = 16
RELEASE_ERRORS = (-8.0, -6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0)
RELOCK_SEQUENCE = (Ratio(24, 5, 48), Ratio(25, 3, 5), Ratio(19, 1, 5), Ratio(20, 0, 1, False), Ratio(24, 5, 48))
INTEGER_SEQUENCE = (Ratio(24, 0, 1, False), Ratio(20, 0, 1, False), Ratio(25, 0, 1, False),
                    Ratio(22, 0, 1, False), Ratio(24, 0, 1, False))
EDGE_INSIDE = 0.1
EDGE_BEYOND = 0.02

# Every lock run carries every noise source from this seed
LOCK_SEED = 4099


class FigureError(RuntimeError):
    """A run whose figure cannot be judged."""


def gears_for(ratio, gears):
    return gears["fractional"] if ratio.fractional else gears["integer"]


def default_gear_set():
    return {"fractional": logic.default_gears(True), "integer": logic.default_gears(False)}


def lock_cycles(loop, start):
    """Cycles from start to a lock that is held to the end of the record, or None.

    A lock counts as held when no loss of lock follows it and at least HELD_CYCLES
    cycles of the record come after it. It counts from the later of the lock flag and
    the cycle from which the corrected timing error stays within its final band.

    The error is first averaged over SMOOTH_CYCLES cycles centred on each cycle, so the
    detector's dither and the noise leave the band to the slow part of the settling.
    The band is centred on the mean of the last TAIL_CYCLES averages. Its half-width is
    their largest deviation widened by half, and never less than one low-gear
    proportional step of divider phase. Half the averaging span is added to the
    settling cycle, so the averaging never makes a lock look earlier. A record whose
    final cycles lack a divider edge near the reference holds no lock.
    """
    if loop.cal_fail or not loop.lock:
        return None
    locks = [cycle for cycle, event in loop.events if event == "lock" and cycle >= start]
    if not locks:
        return None
    flag = locks[-1]
    if loop.cycle - flag < HELD_CYCLES:
        return None
    _, errors = loop.timing_errors(start)
    if np.any(np.isnan(errors[-TAIL_CYCLES - SMOOTH_CYCLES:])):
        return None
    half_span = SMOOTH_CYCLES // 2
    smooth = np.full(len(errors), np.nan)
    smooth[half_span:len(errors) - half_span] = np.convolve(errors, np.ones(SMOOTH_CYCLES) / SMOOTH_CYCLES,
                                                            mode="valid")
    tail = smooth[-TAIL_CYCLES - half_span:-half_span]
    center = float(np.mean(tail))
    half = max(1.5 * float(np.max(np.abs(tail - center))), low_gear_step(loop))
    outside = np.nonzero(~(np.abs(smooth[:len(errors) - half_span] - center) <= half))[0]
    settled = int(outside[-1]) + 1 + half_span if len(outside) else 0
    return max(flag - start + 1, settled)


def flag_cycles(loop, start):
    """Cycles from start to the last lock flag, or None."""
    locks = [cycle for cycle, event in loop.events if event == "lock" and cycle >= start]
    return locks[-1] - start + 1 if locks else None


def low_gear_step(loop):
    """Divider phase moved in one cycle by the low gear's proportional step, in seconds."""
    band = loop.filter.band
    row = loop.table[band]
    fine_hz = (row[767] - row[256]) / 511
    f_out = loop.ratio.value * loop.f_ref
    return loop.gears.kp_low * fine_hz * loop.period / f_out


def lock_noise(params, ratio, cycles, f_ref=None):
    """Every noise source, seeded, for a lock run."""
    f_ref = f_ref or params["f_ref_hz"]
    return Noise(params, ratio.value * f_ref, cycles, Noise.SOURCES, LOCK_SEED, f_ref=f_ref)


def cold_start(params, ratio, gears, count_phase, f_ref=None, cycles=COLD_CYCLES):
    loop = Loop(params, ratio, gears=gears_for(ratio, gears), f_ref=f_ref, count_phase=count_phase,
                record=True, noise=lock_noise(params, ratio, cycles, f_ref))
    loop.cold_start()
    loop.run(cycles)
    return loop, lock_cycles(loop, 0)


def band_sweep(params, f_out_center):
    """Fractional ratios that sweep the target across the band holding f_out_center at mid-scale."""
    table = parameters.band_table(params)
    f_ref = params["f_ref_hz"]
    band = int(np.argmin(np.abs(table[:, 512] - f_out_center)))
    low, high = table[band, 512], table[min(band + 1, 31), 512]
    ratios = []
    for index in range(SWEEP_POINTS):
        target = low + (high - low) * (index + 0.5) / SWEEP_POINTS
        num = int(round((target / f_ref - int(target / f_ref)) * 1000))
        n_int = int(target / f_ref)
        if num >= 1000:
            n_int, num = n_int + 1, num - 1000
        ratios.append(Ratio(n_int, num, 1000) if num else Ratio(n_int, 0, 1, False))
    return ratios


def worst_cold_start(params, cases, gears, say, label):
    period = 1 / params["f_ref_hz"]
    worst = (0, None)
    flags = 0
    for ratio, phase in cases:
        loop, cycles = cold_start(params, ratio, gears, phase)
        if cycles is None:
            say(f"{label}: {ratio} at count phase {phase} did not lock and hold, so its "
                f"{COLD_CYCLES * period * 1e6:.3f} us is only a lower bound (events {loop.events[:6]})")
            cycles = COLD_CYCLES
        flags = max(flags, flag_cycles(loop, 0) or COLD_CYCLES)
        if cycles > worst[0]:
            worst = (cycles, (ratio, phase))
    say(f"{label}: worst {worst[0] * period * 1e6:.3f} us at {worst[1][0]}, count phase {worst[1][1]} "
        f"(lock flag alone at worst {flags * period * 1e6:.3f} us)")
    return worst[0] * period * 1e6


def relock_times(params, sequence, release_error, gears, say):
    """Relock time of every step of a sequence of bins, each bin first locked by a search."""
    loop = Loop(params, sequence[0], gears=gears_for(sequence[0], gears), record=True,
                release_error=release_error, noise=lock_noise(params, sequence[0], COLD_CYCLES))
    loop.cold_start()
    loop.run(COLD_CYCLES)
    if lock_cycles(loop, 0) is None:
        say(f"relock sequence: {sequence[0]} did not lock and hold from a cold start")
    stored = {repr(sequence[0]): loop.stored}

    # First visits run the search and store the codes
    for ratio in sequence[1:]:
        if repr(ratio) in stored:
            continue
        start = loop.cycle
        loop.noise = lock_noise(params, ratio, COLD_CYCLES)
        loop.relock(ratio, None, gears_for(ratio, gears))
        loop.run(COLD_CYCLES)
        if lock_cycles(loop, start) is None:
            say(f"relock sequence: {ratio} did not lock and hold after its search")
        stored[repr(ratio)] = loop.stored

    # Relock from the stored codes, from the first bin on
    current = loop.ratio
    times = []
    for index, ratio in enumerate(sequence):
        if loop.lock:
            stored[repr(current)] = loop.stored
        start = loop.cycle
        loop.noise = lock_noise(params, ratio, RELOCK_CYCLES)
        loop.relock(ratio, stored[repr(ratio)], gears_for(ratio, gears))
        loop.run(RELOCK_CYCLES)
        current = ratio
        if index == 0:
            continue
        cycles = lock_cycles(loop, start)
        if cycles is None:
            say(f"relock to {ratio} with release error {release_error} did not lock and hold, so its "
                f"{RELOCK_CYCLES / loop.f_ref * 1e6:.3f} us is only a lower bound")
            cycles = RELOCK_CYCLES
        times.append((ratio, cycles, flag_cycles(loop, start) or RELOCK_CYCLES))
    return times


def worst_relock(params, sequence, gears, fractional, say, label):
    period = 1 / params["f_ref_hz"]
    errors = sorted(set(RELEASE_ERRORS) | {round(params["release_error_cycles"], 3)})
    worst = (0, None)
    flags = 0
    for release_error in errors:
        for ratio, cycles, flag in relock_times(params, sequence, release_error, gears, say):
            if ratio.fractional != fractional:
                continue
            flags = max(flags, flag)
            if cycles > worst[0]:
                worst = (cycles, (ratio, release_error))
    if worst[1] is None:
        raise FigureError(f"{label}: the sequence has no relock in this mode")
    say(f"{label}: worst {worst[0] * period * 1e6:.3f} us into {worst[1][0]}, "
        f"release error {worst[1][1]} DCO cycles (lock flag alone at worst {flags * period * 1e6:.3f} us)")
    return worst[0] * period * 1e6


def edge_cases(params, gears, say):
    """Targets out of reach must end in cal_fail, targets just inside the end bands must lock.

    The end bands lie outside the frequency plan at 125 MHz, so their targets take the
    divider's lowest and highest integer parts (17 and 29, with 5/48) and a reference moved
    as little as that allows. The check count's gain assumes 125 MHz, and the count is
    coarser or finer by the reference's ratio to it.
    """
    table = parameters.band_table(params)
    low, high = Ratio(17, 5, 48), Ratio(29, 5, 48)
    span_0 = table[0, -1] - table[0, 0]
    span_31 = table[31, -1] - table[31, 0]
    cases = [
        ("N = 24 from 200 MHz", Ratio(24, 0, 1, False), 200e6, False),
        ("just beyond band 0", low, (table[0, 0] - EDGE_BEYOND * span_0) / low.value, False),
        ("just beyond band 31", high, (table[31, -1] + EDGE_BEYOND * span_31) / high.value, False),
        ("just inside band 0", low, (table[0, 0] + EDGE_INSIDE * span_0) / low.value, True),
        ("just inside band 31", high, (table[31, -1] - EDGE_INSIDE * span_31) / high.value, True),
    ]
    failures = 0
    for name, case_ratio, f_ref, should_lock in cases:
        loop, cycles = cold_start(params, case_ratio, gears, 0.0, f_ref=f_ref, cycles=EDGE_CYCLES)
        locked = cycles is not None
        good = (locked and not loop.cal_fail) if should_lock else loop.cal_fail
        failures += not good
        pulses = sum(1 for _, event in loop.events if event == "lock")
        say(f"edge case {name} (reference {f_ref / 1e6:.2f} MHz): "
            f"{'held lock' if locked else 'no held lock'}, {pulses} lock assertions, "
            f"cal_fail {int(loop.cal_fail)}, {'as wanted' if good else 'WRONG'}")
    return failures


def dbc(psd_rad2_hz):
    """Single-sideband level in dBc/Hz of a one-sided phase PSD, minus infinity for none."""
    return 10 * math.log10(psd_rad2_hz / 2) if psd_rad2_hz > 0 else -math.inf


def figures(params, progress, gears=None):
    """Every model figure of the specification at one corner's parameters."""
    parameters.check(params)
    if not callable(progress):
        raise FigureError("progress must be callable")
    gears = gears or default_gear_set()
    say = progress
    f_ref = params["f_ref_hz"]

    # Jitter in the low gears
    integer = noise.budget(params, Ratio(24, 0, 1, False), gears["integer"], say)
    fractional = noise.budget(params, Ratio(24, 5, 48), gears["fractional"], say)
    for name, result in (("integer", integer), ("fractional", fractional)):
        if result["losses"]:
            say(f"{name} jitter: the run lost lock {result['losses']} times in the low gear, and its "
                "figure comes from the whole run, slips included")
    for name, result in (("integer", integer), ("fractional", fractional)):
        for source, (value, share) in noise.share_table(result).items():
            say(f"{name} jitter, estimate: {source}: {value * 1e12:.2f} ps, "
                f"{100 * share:+.1f}% of the total power over the noiseless loop")
    folded = fractional["folded"]
    say(f"folded term, estimate: rho_e {folded['rho_e']:.4f}, sigma(dN) {folded['sigma_dn']:.3f}, "
        f"analytic {dbc(folded['analytic_rad2_hz']):.1f} dBc/Hz; noiseless runs from 100 kHz to 1 MHz "
        f"{dbc(folded['run_rad2_hz']):.1f} dBc/Hz with the measured settling and "
        f"{dbc(folded['run_equal_rad2_hz']):.1f} dBc/Hz with equal settling")

    # Cold start
    cases = [(ratio, phase) for ratio in FRACTIONAL_POINTS for phase in COUNT_PHASES]
    cases += [(ratio, phase) for ratio in band_sweep(params, 24.1 * f_ref) for phase in SWEEP_PHASES]
    cold = worst_cold_start(params, cases, gears, say, "cold start")
    cases = [(ratio, phase) for ratio in INTEGER_POINTS for phase in COUNT_PHASES]
    cold_int = worst_cold_start(params, cases, gears, say, "integer cold start")

    # Relock
    relock = worst_relock(params, RELOCK_SEQUENCE, gears, True, say, "relock")
    relock_int = max(worst_relock(params, RELOCK_SEQUENCE, gears, False, say, "integer relock"),
                     worst_relock(params, INTEGER_SEQUENCE, gears, False, say, "integer relock"))

    failures = edge_cases(params, gears, say)
    return {
        "jitter_int_ps": integer["jitter_s"] * 1e12,
        "jitter_frac_ps": fractional["jitter_s"] * 1e12,
        "cold_lock_us": cold,
        "cold_lock_int_us": cold_int,
        "relock_us": relock,
        "relock_int_us": relock_int,
        "spur_dbc": fractional["spur_dbc"],
        "edge_case_failures": failures,
    }


def step_settling(params, start):
    """Model settling time in seconds of the cycles bench's 600 ps reference step.

    params: the corner's model parameters (params.json).
    start: the cycles bench's start, a dict with
      band, integral: preset band and integral code (required);
      f_hz, slope_hz: DCO frequency at the preset code and fine slope of that band in Hz
        a code (optional, both or neither); when given, that band's table is replaced by
        this line, as the cycles bench measured it;
      step_s: reference step, negative for a late reference (default -600e-12);
      cycles: reference cycles to run (default 60).
    The loop starts in lock in the high gear at N = 24 + 5/48, the first divider edge on
    the reference, and the reference moves by step_s from its first edge on. The result is
    model.settling.settling_time on the modulator-corrected timing errors.
    """
    parameters.check(params)
    if not isinstance(start, dict) or "band" not in start or "integral" not in start:
        raise FigureError("start needs band and integral")
    band, integral = int(start["band"]), int(start["integral"])
    if ("f_hz" in start) != ("slope_hz" in start):
        raise FigureError("start needs both f_hz and slope_hz, or neither")
    step = float(start.get("step_s", -600e-12))
    cycles = int(start.get("cycles", STEP_CYCLES))
    if step == 0 or cycles < 10:
        raise FigureError("the step must not be zero and the run must cover ten cycles")
    loop = Loop(params, Ratio(24, 5, 48), record=True)
    if "f_hz" in start:
        codes = np.arange(1024)
        line = float(start["f_hz"]) + float(start["slope_hz"]) * (codes - integral)
        if float(start["slope_hz"]) <= 0 or line[0] <= 0:
            raise FigureError("the fine slope must be positive")
        loop.table[band] = line
        loop.f_table[band] = list(line)
    loop.start_locked(band, integral, gear_low=False)
    loop.step_cycle = 1
    loop.step_delay = -step
    loop.run(cycles)
    refs, errors = loop.timing_errors(1)
    if np.any(np.isnan(errors)):
        raise FigureError("a reference edge has no divider edge near it")
    return settling_time(refs, errors, step)


def gear_shift_tail(params, offset_hz=0.0, gears=None, tau=None, limit=2000):
    """Corrected timing error and frequency across the gear shift of a whole-loop-like start.

    The loop starts in the high gear at N = 24 + 5/48 from the preset codes moved by
    offset_hz, with the reference 600 ps late, as the whole transistor loop does. Returns
    the integral code before the shift and the code of the target, the mean fine code of
    the lock count that the shift loads, the corrected timing error at the shift and 32
    cycles later, and the mean DCO frequency error over the modulator period (96 cycles)
    after the shift in ppm.
    """
    ratio = Ratio(24, 5, 48)
    loop = Loop(params, ratio, gears=gears, tau=tau, record=True)
    f_out = ratio.value * loop.f_ref
    band, code = preset_for(loop.table, f_out)
    slope = (loop.table[band, 767] - loop.table[band, 256]) / 511
    loop.start_locked(band, int(round(code + offset_hz / slope)), gear_low=False)
    loop.step_cycle = 1
    loop.step_delay = 600e-12
    for _ in range(limit):
        integral = loop.filter.integral_code
        loop.run(1)
        if loop.lock:
            break
    if not loop.lock:
        raise FigureError(f"no lock within {limit} cycles")
    shift = loop.cycle
    mean_code = loop.detect.shift_integral / 2 ** logic.FRACTION
    period = 2 * ratio.den
    loop.run(period)
    _, errors = loop.timing_errors()
    phases = np.array(loop.phases)
    drift = (phases[-1] - phases[-1 - period]) / period
    return {
        "shift_cycle": shift,
        "integral_at_shift": integral,
        "target_code": code,
        "mean_code_in_lock_count": mean_code,
        "error_at_shift_ps": float(errors[shift]) * 1e12,
        "error_32_after_ps": float(errors[shift + 32]) * 1e12,
        "ppm_period_after": (drift / ratio.value - 1) * 1e6,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.run PARAMS_JSON", file=sys.stderr)
        return 2
    try:
        params = parameters.load(argv[1])
        result = figures(params, lambda text: print(f"model: {text}", flush=True))
    except (parameters.ParameterError, FigureError, noise.NoiseError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
