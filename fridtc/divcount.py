# ----------------------------------------------------------------------------
# divcount.py : divider edge counts and output delays
# ----------------------------------------------------------------------------
import math


class MeasureError(ValueError):
    pass


def rising_edges(time, value, level):
    """Interpolated times where value rises through level."""
    if len(time) != len(value):
        raise MeasureError("time and value differ in length")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    edges = []
    for k in range(len(time) - 1):
        a, b = value[k], value[k + 1]
        if math.isnan(a) or math.isnan(b) or math.isnan(time[k]):
            raise MeasureError(f"not a number at sample {k}")
        if a < level <= b:
            edges.append(time[k] + (time[k + 1] - time[k]) * (level - a) / (b - a))
    return edges


def interval_counts(edges, period, tolerance=0.25):
    """Input periods between successive edges; a fraction beyond tolerance is an error."""
    if period <= 0:
        raise MeasureError("period must be positive")
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    counts = []
    for first, second in zip(edges, edges[1:]):
        ratio = (second - first) / period
        count = round(ratio)
        if count < 1 or abs(ratio - count) > tolerance:
            raise MeasureError(f"interval of {ratio:.3f} periods at {first:.4e} s")
        counts.append(count)
    return counts


def count_errors(measured, expected):
    """Number of intervals whose count differs from the expected one."""
    if len(measured) != len(expected):
        raise MeasureError(f"{len(measured)} intervals measured, {len(expected)} expected")
    return sum(1 for got, want in zip(measured, expected) if got != want)


def chain_delays(edges, stages):
    """Delay of each output edge from the input edge that started it. Stages
    hold the rising edges of the internal nodes from the output back to the
    input; each step takes the latest edge of the next stage, so every stage
    delay must stay below that stage's own period."""
    if not edges or not stages or any(not stage for stage in stages):
        raise MeasureError("no edges or an empty stage")
    delays = []
    for edge in edges:
        time = edge
        for number, stage in enumerate(stages):
            earlier = [t for t in stage if t <= time]
            if not earlier:
                raise MeasureError(f"stage {number} has no edge before {time:.4e} s")
            time = earlier[-1]
        delays.append(edge - time)
    return delays


def worst_spread(groups):
    """Largest minus smallest of the group means, and the group means by key."""
    if not groups or any(len(values) == 0 for values in groups.values()):
        raise MeasureError("empty group")
    means = {key: sum(values) / len(values) for key, values in groups.items()}
    return max(means.values()) - min(means.values()), means


# ---------------------------------------------------------------- tank-driven counts
def between_clock_edges(edges, clock):
    """Output edges moved by one common shift to halfway between clock edges.

    Each output edge follows a clock edge by the divider's delay. Where that
    delay is close to whole clock periods, an edge lands on either side of a
    clock edge by a picosecond, and counting between the edges as they are
    moves one cycle from interval to interval.
    """
    import numpy
    clock = numpy.asarray(clock, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    index = numpy.searchsorted(clock, edges) - 1
    if clock.size < 2 or index.min() < 0:
        raise MeasureError("the clock does not cover the output edges")
    period = numpy.median(numpy.diff(clock))
    phase = (edges - clock[index]) / period
    mean = (numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * phase))) / (2 * numpy.pi)) % 1
    return list(edges + (0.5 - mean) * period)


def cycles_between(edges, clock):
    """Rising clock edges in each interval (first, second] of the output edges."""
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    if any(second <= first for first, second in zip(edges, edges[1:])):
        raise MeasureError("output edges do not rise in time")
    if not clock or clock[0] > edges[0] or clock[-1] < edges[-1]:
        raise MeasureError("the clock does not cover the output edges")
    counts = []
    for first, second in zip(edges, edges[1:]):
        counts.append(sum(1 for time in clock if first < time <= second))
    return counts


def level_at(time, value, at):
    """Linear interpolation of a waveform at one instant inside it."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform needs matching time and value of two samples or more")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4e} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return value[high]
    share = (at - time[low]) / (time[high] - time[low])
    return value[low] + share * (value[high] - value[low])


def words_before(edges, time, bits, level, lead):
    """Word on the bit waveforms lead seconds ahead of each edge, bit 0 first."""
    if not bits:
        raise MeasureError("no word bits")
    words = []
    for edge in edges:
        word = 0
        for number, value in enumerate(bits):
            if level_at(time, value, edge - lead) > level:
                word |= 1 << number
        words.append(word)
    return words


def window_margins(events, samples):
    """Smallest distance from a data transition back to the sample before it,
    and forward to the sample after it.

    The first is the delay that can be taken from the data path before the
    earlier sample sees the new value, the second the delay that can be added
    before the later sample misses it. Events outside the samples are skipped;
    at least one must be inside.
    """
    samples = sorted(samples)
    taken, added = [], []
    for event in events:
        before = [time for time in samples if time <= event]
        after = [time for time in samples if time > event]
        if before and after:
            taken.append(event - before[-1])
            added.append(after[0] - event)
    if not taken:
        raise MeasureError("no data transition between two samples")
    return min(taken), min(added)
