# ----------------------------------------------------------------------------
# modelsim.py : closed-loop runs and loop figures of the model
# ----------------------------------------------------------------------------
import math
import random

import numpy as np
from scipy import optimize

from fridtc import lockmeas, logicref, spur
from fridtc.model import F_REF, ModelError, Plant

PFD_DELAY      = 0.5          # sampling of the PFD, as a delay in reference periods
F_LOW, F_HIGH  = 1e4, 5e7
SLOWEST_WRAP   = 2 ** 16      # residue period of the spur channel nearest an integer, cycles
LIMIT_WRAPS    = 40           # CALIBRATE limit in the channel's own wraps, beyond 10 of the slowest
RECORD_WRAPS   = 2 * spur.MIN_PERIODS
LOCK_GRID_STEP = 0.001        # ratio step of the lock range's channels
NODES_LEAD     = 0.5e-9       # a run started from read node voltages: to its first raw reference edge, s


# ---------------------------------------------------------------- closed-form loop
def loop_parameters(corner, band, icp_trim, vctrl, ratio):
    """Pump current, oscillator gain and ratio at a lock point."""
    up, down = corner.pump(vctrl, icp_trim)
    _, kvco = corner.frequency(band, vctrl)
    return (up + down) / 2, kvco, ratio


def open_loop(corner, icp, kvco, ratio, frequency, delay=PFD_DELAY, vctrl=None):
    """Open-loop gain at frequency (Hz), with the filter loaded as at vctrl (mid-rail if None)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    lf = corner.filter(corner.vdd / 2 if vctrl is None else vctrl)
    return icp * kvco * lf.impedance(s) / (ratio * s) * np.exp(-s * delay / corner.f_ref)


def bandwidth_margin(corner, icp, kvco, ratio, delay=PFD_DELAY, vctrl=None):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    if not (icp > 0 and kvco > 0 and ratio > 0):
        raise ModelError("pump current, oscillator gain and ratio must be positive")

    def excess(log_f):
        return math.log(abs(open_loop(corner, icp, kvco, ratio, 10 ** log_f, delay, vctrl)))

    low, high = math.log10(F_LOW), math.log10(F_HIGH)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("open-loop gain does not cross unity between 10 kHz and 50 MHz")
    crossing = 10 ** optimize.brentq(excess, low, high, xtol=1e-10)

    # Unwrapped from 1 kHz, where the two integrators hold the phase just above -180 degrees.
    sweep = np.logspace(3, math.log10(crossing), 4000)
    phase = np.unwrap(np.angle(open_loop(corner, icp, kvco, ratio, sweep, delay, vctrl)))
    phase -= 2 * math.pi * math.floor((phase[0] + 1.5 * math.pi) / (2 * math.pi))
    return crossing, 180 + math.degrees(phase[-1])


def worst_bandwidth(values, low=0.8e6, high=1.2e6):
    """The bandwidth farthest outside, or nearest, the limits."""
    if len(values) == 0:
        raise ModelError("no bandwidths to judge")
    return min(values, key=lambda value: min(value - low, high - value))


# ---------------------------------------------------------------- calibration on counts
class Counter:
    """Divider edge counts from the tuning curves, with a seeded start phase."""

    def __init__(self, corner, ratio, seed=1):
        self.corner = corner
        self.ratio = ratio
        self.random = random.Random(seed)

    def count(self, band, vctrl, window):
        frequency, _ = self.corner.frequency(band, vctrl)
        return int(math.floor(window * frequency / (self.ratio * self.corner.f_ref) + self.random.random()))


def calibrate(corner, ratio, seed=1):
    """Band search and gain calibration of the logic on counts from the tuning curves.

    preset_last is the level of the last count and preset_release the level
    that GAIN_CAL holds after it, up to the release into ACQUIRE.
    """
    counter = Counter(corner, ratio, seed)
    search = corner.preset(logicref.SEARCH_LEVEL)
    band, chosen, band_fail = logicref.band_search(lambda b, window: counter.count(b, search, window))
    counted = []

    def count_level(sel, window):
        counted.append(sel)
        return counter.count(band, corner.preset(sel), window)

    trim, low, slope, count_low, trim_fail = logicref.gain_calibration(count_level, chosen)
    vctrl = corner.control_for(band, ratio * corner.f_ref)
    return dict(band=band, icp_trim=trim, preset_low=low, slope=slope, vctrl=vctrl,
                preset_last=counted[-1], preset_release=logicref.release_level(low, count_low, slope),
                band_fail=band_fail, trim_fail=trim_fail,
                in_range=0.4 <= vctrl <= corner.vdd - 0.4)


def channel_grid(corner, count=15, across=11, seed=1):
    """Channels across the range and across the band that holds R = 30.3."""
    channels = list(np.linspace(29.6, 31.0, count))
    centre = calibrate(corner, 30.3, seed)["band"]
    f_low = corner.frequency(centre, 0.4)[0] / corner.f_ref
    f_high = corner.frequency(centre, corner.vdd - 0.4)[0] / corner.f_ref
    channels += [r for r in np.linspace(f_low, f_high, across) if 29.6 <= r <= 31.0]
    return sorted(set(round(float(r), 6) for r in channels))


def lock_range(tuning, step=LOCK_GRID_STEP, seed=1):
    """Lowest and highest lock voltage over the channel range, each as (vctrl, band, ratio).

    tuning may be a whole corner or its Tuning alone. The channels lie step
    apart from 29.6 to 31.0, fine enough to find the band changes where the
    ends lie. Channels whose band search or pump trim fails have no lock
    voltage and are left out.
    """
    locked = []
    for ratio in np.arange(29.6, 31.0 + step / 2, step):
        ratio = round(float(ratio), 6)
        cal = calibrate(tuning, ratio, seed)
        if not (cal["band_fail"] or cal["trim_fail"]):
            locked.append((cal["vctrl"], cal["band"], ratio))
    if not locked:
        raise ModelError("no channel of the grid calibrates")
    return min(locked), max(locked)


def loop_figures(corner, channels, seed=1):
    """Bandwidth and margin after calibration on every channel, as rows of a table."""
    rows = []
    for ratio in channels:
        cal = calibrate(corner, ratio, seed)
        if cal["band_fail"] or cal["trim_fail"] or not cal["in_range"]:
            rows.append(dict(ratio=ratio, **cal, bandwidth=None, margin=None))
            continue
        icp, kvco, _ = loop_parameters(corner, cal["band"], cal["icp_trim"], cal["vctrl"], ratio)
        bandwidth, margin = bandwidth_margin(corner, icp, kvco, ratio, vctrl=cal["vctrl"])
        rows.append(dict(ratio=ratio, **cal, icp=icp, kvco=kvco, bandwidth=bandwidth, margin=margin))
    return rows


# ---------------------------------------------------------------- closed-loop runs
class Run:
    """The plant and the divider-domain logic stepped together, edge by edge.

    gain is the DTC gain word in DTC steps per oscillator period. With
    start_error None the oscillator starts at a seeded phase, as a release
    from the preset finds it. nodes (pump, zero and control node voltages)
    start the filter off the settled preset at vctrl, as a run being
    compared holds them NODES_LEAD before the raw reference edge of its
    first compared cycle, and the run then starts that long before its own.
    """

    def __init__(self, corner, ratio, band, icp_trim, vctrl, gain, bb_trim=None, seed=1,
                 start_error=0.0, pump_scale=1.0, mu=logicref.MU_RESET, dtc_scale=1.0, nodes=None):
        self.corner = corner
        lead = 0.0 if nodes is None else NODES_LEAD * corner.f_ref - 0.5
        self.plant = Plant(corner, seed=seed, vctrl=vctrl, dtc_scale=dtc_scale, ref_phase=lead,
                           pump_scale=pump_scale)
        if nodes is not None:
            self.plant.set_nodes(nodes)
        trim_bits = len(corner.trim_delay).bit_length() - 1
        self.logic = logicref.DividerLogic(ratio, gain=round(gain * logicref.GAIN_ONE), bb_trim=bb_trim,
                                           mu=mu, trim_bits=trim_bits)
        bb_trim = self.logic.bb_trim
        self.lock = logicref.LockDetector()
        div_p, code = self.logic.on_div(0)
        self.outputs = dict(dtc_code=code, div_p=div_p, band=band, icp_trim=icp_trim, bb_trim=bb_trim,
                            cp_en=1, preset_en=0, preset_sel=5, vco_en=1)
        if start_error is None:
            self._seed_phase()
        else:
            self._align(start_error)
        self.ref_d, self.div, self.lo = [], [], []

    def _align(self, start_error):
        """Oscillator phase that puts the first divider edge start_error after the first ref_d."""
        plant = self.plant
        plant.count_end = float(16 + self.outputs["div_p"])
        plant.latch_at = plant.count_end - 6
        first = plant.next_raw + plant.dtc[self.outputs["dtc_code"]] + start_error
        frequency, _ = self.corner.frequency(self.outputs["band"], plant.vctrl())
        plant.phase = plant.count_end - frequency * first
        if plant.phase < 0:
            raise ModelError("start error puts the first divider edge before the start")

    def _seed_phase(self):
        """Oscillator phase anywhere in the first divider count, from the plant's seeded generator."""
        plant = self.plant
        plant.count_end = float(16 + self.outputs["div_p"])
        plant.latch_at = plant.count_end - 6
        plant.phase = plant.count_end * plant.random.random()

    def step(self):
        edge = self.plant.next_edge(self.outputs)
        if edge.kind == "div":
            self.lock.on_div()
            self.outputs["div_p"], self.outputs["dtc_code"] = self.logic.on_div(edge.bb_early)
            self.outputs["bb_trim"] = self.logic.bb_trim
            self.div.append(edge.time_s)
        else:
            self.lock.on_ref()
            self.ref_d.append(self.plant.ref_d)
            self.lo.append(self.plant.lo_phase())
        return edge

    def cycles(self, count):
        target = len(self.lo) + count
        while len(self.lo) < target:
            self.step()

    def errors(self):
        """Divider minus ref_d for every reference cycle whose divider edge has come."""
        latest = self.div[-1] + self.corner.f_ref ** -1 / 2 if self.div else -math.inf
        settled = [t for t in self.ref_d if t <= latest]
        return lockmeas.pair_errors(settled, self.div)

    def frequencies(self):
        """LO frequency averaged over each reference cycle."""
        return np.diff(self.lo) * self.corner.f_ref


