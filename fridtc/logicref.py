# ----------------------------------------------------------------------------
# logicref.py : reference algorithms of the loop logic
# ----------------------------------------------------------------------------
from collections import deque

from fridtc import modulator

ACC           = modulator.MODULUS
GAIN_ONE      = 64                    # the gain word holds 6 fraction bits
GAIN_MAX      = 511 * GAIN_ONE
GAIN_RESET    = 14976                 # 234.0, one period at tt
NEAR_LIMIT    = 1024                  # a wrap every 64 edges or more
WRAP_WINDOW   = 16                    # LMS edges taken either side of a wrap
WRAP_DEAD     = 4                     # a net of 2 (one excess one of 32) gives no sign
NEAR_SHIFT_START = 8                  # first near-integer step, 4 codes after the coarse step
NEAR_SHIFT_END   = 5                  # last near-integer step, half a code
COARSE_OFFSET = 2048                  # coarse word 1/32 off the channel, a wrap every 32 edges
COARSE_EDGES  = 4096                  # divider edges of the coarse step
COARSE_SHIFT  = 4                     # coarse LMS step, a quarter code
COARSE_QUIET  = 512                   # edges on the channel word before the loops restart
MU_RESET      = 2
TRIM_BITS     = 6
SKEW_BLOCK    = 256
SETTLE_DECISIONS = 64
SETTLE_WRAPS  = 4
LOCK_WINDOW   = 8192
SEARCH_WINDOW = 256
CHOOSE_WINDOW = 1024
LEVEL_WINDOW  = 16384
COUNT_STEP    = 21                    # 64ths of a preset step per 1024-cycle count
TRIM_TARGET   = 973                   # (12 + icp_trim) * slope for 0.66 mA*MHz/V
BAND_ERROR    = 16
SEARCH_LEVEL  = 6                     # preset 0.55 VDD: bands chosen about the steepest tuning
PRESET_WAIT   = 256
ACQUIRE_TIMEOUT  = 12000              # LOCKCFG reset value


# ---------------------------------------------------------------- start-up
def band_search(count):
    """Band chosen from divider edge counts at the search preset, and its 1024-cycle count.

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
    return 0 if steps < -SEARCH_LEVEL else 9 if steps > 9 - SEARCH_LEVEL else steps + SEARCH_LEVEL


def gain_calibration(count, chosen_count):
    """Pump trim from 16384-cycle counts at the two preset levels that bracket the lock voltage.

    count(sel, window) counts at preset level sel. The pair moves up or down
    at most twice when it misses the lock point. Returns (icp_trim, low level,
    slope in counts per level, count at the low level, trim_fail).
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
        return None, low, slope, count_low, True
    trim = min(range(16), key=lambda code: (abs((12 + code) * slope - TRIM_TARGET), code))
    return trim, low, slope, count_low, False


def release_level(low, count_low, slope):
    """Preset level held before ACQUIRE: the one of the pair nearer the lock point.

    The logic takes the difference from the window unsigned, so a low level
    that already counts above the window releases from the level above it.
    """
    short = LEVEL_WINDOW - count_low
    return low if 0 <= short and 2 * short < slope else low + 1


