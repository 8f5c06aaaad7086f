# ----------------------------------------------------------------------------
# spur.py : tone amplitudes by windowed projection and spectrum
# ----------------------------------------------------------------------------
import math

import numpy

MIN_PERIODS  = 4           # of the lowest tone to be read, so its main lobe clears the carrier's
CARRIER_BINS = 2           # Hann main lobe either side of the carrier
PADDING      = 4           # zero padding, so a tone between two bins reads within 0.1 dB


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


def prepare(signal, rate, lowest, detrend):
    """A checked record with its mean, or with detrend its fitted line, removed."""
    signal = numpy.asarray(signal, dtype=float)
    if signal.ndim != 1:
        raise ValueError("signal must be one-dimensional")
    if not numpy.all(numpy.isfinite(signal)):
        raise ValueError("signal holds NaN or infinite samples")
    if not (rate > 0 and lowest > 0):
        raise ValueError("rate and frequency must be positive")
    if lowest >= rate / 2:
        raise ValueError(f"{lowest:g} Hz is at or above the Nyquist frequency")
    periods = signal.size / rate * lowest
    if periods < MIN_PERIODS:
        raise ValueError(f"record spans {periods:.2f} periods of {lowest:g} Hz, {MIN_PERIODS} needed")

    time = numpy.arange(signal.size) / rate
    if detrend:
        slope, offset = numpy.polyfit(time, signal, 1)
        return signal - (slope * time + offset), time
    return signal - signal.mean(), time


def tone(signal, rate, frequency, detrend=False):
    """Peak amplitude of the tone at frequency in a uniformly sampled signal.

    The record is Hann windowed, so it need not hold a whole number of
    periods. With detrend, a fitted straight line is removed first.
    """
    signal, time = prepare(signal, rate, frequency, detrend)
    window = numpy.hanning(signal.size)
    phasor = numpy.exp(-2j * math.pi * frequency * time)
    return 2 * abs(numpy.sum(window * signal * phasor)) / numpy.sum(window)


def largest(signal, rate, lowest, detrend=False):
    """Largest tone of the spectrum outside the carrier's bins, as (frequency, amplitude).

    The record must hold MIN_PERIODS of lowest, the lowest tone that it has
    to resolve. A tone at half the sampling rate can't be read, because its
    samples hold its amplitude times the cosine of its phase, so the record
    fails when the largest tone lies within the main lobe there.
    """
    signal, _ = prepare(signal, rate, lowest, detrend)
    window = numpy.hanning(signal.size)
    length = PADDING * signal.size
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(window * signal, length)) / numpy.sum(window)
    frequencies = numpy.fft.rfftfreq(length, 1 / rate)

    # carrier's main lobe left out
    first = CARRIER_BINS * PADDING
    if first >= amplitudes.size:
        raise ValueError("record holds no bin outside the carrier's")
    peak = first + int(numpy.argmax(amplitudes[first:]))
    if peak > amplitudes.size - 1 - CARRIER_BINS * PADDING:
        raise ValueError(f"largest tone lies at half the sampling rate ({rate / 2:g} Hz), "
                         "where its level can't be read")
    return float(frequencies[peak]), float(amplitudes[peak])


def level_db(amplitude, carrier):
    """Tone level in dB relative to a carrier amplitude."""
    if not (amplitude > 0 and carrier > 0):
        raise ValueError("amplitudes must be positive")
    return 20 * math.log10(amplitude / carrier)


def fm_sideband_dbc(gain, amplitude, frequency):
    """Sideband of a control-line tone in narrow-band FM (gain in Hz/V)."""
    if not (gain > 0 and amplitude > 0 and frequency > 0):
        raise ValueError("gain, amplitude and frequency must be positive")
    return 20 * math.log10(gain * amplitude / (2 * frequency))