def table_gain(corner, ratio, dtc_scale=1.0):
    """DTC steps in one oscillator period, from the table's end-to-end step."""
    return 1 / (ratio * corner.f_ref) / (corner.lsb() * dtc_scale)


def lock_run(corner, preset, ratio=30.3, start_error=-400e-12, cycles=190, pump_scale=1.0, nodes=None):
    """Phase step from a preset state: divider-minus-ref_d error and LO frequency per cycle.

    preset holds band, icp_trim, vctrl, gain (DTC steps per period) and
    bb_trim as the transistor run starts. A negative start error is a reference that comes late.
    nodes, the filter's node voltages of the run being compared, stand in for the settled preset.
    """
    run = Run(corner, ratio, preset["band"], preset["icp_trim"], preset["vctrl"], preset["gain"],
              preset.get("bb_trim"), start_error=start_error, pump_scale=pump_scale, nodes=nodes)
    run.cycles(cycles + 1)
    return np.array(run.ref_d[:cycles]), run.errors()[:cycles], run.frequencies()[:cycles]


def step_run(corner, preset, ratio=30.3, ratio_step=30.32, step_at=50e-9, cycles=70, start_error=None,
             nodes=None):
    """Channel step started in lock (or start_error off it), the new word taken at the first
    divider edge after step_at; nodes as in lock_run."""
    run = Run(corner, ratio, preset["band"], preset["icp_trim"], preset["vctrl"], preset["gain"],
              preset.get("bb_trim"),
              start_error=corner.lock_skew(preset["vctrl"]) if start_error is None else start_error,
              nodes=nodes)
    start = run.plant.next_raw
    stepped = False
    while len(run.lo) < cycles + 1:
        edge = run.step()
        if not stepped and edge.kind == "div" and edge.time_s >= start + step_at:
            run.logic.set_channel(ratio_step)
            stepped = True
    return np.array(run.ref_d[:cycles]), run.errors()[:cycles], run.frequencies()[:cycles]


