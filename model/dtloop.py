"""Discrete-time loop, one step a reference cycle"""

import math

import numpy as np

from model import logic, params as parameters
from model.logic import BandSearch, LockDetect, LoopFilter, Modulator

# Sequencer states
SETTLE, SEARCH, CHECK, HOLD, RELEASE, TRACK, FAIL, RECOUNT, DIVIDE = range(9)

# Trim after reset, before any search
RESET_TRIM = 2


class Ratio:
    """A speed bin's division ratio and mode."""

    def __init__(self, n_int, num=0, den=1, fractional=True):
        if not 16 <= n_int <= 31:
            raise parameters.ParameterError(f"n_int {n_int} outside the divider's 16 to 31")
        self.n_int, self.num, self.den = n_int, num, den
        self.fractional = fractional and num != 0
        logic.Modulator(num, den, self.fractional)
        self.value = n_int + (num / den if self.fractional else 0.0)

    def __repr__(self):
        if self.fractional:
            return f"{self.n_int} + {self.num}/{self.den}"
        return f"integer {self.n_int}"


class Noise:
    """Per-cycle noise sequences of the sources that are switched on."""

    SOURCES = ("dco_thermal", "dco_flicker", "current_thermal", "current_flicker", "detector", "reference")

    def __init__(self, params, f_out, cycles, sources, seed, f_ref=None):
        unknown = set(sources) - set(self.SOURCES)
        if unknown:
            raise parameters.ParameterError(f"unknown noise sources {sorted(unknown)}")
        f_ref = f_ref or params["f_ref_hz"]
        coefficients = parameters.scaled_noise(params, f_out)
        generator = np.random.default_rng(seed)
        self.frequency = np.zeros(cycles)
        self.detector = np.zeros(cycles)
        self.reference = np.zeros(cycles)

        # Frequency noise of the ring, one-sided S_f = c2 + c3/f in Hz^2/Hz
        thermal = coefficients["dco_thermal_c2"] * ("dco_thermal" in sources) \
            + coefficients["current_thermal_c2"] * ("current_thermal" in sources)
        flicker = coefficients["dco_flicker_c3"] * ("dco_flicker" in sources) \
            + coefficients["current_flicker_c3"] * ("current_flicker" in sources)
        if thermal or flicker:
            self.frequency = shaped_noise(generator, cycles, f_ref, thermal, flicker)

        # Timing noise of the detector and the reference edges
        if "detector" in sources:
            self.detector = generator.normal(0, params["detector_noise_s"], cycles)
        if "reference" in sources:
            self.reference = generator.normal(0, params["ref_jitter_s"], cycles)


def shaped_noise(generator, cycles, rate, white, flicker):
    """Cycle-average samples of a noise with one-sided PSD white + flicker/f."""
    frequencies = np.fft.rfftfreq(cycles, 1 / rate)
    psd = np.zeros_like(frequencies)
    psd[1:] = white + flicker / frequencies[1:]
    spectrum = (generator.normal(size=len(frequencies)) + 1j * generator.normal(size=len(frequencies)))
    spectrum *= np.sqrt(psd * rate * cycles / 4)
    if cycles % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    spectrum[0] = 0
    return np.fft.irfft(spectrum, cycles)


