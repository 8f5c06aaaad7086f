# ----------------------------------------------------------------------------
# modulator.py : first-order modulator reference and DTC code pairing
# ----------------------------------------------------------------------------
from typing import NamedTuple

ACC_BITS      = 16
MODULUS       = 1 << ACC_BITS
CODE_MAX      = 511
NINT_VALUES   = (29, 30, 31)
RESET_LATENCY = 2     # clk_div edges from rst_n release to the first sum
WORD_LEAD     = 1     # the divider latches a word one cycle after it arrives


class Step(NamedTuple):
    acc: int
    carry: int
    modulus: int
    div_p: int
    dtc_code: int


class Row(NamedTuple):
    div_p: int
    dtc_code: int
    lms_sign: int
    lms_residue: int


def channel(ratio):
    """Integer part and 16-bit fraction of a division ratio."""
    ratio = float(ratio)
    if not 29.6 <= ratio <= 31.0:
        raise ValueError(f"ratio {ratio} outside 29.6 to 31.0")
    nint = 29 if ratio < 30.0 else 30 if ratio < 31.0 else 31
    frac = round((ratio - nint) * MODULUS)
    if frac == MODULUS:
        nint, frac = nint + 1, 0
    return nint, frac


def check_word(nint, frac, gain):
    if nint not in NINT_VALUES:
        raise ValueError(f"N_int {nint} is not one of {NINT_VALUES}")
    if not 0 <= frac < MODULUS:
        raise ValueError(f"fraction {frac} is not a 16-bit word")
    if nint == 31 and frac:
        raise ValueError("N_int 31 is the integer channel and takes no fraction")
    if not 0 <= gain <= CODE_MAX:
        raise ValueError(f"gain {gain} is not a 9-bit word")


def code(gain, acc):
    """round(G * (1 - acc / 2^16)), half up, saturated at 511."""
    return min(CODE_MAX, (gain * (MODULUS - acc) + MODULUS // 2) >> ACC_BITS)


def sequence(nint, frac, gain, cycles, acc=0):
    """Words registered at divider edges 0, 1, ... after the first sum.

    The modulus of step k is the cycle from divider edge k to edge k + 1, and
    its code delays the reference edge that meets divider edge k + 1.
    """
    check_word(nint, frac, gain)
    steps = []
    for _ in range(cycles):
        total = acc + frac
        carry, acc = total >> ACC_BITS, total % MODULUS
        steps.append(Step(acc, carry, nint + carry, nint + carry - 16, code(gain, acc)))
    return steps


def divider_edges(moduli):
    """Divider edge times in oscillator periods, edge 0 at time 0."""
    times = [0]
    for modulus in moduli:
        times.append(times[-1] + modulus)
    return times


def edge_error(nint, frac, moduli):
    """Divider edge k minus the ideal fractional-N edge k * R, in periods."""
    ratio = nint + frac / MODULUS
    return [time - k * ratio for k, time in enumerate(divider_edges(moduli))]


def alignment(nint, frac, gain, steps):
    """Divider edge k + 1 minus the delayed reference edge k + 1, in periods.

    Constant (minus one period) when each code cancels its own edge error,
    apart from code rounding of 0.5 / G.
    """
    errors = edge_error(nint, frac, [step.modulus for step in steps])
    return [errors[k + 1] - step.dtc_code / gain for k, step in enumerate(steps)]


def trace(nint, frac, gain, signs):
    """Logic outputs after each clk_div edge that follows the rst_n release.

    signs[j] is bb_early between edges j and j + 1, the sign of divider edge j.
    """
    check_word(nint, frac, gain)
    if any(sign not in (0, 1) for sign in signs):
        raise ValueError("signs must be 0 or 1")

    rows = []
    acc_after = []
    acc = 0
    for j in range(len(signs)):
        active = j >= RESET_LATENCY
        if active:
            acc = (acc + frac) % MODULUS
        acc_after.append(acc)

        # sign of divider edge j-1 with its residue, the sum of edge j-2
        lms_sign = signs[j - 1] if active else 0
        lms_residue = acc_after[j - 2] if active else 0
        # the word goes out one accumulation ahead, for the cycle after next
        lead = (acc + frac) >> ACC_BITS if active else 0
        rows.append(Row(nint + lead - 16, code(gain, acc), lms_sign, lms_residue))
    return rows