# ---------------------------------------------------------------- comparison with transistors
def end_offset(errors, cycles=20):
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles or not np.all(np.isfinite(errors)):
        raise ModelError(f"transient needs {cycles} finite cycles, {errors.size} given")
    return float(np.mean(errors[-cycles:]))


def creep_rate(times, errors, cycles=40):
    """Slope of the error over the last cycles (seconds per second)."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < cycles:
        raise ModelError(f"transient needs {cycles} cycles of times and errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ModelError("transient holds NaN or infinite points")
    return float(np.polyfit(times[-cycles:], errors[-cycles:], 1)[0])


def step_error_pct(model, measured, step):
    """Largest difference of two trajectories as a percentage of the step."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.ndim != 1 or measured.ndim != 1 or min(model.size, measured.size) < 10:
        raise ModelError("trajectories need ten or more cycles each")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ModelError("trajectory holds NaN or infinite points")
    if step == 0 or not math.isfinite(step):
        raise ModelError("step must be a finite non-zero size")
    count = min(model.size, measured.size)
    return float(np.max(np.abs(model[:count] - measured[:count])) / abs(step) * 100)


def fit_loop_gain(corner, preset, measured, ratio=30.3, start_error=-400e-12, skip=0, nodes=None):
    """Pump scale that makes the model's phase transient best match a measured one."""
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 20 or not np.all(np.isfinite(measured)):
        raise ModelError("measured transient needs 20 or more finite cycles")

    def misfit(log_scale):
        _, errors, _ = lock_run(corner, preset, ratio, start_error, measured.size, 10 ** log_scale, nodes)
        return float(np.mean((errors[skip:] - measured[skip:]) ** 2))

    found = optimize.minimize_scalar(misfit, bounds=(-0.5, 0.5), method="bounded",
                                     options={"xatol": 1e-3})
    return float(10 ** found.x)