# ---------------------------------------------------------------- divider domain
class DividerLogic:
    """Modulator, DTC code, sign-sign LMS of the gain word and the skew loop.

    The gain and skew steps follow rtl/fridtc_tracking.sv edge for edge, with
    its register reset values (mu = 2, trim at the centre code).

    on_div(bb_early) runs at every clk_div rising edge and returns the words
    (div_p, dtc_code) for the outputs; bb_trim and gain are read as fields.
    The code's multiply takes two edges, so the code returned at an edge
    takes the gain word held before the edge before it.
    """

    def __init__(self, ratio, gain=GAIN_RESET, bb_trim=None, mu=MU_RESET, trim_bits=TRIM_BITS):
        self.nint, self.frac = modulator.channel(ratio)
        self.frac_next = self.frac
        self.channel_frac = self.frac
        self.frac_written = self.frac
        self.gain = int(gain)
        self.gain_held = self.gain
        self.mu = min(int(mu), 4)
        self.trim_max = 2 ** trim_bits - 1
        self.bb_trim = 2 ** (trim_bits - 1) if bb_trim is None else int(bb_trim)
        self.lms_run = False
        self.skew_run = False
        self.acc = 0
        self.residue = 0
        self.residue_last = 0
        self._classify()
        self.history = deque([0] * WRAP_WINDOW, maxlen=WRAP_WINDOW)
        self.filled = 0
        self.before_ones = 0
        self.after_ones = 0
        self.after_count = 0
        self.after_open = False
        self.near_shift = NEAR_SHIFT_START
        self.last_sign = 0
        self.decisions = 0
        self.mark = GAIN_RESET
        self.wraps = 0
        self.skew_edges = 0
        self.skew_ones = 0
        self.skew_settled = False
        self.skew_last_up = False
        self.skew_stepped = False
        self.since_wrap = 3 * WRAP_WINDOW
        self.gain_limit = False
        self.trim_limit = False
        self.coarse_pending = True
        self.phase = "track"
        self.phase_left = 0

    def _classify(self):
        self.integer = self.channel_frac == 0
        self.near = not self.integer and (self.channel_frac <= NEAR_LIMIT or
                                          ACC - self.channel_frac <= NEAR_LIMIT)

    @staticmethod
    def code(acc, gain):
        return min(511, (gain * (ACC - acc) + (ACC * GAIN_ONE) // 2) // (ACC * GAIN_ONE))

    def start(self, lms=True, skew=True):
        """Run bits raised after a stop: counts restart from the present gain word."""
        self.lms_run, self.skew_run = lms, skew
        self._restart_counts()

    def stop(self):
        """Run bits dropped. A coarse step cut short is taken again at the next run."""
        self.lms_run = self.skew_run = False
        self._coarse_cut()
        self.skew_edges = self.skew_ones = 0
        self.skew_settled = self.skew_stepped = False

    def _coarse_cut(self):
        if self.phase != "track":
            self.phase, self.coarse_pending = "track", True
            self.frac_written = self.word()

    def load_gain(self, word):
        """DTC_GAIN written: the next gain run begins with the coarse step."""
        self.gain, self.gain_limit, self.coarse_pending = int(word), False, True

    def _restart_counts(self):
        self.decisions, self.mark, self.wraps = 0, self.gain, 0
        self.filled, self.after_open, self.after_count = 0, False, 0
        self.near_shift, self.last_sign = NEAR_SHIFT_START, 0

    # ------------------------------------------------------------ coarse step
    def _coarse_start(self):
        """Edge-by-edge LMS at a quarter code on a word 1/32 off the channel.

        The word wraps every 32 edges, where the edge-by-edge LMS converges
        from any start inside the gain word's range. It is taken 1/32 towards
        the middle of the fraction so that the integer part stays.
        """
        self.phase, self.phase_left, self.coarse_pending = "coarse", COARSE_EDGES, False
        self.frac_written = self.word()
        self.skew_edges = self.skew_ones = 0
        self.skew_settled = self.skew_stepped = False

    def word(self):
        """Fraction that the modulator adds: the channel's, or the coarse word."""
        if self.phase != "coarse":
            return self.channel_frac
        return self.channel_frac + (COARSE_OFFSET if self.channel_frac < ACC // 2 else -COARSE_OFFSET)

    def _coarse_edge(self, decision):
        """One edge of the coarse step, or of the quiet spell on the channel word after it."""
        if self.phase == "coarse":
            self._set_gain(self.gain + (1 << COARSE_SHIFT) * (1 if decision else -1))
        self.mark = self.gain
        self.phase_left -= 1
        if self.phase_left == 0 and self.phase == "coarse":
            self.phase, self.phase_left = "quiet", COARSE_QUIET
            self.frac_written = self.word()
        elif self.phase_left == 0:
            self.phase = "track"
            self._restart_counts()

    def on_div(self, bb_early):
        multiplied, self.gain_held = self.gain_held, self.gain
        decision = int(bb_early == (self.residue >> 15))
        wrap = ((self.residue_last >> 14) == 3 and (self.residue >> 14) == 0) or \
               ((self.residue_last >> 14) == 0 and (self.residue >> 14) == 3)

        # lms_run dropped without stop(), as a CTRL.lms_en write does, ends the step too
        if not self.lms_run:
            self._coarse_cut()
        if self.phase == "track" and self.lms_run and self.coarse_pending and not self.integer:
            self._coarse_start()
        if self.phase != "track":
            self._coarse_edge(decision)
            return self._advance(wrap, multiplied)

        # wrap window, from the registers before this edge, judged on its last edge
        near_run = self.lms_run and self.near
        wrap_done = near_run and self.after_open and self.after_count == WRAP_WINDOW - 1
        wrap_sign, wrap_flat, flat_early = 0, False, False
        if wrap_done:
            after_all = self.after_ones + decision
            window_net = 2 * (self.before_ones + after_all) - 2 * WRAP_WINDOW
            wrap_sign = 1 if window_net >= WRAP_DEAD else -1 if window_net <= -WRAP_DEAD else 0
            wrap_flat = (self.before_ones == 0 and after_all == WRAP_WINDOW) or \
                        (self.before_ones == WRAP_WINDOW and after_all == 0)
            flat_early = (not (self.residue >> 15)) if self.before_ones == WRAP_WINDOW else bool(self.residue >> 15)

        # gain step
        step, count = 0, 0
        if self.lms_run and not self.integer:
            if not self.near:
                step, count = (1 << self.mu) * (1 if decision else -1), 1
            elif wrap_done:
                step, count = wrap_sign * (1 << self.near_shift), 2 * WRAP_WINDOW

        # skew decision
        skip = self.near and (wrap or self.since_wrap != 3 * WRAP_WINDOW)
        edges_now = self.skew_edges + (not skip)
        ones_now = self.skew_ones + int(not skip and bb_early)
        too_early = ones_now * 8 > edges_now * 5
        too_late = ones_now * 8 < edges_now * 3
        if self.near and self.skew_settled:
            # near an integer the flop is centred on the edges just before a wrap, whose code
            # is near zero and which the wrap's sign is taken against
            decide = wrap_done
            before_early = WRAP_WINDOW - self.before_ones if self.residue >> 15 else self.before_ones
            too_early = before_early * 8 > WRAP_WINDOW * 5
            too_late = before_early * 8 < WRAP_WINDOW * 3
        else:
            decide = edges_now == SKEW_BLOCK
        skew_flat = wrap_done and wrap_flat and not decide
        step_down = too_early if decide else skew_flat and flat_early
        step_up = too_late if decide else skew_flat and not flat_early

        settled_before = self.skew_settled
        self._window_update(decision, wrap, near_run)
        self._shift_update(wrap_done, wrap_sign, wrap_flat, near_run)
        if count:
            self._gain_update(step, count, wrap_flat, settled_before)
        self._skew_update(decide or skew_flat, step_down, step_up, edges_now, ones_now)
        return self._advance(wrap, multiplied)

    def _advance(self, wrap, multiplied):
        if wrap:
            self.since_wrap = 0
        elif self.since_wrap < 3 * WRAP_WINDOW:
            self.since_wrap += 1

        # the residue of edge k is the sum written at edge k-1
        self.residue_last, self.residue = self.residue, self.acc
        self.acc = (self.acc + self.frac) % ACC
        div_p = self.nint + ((self.acc + self.frac_next) >> 16) - 16
        self.frac, self.frac_next = self.frac_next, self.frac_written
        return div_p, self.code(self.acc, multiplied)

    def set_channel(self, ratio):
        """A channel write with the band kept, taken at the next edge into the look-ahead sum.

        The new fraction reaches the carry for div_p one edge later and the
        accumulator the edge after that.
        """
        nint, frac = modulator.channel(ratio)
        if nint != self.nint:
            raise ValueError(f"a step to {ratio} changes the integer part")
        self.channel_frac = frac
        self.frac_written = self.word()
        self._classify()

    def _window_update(self, decision, wrap, near_run):
        if not near_run:
            self.filled, self.after_open, self.after_count = 0, False, 0
            return
        if self.after_open:
            self.after_ones += decision
            self.after_count += 1
            if self.after_count == WRAP_WINDOW:
                self.after_open = False
        elif wrap and self.filled == WRAP_WINDOW:
            self.before_ones = sum(self.history)
            self.after_ones, self.after_count, self.after_open = decision, 1, True
        self.history.append(decision)
        if self.filled < WRAP_WINDOW:
            self.filled += 1

    def _shift_update(self, wrap_done, wrap_sign, wrap_flat, near_run):
        """Near-integer step: halved on each reversal of the wrap sign and on each wrap in the
        dead band that is not flat, down to half a code."""
        if not near_run:
            self.near_shift, self.last_sign = NEAR_SHIFT_START, 0
        elif wrap_done and wrap_sign:
            if self.last_sign and self.last_sign != wrap_sign and self.near_shift > NEAR_SHIFT_END:
                self.near_shift -= 1
            self.last_sign = wrap_sign
        elif wrap_done and not wrap_flat and self.near_shift > NEAR_SHIFT_END:
            self.near_shift -= 1

    def _set_gain(self, new):
        if new <= 0:
            self.gain, self.gain_limit = 0, True
        elif new >= GAIN_MAX:
            self.gain, self.gain_limit = GAIN_MAX, True
        else:
            self.gain = new

    def _gain_update(self, step, count, wrap_flat, skew_settled):
        new = self.gain + step
        drift = new - self.mark
        self._set_gain(new)
        if (self.near and wrap_flat) or abs(drift) >= GAIN_ONE:
            self.decisions, self.wraps, self.mark = 0, 0, new
        else:
            if self.decisions < 0xFF00:
                self.decisions += count
            if self.near and self.wraps != 15 and (skew_settled or not self.skew_run):
                self.wraps += 1

    def _skew_update(self, decide, step_down, step_up, edges_now, ones_now):
        """Trim against the early share of 256 edges, or once a wrap when settled near an integer."""
        if not self.skew_run:
            self.skew_edges = self.skew_ones = 0
            self.skew_settled = self.skew_stepped = False
            return
        if not decide:
            if edges_now != 0x1FFFF:
                self.skew_edges, self.skew_ones = edges_now, ones_now
            return
        self.skew_edges = self.skew_ones = 0
        self.skew_settled = True

        # A step back against the last one counts as settled, as the trim would dither for ever.
        if step_down:
            self.skew_settled = self.skew_last_up and self.skew_stepped
            self.skew_last_up, self.skew_stepped = False, True
            self.trim_limit |= self.bb_trim <= 1
            self.bb_trim = max(self.bb_trim - 1, 0)
        elif step_up:
            self.skew_settled = not self.skew_last_up and self.skew_stepped
            self.skew_last_up, self.skew_stepped = True, True
            self.trim_limit |= self.bb_trim >= self.trim_max - 1
            self.bb_trim = min(self.bb_trim + 1, self.trim_max)

    def gain_settled(self, settle_decisions=SETTLE_DECISIONS, settle_wraps=SETTLE_WRAPS):
        if not self.lms_run or self.integer:
            return True
        if self.phase != "track" or self.coarse_pending:
            return False
        if self.near and self.near_shift != NEAR_SHIFT_END:
            return False
        return self.decisions >= settle_decisions and (not self.near or self.wraps >= settle_wraps)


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
