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


def flip_region(offsets, early, widest=6.0):
    """Smallest late and largest early offset, in rising order.

    Close to its threshold a flop can give a decision against the run of its
    neighbours. The region between the first late and the last early decision
    holds every such one; it is refused when wider than widest.
    """
    if len(offsets) != len(early) or len(offsets) < 2:
        raise MeasureError("need matching offsets and decisions, two or more")
    if any(value not in (0, 1) for value in early):
        raise MeasureError("decisions must be 0 or 1")
    pairs = sorted(zip(offsets, early))
    if pairs[0][1] != 1 or pairs[-1][1] != 0:
        raise MeasureError("no flip from early to late inside the sweep, or the sign is reversed")
    first_late = min(offset for offset, value in pairs if value == 0)
    last_early = max(offset for offset, value in pairs if value == 1)
    if last_early - first_late > widest:
        raise MeasureError(f"decisions mixed over {last_early - first_late:.2f}, wider than {widest}")
    return min(first_late, last_early), max(first_late, last_early)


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


def trim_scale(threshold_shift, delay_shift):
    """Threshold shift over the clock delay shift between two trim codes."""
    if not (delay_shift > 0 and threshold_shift > 0):
        raise MeasureError("threshold and clock delay must both grow with the trim code")
    ratio = threshold_shift / delay_shift
    if not 0.5 < ratio < 1.5:
        raise MeasureError(f"threshold moves {ratio:.2f} times the clock delay, too far from one to scale by")
    return ratio


def trim_margin(low_ps, high_ps, lock_ps):
    """Trim left at the nearer end once the flop is centred on the lock point.

    low_ps and high_ps are the thresholds at the lowest and highest codes.
    """
    if not high_ps > low_ps:
        raise MeasureError("the threshold must grow with the trim code")
    return min(high_ps - lock_ps, lock_ps - low_ps)


def centre_code(codes, thresholds, lock_ps):
    """Code whose threshold lies nearest the lock point."""
    if len(codes) != len(thresholds) or not codes:
        raise MeasureError("need matching codes and thresholds")
    return min(zip(codes, thresholds), key=lambda pair: abs(pair[1] - lock_ps))[0]