# ---------------------------------------------------------------- fractional spur
def spur_channels():
    """R = 30 + a, 31 - a and 30 - a with a from 2^-16 to 2^-7."""
    offsets = [2.0 ** -k for k in range(16, 6, -1)]
    return [(round(base + sign * a, 12), a) for a in offsets for base, sign in ((30, 1), (31, -1), (30, -1))]


def spur_run(corner, ratio, offset, seed=1, mu=logicref.MU_RESET, dtc_scale=1.0):
    """Fractional spur (dBc) from the moment LOCKED rises, on a start made as the chip makes it.

    The band and pump trim come from the logic's calibration on counts. The
    filter is held at the last counted preset level, then for PRESET_WAIT
    cycles at the level that GAIN_CAL releases from, with the oscillator at
    a seeded phase and the gain word and skew trim at their reset values.
    ACQUIRE waits for the lock detector's quiet window, and CALIBRATE runs
    the LMS and skew loop until the logic's settling test passes.
    """
    cal = calibrate(corner, ratio, seed)
    if cal["band_fail"] or cal["trim_fail"]:
        raise ModelError(f"R = {ratio}: calibration failed ({cal})")
    start_gain = logicref.GAIN_RESET / logicref.GAIN_ONE
    run = Run(corner, ratio, cal["band"], cal["icp_trim"], corner.preset(cal["preset_last"]), start_gain,
              seed=seed, start_error=None, mu=mu, dtc_scale=dtc_scale)
    period = int(math.ceil(1 / offset))
    settle_limit = 10 * SLOWEST_WRAP + LIMIT_WRAPS * period

    # GAIN_CAL release
    run.outputs.update(cp_en=0, preset_en=1, preset_sel=cal["preset_release"])
    run.cycles(logicref.PRESET_WAIT)
    run.outputs.update(cp_en=1, preset_en=0)
    run.lock = logicref.LockDetector()
    released = len(run.lo)

    # ACQUIRE
    while not run.lock.locked:
        run.step()
        if len(run.lo) - released > logicref.ACQUIRE_TIMEOUT:
            raise ModelError(f"R = {ratio}: no lock in ACQUIRE's {logicref.ACQUIRE_TIMEOUT} cycles "
                             "(the retry on a neighbour band is not modelled)")
    acquired = len(run.lo)

    # CALIBRATE until LOCKED
    run.logic.start(lms=True, skew=True)
    while not (run.logic.gain_settled() and run.logic.skew_settled):
        run.step()
        if run.logic.gain_limit or run.logic.trim_limit:
            raise ModelError(f"R = {ratio}: calibration failed at a limit "
                             f"(gain {run.logic.gain / logicref.GAIN_ONE:.2f}, bb_trim {run.logic.bb_trim})")
        if run.lock.lost:
            raise ModelError(f"R = {ratio}: lock lost during calibration")
        if len(run.lo) - acquired > settle_limit:
            raise ModelError(f"R = {ratio}: not LOCKED in {settle_limit} cycles of CALIBRATE "
                             f"(gain {run.logic.gain / logicref.GAIN_ONE:.2f}, bb_trim {run.logic.bb_trim})")
    locked = len(run.lo)
    locked_gain = run.logic.gain / logicref.GAIN_ONE

    # record from LOCKED
    record = max(RECORD_WRAPS * period, 2048)
    run.cycles(record)
    frequency, level = spur_level(run.lo[locked:locked + record], ratio, offset, corner.f_ref)
    errors = run.errors()[locked:]
    return dict(ratio=ratio, offset=offset, dbc=level, tone_hz=frequency,
                gain=run.logic.gain / logicref.GAIN_ONE, start_gain=start_gain, locked_gain=locked_gain,
                bb_trim=run.logic.bb_trim, acquired_at=acquired - released, locked_at=locked - released,
                cycles=len(run.lo) - released, preset_release=cal["preset_release"],
                mean_error=float(np.mean(errors)), lock_skew=corner.lock_skew(cal["vctrl"]),
                threshold=corner.threshold(run.logic.bb_trim))


def spur_level(lo_phase, ratio, offset, f_ref=F_REF):
    """Largest tone (Hz, dBc) in LO phase samples at reference edges, with half the offset resolved.

    lo_phase holds the oscillator phase in cycles at successive reference
    edges; a tone of peak amplitude A cycles is a sideband of pi * A.
    """
    lo = np.asarray(lo_phase, dtype=float)
    if lo.ndim != 1 or lo.size < 16 or not np.all(np.isfinite(lo)):
        raise ModelError("LO phase record is short or garbled")
    if not 0 < offset <= 0.5:
        raise ModelError(f"fractional offset {offset} lies outside (0, 0.5]")
    deviation = lo - ratio * np.arange(lo.size)
    try:
        frequency, amplitude = spur.largest(deviation, f_ref, offset * f_ref / 2, detrend=True)
    except ValueError as error:
        raise ModelError(f"R = {ratio}: {error}") from None
    return frequency, 20 * math.log10(max(math.pi * amplitude, 1e-12))


def worst_spur(results):
    """The result with the highest spur level."""
    if not results:
        raise ModelError("no spur results")
    return max(results, key=lambda result: result["dbc"])
