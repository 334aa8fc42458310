"""Model figures"""

import concurrent.futures
import json
import math
import multiprocessing
import resource
import sys

import numpy as np

from model import logic, noise, params as parameters
from model.settling import settling_time
from model.dtloop import Loop, Noise, Ratio, preset_for

# Run lengths in reference cycles
COLD_CYCLES = 2800
RELOCK_CYCLES = 1500
HELD_CYCLES = 1200
BAND_CYCLES = 4000
TAIL_CYCLES = HELD_CYCLES + BAND_CYCLES
SMOOTH_CYCLES = 33
POLL_CYCLES = 64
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

# Up/down asymmetry that the fine DAC is designed to stay under
RHO_E_TARGET = 0.1

# Every noisy lock run carries every noise source from one of these seeds
LOCK_SEEDS = (4099, 4100, 4101)
LOCK_WORKERS = 4


class FigureError(RuntimeError):
    """A run whose figure cannot be judged."""


def gears_for(ratio, gears):
    return gears["fractional"] if ratio.fractional else gears["integer"]


def default_gear_set():
    return {"fractional": logic.default_gears(True), "integer": logic.default_gears(False)}


# Lock rule

class LockRun:
    """What one run of a lock case shows, in cycles from its start.

    flag counts the cycles to the last lock assertion that is held to the end of the
    record, or is None. A noiseless run also gives its convergence (None when it has not
    settled) and the half-width of its band in seconds. bound is the record's length, and
    never less than the flag's limit for a run without a flag, so a run that fails early
    never gives a short lower bound.
    """

    def __init__(self, flag, bound, cal_fail, locks, convergence=None, half_width=None, reason=None):
        self.flag, self.bound, self.cal_fail, self.locks = flag, bound, cal_fail, locks
        self.convergence, self.half_width, self.reason = convergence, half_width, reason


class LockTime:
    """The later of the noiseless run's convergence and the seeds' flags."""

    def __init__(self, noiseless, seeds):
        self.noiseless = noiseless
        self.seeds = list(seeds)

    @property
    def cycles(self):
        flags = [result.flag for result in self.seeds]
        if self.noiseless.convergence is None or None in flags:
            return None
        return max([self.noiseless.convergence] + flags)

    @property
    def bound(self):
        """The lock time, or the longest bound of its runs as a lower bound."""
        cycles = self.cycles
        if cycles is not None:
            return cycles
        return max(result.bound for result in [self.noiseless] + self.seeds)

    @property
    def worst_flag(self):
        return max(result.flag if result.flag is not None else result.bound for result in self.seeds)

    def text(self, period):
        def us(cycles):
            return f"{cycles * period * 1e6:.3f}"

        flags = ", ".join(us(result.flag) if result.flag is not None else "none" for result in self.seeds)
        quiet = self.noiseless
        if quiet.convergence is not None:
            settled = f"noiseless convergence {us(quiet.convergence)} us within ±{quiet.half_width * 1e12:.1f} ps"
        elif quiet.half_width is not None:
            settled = f"noiseless run not settled ({quiet.reason}, band ±{quiet.half_width * 1e12:.1f} ps)"
        else:
            settled = f"noiseless run not settled ({quiet.reason})"
        head = f"{us(self.cycles)} us" if self.cycles is not None \
            else f"no lock time, so its {us(self.bound)} us is only a lower bound"
        missed = [f"seed {seed}: {result.reason}" for seed, result in zip(LOCK_SEEDS, self.seeds)
                  if result.flag is None]
        tail = f" ({'; '.join(missed)})" if missed else ""
        return f"{head}, {settled}, flags {flags} us{tail}"


