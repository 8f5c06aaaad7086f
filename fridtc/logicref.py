# ----------------------------------------------------------------------------
# logicref.py : reference algorithms of the loop logic
# ----------------------------------------------------------------------------
from fridtc import modulator

ACC           = modulator.MODULUS
GAIN_ONE      = 64                    # the gain word holds 6 fraction bits
GAIN_MAX      = 511 * GAIN_ONE
GAIN_RESET    = 19968                 # 312.0
NEAR_LIMIT    = 512                   # a wrap every 128 edges or fewer
WRAP_WINDOW   = 32                    # LMS edges taken either side of a wrap
WIDE_STEP     = 24                    # a wrap window this one-sided steps four times further
SKEW_BLOCK    = 256
SKEW_LIMIT    = 32
SETTLE_DECISIONS = 64
SETTLE_WRAPS  = 4
LOCK_WINDOW   = 8192
SEARCH_WINDOW = 256
CHOOSE_WINDOW = 1024
LEVEL_WINDOW  = 16384
COUNT_STEP    = 21                    # 64ths of a preset step per 1024-cycle count
TRIM_TARGET   = 973                   # (12 + icp_trim) * slope for 0.66 mA*MHz/V
BAND_ERROR    = 16


# ---------------------------------------------------------------- start-up
def band_search(count):
    """Band chosen from divider edge counts at the mid-rail preset, and its 1024-cycle count.

    count(band, window) is the number of divider edges over window reference
    cycles with the modulator on the channel, so the count equals the window
    on the band that runs exactly at the channel. Band 0 is the fastest. The
    binary search keeps the slowest band at or above the target, then that
    band and both neighbours are counted over 1024 cycles and the nearest kept.
    Returns (band, count, band_fail).
    """
    band = 0b100
    for bit in (0b100, 0b010, 0b001):
        at_or_above = count(band, SEARCH_WINDOW) >= SEARCH_WINDOW
        band = (band & ~bit) | (bit if at_or_above else 0)
        if bit > 1:
            band |= bit >> 1
    centre = band
    candidates = [centre, max(centre - 1, 0), min(centre + 1, 7)]
    best, best_error, best_count = None, None, None
    for candidate in candidates:
        measured = count(candidate, CHOOSE_WINDOW)
        error = abs(measured - CHOOSE_WINDOW)
        if best_error is None or error < best_error:
            best, best_error, best_count = candidate, error, measured
    return best, best_count, best_error > BAND_ERROR


def level_estimate(chosen_count):
    """Preset level just below the lock voltage, from the band's 1024-cycle count."""
    steps = ((CHOOSE_WINDOW - chosen_count) * COUNT_STEP) >> 6
    return 0 if steps < -5 else 9 if steps > 4 else steps + 5


def gain_calibration(count, chosen_count):
    """Pump trim from 16384-cycle counts at the two preset levels that bracket the lock voltage.

    count(sel, window) counts at preset level sel. The pair moves up or down
    at most twice when it misses the lock point. Returns (icp_trim, low level,
    slope in counts per level, trim_fail).
    """
    low = level_estimate(chosen_count)
    count_low = count(low, LEVEL_WINDOW)
    count_high = count(low + 1, LEVEL_WINDOW)
    for _ in range(2):
        if count_high < LEVEL_WINDOW and low < 9:
            low += 1
            count_low, count_high = count_high, count(low + 1, LEVEL_WINDOW)
        elif count_low > LEVEL_WINDOW and low > 0:
            low -= 1
            count_low, count_high = count(low, LEVEL_WINDOW), count_low
        else:
            break
    slope = count_high - count_low
    if slope <= 0 or 23 * slope > 2 * TRIM_TARGET or 55 * slope < 2 * TRIM_TARGET:
        return None, low, slope, True
    trim = min(range(16), key=lambda code: (abs((12 + code) * slope - TRIM_TARGET), code))
    return trim, low, slope, False


