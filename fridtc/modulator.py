# ----------------------------------------------------------------------------
# modulator.py : first-order modulator reference and DTC code pairing
# ----------------------------------------------------------------------------
from typing import NamedTuple

ACC_BITS      = 16
MODULUS       = 1 << ACC_BITS
CODE_MAX      = 511
NINT_VALUES   = (29, 30, 31)
GAIN_FRAC_BITS = 6
RESET_LATENCY = 2     # clk_div edges of the reset synchroniser in fridtc_ctrl
WORD_LEAD     = 1     # the divider latches a word one cycle after it arrives


class Step(NamedTuple):
    acc: int
    carry: int
    modulus: int
    div_p: int
    dtc_code: int


class Register(NamedTuple):
    acc: int
    div_p: int
    dtc_code: int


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
    if not 0 <= gain < CODE_MAX + 1:
        raise ValueError(f"gain {gain} is outside 0 to 511")


def gain_word(gain):
    """Gain in DTC steps per period as the 9.6 fixed-point word of the logic."""
    word = round(gain * (1 << GAIN_FRAC_BITS))
    if not 0 <= word < 1 << (9 + GAIN_FRAC_BITS):
        raise ValueError(f"gain {gain} is outside the 9.{GAIN_FRAC_BITS} word")
    return word


def code(gain, acc):
    """round(G * (1 - acc / 2^16)), half up, saturated at 511, with G to 1/64 step."""
    shift = ACC_BITS + GAIN_FRAC_BITS
    return min(CODE_MAX, (gain_word(gain) * (MODULUS - acc) + (1 << (shift - 1))) >> shift)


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


def registers(nint, frac, gains, reset_gain=None):
    """acc, div_p and dtc_code of fridtc_modulator after each clk_div edge from reset.

    gains[j] is the gain word (9.6 fixed point) held before edge j, and
    reset_gain the module's GAIN_RESET (gains[0] by default); its FRAC_RESET
    is frac. The look-ahead sum leads acc by two edges, so the first edge
    writes acc 0 and the code of a whole span. The multiply takes two edges:
    the code written at edge j takes the word held before edge j - 1, and the
    first code takes reset_gain.
    """
    check_word(nint, frac, 0)
    for word in [*gains, *([] if reset_gain is None else [reset_gain])]:
        if not 0 <= word < 1 << (9 + GAIN_FRAC_BITS):
            raise ValueError(f"gain word {word} is not a 9.{GAIN_FRAC_BITS} word")
    shift = ACC_BITS + GAIN_FRAC_BITS
    lead, ahead, carry = frac, 0, 0
    product = (gains[0] if reset_gain is None else reset_gain) * MODULUS
    rows = []
    for word in gains:
        dtc_code = min(CODE_MAX, (product + (1 << (shift - 1))) >> shift)
        rows.append(Register(ahead, nint - 16 + carry, dtc_code))
        total = lead + frac
        product = word * (MODULUS - lead)
        lead, ahead, carry = total % MODULUS, lead, total >> ACC_BITS
    return rows
