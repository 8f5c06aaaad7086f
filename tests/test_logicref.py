# ----------------------------------------------------------------------------
# test_logicref.py : tracking rules of the logic reference
# ----------------------------------------------------------------------------
import pytest

from fridtc import logicref


def near_logic(frac_ratio=30 + 2 ** -9):
    """A near-integer channel whose gain word has had its coarse step."""
    logic = logicref.DividerLogic(frac_ratio, gain=300 * 64)
    logic.coarse_pending = False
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


def test_wrap_step_starts_at_4_codes_and_halves_on_reversal():
    logic = near_logic()

    # decision = 1 on every edge: the flop agrees with the residue sign
    words = run_until_steps(logic, lambda item: item.residue >> 15, 2)
    assert [w - 300 * 64 for w in words] == [4 * 64, 8 * 64]
    logic = near_logic()
    words = run_until_steps(logic, lambda item: 1 - (item.residue >> 15), 1)
    assert words == [(300 - 4) * 64]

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
            if len(steps) == 6:
                break
    assert steps[:4] == [4 * 64, -4 * 64, 2 * 64, -1 * 64]
    assert [abs(step) for step in steps[-2:]] == [32, 32]


def balanced():
    """Flop readings that net zero over both windows of every wrap, but are not flat."""
    def early_of(item):
        early_of.edge += 1
        return early_of.edge % 2
    early_of.edge = 0
    return early_of


def test_wrap_in_the_dead_band_halves_the_step_and_settles_only_at_the_last_size():
    logic = near_logic()
    early_of = balanced()
    shifts, settled_at = [], None
    for edge in range(12 * 2 ** 9):
        logic.on_div(early_of(logic))
        if not shifts or logic.near_shift != shifts[-1]:
            shifts.append(logic.near_shift)
        if settled_at is None and logic.gain_settled():
            settled_at = edge
    assert logic.gain == 300 * 64
    assert shifts == [8, 7, 6, 5]
    assert settled_at is not None
    assert logic.near_shift == logicref.NEAR_SHIFT_END


def test_near_gain_is_not_settled_while_the_step_is_large():
    logic = near_logic()
    logic.decisions, logic.wraps = 1000, 15
    assert logic.near_shift > logicref.NEAR_SHIFT_END
    assert not logic.gain_settled()
    logic.near_shift = logicref.NEAR_SHIFT_END
    assert logic.gain_settled()


def test_near_limit_is_a_wrap_every_64_edges():
    assert logicref.DividerLogic(30 + 2 ** -6).near
    assert logicref.DividerLogic(31 - 2 ** -6).near
    assert not logicref.DividerLogic(30 + 2 ** -6 + 2 ** -16).near
    assert not logicref.DividerLogic(30.0).near


# ---------------------------------------------------------------- coarse step
def moduli(logic, edges, early_of=lambda item: 0):
    return [logic.on_div(early_of(logic))[0] + 16 for _ in range(edges)]


@pytest.mark.parametrize("ratio, offset", [(30 + 2 ** -12, 1 / 32), (31 - 2 ** -12, -1 / 32)])
def test_coarse_step_runs_on_a_word_a_32nd_towards_the_middle(ratio, offset):
    logic = logicref.DividerLogic(ratio, gain=300 * 64)
    moduli(logic, 64)
    logic.start()
    coarse = moduli(logic, logicref.COARSE_EDGES)
    assert not logic.gain_settled()
    assert sum(coarse) / len(coarse) == pytest.approx(ratio + offset, abs=2e-3)
    quiet = moduli(logic, logicref.COARSE_QUIET)
    assert sum(quiet[8:]) / len(quiet[8:]) == pytest.approx(ratio, abs=2e-3)
    assert logic.phase == "track" and logic.decisions == 0


def test_coarse_step_moves_the_gain_a_quarter_code_an_edge():
    logic = logicref.DividerLogic(30.3, gain=300 * 64)
    logic.start()
    moduli(logic, 100, lambda item: item.residue >> 15)
    assert logic.gain == 300 * 64 + 100 * 16
    logic = logicref.DividerLogic(30.3, gain=300 * 64)
    logic.start()
    moduli(logic, 100, lambda item: 1 - (item.residue >> 15))
    assert logic.gain == 300 * 64 - 100 * 16


def test_coarse_step_once_per_gain_load_and_again_when_cut_short():
    logic = logicref.DividerLogic(30.3, gain=300 * 64)
    logic.start()
    moduli(logic, 100)
    logic.stop()
    assert logic.phase == "track" and logic.coarse_pending
    logic.start()
    moduli(logic, logicref.COARSE_EDGES + logicref.COARSE_QUIET)
    assert logic.phase == "track" and not logic.coarse_pending
    logic.stop()
    logic.start()
    moduli(logic, 1)
    assert logic.phase == "track"
    logic.load_gain(250 * 64)
    moduli(logic, 1)
    assert logic.phase == "coarse"


def test_integer_channel_takes_no_coarse_step():
    logic = logicref.DividerLogic(31.0, gain=300 * 64)
    logic.start()
    assert set(moduli(logic, 200)) == {31}
    assert logic.gain == 300 * 64 and logic.gain_settled()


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
    logic.coarse_pending = False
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
