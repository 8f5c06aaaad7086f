# ----------------------------------------------------------------------------
# test_tuning.py : tuning table look-ups on synthetic curves
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from fridtc import tuning

VOLTS = [0.4, 0.65, 0.9, 1.15, 1.4]


def line(f_mid, slope):
    return [(v, f_mid + slope * (v - 0.9)) for v in VOLTS]


# ---------------------------------------------------------------- lock point
def test_lock_point_prefers_band_nearest_mid_rail():
    table = {0: line(3.10e9, 100e6), 1: line(3.04e9, 100e6)}
    band, vctrl = tuning.lock_point(table, 3.05e9)
    assert band == 1
    assert vctrl == pytest.approx(1.0, abs=1e-9)


def test_lock_point_same_in_both_orders():
    high, low = line(3.10e9, 100e6), line(3.04e9, 100e6)
    assert tuning.lock_point({0: high, 1: low}, 3.05e9) == tuning.lock_point({1: low, 0: high}, 3.05e9)
    band, vctrl = tuning.lock_point({0: low, 1: high}, 3.05e9)
    assert band == 0
    assert vctrl == pytest.approx(1.0, abs=1e-9)


def test_lock_point_other_side_of_mid_rail():
    table = {0: line(3.10e9, 100e6), 1: line(3.04e9, 100e6)}
    band, vctrl = tuning.lock_point(table, 3.08e9)
    assert band == 0
    assert vctrl == pytest.approx(0.7, abs=1e-9)


def test_lock_point_outside_every_band_raises():
    table = {0: line(3.10e9, 100e6), 1: line(3.04e9, 100e6)}
    with pytest.raises(ValueError):
        tuning.lock_point(table, 3.50e9)
    with pytest.raises(ValueError):
        tuning.lock_point(table, 2.90e9)


# ---------------------------------------------------------------- gain
def test_gain_of_a_bent_curve():
    # f = 3 GHz + 100 MHz/V * x + 40 MHz/V^2 * x^2 about 0.9 V: slope 100 MHz/V at 0.9 V
    table = {3: [(v, 3e9 + 100e6 * (v - 0.9) + 40e6 * (v - 0.9) ** 2) for v in VOLTS]}
    assert tuning.gain(table, 3, 0.9) == pytest.approx(100e6, rel=1e-6)
    upper = tuning.gain(table, 3, 1.3)
    assert upper == pytest.approx(100e6 + 40e6 * (0.25 + 0.5), rel=1e-6)
    assert upper > tuning.gain(table, 3, 0.5)


def test_gain_sign_and_scale():
    table = {0: line(3.0e9, 250e6)}
    assert tuning.gain(table, 0, 0.7) == pytest.approx(250e6, rel=1e-9)


# ---------------------------------------------------------------- bad input
def test_missing_or_garbled_tables_raise():
    with pytest.raises(ValueError):
        tuning.lock_point({}, 3.0e9)
    with pytest.raises(KeyError):
        tuning.gain({0: line(3.0e9, 100e6)}, 5, 0.9)
    with pytest.raises(ValueError):
        tuning.gain({0: line(3.0e9, 100e6)}, 0, 1.6)
    with pytest.raises(ValueError):
        tuning.gain({0: line(3.0e9, -100e6)}, 0, 0.9)
    with pytest.raises(ValueError):
        tuning.lock_point({0: [(0.4, 3.0e9), (0.9, math.nan)]}, 3.0e9)
    with pytest.raises(ValueError):
        tuning.gain({0: [(0.9, 3.0e9)]}, 0, 0.9)


def test_staircase_holds_each_point():
    corners, ends = tuning.staircase([0.4, 0.9, 1.4])
    assert ends == pytest.approx([tuning.SETTLE, tuning.SETTLE + tuning.HOLD,
                                  tuning.SETTLE + 2 * tuning.HOLD])
    assert corners[0] == (0.0, 0.4)
    for moment, volts in corners:
        index = sum(moment > end + 1e-15 for end in ends)
        assert volts == [0.4, 0.9, 1.4][min(index, 2)]


def synthetic_band(tmp_path, volts, frequencies, amplitude):
    """A wrdata file of a tank that jumps to each frequency at the start of its hold."""
    _, ends = tuning.staircase(volts)
    time = np.arange(0, ends[-1], 2e-12)
    phase = np.zeros_like(time)
    starts = [0.0] + ends[:-1]
    for start, end, freq in zip(starts, ends, frequencies):
        inside = (time >= start) & (time < end)
        phase[inside] = 2 * np.pi * freq * (time[inside] - start)
    value = amplitude(time) * np.sin(phase)
    path = tmp_path / "band.txt"
    np.savetxt(path, np.column_stack([time, value, time, np.full_like(time, -3e-3)]))
    return path


def test_read_band_frequency_swing_and_supply(tmp_path):
    volts = [0.4, 0.9, 1.4]
    frequencies = [2.95e9, 3.0e9, 3.05e9]
    path = synthetic_band(tmp_path, volts, frequencies, lambda time: np.full_like(time, 1.2))
    points = tuning.read_band(path, volts)
    assert [point["frequency"] for point in points] == pytest.approx(frequencies, rel=1e-6)
    for point in points:
        assert point["swing_start"] == pytest.approx(1.2, rel=1e-3)
        assert point["swing_end"] == pytest.approx(1.2, rel=1e-3)
        assert point["supply"] == pytest.approx(-3e-3)


def test_read_band_sees_a_dying_swing(tmp_path):
    volts = [0.4, 0.9]
    path = synthetic_band(tmp_path, volts, [3.0e9, 3.1e9], lambda time: 1.2 * np.exp(-time / 5e-9))
    for point in tuning.read_band(path, volts):
        assert point["swing_end"] < 0.5 * point["swing_start"]
