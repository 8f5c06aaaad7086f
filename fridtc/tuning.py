# ----------------------------------------------------------------------------
# tuning.py : oscillator tuning table, lock point and gain
# ----------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fridtc import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "vco.spice"
CELLS = ("vco", "coil", "div23_cml", "outbuf", "bias", "lf")    # the bench netlist's cells


# ---------------------------------------------------------------- simulation
# One transient a band walks the control voltage up a staircase. The first
# point waits for the start-up and the tail bias, each later one for the
# varactor gates after its step, and the frequency is read over the end of
# each hold.
SETTLE = 40e-9
HOLD   = 30e-9
WINDOW = 8e-9
RAMP   = 0.1e-9


def staircase(vctrl_points, settle=SETTLE, hold=HOLD):
    """PWL corners of the control staircase and the end time of each point's hold."""
    corners = [(0.0, vctrl_points[0])]
    ends = []
    moment = settle
    for index, vctrl in enumerate(vctrl_points):
        if index:
            corners.append((moment + RAMP, vctrl))
            moment += hold
        corners.append((moment, vctrl))
        ends.append(moment)
    return corners, ends


def band_lines(band, vctrl_points, vdd, step, data):
    """Control lines of one band's staircase run, which writes its tank and supply to data."""
    corners, ends = staircase(vctrl_points)
    pwl = " ".join(f"{moment:.4e} {volts:.5f}" for moment, volts in corners)
    return [f"alterparam bit0 = {band & 1}",
            f"alterparam bit1 = {(band >> 1) & 1}",
            f"alterparam bit2 = {(band >> 2) & 1}",
            "reset",
            f"alter @vctl[pwl] = [ {pwl} ]",
            f"tran {step} {ends[-1]:.4e} 0 {step}",
            f"wrdata {data} v(tp)-v(tn) i(vsup)"]


def deck(header, cells, bands, vctrl_points, vdd, step="6p", options=None, bench=BENCH):
    """The oscillator bench netlist with a control block for the given points.

    step is the longest time step; a closed-loop run takes its lock values from
    a sweep at its own step and options, because trapezoidal integration lowers
    the frequency a little as the step grows (0.2% at 10 ps), and device bypass
    raised it by 30 ppm.
    """
    title, netlist = Path(bench).read_text().split("\n", 1)
    lines = [f".options {options}"] if options else []
    lines += [".control"]
    for band in bands:
        lines += band_lines(band, vctrl_points, vdd, step, f"tuning_band{band}.txt")
    lines += [".endc", ".end"]
    return "\n".join([title, header, cells, netlist] + lines) + "\n"


