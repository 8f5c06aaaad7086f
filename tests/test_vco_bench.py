# ----------------------------------------------------------------------------
# test_vco_bench.py : oscillator bench figures on synthetic tanks
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from fridtc import tuning
from fridtc.benches import vco


def rises_of(frequency, stop, step=2e-12):
    """Rising crossings of a tank whose frequency follows frequency(time)."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * np.cumsum(frequency(time)) * step
    return tuning.crossings(time, np.sin(phase))


# ---------------------------------------------------------------- settling and step
def test_settling_time_of_an_exponential_start():
    final, tau = 3.0e9, 10e-9

    def frequency(time):
        return final - 2e6 * np.exp(-time / tau)

    rises = rises_of(frequency, 150e-9)
    settle, measured = vco.settling_time(rises, 150e-9)
    assert measured == pytest.approx(final, abs=2e3)
    # 2 MHz falls to 20 kHz after 4.6 tau; the bench reports the end of that window
    assert 40e-9 < settle < 70e-9


def test_step_share_splits_fast_and_slow():
    at, stop = 50e-9, 130e-9

    def frequency(time):
        jump = np.where(time > at, 2e6 + 0.2e6 * (1 - np.exp(-(time - at) / 30e-9)), 0.0)
        return 3.0e9 + jump

    rises = rises_of(frequency, stop)
    size, share = vco.step_share(rises, at, stop)
    assert size == pytest.approx(2.2e6, rel=0.02)
    assert 0.03 < share < 0.08


# ---------------------------------------------------------------- band figures
def test_band_figures_from_straight_bands():
    points = {band: [dict(vctrl=v, frequency=3.2e9 - band * 50e6 + 100e6 * (v - 0.9))
                     for v in (0.4, 0.65, 0.9, 1.15, 1.4)] for band in range(3)}
    figures = vco.band_figures(points)
    assert figures["fmin"] == pytest.approx(3.1e9 - 50e6)
    assert figures["fmax"] == pytest.approx(3.25e9)
    # each band spans 100 MHz against a 50 MHz step
    assert figures["overlap"] == pytest.approx(100.0)
    assert figures["reach"] == pytest.approx(1.0)
