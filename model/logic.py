"""Logic arithmetic of the loop"""

FRACTION = 6
INTEGRAL_MAX = 65535
CODE_MAX = 1023
BAND_MAX = 31
MID_SCALE = 512

# Register defaults
KP_HIGH, KI_HIGH = 110, 96
KP_LOW, KI_LOW = 37, 64
KP_LOW_INT, KI_LOW_INT = 13, 40
COUNT_GAIN = 92
COARSE_UNIT = 341
GEAR_REACH = CODE_MAX - COARSE_UNIT - 1
LOCK_CYCLES = 32
LOCK_WINDOW = 8
LOSS_RUN = 16
# In integer mode, flicker holds the low gear's decisions on one side for up to about 18 cycles
LOSS_RUN_INT = 24
LOSS_BLANK = 64
RAIL_CYCLES = 32
SETTLE = 32
STEP_SETTLE = 4
HOLD = 16
CAPTURE_RUN = 4
CAPTURE_CYCLES = 128
CAPTURE_TURN_AGE = 16
CAPTURE_GAIN = 2
SEARCH_WINDOWS = (32, 32, 64, 64, 128, 128)
SEARCH_CODE_MAX = 59
SEARCH_BITS = 6
TRIM_MAX = 7
# Codes 14 to 45 split into bands 14 to 17, near the middle of the band range
TRIM_FLOOR = 14
CHECK_WINDOW = 128
DIVIDE_CYCLES = 11
COUNT_LATENCY = 2

# Code delay
# The DCO codes reach the DAC this long after the falling edge of clk_ref at the port:
# the routed logic's delay at the standard cells' slow and fast corners, and at typ an
# estimate between them. The SDC's budget for the code outputs bounds the slow figure.
CODE_DELAY_S = {"typ": 1.9e-9, "slow": 3.0e-9, "fast": 1.2e-9}


def code_delay(corner):
    """Code delay at a corner, the largest one for a corner without its own figure."""
    return CODE_DELAY_S.get(corner, max(CODE_DELAY_S.values()))


class LogicError(ValueError):
    """A register value or an input that the logic cannot take."""


def saturate(value, low, high):
    return low if value < low else high if value > high else value


def gear_reach(kp, ki):
    """How far a band nudge can carry the integral code towards the opposite threshold."""
    return 4 * kp + 3 * ((ki + 63) >> FRACTION)


class Gears:
    """Kp and Ki of the high and low gear for one mode, as the register set takes them."""

    def __init__(self, kp_high, ki_high, kp_low, ki_low):
        for name, value, limit in (("kp_high", kp_high, 1023), ("ki_high", ki_high, 4095),
                                   ("kp_low", kp_low, 1023), ("ki_low", ki_low, 4095)):
            if not isinstance(value, int) or not 0 <= value <= limit:
                raise LogicError(f"{name} = {value!r} is not an integer from 0 to {limit}")

        # Refuse a gear whose band nudge would land beyond the opposite threshold
        for gear, kp, ki in (("high", kp_high, ki_high), ("low", kp_low, ki_low)):
            if gear_reach(kp, ki) > GEAR_REACH:
                raise LogicError(f"{gear} gear Kp {kp}, Ki {ki}: 4*Kp + 3*ceil(Ki/64) = {gear_reach(kp, ki)} "
                                 f"is above {GEAR_REACH}")
        self.kp_high, self.ki_high = kp_high, ki_high
        self.kp_low, self.ki_low = kp_low, ki_low

    def select(self, high):
        return (self.kp_high, self.ki_high) if high else (self.kp_low, self.ki_low)


def default_gears(fractional):
    if fractional:
        return Gears(KP_HIGH, KI_HIGH, KP_LOW, KI_LOW)
    return Gears(KP_HIGH, KI_HIGH, KP_LOW_INT, KI_LOW_INT)


