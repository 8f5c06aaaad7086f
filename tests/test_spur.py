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
        spur.resample([0, 1e-9], [0.1, float("nan")], RATE)


# ---------------------------------------------------------------- largest tone
F_REF  = 100e6
OFFSET = 2 ** -10 * F_REF
LENGTH = 8 * 2 ** 10


def record(tones, length=LENGTH, noise=0.0, seed=7):
    """Samples at the reference rate, with a slope as the channel's phase ramp."""
    time = numpy.arange(length) / F_REF
    signal = 30.3 * F_REF * time
    for frequency, amplitude in tones:
        signal += amplitude * numpy.sin(2 * math.pi * frequency * time + 1.1)
    return signal + noise * numpy.random.default_rng(seed).standard_normal(length)


@pytest.mark.parametrize("frequency", [OFFSET, 1.37 * OFFSET, 41.5 * OFFSET])
def test_largest_reads_a_known_tone(frequency):
    found, amplitude = spur.largest(record([(frequency, 1e-3)]), F_REF, OFFSET / 2, detrend=True)
    assert found == pytest.approx(frequency, abs=F_REF / LENGTH / 2)
    assert amplitude == pytest.approx(1e-3, rel=0.02)
    assert 20 * math.log10(math.pi * amplitude) == pytest.approx(-50.06, abs=0.2)


@pytest.mark.parametrize("levels", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_largest_of_two_tones_in_both_orders(levels):
    tones = list(zip((OFFSET, 3 * OFFSET), levels))
    frequency, amplitude = spur.largest(record(tones), F_REF, OFFSET / 2, detrend=True)
    assert frequency == pytest.approx(tones[levels.index(3e-3)][0], abs=F_REF / LENGTH / 2)
    assert amplitude == pytest.approx(3e-3, rel=0.02)


def test_largest_finds_a_tone_at_half_the_offset_at_its_level():
    signal = record([(OFFSET / 2, 2e-4), (OFFSET, 1e-4)], noise=1e-6)
    frequency, amplitude = spur.largest(signal, F_REF, OFFSET / 2, detrend=True)
    assert frequency == pytest.approx(OFFSET / 2, abs=F_REF / LENGTH / 2)
    assert amplitude == pytest.approx(2e-4, rel=0.02)


def test_largest_needs_four_periods_of_the_lowest_tone():
    with pytest.raises(ValueError, match="periods"):
        spur.largest(record([(OFFSET, 1e-3)], length=LENGTH // 2 - 1), F_REF, OFFSET / 2)


def test_tone_at_half_the_sampling_rate_fails():
    alternating = 1e-3 * (-1.0) ** numpy.arange(LENGTH)
    with pytest.raises(ValueError, match="half the sampling rate"):
        spur.largest(record([(OFFSET, 1e-4)]) + alternating, F_REF, OFFSET / 2, detrend=True)


def test_largest_refuses_garbled_records():
    signal = record([(OFFSET, 1e-3)])
    for bad in (signal.reshape(2, -1), numpy.where(numpy.arange(LENGTH) == 9, numpy.nan, signal), []):
        with pytest.raises(ValueError):
            spur.largest(bad, F_REF, OFFSET / 2, detrend=True)
    with pytest.raises(ValueError):
        spur.largest(signal, 0.0, OFFSET / 2)
    with pytest.raises(ValueError):
        spur.largest(signal, F_REF, 0.0)
