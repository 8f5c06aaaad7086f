# ----------------------------------------------------------------------------
# lockmeas.py : LO edge error against an ideal fractional-N clock
# ----------------------------------------------------------------------------
import re

import numpy as np


class MeasurementError(ValueError):
    pass


def crossings(time, volts, level, rising=True):
    """Interpolated times at which a waveform crosses level, in one direction."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 3:
        raise MeasurementError("waveform needs matching time and value arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasurementError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("waveform time runs backwards")
    # event-driven devices repeat a time point; keep the last value of each
    keep = np.append(np.diff(time) > 0, True)
    time, volts = time[keep], volts[keep]
    above = volts > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def lock_error(lo_edges, ref_period, ratio, window_end, fit_cycles=40, peak_cycles=20):
    """Peak LO edge deviation over the last peak_cycles reference cycles before window_end.

    The ideal clock runs at exactly ratio times the reference frequency. Only its phase is
    fitted, over the last fit_cycles reference cycles, so a frequency error grows into the
    residue instead of being absorbed. Edges are counted one by one, never rounded to the
    nearest ideal edge, because rounding would fold a slipping loop back into range.
    """
    lo_edges = np.asarray(lo_edges, dtype=float)
    if ref_period <= 0 or ratio <= 0 or not np.isfinite(ref_period * ratio):
        raise MeasurementError("reference period and ratio must be positive")
    if peak_cycles > fit_cycles:
        raise MeasurementError("the peak window must lie inside the fit window")
    lo_period = ref_period / ratio
    fit_start = window_end - fit_cycles * ref_period
    peak_start = window_end - peak_cycles * ref_period
    fit = lo_edges[(lo_edges >= fit_start) & (lo_edges <= window_end)]
    expected = fit_cycles * ratio
    if fit.size < 0.9 * expected or not np.all(np.isfinite(fit)):
        raise MeasurementError(f"{fit.size} LO edges in the fit window, about {expected:.0f} expected")
    residue = fit - np.arange(fit.size) * lo_period
    residue -= residue.mean()
    peak = np.abs(residue[fit >= peak_start])
    return float(peak.max())


def pair_errors(ref_edges, div_edges):
    """Divider minus reference time for each reference edge, against the nearest divider edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasurementError("no reference or divider edges")
    nearest = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before, after = div_edges[nearest - 1], div_edges[nearest]
    pick = np.where(np.abs(ref_edges - before) <= np.abs(after - ref_edges), before, after)
    if div_edges.size == 1:
        pick = np.full_like(ref_edges, div_edges[0])
    return pick - ref_edges


def start_error(ref_edges, div_edges, cycles=3):
    """Largest reference-to-divider error over the first cycles of a run."""
    errors = pair_errors(np.asarray(ref_edges, dtype=float)[:cycles], div_edges)
    return float(np.max(np.abs(errors)))


# ---------------------------------------------------------------- event edges
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def vcd_rises(path, signal):
    """Times of the 0 to 1 changes of one single-bit signal in a VCD file (eprvcd)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise MeasurementError(f"{path}: no $enddefinitions, not a VCD file")

    scale = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", header)
    if not scale:
        raise MeasurementError(f"{path}: no readable $timescale")
    unit = int(scale.group(1)) * TIME_UNITS[scale.group(2)]
    codes = [code for code, name in
             re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", header)
             if name.lower() == signal.lower()]
    if len(codes) != 1:
        raise MeasurementError(f"{path}: {len(codes)} single-bit signals named {signal}")
    code = codes[0]

    now, value, rises = None, None, []
    words = iter(body.split()[1:])
    for word in words:
        if word.startswith("#"):
            try:
                later = int(word[1:])
            except ValueError:
                raise MeasurementError(f"{path}: bad time stamp {word}") from None
            if now is not None and later < now:
                raise MeasurementError(f"{path}: time runs backwards at {word}")
            now = later
        elif word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif word[0] in "bBrR":
            next(words, None)
        elif word[0] in "01xzXZ":
            if word[1:] == code:
                if word[0] == "1" and value == "0" and now is not None:
                    rises.append(now * unit)
                value = word[0]
        else:
            raise MeasurementError(f"{path}: unreadable value change {word}")
    if not rises:
        raise MeasurementError(f"{path}: {signal} never rises")
    return np.array(rises)