class LoopFilter:
    """Proportional-integral filter with the band nudge, stepped on each falling edge."""

    def __init__(self, band=16, integral_code=MID_SCALE):
        self.load(band, integral_code)

    def load(self, band, integral_code):
        if not 0 <= band <= BAND_MAX or not 0 <= integral_code <= CODE_MAX:
            raise LogicError(f"band {band} or integral code {integral_code} out of range")
        self.band = band
        self.integral = integral_code << FRACTION
        self.code = integral_code

    @property
    def integral_code(self):
        return self.integral >> FRACTION

    @property
    def rail_low(self):
        return self.integral == 0

    @property
    def rail_high(self):
        return self.integral == INTEGRAL_MAX

    def step(self, early, kp, ki, capture=False, hold=False):
        """Step once a tracking cycle with the gear's own kp and ki. A capture takes no
        integral step and doubles the proportional step, and a hold only takes no integral
        step."""
        # Nudge the band from the registered integral, with the threshold widened by one Ki step
        threshold = 2 * kp + ((ki + 63) >> FRACTION)
        code = self.integral >> FRACTION
        integral = self.integral
        if code <= threshold and self.band > 0:
            self.band -= 1
            integral = saturate(integral + (COARSE_UNIT << FRACTION), 0, INTEGRAL_MAX)
        elif code >= CODE_MAX - threshold and self.band < BAND_MAX:
            self.band += 1
            integral = saturate(integral - (COARSE_UNIT << FRACTION), 0, INTEGRAL_MAX)

        # Add the proportional step to the re-centred integral, before this cycle's Ki step
        kp_step = CAPTURE_GAIN * kp if capture else kp
        ki_step = 0 if capture or hold else ki
        if early:
            self.code = saturate((integral >> FRACTION) - kp_step, 0, CODE_MAX)
            self.integral = saturate(integral - ki_step, 0, INTEGRAL_MAX)
        else:
            self.code = saturate((integral >> FRACTION) + kp_step, 0, CODE_MAX)
            self.integral = saturate(integral + ki_step, 0, INTEGRAL_MAX)
        return self.code


class Modulator:
    """Second-order error-feedback modulator, outputs -1 to +2."""

    def __init__(self, num, den, fractional=True):
        if not isinstance(num, int) or not isinstance(den, int) or not 1 <= den <= 65535 \
                or not 0 <= num < den:
            raise LogicError(f"fraction {num}/{den} out of range")
        self.num, self.den, self.fractional = num, den, fractional
        self.clear()

    def clear(self):
        self.error_1 = self.error_2 = 0
        self.output = 0

    def step(self):
        """Clock once a division and return the new output."""
        if not self.fractional:
            self.clear()
            return 0
        total = self.num + 2 * self.error_1 - self.error_2
        if total < 0:
            output = -1
        elif total < self.den:
            output = 0
        elif total < 2 * self.den:
            output = 1
        else:
            output = 2
        self.error_2 = self.error_1
        self.error_1 = total - output * self.den
        self.output = output
        return output


def program_word(n_int, output):
    """Divider program bits, the ratio less 16, saturated to 0 to 15."""
    return saturate(n_int + output - 16, 0, 15)


