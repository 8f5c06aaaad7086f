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