def band_window(ratio):
    """Cycles of the band's window, whole periods of the modulator's pattern and at least BAND_CYCLES."""
    period = 2 * ratio.den if ratio.fractional else 1
    return -(-BAND_CYCLES // period) * period


def low_gear_step(loop):
    """Divider phase moved in one cycle by the low gear's proportional step, in seconds."""
    row = loop.table[4 * loop.trim + loop.filter.band]
    fine_hz = (row[767] - row[256]) / 511
    f_out = loop.ratio.value * loop.f_ref
    return loop.gears.kp_low * fine_hz * loop.period / f_out


def lock_events(loop, start):
    return [cycle for cycle, event in loop.events if event == "lock" and cycle >= start]


def held_flag(loop, start, limit, tail):
    """Run the loop until its last lock flag has been held for tail cycles.

    Returns the cycle of that flag, or None when calibration fails or no flag that is
    held comes within limit cycles of start. A lock that is still asserted from before
    start, as in the cycle before a bin change is taken, is not a flag.
    """
    while not loop.cal_fail:
        flags = lock_events(loop, start)
        if loop.lock and flags:
            flag = flags[-1]
            if flag - start >= limit:
                return None
            remaining = flag + 1 + tail - loop.cycle
            if remaining <= 0:
                return flag
            loop.run(remaining)
        elif loop.cycle - start >= limit:
            return None
        else:
            loop.run(min(POLL_CYCLES, start + limit - loop.cycle))
    return None


def convergence(loop, start, flag, window):
    """Noiseless convergence of a record that runs past its flag.

    Returns the cycles from start after which the 33-cycle average of the corrected
    timing error stays in its band, or None, with the band's half-width in seconds and
    the reason when the run has not settled. The window of the band starts HELD_CYCLES
    after the flag and the record must run half the averaging span past it.
    """
    _, errors = loop.timing_errors(start)
    half_span = SMOOTH_CYCLES // 2
    first = flag - start + 1 + HELD_CYCLES
    end = first + window
    if len(errors) < end + half_span:
        raise FigureError(f"the record ends {end + half_span - len(errors)} cycles before its band's window")
    errors = errors[:end + half_span]
    if np.any(np.isnan(errors[flag - start:])):
        return None, None, "a reference edge after the flag has no divider edge near it"

    # Centred average, and the band over the window
    smooth = np.full(len(errors), np.nan)
    smooth[half_span:len(errors) - half_span] = np.convolve(errors, np.ones(SMOOTH_CYCLES) / SMOOTH_CYCLES,
                                                            mode="valid")
    held = smooth[first:end]
    center = float(np.mean(held))
    step = low_gear_step(loop)
    half = max(1.5 * float(np.max(np.abs(held - center))), step)

    # Stationarity of the window
    quarter = window // 4
    drift = float(np.mean(held[-quarter:]) - np.mean(held[:quarter]))
    if not abs(drift) < step:
        return None, half, (f"its window's last quarter sits {drift * 1e12:+.1f} ps from its first, "
                            f"against a low-gear step of {step * 1e12:.1f} ps")

    # Half the averaging span is added, so the averaging never makes a lock look earlier
    outside = np.nonzero(~(np.abs(smooth[:end] - center) <= half))[0]
    return (int(outside[-1]) + 1 + half_span if len(outside) else 0), half, None


def judge(loop, start, limit, window, noiseless):
    """Run a started loop through its lock and judge it: the convergence without noise, the flag with."""
    tail = HELD_CYCLES + window + SMOOTH_CYCLES // 2 if noiseless else TAIL_CYCLES
    flag = held_flag(loop, start, limit, tail)
    record = loop.cycle - start
    result = LockRun(None if flag is None else flag - start + 1, record if flag is not None else max(record, limit),
                     loop.cal_fail, len(lock_events(loop, start)))
    if flag is None:
        losses = [cycle - start for cycle, event in loop.events if event == "lol" and cycle >= start]
        if loop.cal_fail:
            result.reason = "cal_fail"
        elif losses:
            result.reason = (f"lock lost at cycle {losses[-1]}, and no later flag within {limit} cycles "
                             f"that holds {tail} cycles")
        else:
            result.reason = f"no lock flag within {limit} cycles that holds {tail} cycles"
        return result
    if noiseless:
        result.convergence, result.half_width, result.reason = convergence(loop, start, flag, window)
    return result


def lock_noise(params, ratio, cycles, seed, f_ref=None):
    """Every noise source, seeded, for a lock run."""
    f_ref = f_ref or params["f_ref_hz"]
    return Noise(params, ratio.value * f_ref, cycles, Noise.SOURCES, seed, f_ref=f_ref)


def cold_loop(params, ratio, gears, count_phase, seed, f_ref=None, cycles=COLD_CYCLES + TAIL_CYCLES):
    """A loop in its cold start, recorded without noise for seed None, with every noise source from seed otherwise."""
    sequences = None if seed is None else lock_noise(params, ratio, cycles + POLL_CYCLES, seed, f_ref)
    loop = Loop(params, ratio, gears=gears_for(ratio, gears), f_ref=f_ref, count_phase=count_phase,
                record=seed is None, noise=sequences)
    loop.cold_start()
    return loop


def cold_run(params, ratio, gears, count_phase, seed, f_ref=None, limit=COLD_CYCLES):
    """One cold start judged by the rule."""
    loop = cold_loop(params, ratio, gears, count_phase, seed, f_ref, limit + TAIL_CYCLES)
    return judge(loop, 0, limit, band_window(ratio), seed is None)


def relock_chain(params, sequence, release_error, gears, seed):
    """Every stored-code relock of a sequence of bins, each bin first locked by a search.

    Without noise for seed None. Returns the relocks after the first bin's own, each
    with its LockRun, and the lines that report a search that did not lock.
    """
    name = "noiseless" if seed is None else f"seed {seed}"
    lines = []

    def noise_for(ratio, cycles):
        return None if seed is None else lock_noise(params, ratio, cycles, seed)

    loop = Loop(params, sequence[0], gears=gears_for(sequence[0], gears), record=seed is None,
                release_error=release_error, noise=noise_for(sequence[0], COLD_CYCLES + HELD_CYCLES))
    loop.cold_start()
    if held_flag(loop, 0, COLD_CYCLES, HELD_CYCLES) is None:
        lines.append(f"relock sequence, {name}, release error {release_error}: {sequence[0]} did not lock "
                     "and hold from a cold start")
    stored = {repr(sequence[0]): loop.stored}

    # First visits run the search and store the codes
    for ratio in sequence[1:]:
        if repr(ratio) in stored:
            continue
        start = loop.cycle
        loop.noise = noise_for(ratio, COLD_CYCLES + HELD_CYCLES)
        loop.relock(ratio, None, gears_for(ratio, gears))
        if held_flag(loop, start, COLD_CYCLES, HELD_CYCLES) is None:
            lines.append(f"relock sequence, {name}, release error {release_error}: {ratio} did not lock "
                         "and hold after its search")
        stored[repr(ratio)] = loop.stored

    # Relock from the stored codes, from the first bin on
    current = loop.ratio
    steps = []
    for index, ratio in enumerate(sequence):
        if loop.lock:
            stored[repr(current)] = loop.stored
        start = loop.cycle
        loop.noise = noise_for(ratio, RELOCK_CYCLES + TAIL_CYCLES + POLL_CYCLES)
        loop.relock(ratio, stored[repr(ratio)], gears_for(ratio, gears))
        if index == 0:
            if held_flag(loop, start, RELOCK_CYCLES, HELD_CYCLES) is None:
                lines.append(f"relock sequence, {name}, release error {release_error}: {ratio} did not lock "
                             "and hold after its first relock from stored codes")
        else:
            steps.append((current, ratio, judge(loop, start, RELOCK_CYCLES, band_window(ratio), seed is None)))
        current = ratio
    return steps, lines


def lock_task(task):
    """One run of a lock case, by name, so that a worker process can take it."""
    kind, arguments = task
    return cold_run(*arguments) if kind == "cold" else relock_chain(*arguments)


def lock_tasks(tasks, workers):
    """Results of the tasks in their order, in a pool of workers when more than one."""
    if workers <= 1 or len(tasks) < 2:
        return [lock_task(task) for task in tasks]
    # Fork keeps the workers' start cheap, and the results do not depend on the order
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        return list(pool.map(lock_task, tasks))


def cold_cases(params, cases, gears, workers=1, f_ref=None, limit=COLD_CYCLES):
    """LockTime of every (ratio, count phase) case."""
    tasks = [("cold", (params, ratio, gears, phase, seed, f_ref, limit))
             for ratio, phase in cases for seed in (None,) + LOCK_SEEDS]
    runs = lock_tasks(tasks, workers)
    size = 1 + len(LOCK_SEEDS)
    return [LockTime(runs[size * index], runs[size * index + 1:size * (index + 1)]) for index in range(len(cases))]


def worst_cold_start(params, cases, gears, say, label, workers=1):
    period = 1 / params["f_ref_hz"]
    times = cold_cases(params, cases, gears, workers)
    for (ratio, phase), time in zip(cases, times):
        say(f"{label} {ratio} at count phase {phase}: {time.text(period)}")
    worst = max(range(len(cases)), key=lambda index: times[index].bound)
    ratio, phase = cases[worst]
    flag = max(time.worst_flag for time in times)
    say(f"{label}: worst {times[worst].bound * period * 1e6:.3f} us at {ratio}, count phase {phase}"
        f"{'' if times[worst].cycles is not None else ' (a lower bound)'} "
        f"(lock flag alone at worst {flag * period * 1e6:.3f} us)")
    return times[worst].bound * period * 1e6


def relock_cases(params, sequences, gears, workers=1):
    """(from, to, release error, LockTime) of every stored-code relock of every sequence, and the search lines."""
    errors = sorted(set(RELEASE_ERRORS) | {round(params["release_error_cycles"], 3)})
    keys = [(sequence, error) for sequence in sequences for error in errors]
    tasks = [("relock", (params, sequence, error, gears, seed)) for sequence, error in keys
             for seed in (None,) + LOCK_SEEDS]
    chains = lock_tasks(tasks, workers)
    size = 1 + len(LOCK_SEEDS)
    cases, lines = [], []
    for index, (_, error) in enumerate(keys):
        group = chains[size * index:size * (index + 1)]
        for chain in group:
            lines += chain[1]
        for step, (before, ratio, quiet) in enumerate(group[0][0]):
            cases.append((before, ratio, error, LockTime(quiet, [chain[0][step][2] for chain in group[1:]])))
    return cases, lines


def worst_relock(cases, fractional, period, say, label):
    chosen = [case for case in cases if case[1].fractional == fractional]
    if not chosen:
        raise FigureError(f"{label}: the sequences have no relock in this mode")
    for before, ratio, error, time in chosen:
        say(f"{label} into {ratio} after {before}, release error {error} DCO cycles: {time.text(period)}")
    before, ratio, error, time = max(chosen, key=lambda case: case[3].bound)
    flag = max(case[3].worst_flag for case in chosen)
    say(f"{label}: worst {time.bound * period * 1e6:.3f} us into {ratio} after {before}, release error {error} "
        f"DCO cycles{'' if time.cycles is not None else ' (a lower bound)'} "
        f"(lock flag alone at worst {flag * period * 1e6:.3f} us)")
    return time.bound * period * 1e6


def band_sweep(params, f_out_center):
    """Fractional ratios that sweep the target across the code step from the code holding f_out_center at mid-scale."""
    table = parameters.code_table(params)
    f_ref = params["f_ref_hz"]
    code = int(np.argmin(np.abs(table[:, 512] - f_out_center)))
    low, high = table[code, 512], table[min(code + 1, logic.SEARCH_CODE_MAX), 512]
    ratios = []
    for index in range(SWEEP_POINTS):
        target = low + (high - low) * (index + 0.5) / SWEEP_POINTS
        num = int(round((target / f_ref - int(target / f_ref)) * 1000))
        n_int = int(target / f_ref)
        if num >= 1000:
            n_int, num = n_int + 1, num - 1000
        ratios.append(Ratio(n_int, num, 1000) if num else Ratio(n_int, 0, 1, False))
    return ratios


def edge_cases(params, gears, say, workers=1):
    """Targets out of reach must end in cal_fail, targets just inside the end codes must lock.

    The end codes 0 and 59 lie outside the frequency plan at 125 MHz, so their targets
    take the divider's lowest and highest integer parts (17 and 29, with 5/48) and a
    reference moved as little as that allows. The check count's gain assumes 125 MHz, and
    the count is coarser or finer by the reference's ratio to it.
    """
    table = parameters.code_table(params)
    top = logic.SEARCH_CODE_MAX
    low, high = Ratio(17, 5, 48), Ratio(29, 5, 48)
    span_low = table[0, -1] - table[0, 0]
    span_top = table[top, -1] - table[top, 0]
    cases = [
        ("N = 24 from 200 MHz", Ratio(24, 0, 1, False), 200e6, False),
        ("just beyond code 0", low, (table[0, 0] - EDGE_BEYOND * span_low) / low.value, False),
        (f"just beyond code {top}", high, (table[top, -1] + EDGE_BEYOND * span_top) / high.value, False),
        ("just inside code 0", low, (table[0, 0] + EDGE_INSIDE * span_low) / low.value, True),
        (f"just inside code {top}", high, (table[top, -1] - EDGE_INSIDE * span_top) / high.value, True),
    ]
    tasks = [("cold", (params, ratio, gears, 0.0, seed, f_ref, EDGE_CYCLES))
             for _, ratio, f_ref, _ in cases for seed in (None,) + LOCK_SEEDS]
    runs = lock_tasks(tasks, workers)
    size = 1 + len(LOCK_SEEDS)
    failures = 0
    for index, (name, _, f_ref, should_lock) in enumerate(cases):
        group = runs[size * index:size * (index + 1)]
        time = LockTime(group[0], group[1:])
        fails = sum(result.cal_fail for result in group)
        good = (time.cycles is not None and not fails) if should_lock else fails == len(group)
        failures += not good
        say(f"edge case {name} (reference {f_ref / 1e6:.2f} MHz): "
            f"{'held lock' if time.cycles is not None else 'no held lock'}, "
            f"{sum(result.locks for result in group)} lock assertions and {fails} cal_fail over the noiseless run "
            f"and {len(LOCK_SEEDS)} seeds, {'as wanted' if good else 'WRONG'}")
    return failures


def dbc(psd_rad2_hz):
    """Single-sideband level in dBc/Hz of a one-sided phase PSD, minus infinity for none."""
    return 10 * math.log10(psd_rad2_hz / 2) if psd_rad2_hz > 0 else -math.inf


def folded_figures(fractional):
    """Fractional jitter of the time-domain run, the folded term, both in quadrature, and the
    term at RHO_E_TARGET, in ps."""
    folded = fractional["folded"]
    time_ps = fractional["jitter_s"] * 1e12
    folded_ps = folded["jitter_s"] * 1e12
    target_ps = folded_ps * RHO_E_TARGET / abs(folded["rho_e"]) if folded["rho_e"] else 0.0
    return time_ps, folded_ps, math.hypot(time_ps, folded_ps), target_ps


def figures(params, progress, gears=None, workers=LOCK_WORKERS):
    """Every model figure of the specification at one corner's parameters."""
    parameters.check(params)
    if not callable(progress):
        raise FigureError("progress must be callable")
    gears = gears or default_gear_set()
    say = progress
    f_ref = params["f_ref_hz"]
    period = 1 / f_ref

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
    time_ps, folded_ps, total_ps, folded_target_ps = folded_figures(fractional)
    say(f"folded term, estimate: {folded_ps:.2f} ps through the low gear's |H|^2 ({folded['in_band_hz'] / 1e6:.3f} MHz "
        f"from 100 kHz to 62.5 MHz); fractional jitter {time_ps:.2f} ps from the time-domain run alone, "
        f"{total_ps:.2f} ps with the term; at rho_e {RHO_E_TARGET} the term is {folded_target_ps:.2f} ps and the "
        f"jitter {math.hypot(time_ps, folded_target_ps):.2f} ps")

    # Cold start, with the CPU of the workers counted apart
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cases = [(ratio, phase) for ratio in FRACTIONAL_POINTS for phase in COUNT_PHASES]
    cases += [(ratio, phase) for ratio in band_sweep(params, 24.1 * f_ref) for phase in SWEEP_PHASES]
    cold = worst_cold_start(params, cases, gears, say, "cold start", workers)
    cases = [(ratio, phase) for ratio in INTEGER_POINTS for phase in COUNT_PHASES]
    cold_int = worst_cold_start(params, cases, gears, say, "integer cold start", workers)

    # Relock
    relocks, lines = relock_cases(params, (RELOCK_SEQUENCE, INTEGER_SEQUENCE), gears, workers)
    for line in lines:
        say(line)
    relock = worst_relock(relocks, True, period, say, "relock")
    relock_int = worst_relock(relocks, False, period, say, "integer relock")

    failures = edge_cases(params, gears, say, workers)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"lock rows: {used.ru_utime + used.ru_stime - children.ru_utime - children.ru_stime:.1f} s of CPU "
        f"in worker processes ({workers} at most)")
    return {
        "jitter_int_ps": integer["jitter_s"] * 1e12,
        "jitter_frac_ps": total_ps,
        "jitter_frac_time_ps": time_ps,
        "folded_ps": folded_ps,
        "rho_e": folded["rho_e"],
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
      trim, band, integral: preset trim, band and integral code (required);
      f_hz, slope_hz: DCO frequency at the preset code and fine slope of that trim and band
        in Hz a code (optional, both or neither); when given, that code's row of the table
        is replaced by this line, as the cycles bench measured it;
      step_s: reference step, negative for a late reference (default -600e-12);
      cycles: reference cycles to run (default 60).
    The loop starts in lock in the high gear at N = 24 + 5/48, the first divider edge on
    the reference, and the reference moves by step_s from its first edge on. The result is
    model.settling.settling_time on the modulator-corrected timing errors.
    """
    parameters.check(params)
    if not isinstance(start, dict) or any(key not in start for key in ("trim", "band", "integral")):
        raise FigureError("start needs trim, band and integral")
    trim, band, integral = int(start["trim"]), int(start["band"]), int(start["integral"])
    if not 0 <= 4 * trim + band <= logic.SEARCH_CODE_MAX or not 0 <= band <= logic.BAND_MAX:
        raise FigureError(f"trim {trim}, band {band} is no search code")
    if ("f_hz" in start) != ("slope_hz" in start):
        raise FigureError("start needs both f_hz and slope_hz, or neither")
    step = float(start.get("step_s", -600e-12))
    cycles = int(start.get("cycles", STEP_CYCLES))
    if step == 0 or cycles < 10:
        raise FigureError("the step must not be zero and the run must cover ten cycles")
    # The cycles bench co-simulates the logic without delays, so the codes step at the edge
    loop = Loop(dict(params, code_delay_s=0.0), Ratio(24, 5, 48), record=True)
    if "f_hz" in start:
        codes = np.arange(1024)
        line = float(start["f_hz"]) + float(start["slope_hz"]) * (codes - integral)
        if float(start["slope_hz"]) <= 0 or line[0] <= 0:
            raise FigureError("the fine slope must be positive")
        loop.table[4 * trim + band] = line
        loop.f_table[4 * trim + band] = line.tolist()
    loop.start_locked(trim, band, integral, gear_low=False)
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
    trim, band, code = preset_for(loop.table, f_out)
    row = loop.table[4 * trim + band]
    slope = (row[767] - row[256]) / 511
    loop.start_locked(trim, band, int(round(code + offset_hz / slope)), gear_low=False)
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
