"""Discrete-time loop, one step a reference cycle"""

import math

import numpy as np

from model import logic, params as parameters
from model.logic import BandSearch, LockDetect, LoopFilter, Modulator

# Sequencer states
SETTLE, SEARCH, CHECK, HOLD, RELEASE, TRACK, FAIL, RECOUNT, DIVIDE = range(9)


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
        self.table = parameters.band_table(params)
        self.f_table = [list(row) for row in self.table]
        self.f_ref = float(f_ref if f_ref is not None else params["f_ref_hz"])
        self.period = 1 / self.f_ref
        self.half = self.period / 2
        self.tau_up, self.tau_down = tau if tau is not None else (params["dac_tau_up_s"], params["dac_tau_down_s"])
        self.delay = params["divider_delay_s"]
        self.offset = params["detector_offset_s"]
        self.release_error = params["release_error_cycles"] if release_error is None else release_error
        self.noise = noise
        self.ratio = ratio
        self.gears = gears if gears is not None else logic.default_gears(ratio.fractional)
        self.record = record
        self.count_phase = count_phase
        self.capturing = False
        self.last_decision = None
        self.capture_run = 0
        self.capture_age = 0
        self.stored_codes = None

        # Logic
        self.filter = LoopFilter()
        self.detect = LockDetect()
        self.modulator = Modulator(ratio.num, ratio.den, ratio.fractional)
        self.state = SETTLE
        self.counter = 0
        self.search = None
        self.window = None
        self.check_count = None
        self.divided = None
        self.lock = False
        self.cal_fail = False
        self.stored = None
        self.events = []

        # DCO
        self.time = 0.0
        self.cycle = 0
        self.theta = 0.0
        self.f_now = self.table[16][512]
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
        """Step to the code's frequency, owing the excess phase of the step's settling.

        A step of delta_f with the signed lag of its direction owes -delta_f * lag cycles,
        paid out exponentially with a time constant of |lag|. A positive lag loses what
        first-order settling with that time constant loses, and a negative lag gains it,
        as the ring does after its overshoot on a rising code.
        """
        goal = self.f_table[band][code]
        if goal != self.f_goal:
            lag = self.tau_up if goal > self.f_goal else self.tau_down
            self.owed -= (goal - self.f_goal) * lag
            self.tau = abs(lag)
            self.f_goal = goal
            self.f_now = self.f_goal + self.owed_rate()

    def owed_rate(self):
        return self.owed / self.tau if self.tau > 0 else 0.0

    def paid(self, span):
        """Part of the owed phase paid out over span seconds, and the decay left."""
        if self.tau > 0:
            decay = math.exp(-span / self.tau)
            return self.owed * (1 - decay), decay
        return self.owed, 0.0

    def advance(self, span):
        """Run the DCO for span seconds, handing out divider edges."""
        start = self.time
        f_goal = self.f_goal + self.f_noise
        gained, decay = self.paid(span)
        gained += f_goal * span
        end_theta = self.theta + gained
        while self.running and self.next_crossing <= end_theta:
            self.divider_edge(start, f_goal, self.next_crossing - self.theta)
        self.theta = end_theta
        self.owed *= decay
        self.f_now = self.f_goal + self.owed_rate()
        self.time = start + span

    def divider_edge(self, start, f_goal, wanted):
        # Solve the crossing inside the span by Newton steps
        offset = wanted / (f_goal + self.owed_rate())
        for _ in range(4):
            paid, decay = self.paid(offset)
            gained = f_goal * offset + paid
            slope = f_goal + self.owed_rate() * decay
            offset -= (gained - wanted) / slope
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
        self.stored = (self.filter.band, self.filter.integral_code)

    def cold_start(self):
        self.state = SETTLE
        self.counter = logic.SETTLE
        self.filter.load(16, logic.MID_SCALE)
        self.set_code(16, logic.MID_SCALE)

    def relock(self, ratio, stored=None, gears=None):
        """bin_go to a bin: stored codes relock, no stored codes run the search."""
        self.ratio = ratio
        self.gears = gears if gears is not None else logic.default_gears(ratio.fractional)
        self.modulator = Modulator(ratio.num, ratio.den, ratio.fractional)
        self.stop_divider()
        self.lock = False
        self.cal_fail = False
        self.detect = LockDetect()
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
        self.step_band(self.search.band())

    def step_band(self, band, code=logic.MID_SCALE):
        self.filter.load(band, code)
        self.set_code(band, code)
        self.counter = logic.STEP_SETTLE
        self.window = None

    def begin_hold(self, band, integral_code, stored=False):
        self.capturing = stored
        self.last_decision = None
        self.capture_run = 0
        self.capture_age = 0
        self.stored_codes = (band, integral_code) if stored else None
        self.state = HOLD
        self.stop_divider()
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

            kp, ki = self.gears.select(not self.lock)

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
            kp_step = kp
            if self.capturing:
                ki = 0
                kp_step = logic.CAPTURE_GAIN * kp
            self.last_decision = early

            code = self.filter.step(early, kp, ki, kp_step)
            # Hold the lock count while cal_fail or the rail is up, as the logic does
            hold = self.capturing or self.cal_fail or railed
            event = self.detect.step(early, integral_code, railed, fine_code, hold)
            if railed and not self.cal_fail:
                self.cal_fail = True
                self.events.append((self.cycle, "cal_fail"))
            if event == "lock":
                # Take the stored integral at the shift after a stored-code relock. The mean
                # code of the high gear sits low by the phase that the fine DAC's asymmetric
                # settling gains at each turn, and the low gear turns with a smaller step.
                self.filter.integral = self.detect.shift_integral
                if self.stored_codes is not None and self.stored_codes[0] == band:
                    self.filter.integral = self.stored_codes[1] << logic.FRACTION
                self.lock = True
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
            if elapsed < length:
                self.window = (start, elapsed)
                return
            count = self.edge_count - start
            if state == SEARCH:
                self.search.record(count)
                if self.search.done:
                    self.state = CHECK
                    self.step_band(self.search.chosen)
                else:
                    self.step_band(self.search.band())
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
                self.begin_hold(self.filter.band, preset)
        elif state == DIVIDE:
            self.counter -= 1
            if self.counter == 0:
                self.events.append((self.cycle, f"preset {self.divided}"))
                self.begin_hold(self.filter.band, self.divided)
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
        period, half = self.period, self.half
        for _ in range(cycles):
            k = self.cycle
            jitter = 0.0
            if noise is not None:
                jitter = noise.reference[k % len(noise.reference)]
                self.f_noise = noise.frequency[k % len(noise.frequency)]

            # Rising edge: decision, divider release
            rising = k * period + jitter
            if k >= self.step_cycle:
                rising += self.step_delay
            self.advance(rising - self.time)
            limit = rising + self.offset
            if noise is not None:
                limit += noise.detector[k % len(noise.detector)]
            edges = self.edge_times
            early = False
            for edge in (edges[-1], edges[-2] if len(edges) > 1 else -1.0):
                if rising - half < edge <= limit:
                    early = True
            if len(edges) > 8:
                del edges[:-4]
            if self.pending_release:
                self.pending_release = False
                self.start_divider(False, self.release_error)
            if self.record:
                self.ref_times.append(rising)
                self.phases.append(self.theta + self.f_now * (k * period - rising))
                self.decisions.append(early)

            # Falling edge: logic
            self.advance(half)
            self.falling_edge(early)
            if self.record:
                self.codes.append((self.filter.band, self.filter.code, self.lock))
            self.cycle += 1

    # Starting states

    def start_locked(self, band, integral_code, gear_low=True):
        """Running in TRACK with the divider released at the present cycle, lock asserted if gear_low."""
        self.filter.load(band, integral_code)
        self.set_code(band, integral_code)
        self.owed = 0.0
        self.f_now = self.f_goal
        self.state = TRACK
        self.lock = gear_low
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
        index = np.searchsorted(edges, refs)
        for position, ref in enumerate(refs):
            best = None
            for candidate in (index[position] - 1, index[position]):
                if 0 <= candidate < len(edges) and abs(edges[candidate] - ref) < self.half:
                    if best is None or abs(edges[candidate] - ref) < abs(edges[best] - ref):
                        best = candidate
            if best is not None:
                errors[position] = edges[best] - ref - charges[best] / f_target
        return refs, errors


def preset_for(table, f_target):
    """Band that puts the target nearest mid-scale, and the nearest integral code."""
    best = None
    for band in range(32):
        row = table[band]
        if row[0] <= f_target <= row[-1]:
            code = int(round(float(np.interp(f_target, row, np.arange(1024)))))
            if best is None or abs(code - 512) < abs(best[1] - 512):
                best = (band, code)
    if best is None:
        raise parameters.ParameterError(f"no band reaches {f_target / 1e9:.4f} GHz")
    return best
