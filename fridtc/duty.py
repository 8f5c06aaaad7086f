# ----------------------------------------------------------------------------
# duty.py : duty cycle of a clock from its level crossings
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy

MIN_CYCLES = 3
PERIOD_SPREAD = 0.25


class DutyError(ValueError):
    pass


def crossings(time, value, level):
    """Rising and falling crossing times of value through level, linearly interpolated."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise DutyError("time and value must be equal 1-D arrays of two points or more")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(value)):
        raise DutyError("time or value holds a non-finite number")
    if numpy.any(numpy.diff(time) <= 0):
        raise DutyError("time must increase strictly")

    above = value >= level
    change = numpy.flatnonzero(above[1:] != above[:-1])
    before, after = value[change], value[change + 1]
    fraction = (level - before) / (after - before)
    at = time[change] + fraction * (time[change + 1] - time[change])
    rising = above[change + 1]
    return at[rising], at[~rising]


def duty_cycle(time, value, level):
    """High time over period in percent, over the whole cycles between the first and last rising edge."""
    rising, falling = crossings(time, value, level)
    if rising.size < MIN_CYCLES + 1:
        raise DutyError(f"{rising.size} rising crossings of {level}, need {MIN_CYCLES + 1}")

    periods = numpy.diff(rising)
    median = numpy.median(periods)
    if numpy.any(numpy.abs(periods - median) > PERIOD_SPREAD * median):
        raise DutyError(f"cycle lengths from {periods.min():.6g} to {periods.max():.6g}, not one clock")

    high = 0.0
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise DutyError(f"{inside.size} falling crossings in the cycle at {start:.6g}")
        high += inside[0] - start
    return 100.0 * high / (rising[-1] - rising[0])


def worst(duties):
    """The duty furthest from 50 percent."""
    duties = list(duties)
    if not duties:
        raise DutyError("no duty cycle to compare")
    return max(duties, key=lambda duty: abs(duty - 50.0))


def read_wrdata(path, signals):
    """Pairs (time, value) of a wrdata file holding the given number of signals."""
    path = Path(path)
    if not path.is_file():
        raise DutyError(f"{path}: no such file")
    if not path.read_text().strip():
        raise DutyError(f"{path}: empty")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DutyError(f"{path}: not numeric ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * signals:
        raise DutyError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected {2 * signals} columns")
    return [(data[:, 2 * index], data[:, 2 * index + 1]) for index in range(signals)]
