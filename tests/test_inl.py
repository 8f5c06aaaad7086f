# ----------------------------------------------------------------------------
# test_inl.py : known answers for the DTC INL extractor
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from fridtc.inl import InlError, best_line, inl, peak_inl

CODES = np.arange(512)
STEP  = 1.05e-12
BOW   = 1e-12


def bowed_ramp(bow=BOW):
    """1.05 ps/LSB ramp plus a parabola of the given peak at mid-scale."""
    x = CODES / 511
    return 200e-12 + STEP * CODES + 4 * bow * x * (1 - x)


def test_straight_ramp_has_no_inl():
    assert peak_inl(CODES, 200e-12 + STEP * CODES) < 1e-18


def test_gain_is_the_step():
    slope, _ = best_line(CODES, bowed_ramp())
    assert slope == pytest.approx(STEP, rel=1e-3)


def test_parabola_peak_against_best_line():
    # Best line through 4b x (1 - x) sits at 2b/3, so the residue is b/3 at
    # mid-scale and 2b/3 at both ends.
    residue = inl(CODES, bowed_ramp())
    assert peak_inl(CODES, bowed_ramp()) == pytest.approx(2 * BOW / 3, rel=0.01)
    assert residue[255] == pytest.approx(BOW / 3, rel=0.02)
    assert residue[0] == pytest.approx(-2 * BOW / 3, rel=0.01)


def test_double_bow_doubles_inl():
    assert peak_inl(CODES, bowed_ramp(2 * BOW)) == pytest.approx(2 * peak_inl(CODES, bowed_ramp()), rel=1e-6)


def test_sign_follows_bow():
    assert inl(CODES, bowed_ramp(BOW))[255] > 0
    assert inl(CODES, bowed_ramp(-BOW))[255] < 0


def test_codes_in_either_order():
    forward = inl(CODES, bowed_ramp())
    backward = inl(CODES[::-1], bowed_ramp()[::-1])
    assert np.allclose(backward[::-1], forward, atol=1e-18)
    shuffled = np.random.default_rng(3).permutation(512)
    assert peak_inl(CODES[shuffled], bowed_ramp()[shuffled]) == pytest.approx(peak_inl(CODES, bowed_ramp()))


def test_one_bad_code_is_the_peak():
    delays = 200e-12 + STEP * CODES
    delays[300] += 2e-12
    residue = inl(CODES, delays)
    assert np.argmax(np.abs(residue)) == 300
    assert residue[300] == pytest.approx(2e-12 * (1 - 1 / 512), rel=0.02)


@pytest.mark.parametrize("codes, delays", [
    (CODES, bowed_ramp()[:-1]),
    (CODES[:2], bowed_ramp()[:2]),
    (np.array([]), np.array([])),
    (CODES, np.where(CODES == 7, np.nan, bowed_ramp())),
    (np.where(CODES == 7, np.inf, CODES), bowed_ramp()),
    (np.where(CODES == 7, 6, CODES), bowed_ramp()),
])
def test_garbled_input_raises(codes, delays):
    with pytest.raises(InlError):
        peak_inl(codes, delays)


def test_text_input_raises():
    with pytest.raises((InlError, ValueError)):
        peak_inl(["a", "b", "c"], [1, 2, 3])