def crossings(time, value):
    """Rising zero crossings of a waveform, linearly interpolated."""
    below = value < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def frequency(rises, start, stop):
    """Frequency from a straight-line fit of the rising crossings inside a window."""
    inside = rises[(rises >= start) & (rises < stop)]
    if inside.size < 4:
        raise ValueError(f"{inside.size} oscillator cycles from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return 1 / np.polyfit(np.arange(inside.size), inside, 1)[0]


def swing(time, value, rises, start, stop, cycles=3):
    """Differential peak at the start and at the end of a window, each over a few cycles."""
    inside = rises[(rises >= start) & (rises < stop)]
    if inside.size < 2 * cycles + 1:
        raise ValueError(f"too few cycles for the swing from {start * 1e9:.1f} ns")

    def peak(first, last):
        mask = (time >= first) & (time < last)
        return float(np.max(value[mask]) - np.min(value[mask])) / 2

    return peak(inside[0], inside[cycles]), peak(inside[-1 - cycles], inside[-1])


def read_band(path, vctrl_points, window=WINDOW):
    """Frequency, swing at the window's start and end, and supply current of every point."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10:
        raise ValueError(f"{path}: no waveform")
    time, value, current = data[:, 0], data[:, 1], data[:, 3]
    rises = crossings(time, value)
    _, ends = staircase(vctrl_points)
    points = []
    for vctrl, end in zip(vctrl_points, ends):
        start = end - window
        first, last = swing(time, value, rises, start, end)
        mask = (time >= start) & (time <= end)
        supply = float(np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0]))
        points.append(dict(vctrl=float(vctrl), frequency=float(frequency(rises, start, end)),
                           swing_start=first, swing_end=last, supply=supply))
    return points


def measure(header, cells, folder, bands, vctrl_points, vdd, step="6p", usage=None, jobs=1,
            options=None, shared=False, bench=BENCH):
    """Every point of every band as read_band gives it, as {band: [point, ...]}.

    With jobs above 1 the bands run as that many ngspice runs side by side,
    each in its own folder, and usage receives their summed CPU seconds.
    shared runs go through ngspice's shared runs.
    """
    bands = list(bands)
    vctrl_points = list(vctrl_points)
    if not bands or not vctrl_points:
        raise ValueError("no bands or no control points to sweep")
    folder = Path(folder)
    if jobs <= 1 or len(bands) == 1:
        ngspice.run(deck(header, cells, bands, vctrl_points, vdd, step, options, bench), folder,
                    name="tuning", usage=usage, shared=shared)
        return {band: read_band(folder / f"tuning_band{band}.txt", vctrl_points) for band in bands}
    spent = {band: {} for band in bands}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {band: pool.submit(measure, header, cells, folder / f"band{band}", [band],
                                  vctrl_points, vdd, step, spent[band], 1, options, shared, bench)
                for band in bands}
        points = {band: run.result()[band] for band, run in runs.items()}
    if usage is not None:
        usage["cpu_s"] = sum(entry["cpu_s"] for entry in spent.values())
    return points


def sweep(header, cells, folder, bands, vctrl_points, vdd, step="6p", jobs=1, options=None,
          usage=None, shared=False):
    """Frequency of every band at every control voltage, as {band: [(vctrl, f_hz), ...]}."""
    points = measure(header, cells, folder, bands, vctrl_points, vdd, step, usage=usage, jobs=jobs,
                     options=options, shared=shared)
    return {band: [(point["vctrl"], point["frequency"]) for point in rows]
            for band, rows in points.items()}


# ---------------------------------------------------------------- table look-ups
def curve(table, band):
    """One band's points sorted by control voltage, checked to rise."""
    if band not in table:
        raise KeyError(f"band {band} not in the tuning table")
    points = sorted(table[band])
    if len(points) < 2:
        raise ValueError(f"band {band}: fewer than two points")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if not (math.isfinite(f0) and math.isfinite(f1)) or v1 <= v0 or f1 <= f0:
            raise ValueError(f"band {band}: tuning curve does not rise at {v0} V")
    return points


def control_for(points, f_target):
    """Control voltage that gives f_target on one curve, or None outside it."""
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= f_target <= f1:
            return v0 + (f_target - f0) * (v1 - v0) / (f1 - f0)
    return None


def lock_point(table, f_target):
    """(band, vctrl) of the band that reaches f_target nearest its mid-rail point."""
    if not table:
        raise ValueError("empty tuning table")
    best = None
    for band in table:
        points = curve(table, band)
        vctrl = control_for(points, f_target)
        if vctrl is None:
            continue
        distance = abs(vctrl - (points[0][0] + points[-1][0]) / 2)
        if best is None or distance < best[0]:
            best = (distance, band, vctrl)
    if best is None:
        raise ValueError(f"no band reaches {f_target / 1e9:.4f} GHz")
    return best[1], best[2]


def gain(table, band, vctrl):
    """Local tuning slope in Hz/V, centred on a table point when vctrl sits on one."""
    points = curve(table, band)
    volts = [v for v, _ in points]
    if not volts[0] <= vctrl <= volts[-1]:
        raise ValueError(f"{vctrl} V is outside band {band} ({volts[0]} to {volts[-1]} V)")
    for index, (v, _) in enumerate(points):
        if math.isclose(v, vctrl, abs_tol=1e-9) and 0 < index < len(points) - 1:
            (v0, f0), (v1, f1) = points[index - 1], points[index + 1]
            return (f1 - f0) / (v1 - v0)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vctrl <= v1:
            return (f1 - f0) / (v1 - v0)
    raise ValueError(f"{vctrl} V not found in band {band}")