# ---------------------------------------------------------------- divider domain
class DividerLogic:
    """Modulator, DTC code, sign-sign LMS of the gain word and the skew loop.

    The gain and skew steps follow rtl/fridtc_tracking.sv. Its wide wrap step
    (four times a window of 24 or more net decisions) is taken only with
    wide_steps: in the model it holds the gain word in a limit cycle of 6 to 16
    codes at a = 2^-14 and below.

    on_div(bb_early) runs at every clk_div rising edge and returns the words
    (div_p, dtc_code) for the outputs; bb_trim and gain are read as fields.
    """

    def __init__(self, ratio, gain=GAIN_RESET, bb_trim=16, mu=2, wide_steps=False):
        self.nint, self.frac = modulator.channel(ratio)
        self.frac_next = self.frac
        self.gain = int(gain)
        self.mu = min(int(mu), 4)
        self.wide_steps = wide_steps
        self.bb_trim = int(bb_trim)
        self.lms_run = False
        self.skew_run = False
        self.acc = 0
        self.residue = 0
        self.residue_last = 0
        self.integer = self.frac == 0
        self.near = not self.integer and (self.frac <= NEAR_LIMIT or ACC - self.frac <= NEAR_LIMIT)
        self.history = []
        self.after = None
        self.before_ones = 0
        self.decisions = 0
        self.mark = self.gain
        self.wraps = 0
        self.skew_edges = 0
        self.skew_ones = 0
        self.skew_settled = False
        self.skew_last_up = False
        self.skew_stepped = False
        self.since_wrap = 3 * WRAP_WINDOW
        self.gain_limit = False
        self.trim_limit = False

    def code(self, acc):
        return min(511, (self.gain * (ACC - acc) + (ACC * GAIN_ONE) // 2) // (ACC * GAIN_ONE))

    def start(self, lms=True, skew=True):
        self.lms_run, self.skew_run = lms, skew
        self.decisions, self.mark, self.wraps = 0, self.gain, 0
        self.history, self.after = [], None

    def on_div(self, bb_early):
        decision = int(bb_early == (self.residue >> 15))
        wrap = ((self.residue_last >> 14) == 3 and (self.residue >> 14) == 0) or \
               ((self.residue_last >> 14) == 0 and (self.residue >> 14) == 3)
        self._gain_step(decision, wrap)
        skip = self.near and (wrap or self.since_wrap != 3 * WRAP_WINDOW)
        self._skew_step(bb_early, skip)
        self.since_wrap = 0 if wrap else min(self.since_wrap + 1, 3 * WRAP_WINDOW)

        # the residue of edge k is the sum written at edge k-1
        self.residue_last, self.residue = self.residue, self.acc
        self.acc = (self.acc + self.frac) % ACC
        div_p = self.nint + ((self.acc + self.frac_next) >> 16) - 16
        self.frac = self.frac_next
        return div_p, self.code(self.acc)

    def set_channel(self, ratio):
        """A channel write with the band kept: the new fraction reaches the look-ahead carry first."""
        nint, frac = modulator.channel(ratio)
        if nint != self.nint:
            raise ValueError(f"a step to {ratio} changes the integer part")
        self.frac_next = frac

    def _gain_step(self, decision, wrap):
        step, count = 0, 0
        if self.lms_run and not self.integer:
            if not self.near:
                step, count = (1 if decision else -1), 1
            else:
                step, count = self._wrap_window(decision, wrap)
        if count:
            if self.wide_steps and self.near and abs(step) >= WIDE_STEP:
                step *= 4
            new = self.gain + step * (1 << self.mu)
            drift = new - self.mark
            if new <= 0:
                self.gain, self.gain_limit = 0, True
            elif new >= GAIN_MAX:
                self.gain, self.gain_limit = GAIN_MAX, True
            else:
                self.gain = new
            if abs(drift) >= GAIN_ONE:
                self.decisions, self.wraps, self.mark = 0, 0, new
            else:
                self.decisions += count
                if self.near:
                    self.wraps = min(self.wraps + 1, 15)

    def _wrap_window(self, decision, wrap):
        """Sum of 2 * WRAP_WINDOW decisions around a wrap, returned when the window closes."""
        result = (0, 0)
        if self.after is not None:
            self.after[0] += decision
            self.after[1] += 1
            if self.after[1] == WRAP_WINDOW:
                ones = self.before_ones + self.after[0]
                result = (2 * ones - 2 * WRAP_WINDOW, 2 * WRAP_WINDOW)
                self.after = None
        elif wrap and len(self.history) == WRAP_WINDOW:
            self.before_ones = sum(self.history)
            self.after = [decision, 1]
        self.history = (self.history + [decision])[-WRAP_WINDOW:]
        return result

    def _skew_step(self, bb_early, skip):
        """Trim against the mean sign of 256 edges; a step back counts as settled.

        Near an integer the edges of three windows after each wrap are left out.
        """
        if not self.skew_run:
            self.skew_edges = self.skew_ones = 0
            self.skew_settled = self.skew_stepped = False
            return
        if skip:
            return
        if self.skew_edges < SKEW_BLOCK - 1:
            self.skew_edges += 1
            self.skew_ones += bb_early
            return
        ones = self.skew_ones + bb_early
        self.skew_edges = self.skew_ones = 0
        self.skew_settled = True
        if ones > SKEW_BLOCK // 2 + SKEW_LIMIT:
            self.skew_settled = self.skew_last_up and self.skew_stepped
            self.skew_last_up, self.skew_stepped = False, True
            self.trim_limit |= self.bb_trim <= 1
            self.bb_trim = max(self.bb_trim - 1, 0)
        elif ones < SKEW_BLOCK // 2 - SKEW_LIMIT:
            self.skew_settled = not self.skew_last_up and self.skew_stepped
            self.skew_last_up, self.skew_stepped = True, True
            self.trim_limit |= self.bb_trim >= 30
            self.bb_trim = min(self.bb_trim + 1, 31)

    def gain_settled(self):
        if not self.lms_run or self.integer:
            return True
        return self.decisions >= SETTLE_DECISIONS and (not self.near or self.wraps >= SETTLE_WRAPS)


# ---------------------------------------------------------------- reference domain
class LockDetector:
    """Divider-minus-reference edge count, constant over a window for lock."""

    def __init__(self, window=LOCK_WINDOW):
        self.window = window
        self.divider = 0
        self.reference = 0
        self.last = None
        self.quiet = 0
        self.locked = False
        self.lost = False

    def on_div(self):
        self.divider += 1

    def on_ref(self):
        self.reference += 1
        difference = self.divider - self.reference
        if difference == self.last:
            self.quiet += 1
        else:
            self.lost |= self.locked
            self.locked = False
            self.quiet = 0
        self.last = difference
        self.locked |= self.quiet >= self.window
        return self.locked
