# ----------------------------------------------------------------------------
# tuning.py : oscillator tuning table, lock point and gain
# ----------------------------------------------------------------------------
import math
from pathlib import Path

from fridtc import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "vco.spice"


# ---------------------------------------------------------------- simulation
def deck(header, cells, bands, vctrl_points, vdd, step="6p"):
    """The oscillator bench netlist with a control block for the given points.

    step is the longest time step; a closed-loop run takes its lock values from
    a sweep at its own step, because trapezoidal integration lowers the
    frequency a little as the step grows (0.2% at 10 ps).
    """
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    netlist = body.split(".control")[0]
    lines = [".control"]
    for band in bands:
        for vctrl in vctrl_points:
            frac = (vctrl - 0.4) / (vdd - 0.8)
            lines += [f"alterparam bit0 = {band & 1}",
                      f"alterparam bit1 = {(band >> 1) & 1}",
                      f"alterparam bit2 = {(band >> 2) & 1}",
                      f"alterparam frac = {frac:.6f}",
                      "reset",
                      f"tran {step} 10n 0 {step}",
                      "let vd = v(tp) - v(tn)",
                      "meas tran ta when vd=0 rise=1 td=5n",
                      "meas tran tb when vd=0 rise=11 td=5n",
                      "meas tran vcon avg v(vctrl) from=5n to=10n",
                      "let freq = 10/(tb - ta)",
                      f"echo point {band} $&vcon $&freq"]
    lines += [".endc", ".end"]
    return "\n".join([title, header, cells, netlist] + lines) + "\n"


def parse(text, bands, count):
    """Collect 'point band vctrl f' lines into a table; every point must be there."""
    table = {band: [] for band in bands}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 4 or words[0] != "point":
            continue
        band, vctrl, freq = int(words[1]), float(words[2]), float(words[3])
        if band not in table or not (math.isfinite(freq) and freq > 0):
            raise ValueError(f"bad tuning point: {line.strip()}")
        table[band].append((vctrl, freq))
    for band, points in table.items():
        if len(points) != count:
            raise ValueError(f"band {band}: {len(points)} of {count} points measured")
    return table


def sweep(header, cells, folder, bands, vctrl_points, vdd, step="6p"):
    """Frequency of every band at every control voltage, as {band: [(vctrl, f_hz), ...]}."""
    bands = list(bands)
    vctrl_points = list(vctrl_points)
    if not bands or not vctrl_points:
        raise ValueError("no bands or no control points to sweep")
    _, text = ngspice.run(deck(header, cells, bands, vctrl_points, vdd, step), folder, name="tuning")
    return parse(text, bands, len(vctrl_points))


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
