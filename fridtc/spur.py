# ----------------------------------------------------------------------------
# spur.py : tone amplitude by windowed coherent projection
# ----------------------------------------------------------------------------
import math

import numpy

MIN_PERIODS = 4


def resample(time, values, rate):
    """Linear resampling of a simulator trace onto a uniform grid."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal 1-D arrays of two or more points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise ValueError("trace holds NaN or infinite points")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if not rate > 0:
        raise ValueError("rate must be positive")
    count = int(math.floor((time[-1] - time[0]) * rate)) + 1
    grid = time[0] + numpy.arange(count) / rate
    return grid, numpy.interp(grid, time, values)


def tone(signal, rate, frequency, detrend=False):
    """Peak amplitude of the tone at frequency in a uniformly sampled signal.

    The record is Hann windowed, so it need not hold a whole number of
    periods. With detrend, a fitted straight line is removed first.
    """
    signal = numpy.asarray(signal, dtype=float)
    if signal.ndim != 1:
        raise ValueError("signal must be one-dimensional")
    if not numpy.all(numpy.isfinite(signal)):
        raise ValueError("signal holds NaN or infinite samples")
    if not (rate > 0 and frequency > 0):
        raise ValueError("rate and frequency must be positive")
    if frequency >= rate / 2:
        raise ValueError(f"{frequency:g} Hz is at or above the Nyquist frequency")
    periods = signal.size / rate * frequency
    if periods < MIN_PERIODS:
        raise ValueError(f"record spans {periods:.2f} periods, {MIN_PERIODS} needed")

    time = numpy.arange(signal.size) / rate
    if detrend:
        slope, offset = numpy.polyfit(time, signal, 1)
        signal = signal - (slope * time + offset)
    else:
        signal = signal - signal.mean()

    window = numpy.hanning(signal.size)
    phasor = numpy.exp(-2j * math.pi * frequency * time)
    return 2 * abs(numpy.sum(window * signal * phasor)) / numpy.sum(window)


def level_db(amplitude, carrier):
    """Tone level in dB relative to a carrier amplitude."""
    if not (amplitude > 0 and carrier > 0):
        raise ValueError("amplitudes must be positive")
    return 20 * math.log10(amplitude / carrier)


def worst(signal, rate, frequencies, detrend=False):
    """Largest tone among frequencies, as (frequency, amplitude)."""
    if len(frequencies) == 0:
        raise ValueError("no frequencies given")
    found = [(frequency, tone(signal, rate, frequency, detrend)) for frequency in frequencies]
    return max(found, key=lambda item: item[1])


def fm_sideband_dbc(gain, amplitude, frequency):
    """Sideband of a control-line tone in narrow-band FM (gain in Hz/V)."""
    if not (gain > 0 and amplitude > 0 and frequency > 0):
        raise ValueError("gain, amplitude and frequency must be positive")
    return 20 * math.log10(gain * amplitude / (2 * frequency))
