# ----------------------------------------------------------------------------
# test_bbsign.py : bang-bang flop threshold and trim steps
# ----------------------------------------------------------------------------
import pytest

from fridtc import bbsign


# ---------------------------------------------------------------- threshold
def test_threshold_between_the_flip():
    offsets = [-6, -4, -2, 0, 2, 4, 6]
    early = [1, 1, 1, 1, 0, 0, 0]
    assert bbsign.threshold(offsets, early) == pytest.approx(1.0)


def test_threshold_in_any_order():
    assert bbsign.threshold([4, -4, 0], [0, 1, 1]) == pytest.approx(2.0)
    assert bbsign.threshold([0, -4, 4], [1, 1, 0]) == pytest.approx(2.0)


def test_threshold_rejects_a_reversed_sign():
    with pytest.raises(bbsign.MeasureError):
        bbsign.threshold([-4, 0, 4], [0, 0, 1])


def test_threshold_rejects_no_flip_or_noise():
    with pytest.raises(bbsign.MeasureError):
        bbsign.threshold([-4, 0, 4], [1, 1, 1])
    with pytest.raises(bbsign.MeasureError):
        bbsign.threshold([-4, -2, 0, 2], [1, 0, 1, 0])
    with pytest.raises(bbsign.MeasureError):
        bbsign.threshold([-4, 0], [1, 2])
    with pytest.raises(bbsign.MeasureError):
        bbsign.threshold([-4, 0], [1])


# ---------------------------------------------------------------- trim
def test_trim_steps_of_a_known_table():
    codes = [0, 1, 2, 31]
    delays = [70.0, 70.5, 71.0, 85.5]
    mean, low, high = bbsign.trim_steps(codes, delays)
    assert mean == pytest.approx(0.5)
    assert low == pytest.approx(0.5)
    assert high == pytest.approx(0.5)


def test_trim_steps_in_both_orders():
    first = bbsign.trim_steps([0, 16, 31], [70.0, 79.0, 85.5])
    second = bbsign.trim_steps([31, 0, 16], [85.5, 70.0, 79.0])
    assert first == pytest.approx(second)
    assert first[1] == pytest.approx(6.5 / 15)
    assert first[2] == pytest.approx(9.0 / 16)


def test_trim_steps_reject_bad_tables():
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_steps([0, 0], [70.0, 71.0])
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_steps([0, 1, 2], [70.0, 71.0])


# ---------------------------------------------------------------- bracket
def test_bracket_around_the_flip():
    assert bbsign.bracket([-6, -3, 0, 3, 6], [1, 1, 1, 0, 0]) == (0, 3)
    assert bbsign.bracket([6, 3, 0, -3, -6], [0, 0, 1, 1, 1]) == (0, 3)


def test_bracket_rejects_no_flip():
    with pytest.raises(bbsign.MeasureError):
        bbsign.bracket([-3, 0, 3], [0, 0, 0])


# ---------------------------------------------------------------- margin
TABLE_CODES = list(range(8))
TABLE_DELAYS = [70.0 + 0.5 * code for code in TABLE_CODES]


def test_margin_known_answer():
    # code 4 flips at -1 ps and the pump locks at +0.5 ps: 1.5 ps of 2.0 up, 2.0 down
    margin, code = bbsign.trim_margin(-1.0, 0.5, TABLE_CODES, TABLE_DELAYS, 4)
    assert margin == pytest.approx(0.0)
    assert code == 7
    margin, code = bbsign.trim_margin(0.0, 0.5, TABLE_CODES, TABLE_DELAYS, 4)
    assert margin == pytest.approx(1.0)
    assert code == 5


def test_margin_sign_and_nearer_end():
    late = bbsign.trim_margin(0.0, 1.0, TABLE_CODES, TABLE_DELAYS, 4)
    early = bbsign.trim_margin(0.0, -1.0, TABLE_CODES, TABLE_DELAYS, 4)
    assert late == (pytest.approx(0.5), 6)
    assert early == (pytest.approx(1.0), 2)
    assert bbsign.trim_margin(1.0, 0.0, TABLE_CODES, TABLE_DELAYS, 4) == early


def test_margin_outside_the_range_is_negative():
    margin, code = bbsign.trim_margin(0.0, 5.0, TABLE_CODES, TABLE_DELAYS, 4)
    assert margin == pytest.approx(-3.5)
    assert code == 7


def test_margin_rejects_bad_tables():
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_margin(0.0, 0.0, TABLE_CODES, TABLE_DELAYS[::-1], 4)
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_margin(0.0, 0.0, TABLE_CODES, TABLE_DELAYS, 9)
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_margin(0.0, 0.0, TABLE_CODES, TABLE_DELAYS[:-1], 4)
