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


# ---------------------------------------------------------------- flip region
def test_flip_region_of_a_clean_flip():
    assert bbsign.flip_region([-6, -3, 0, 3, 6], [1, 1, 1, 0, 0]) == (0, 3)
    assert bbsign.flip_region([6, 3, 0, -3, -6], [0, 0, 1, 1, 1]) == (0, 3)


def test_flip_region_holds_mixed_decisions():
    assert bbsign.flip_region([-15, -12, -9, -6, -3], [1, 0, 1, 0, 0]) == (-12, -9)
    assert bbsign.flip_region([-3, -6, -9, -12, -15], [0, 0, 1, 0, 1]) == (-12, -9)


def test_flip_region_rejects_reversed_missing_or_wide():
    with pytest.raises(bbsign.MeasureError):
        bbsign.flip_region([-3, 0, 3], [0, 0, 1])
    with pytest.raises(bbsign.MeasureError):
        bbsign.flip_region([-3, 0, 3], [1, 1, 1])
    with pytest.raises(bbsign.MeasureError):
        bbsign.flip_region([-12, -9, -3, 0, 3], [1, 0, 0, 1, 0])
    with pytest.raises(bbsign.MeasureError):
        bbsign.flip_region([-3, 0], [1, 2])


# ---------------------------------------------------------------- margin
def test_margin_known_answer_and_nearer_end():
    assert bbsign.trim_margin(-10.0, 12.0, 3.0) == pytest.approx(9.0)
    assert bbsign.trim_margin(-10.0, 12.0, -4.0) == pytest.approx(6.0)


def test_margin_outside_the_range_is_negative():
    assert bbsign.trim_margin(-10.0, 12.0, 14.5) == pytest.approx(-2.5)
    assert bbsign.trim_margin(-10.0, 12.0, -11.0) == pytest.approx(-1.0)


def test_margin_rejects_a_reversed_trim():
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_margin(12.0, -10.0, 0.0)


def test_centre_code_picks_the_nearest():
    codes = [0, 1, 2, 3]
    thresholds = [-1.0, -0.5, 0.0, 0.5]
    assert bbsign.centre_code(codes, thresholds, 0.2) == 2
    assert bbsign.centre_code(codes[::-1], thresholds[::-1], 0.4) == 3
    with pytest.raises(bbsign.MeasureError):
        bbsign.centre_code(codes, thresholds[:-1], 0.0)


# ---------------------------------------------------------------- scale
def test_scale_known_answer():
    assert bbsign.trim_scale(12.75e-12, 13.75e-12) == pytest.approx(12.75 / 13.75)
    assert bbsign.trim_scale(13.75e-12, 12.75e-12) == pytest.approx(13.75 / 12.75)


def test_scale_rejects_sign_and_factor_of_two():
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_scale(-12.75e-12, 13.75e-12)
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_scale(12.75e-12, -13.75e-12)
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_scale(27.5e-12, 13.75e-12)
    with pytest.raises(bbsign.MeasureError):
        bbsign.trim_scale(6.0e-12, 13.75e-12)
