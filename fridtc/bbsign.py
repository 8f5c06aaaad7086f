# ----------------------------------------------------------------------------
# bbsign.py : bang-bang flop threshold and skew trim figures
# ----------------------------------------------------------------------------


class MeasureError(ValueError):
    pass


def threshold(offsets, early):
    """Offset where the decision flips, with early high for the smaller offsets."""
    if len(offsets) != len(early) or len(offsets) < 2:
        raise MeasureError("need matching offsets and decisions, two or more")
    if any(value not in (0, 1) for value in early):
        raise MeasureError("decisions must be 0 or 1")
    pairs = sorted(zip(offsets, early))
    flips = [k for k in range(len(pairs) - 1) if pairs[k][1] != pairs[k + 1][1]]
    if len(flips) != 1:
        raise MeasureError(f"{len(flips)} flips in the sweep, exactly one expected")
    low, high = pairs[flips[0]], pairs[flips[0] + 1]
    if not (low[1] == 1 and high[1] == 0):
        raise MeasureError("early is high for the later divider edge, sign reversed")
    return (low[0] + high[0]) / 2


def bracket(offsets, early):
    """The two neighbouring offsets either side of the single flip."""
    threshold(offsets, early)
    pairs = sorted(zip(offsets, early))
    index = next(k for k in range(len(pairs) - 1) if pairs[k][1] != pairs[k + 1][1])
    return pairs[index][0], pairs[index + 1][0]


def trim_steps(codes, delays):
    """Mean, smallest and largest step of a delay against code table."""
    if len(codes) != len(delays) or len(codes) < 2:
        raise MeasureError("need matching codes and delays, two or more")
    table = sorted(zip(codes, delays))
    if len({code for code, _ in table}) != len(table):
        raise MeasureError("repeated code")
    steps = [(d1 - d0) / (c1 - c0) for (c0, d0), (c1, d1) in zip(table, table[1:])]
    mean = (table[-1][1] - table[0][1]) / (table[-1][0] - table[0][0])
    return mean, min(steps), max(steps)


def trim_margin(threshold_ps, lock_ps, codes, delays, mid):
    """Trim left at the nearer end once the flop is centred on the lock point.

    threshold_ps is the flip at code mid. More delay on the sampling clock
    moves the flip later by the same amount. Returns the margin in ps and the
    code nearest the lock point.
    """
    mean, _, _ = trim_steps(codes, delays)
    if mean <= 0:
        raise MeasureError("trim delay does not grow with the code")
    table = dict(zip(codes, delays))
    if mid not in table:
        raise MeasureError(f"code {mid} missing from the trim table")
    shift = lock_ps - threshold_ps
    reach = {code: delay - table[mid] for code, delay in table.items()}
    margin = min(max(reach.values()) - shift, shift - min(reach.values()))
    code = min(reach, key=lambda key: abs(reach[key] - shift))
    return margin, code
