# ----------------------------------------------------------------------------
# test_spur.py : spur finder against synthetic tones
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from fridtc import spur

RATE = 10e9
TONE = 100e6


def trace(amplitudes, periods=40.3, noise=0.0, seed=3):
    time = numpy.arange(int(periods / TONE * RATE)) / RATE
    signal = numpy.zeros_like(time)
    for frequency, amplitude in amplitudes:
        signal += amplitude * numpy.sin(2 * math.pi * frequency * time + 0.7)
    generator = numpy.random.default_rng(seed)
    return signal + noise * generator.standard_normal(time.size)


def test_known_tone_in_noise():
    signal = trace([(TONE, 1e-3)], noise=5e-4) + 0.9
    assert spur.tone(signal, RATE, TONE) == pytest.approx(1e-3, rel=0.05)
    assert spur.level_db(spur.tone(signal, RATE, TONE), 1.0) == pytest.approx(-60, abs=0.5)


def test_factor_of_two():
    small = spur.tone(trace([(TONE, 1e-3)]), RATE, TONE)
    large = spur.tone(trace([(TONE, 2e-3)]), RATE, TONE)
    assert large / small == pytest.approx(2, rel=0.01)


def test_ramp_removed():
    signal = trace([(TONE, 1e-4)])
    ramp = numpy.linspace(0, 5e-3, signal.size)
    assert spur.tone(signal + ramp, RATE, TONE, detrend=True) == pytest.approx(1e-4, rel=0.02)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_two_in_both_orders(order):
    levels = {1: 1e-3, 2: 3e-3}
    signal = trace([(TONE, levels[1]), (2 * TONE, levels[2])])
    frequencies = [TONE * index for index in order]
    frequency, amplitude = spur.worst(signal, RATE, frequencies)
    assert frequency == 2 * TONE
    assert amplitude == pytest.approx(3e-3, rel=0.01)


def test_resampled_trace():
    time = numpy.sort(numpy.random.default_rng(5).uniform(0, 400e-9, 20000))
    values = 2e-3 * numpy.cos(2 * math.pi * TONE * time)
    _, uniform = spur.resample(time, values, RATE)
    assert spur.tone(uniform, RATE, TONE) == pytest.approx(2e-3, rel=0.02)


def test_fm_sideband():
    assert spur.fm_sideband_dbc(100e6, 15.9e-3, 100e6) == pytest.approx(-42, abs=0.05)
    assert spur.fm_sideband_dbc(200e6, 15.9e-3, 100e6) == pytest.approx(-36, abs=0.05)


def test_too_short_raises():
    with pytest.raises(ValueError):
        spur.tone(trace([(TONE, 1e-3)], periods=2), RATE, TONE)


def test_nan_raises():
    signal = trace([(TONE, 1e-3)])
    signal[100] = numpy.nan
    with pytest.raises(ValueError):
        spur.tone(signal, RATE, TONE)


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        spur.tone(numpy.zeros((10, 10)), RATE, TONE)
    with pytest.raises(ValueError):
        spur.tone(trace([(TONE, 1e-3)]), RATE, 6e9)
    with pytest.raises(ValueError):
        spur.worst(trace([(TONE, 1e-3)]), RATE, [])
    with pytest.raises(ValueError):
        spur.resample([0, 1e-9], [0.1, float("nan")], RATE)
