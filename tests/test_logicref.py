# ----------------------------------------------------------------------------
# test_logicref.py : tracking rules of the logic reference
# ----------------------------------------------------------------------------
from fridtc import logicref


def near_logic(frac_ratio=30 + 2 ** -9):
    logic = logicref.DividerLogic(frac_ratio, gain=300 * 64)
    logic.start(lms=True, skew=False)
    return logic


def run_until_steps(logic, early_of, count):
    """Gain words after each of count near-integer steps."""
    words, last = [], logic.gain
    for _ in range(200000):
        logic.on_div(early_of(logic))
        if logic.gain != last:
            words.append(logic.gain)
            last = logic.gain
            if len(words) == count:
                break
    return words


def test_wrap_step_starts_at_32_codes_and_halves_on_reversal():
    logic = near_logic()

    # decision = 1 on every edge: the flop agrees with the residue sign
    words = run_until_steps(logic, lambda item: item.residue >> 15, 2)
    assert [w - 300 * 64 for w in words] == [32 * 64, 64 * 64]
    logic = near_logic()
    words = run_until_steps(logic, lambda item: 1 - (item.residue >> 15), 1)
    assert words == [(300 - 32) * 64]

    # The step of a reversal keeps the old size, and the next one is halved.
    logic = near_logic()
    sign = {"value": 1}

    def alternating(item):
        return (item.residue >> 15) if sign["value"] else 1 - (item.residue >> 15)
    steps, last = [], logic.gain
    for _ in range(400000):
        logic.on_div(alternating(logic))
        if logic.gain != last:
            steps.append(logic.gain - last)
            last = logic.gain
            sign["value"] ^= 1
            if len(steps) == 8:
                break
    assert steps[:4] == [32 * 64, -32 * 64, 16 * 64, -8 * 64]
    assert [abs(step) for step in steps[-2:]] == [64, 32]


def test_flat_wrap_restarts_the_settling_count():
    logic = near_logic()
    for _ in range(100000):
        logic.on_div(1)
    assert logic.decisions == 0 and logic.wraps == 0
    assert not logic.gain_settled()


def test_trim_resets_to_the_centre_and_stops_at_six_bits():
    logic = logicref.DividerLogic(30.3, gain=300 * 64)
    assert logic.bb_trim == 32
    logic.start(lms=False, skew=True)
    for _ in range(256 * 40):
        logic.on_div(0)
    assert logic.bb_trim == 63 and logic.trim_limit
    logic = logicref.DividerLogic(30.3, gain=300 * 64)
    logic.start(lms=False, skew=True)
    for _ in range(256 * 40):
        logic.on_div(1)
    assert logic.bb_trim == 0 and logic.trim_limit


def test_settled_trim_near_an_integer_follows_the_edges_before_a_wrap():
    # The flop reads early on the 16 edges before each wrap and late on all
    # others: centred on the mean the trim would only step up. Centred on the
    # edges before a wrap it steps down at each wrap; the 256-edge blocks that
    # run while it is unsettled step it back up once every other wrap.
    # the wrap windows are kept while the gain LMS runs
    logic = logicref.DividerLogic(30 + 2 ** -9, gain=300 * 64)
    logic.start(lms=True, skew=True)
    logic.skew_settled = True
    period = 2 ** 9
    trims = []
    for edge in range(8 * period):
        before = (edge % period) >= period - logicref.WRAP_WINDOW - 2
        logic.on_div(int(before))
        trims.append(logic.bb_trim)
    assert trims[-1] <= 30
    downs = sum(later < earlier for earlier, later in zip(trims, trims[1:]))
    ups = sum(later > earlier for earlier, later in zip(trims, trims[1:]))
    assert downs > ups