def target_count(window, n_int, num, den, fractional):
    """Divider edges at modulus 16 expected in a window of 32, 64 or 128 reference cycles.

    The fraction is round((W/16)*num/den) with ties up, which the logic takes from
    q = floor(16*num/den) as floor((q + 4)/8), floor((q + 2)/4) and floor((q + 1)/2)
    for W = 32, 64 and 128.
    """
    if window not in (32, 64, 128):
        raise LogicError(f"window {window} is not 32, 64 or 128")
    whole = (window // 16) * n_int
    if not fractional:
        return whole
    shift = {32: 3, 64: 2, 128: 1}[window]
    sixteenths = 16 * num // den
    return whole + ((sixteenths + (1 << (shift - 1))) >> shift)


def split_code(code):
    """Trim and band of a search code c = 4*trim + band."""
    if not isinstance(code, int) or not 0 <= code <= SEARCH_CODE_MAX:
        raise LogicError(f"search code {code!r} is not an integer from 0 to {SEARCH_CODE_MAX}")
    trim = saturate((code - TRIM_FLOOR) // 4, 0, TRIM_MAX)
    return trim, code - 4 * trim


def check_preset(target, count):
    """Integral preset from the check count, or None when calibration has failed."""
    raw = MID_SCALE + (target - count) * COUNT_GAIN
    if raw < -COUNT_GAIN or raw > CODE_MAX + COUNT_GAIN:
        return None
    # Keep the preset off the codes that read as a railed integral at band 0
    return saturate(raw, 1, CODE_MAX - 1)


def preset_off_rail(band, preset, kp_high):
    """Preset that the sequencer loads, kept one high-gear step off the rail in band 0 and band 31.

    From a preset nearer the rail, a first run of decisions toward it saturates the
    proportional step and rails the integral while the loop pulls in.
    """
    if band == 0:
        return max(preset, kp_high + 1)
    if band == BAND_MAX:
        return min(preset, CODE_MAX - 1 - kp_high)
    return preset


def recount_code(target, count):
    """End code of the recount after a failed check, the rail on the side of the target."""
    return 1 if count > target else CODE_MAX - 1


def recount_preset(target, count, code, check_count):
    """Integral preset from the recount at an end code, or None when calibration has failed.

    The target is out of reach only when the end code misses it by more than one count.
    Otherwise the residual is scaled by the band's own gain, 511 codes over the counts
    between the check and the recount, rounded.
    """
    residual = target - count
    low = code == 1
    if (low and residual < -1) or (not low and residual > 1):
        return None
    span = max(check_count - count if low else count - check_count, 1)
    reach = min(max(residual if low else -residual, 0), span)
    offset = (reach * 2 * (MID_SCALE - 1) + span) // (2 * span)
    return code + offset if low else code - offset


class BandSearch:
    """Six-step binary search of the search code at modulus 16, keeping the nearest counted code.

    Each step probes sar with its bit set and applies the probe limited to
    SEARCH_CODE_MAX. Distances are compared on the scale of the 128-cycle windows, so a
    distance counted over 32 cycles counts four times and over 64 cycles twice. The steps
    never count code 0, so a search whose every step reads fast takes code 0 and leaves it
    to the check count.
    """

    def __init__(self, n_int, num, den, fractional):
        self.ratio = (n_int, num, den, fractional)
        self.sar = 0
        self.step_index = 0
        self.best = None

    @property
    def done(self):
        return self.step_index == len(SEARCH_WINDOWS)

    def probe(self):
        if self.done:
            raise LogicError("the search has finished")
        return self.sar | (1 << (SEARCH_BITS - 1 - self.step_index))

    def code(self):
        return min(self.probe(), SEARCH_CODE_MAX)

    def window(self):
        return SEARCH_WINDOWS[self.step_index]

    def record(self, count):
        """Take the count of the present step's code."""
        probe, code = self.probe(), self.code()
        target = target_count(self.window(), *self.ratio)
        distance = abs(count - target) * (SEARCH_WINDOWS[-1] // self.window())
        if self.best is None or distance <= self.best[0]:
            self.best = (distance, code)
        if count < target:
            self.sar = probe
        self.step_index += 1

    @property
    def chosen(self):
        if not self.done:
            raise LogicError("the search has not finished")
        return 0 if self.sar == 0 else self.best[1]


class LockDetect:
    """Lock after a run of cycles with the integral code in a window, and loss of lock.

    It steps on the same falling edge as the filter, so it sees the codes of the cycle
    before. On the cycle that asserts lock it gives the integral that the filter loads in
    place of its own step, twice the sum of the 32 fine codes of the count (their mean with
    six fractional bits).
    """

    def __init__(self, fractional=True):
        self.fractional = fractional
        self.restart(0)
        self.lock = False
        self.blank = 0
        self.shift_integral = None

    def restart(self, integral_code):
        self.anchor = integral_code
        self.count = 0
        self.code_sum = 0
        self.run_length = 0
        self.last_early = False

    def step(self, early, integral_code, railed, fine_code, capture=False):
        """Step once a tracking cycle; returns 'lock', 'lol' or None.

        capture holds the count at its start, as during the phase capture after a
        stored-code relock.
        """
        self.shift_integral = None

        # Count equal decisions from the end of the blank on
        loss_run = LOSS_RUN if self.fractional else LOSS_RUN_INT
        run_full = early == self.last_early and self.run_length >= loss_run - 1
        blanked = self.blank != 0
        if blanked or early != self.last_early:
            self.run_length = 1
        else:
            self.run_length = min(self.run_length + 1, loss_run)
        self.last_early = early

        # Watch a held lock
        if self.lock:
            if blanked:
                self.blank -= 1
            if (run_full and not blanked) or railed:
                self.lock = False
                self.anchor = integral_code
                self.count = 0
                self.code_sum = 0
                return "lol"
            return None

        # Count cycles in the window
        if abs(integral_code - self.anchor) > LOCK_WINDOW or capture:
            self.anchor = integral_code
            self.count = 0
            self.code_sum = 0
        elif self.count == LOCK_CYCLES - 1:
            self.shift_integral = 2 * (self.code_sum + fine_code)
            self.lock = True
            self.blank = LOSS_BLANK
            return "lock"
        else:
            self.count += 1
            self.code_sum += fine_code
        return None