class Loop:
    """The loop at one corner: the DCO, divider and detector, with the logic repeated exactly."""

    def __init__(self, params, ratio, gears=None, f_ref=None, release_error=None, tau=None,
                 noise=None, count_phase=0.0, record=False):
        parameters.check(params)
        self.table = parameters.code_table(params)
        self.f_table = self.table.tolist()
        self.f_ref = float(f_ref if f_ref is not None else params["f_ref_hz"])
        self.period = 1 / self.f_ref
        self.half = self.period / 2
        self.code_span = self.half + params.get("code_delay_s", logic.code_delay(params.get("corner")))
        self.tau_up, self.tau_down = tau if tau is not None else (params["dac_tau_up_s"], params["dac_tau_down_s"])
        self.delay = params["divider_delay_s"]
        self.offset = params["detector_offset_s"]
        self.release_error = params["release_error_cycles"] if release_error is None else release_error
        self.noise = noise
        self.noise_samples = None
        self.ratio = ratio
        self.gears = gears if gears is not None else logic.default_gears(ratio.fractional)
        self.record = record
        self.count_phase = count_phase
        self.capturing = False
        self.last_decision = None
        self.capture_run = 0
        self.capture_age = 0
        self.relocked = False
        self.stored_codes = None
        self.trim = RESET_TRIM

        # Logic
        self.filter = LoopFilter()
        self.detect = LockDetect(ratio.fractional)
        self.modulator = Modulator(ratio.num, ratio.den, ratio.fractional)
        self.state = SETTLE
        self.counter = 0
        self.pending_go = None
        self.search = None
        self.window = None
        self.measured = None
        self.check_count = None
        self.divided = None
        self.lock = False
        self.cal_fail = False
        self.rail_run = 0
        self.stored = None
        self.events = []

        # DCO
        self.time = 0.0
        self.cycle = 0
        self.theta = 0.0
        self.f_now = self.table[4 * RESET_TRIM + 16][512]
        self.f_goal = self.f_now
        self.f_noise = 0.0
        self.owed = 0.0
        self.tau = abs(self.tau_up)

        # Divider
        self.running = False
        self.modulus16 = False
        self.next_crossing = math.inf
        self.edge_count = 0
        self.edge_times = [-1.0]
        self.quantization = 0.0
        self.pending_release = False
        self.division_output = 0

        # Reference phase step
        self.step_cycle = 0
        self.step_delay = 0.0

        # Records
        self.decisions = []
        self.ref_times = []
        self.phases = []
        self.codes = []
        self.edges = []
        self.edge_quantization = []

    # DCO phase and frequency

    def set_code(self, band, code):
        """Step to the frequency of the band and fine code at the present trim, owing the
        excess phase of the step's settling.

        A step of delta_f with the signed lag of its direction owes -delta_f * lag cycles,
        paid out exponentially with a time constant of |lag|. A positive lag loses what
        first-order settling with that time constant loses, and a negative lag gains it,
        as the ring does after its overshoot on a rising code.
        """
        goal = self.f_table[4 * self.trim + band][code]
        if goal != self.f_goal:
            lag = self.tau_up if goal > self.f_goal else self.tau_down
            self.owed -= (goal - self.f_goal) * lag
            self.tau = abs(lag)
            self.f_goal = goal
            self.f_now = self.f_goal + self.owed_rate()

    def owed_rate(self):
        return self.owed / self.tau if self.tau > 0 else 0.0

    def advance(self, span):
        """Run the DCO for span seconds, handing out divider edges."""
        start = self.time
        f_goal = self.f_goal + self.f_noise
        tau = self.tau
        if tau > 0:
            decay = math.exp(-span / tau)
            gained = self.owed * (1 - decay)
        else:
            decay = 0.0
            gained = self.owed
        gained += f_goal * span
        end_theta = self.theta + gained
        if self.running:
            while self.next_crossing <= end_theta:
                self.divider_edge(start, f_goal, self.next_crossing - self.theta)
        self.theta = end_theta
        self.owed *= decay
        self.f_now = self.f_goal + (self.owed / tau if tau > 0 else 0.0)
        self.time = start + span

    def divider_edge(self, start, f_goal, wanted):
        # Solve the crossing inside the span by up to four Newton steps. A step that moves
        # the offset by exactly nothing leaves every later step the same, so it ends them.
        owed, tau = self.owed, self.tau
        if tau > 0:
            rate = owed / tau
            offset = wanted / (f_goal + rate)
            for _ in range(4):
                decay = math.exp(-offset / tau)
                correction = (f_goal * offset + owed * (1 - decay) - wanted) / (f_goal + rate * decay)
                if correction == 0:
                    break
                offset -= correction
        else:
            offset = wanted / (f_goal + 0.0)
            for _ in range(4):
                correction = (f_goal * offset + owed - wanted) / f_goal
                if correction == 0:
                    break
                offset -= correction
        edge = start + offset + self.delay
        self.edge_times.append(edge)
        self.edge_count += 1
        if self.record:
            self.edges.append(edge)
            self.edge_quantization.append(self.quantization)

        # Load the next division
        if self.modulus16:
            ratio = 16
        else:
            output = self.division_output
            self.division_output = self.modulator.step()
            ratio = 16 + logic.program_word(self.ratio.n_int, output)
            self.quantization += ratio - self.ratio.value
        self.next_crossing += ratio

    def start_divider(self, modulus16, phase):
        self.running = True
        self.modulus16 = modulus16
        self.division_output = 0
        self.quantization = 0.0
        first = 16 if modulus16 else 16 + logic.program_word(self.ratio.n_int, 0)

        # Count the modulator's phase from the first modulated division, as the benches do,
        # so the two held divisions after a release sit ahead by the fraction each.
        if not modulus16:
            self.quantization = first - self.ratio.value + 2 * (self.ratio.value - self.ratio.n_int)
        self.next_crossing = self.theta + first + phase

    def stop_divider(self):
        self.running = False
        self.next_crossing = math.inf
        self.modulator.clear()

    # Sequencer

    def store_codes(self):
        self.stored = (self.trim, self.filter.band, self.filter.integral_code)

    def cold_start(self):
        self.state = SETTLE
        self.counter = logic.SETTLE
        self.trim = RESET_TRIM
        self.filter.load(16, logic.MID_SCALE)
        self.set_code(16, logic.MID_SCALE)

    def relock(self, ratio, stored=None, gears=None):
        """bin_go to a bin: stored codes relock, no stored codes run the search.

        The logic registers bin_go at its boundary, so the press is taken after the
        next falling edge, and the loop runs that cycle on the old bin."""
        self.pending_go = (ratio, stored, gears)

    def take_go(self, ratio, stored, gears):
        self.pending_go = None
        self.ratio = ratio
        self.gears = gears if gears is not None else logic.default_gears(ratio.fractional)
        self.modulator = Modulator(ratio.num, ratio.den, ratio.fractional)
        self.stop_divider()
        self.lock = False
        self.cal_fail = False
        self.detect = LockDetect(ratio.fractional)
        self.stored = None
        if stored is None:
            self.begin_search()
        else:
            self.begin_hold(*stored, stored=True)

    def begin_search(self):
        self.state = SEARCH
        self.search = BandSearch(self.ratio.n_int, self.ratio.num, self.ratio.den, self.ratio.fractional)
        self.stop_divider()
        self.start_divider(True, -16 * self.count_phase)
        self.step_search_code(self.search.code())

    def step_search_code(self, search_code):
        self.trim, band = logic.split_code(search_code)
        self.step_band(band)

    def step_band(self, band, code=logic.MID_SCALE):
        self.filter.load(band, code)
        self.set_code(band, code)
        self.counter = logic.STEP_SETTLE
        self.window = None

    def begin_hold(self, trim, band, integral_code, stored=False):
        self.capturing = stored
        self.last_decision = None
        self.capture_run = 0
        self.capture_age = 0
        self.relocked = stored
        self.stored_codes = (trim, band, integral_code) if stored else None
        self.rail_run = 0
        self.state = HOLD
        self.stop_divider()
        self.trim = trim
        self.filter.load(band, integral_code)
        self.set_code(band, integral_code)
        self.counter = logic.HOLD

    def falling_edge(self, early):
        """Logic update on the falling edge of ref_clk, with the decision of the rising edge."""
        state = self.state
        if state == TRACK:
            # The lock detector sees the codes from before this edge
            before = self.filter
            integral_code, fine_code, band = before.integral_code, before.code, before.band
            railed = (before.rail_low and band == 0) or (before.rail_high and band == 31)

            # Capture: no integral steps after a stored-code relock until the decision turns,
            # and twice the proportional step, because the stored codes already hold the
            # frequency. Near half a period of phase error the first decisions flip with the
            # wrap and the modulator's dither, so in the first CAPTURE_TURN_AGE cycles only a
            # turn after CAPTURE_RUN equal decisions ends it. Later any turn ends it, and a
            # capture with no turn ends after CAPTURE_CYCLES cycles.
            if self.capturing:
                turned = early != self.last_decision and (self.capture_run >= logic.CAPTURE_RUN
                                                          or self.capture_age >= logic.CAPTURE_TURN_AGE)
                if turned or self.capture_age == logic.CAPTURE_CYCLES - 1:
                    self.capturing = False
            self.capture_run = min(self.capture_run + 1, 7) if early == self.last_decision else 1
            self.capture_age = min(self.capture_age + 1, logic.CAPTURE_CYCLES - 1)
            self.last_decision = early

            # Hold the integral at the stored code in the high gear after a stored-code relock.
            # The high gear's own code sits 6 to 25 LSB lower, and the walk there leaves a
            # phase at the shift that the low gear removes only with an overshoot.
            code = self.filter.step(early, *self.gears.select(not self.lock), self.capturing, self.relocked)
            # Hold the lock count while cal_fail or the rail is up, as the logic does
            hold = self.capturing or self.cal_fail or railed
            event = self.detect.step(early, integral_code, railed, fine_code, hold)
            # Fail only on a rail that holds, because the integral of a target inside an end
            # band can rail for a few cycles while the loop pulls in.
            self.rail_run = self.rail_run + 1 if railed else 0
            if self.rail_run >= logic.RAIL_CYCLES and not self.cal_fail:
                self.cal_fail = True
                self.events.append((self.cycle, "cal_fail"))
            if event == "lock":
                # Take the stored integral at the first shift after a stored-code relock. The mean
                # code of the high gear sits low by the phase that the fine DAC's asymmetric
                # settling gains at each turn, and the low gear turns with a smaller step. A later
                # shift takes the mean code, so stale stored codes cannot bring back a lost lock.
                self.filter.integral = self.detect.shift_integral
                if self.relocked and self.stored_codes[1] == band:
                    self.filter.integral = self.stored_codes[2] << logic.FRACTION
                self.lock = True
                self.relocked = False
                self.store_codes()
                self.events.append((self.cycle, "lock"))
            elif event == "lol":
                self.lock = False
                self.events.append((self.cycle, "lol"))
            elif self.lock:
                self.store_codes()
            self.set_code(self.filter.band, code)
        elif state == SETTLE:
            self.counter -= 1
            if self.counter == 0:
                self.begin_search()
        elif state in (SEARCH, CHECK, RECOUNT):
            if self.counter > 0:
                self.counter -= 1
                if self.counter == 0:
                    self.window = (self.edge_count, 0)
                return
            start, elapsed = self.window
            elapsed += 1
            length = self.search.window() if state == SEARCH else logic.CHECK_WINDOW
            # The logic registers the count and its difference before it judges them
            if elapsed == length:
                self.measured = self.edge_count - start
            if elapsed < length + logic.COUNT_LATENCY:
                self.window = (start, elapsed)
                return
            count = self.measured
            if state == SEARCH:
                self.search.record(count)
                if self.search.done:
                    self.state = CHECK
                    self.step_search_code(self.search.chosen)
                else:
                    self.step_search_code(self.search.code())
                return
            target = logic.target_count(logic.CHECK_WINDOW, self.ratio.n_int, self.ratio.num,
                                        self.ratio.den, self.ratio.fractional)
            if state == CHECK:
                preset = logic.check_preset(target, count)
                self.events.append((self.cycle, f"check count {count} target {target}"))
                if preset is None:
                    # Count again at the end code on the target's side
                    self.check_count = count
                    self.state = RECOUNT
                    self.step_band(self.filter.band, logic.recount_code(target, count))
                    return
            else:
                preset = logic.recount_preset(target, count, self.filter.integral_code, self.check_count)
                self.events.append((self.cycle, f"recount {count} at code {self.filter.integral_code}"))
                if preset is not None:
                    # Wait out the serial division of the logic
                    self.state = DIVIDE
                    self.counter = logic.DIVIDE_CYCLES
                    self.divided = preset
                    return
            if preset is None:
                self.state = FAIL
                self.cal_fail = True
                self.stop_divider()
                self.events.append((self.cycle, "cal_fail"))
            else:
                self.begin_hold(self.trim, self.filter.band,
                                logic.preset_off_rail(self.filter.band, preset, self.gears.kp_high))
        elif state == DIVIDE:
            self.counter -= 1
            if self.counter == 0:
                self.events.append((self.cycle, f"preset {self.divided}"))
                self.begin_hold(self.trim, self.filter.band,
                                logic.preset_off_rail(self.filter.band, self.divided, self.gears.kp_high))
        elif state == HOLD:
            self.counter -= 1
            if self.counter == 0:
                self.state = RELEASE
                self.pending_release = True
        elif state == RELEASE:
            self.state = TRACK
            self.detect.restart(self.filter.integral_code)

    def run(self, cycles):
        """Step the loop over a number of reference cycles."""
        noise = self.noise
        period, half, code_span = self.period, self.half, self.code_span
        falling_edge, divider_edge = self.falling_edge, self.divider_edge
        record = self.record
        exp = math.exp

        # Index lists of floats, which is much faster than indexing arrays one sample at a time
        if noise is not None:
            if self.noise_samples is None or self.noise_samples[0] is not noise:
                self.noise_samples = (noise, noise.reference.tolist(), noise.frequency.tolist(),
                                      noise.detector.tolist())
            _, references, frequencies, detectors = self.noise_samples

        # The two DCO spans of a cycle repeat advance() line for line, because this loop sets
        # the model's run time, so a change to either must be made to both.
        edges = self.edge_times
        for k in range(self.cycle, self.cycle + cycles):
            jitter = 0.0
            if noise is not None:
                jitter = references[k % len(references)]
                self.f_noise = frequencies[k % len(frequencies)]

            # DCO up to the rising edge
            rising = k * period + jitter
            if k >= self.step_cycle:
                rising += self.step_delay
            start = self.time
            span = rising - start
            f_goal = self.f_goal + self.f_noise
            tau = self.tau
            if tau > 0:
                decay = exp(-span / tau)
                gained = self.owed * (1 - decay)
            else:
                decay = 0.0
                gained = self.owed
            end_theta = self.theta + (gained + f_goal * span)
            if self.running:
                while self.next_crossing <= end_theta:
                    divider_edge(start, f_goal, self.next_crossing - self.theta)
            self.theta = end_theta
            self.owed *= decay
            self.f_now = self.f_goal + (self.owed / tau if tau > 0 else 0.0)
            self.time = start + span

            # Rising edge: decision, divider release
            limit = rising + self.offset
            if noise is not None:
                limit += detectors[k % len(detectors)]
            early = rising - half < edges[-1] <= limit
            if not early and len(edges) > 1:
                early = rising - half < edges[-2] <= limit
            if len(edges) > 8:
                del edges[:-4]
            if self.pending_release:
                self.pending_release = False
                self.start_divider(False, self.release_error)
            if record:
                self.ref_times.append(rising)
                self.phases.append(self.theta + self.f_now * (k * period - rising))
                self.decisions.append(early)

            # DCO up to the code change, the falling edge plus the logic's code delay
            start = self.time
            f_goal = self.f_goal + self.f_noise
            tau = self.tau
            if tau > 0:
                decay = exp(-code_span / tau)
                gained = self.owed * (1 - decay)
            else:
                decay = 0.0
                gained = self.owed
            end_theta = self.theta + (gained + f_goal * code_span)
            if self.running:
                while self.next_crossing <= end_theta:
                    divider_edge(start, f_goal, self.next_crossing - self.theta)
            self.theta = end_theta
            self.owed *= decay
            self.f_now = self.f_goal + (self.owed / tau if tau > 0 else 0.0)
            self.time = start + code_span

            # Falling edge: logic
            falling_edge(early)
            if self.pending_go is not None:
                self.take_go(*self.pending_go)
            if record:
                self.codes.append((self.filter.band, self.filter.code, self.lock))
            self.cycle = k + 1

    # Starting states

    def start_locked(self, trim, band, integral_code, gear_low=True):
        """Running in TRACK with the divider released at the present cycle, lock asserted if gear_low."""
        self.trim = trim
        self.filter.load(band, integral_code)
        self.set_code(band, integral_code)
        self.owed = 0.0
        self.f_now = self.f_goal
        self.state = TRACK
        self.lock = gear_low
        self.rail_run = 0
        self.detect.restart(integral_code)
        self.detect.lock = gear_low
        self.detect.blank = logic.LOSS_BLANK if gear_low else 0

        # Place the first divider edge on the next reference edge
        self.start_divider(False, 0.0)
        self.quantization = self.ratio.value - self.ratio.n_int
        self.next_crossing = self.theta + self.f_now * ((self.cycle + 1) * self.period - self.delay - self.time)

    # Records

    def timing_errors(self, first=0):
        """Reference edges from a cycle on and the modulator-corrected timing error at each (divider late positive)."""
        refs = np.array(self.ref_times[first:])
        edges = np.array(self.edges)
        charges = np.array(self.edge_quantization)
        errors = np.full(len(refs), np.nan)
        if len(edges) == 0:
            return refs, errors
        f_target = self.ratio.value * self.f_ref

        # Nearest divider edge within half a period, the earlier one on a tie
        index = np.searchsorted(edges, refs)
        before = np.clip(index - 1, 0, len(edges) - 1)
        after = np.clip(index, 0, len(edges) - 1)
        gap_before = np.abs(edges[before] - refs)
        gap_after = np.abs(edges[after] - refs)
        near_before = (index >= 1) & (gap_before < self.half)
        near_after = (index < len(edges)) & (gap_after < self.half)
        best = np.where(near_after & (~near_before | (gap_after < gap_before)), after, before)
        found = near_before | near_after
        errors[found] = edges[best[found]] - refs[found] - charges[best[found]] / f_target
        return refs, errors


def preset_for(table, f_target):
    """Trim and band of the search code that puts the target nearest mid-scale, and the nearest fine code."""
    best = None
    for search_code in range(len(table)):
        row = table[search_code]
        if row[0] <= f_target <= row[-1]:
            code = int(round(float(np.interp(f_target, row, np.arange(1024)))))
            if best is None or abs(code - 512) < abs(best[1] - 512):
                best = (search_code, code)
    if best is None:
        raise parameters.ParameterError(f"no search code reaches {f_target / 1e9:.4f} GHz")
    return (*logic.split_code(best[0]), best[1])
