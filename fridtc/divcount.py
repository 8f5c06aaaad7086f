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
