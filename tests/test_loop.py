# ----------------------------------------------------------------------------
# test_loop.py : divider counts and run checks of the loop bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from fridtc import modulator
from fridtc.benches.loop import BenchError, count_errors, fitted_vco, moduli
from fridtc.ngspice import failure, figures

FRAC = 19661
GAIN = 255


def reference(count, nint=30, frac=FRAC):
    return [step.modulus for step in modulator.sequence(nint, frac, GAIN, count)]


def test_modulus_sequence_after_reset_words_has_no_error():
    measured = [30, 30] + reference(20)
    assert count_errors(measured, 30, FRAC, GAIN) == 0


def test_a_swallowed_cycle_is_one_error():
    measured = reference(20)
    measured[7] += 1
    assert count_errors(measured, 30, FRAC, GAIN) == 1


def test_integer_counts_on_a_fractional_channel_are_errors():
    assert count_errors([30] * 30, 30, FRAC, GAIN) >= 6


def test_channel_below_30_uses_its_own_integer_part():
    nint, frac = modulator.channel(29.7)
    measured = [29] + reference(15, nint, frac)
    assert count_errors(measured, nint, frac, GAIN) == 0
    assert count_errors(measured, 30, FRAC, GAIN) > 0


def test_too_few_intervals_fail():
    with pytest.raises(BenchError):
        count_errors([30, 31], 30, FRAC, GAIN)


def test_moduli_counts_tank_edges_between_divider_edges():
    period = 1 / 3.03e9
    counts = [30, 31, 30]
    div = np.cumsum([0] + counts) * period + 0.3 * period
    tank = np.arange(sum(counts) + 5) * period
    assert moduli(div, tank) == counts


def test_fitted_oscillator_follows_the_table():
    table = {3: [(0.4, 2.99e9), (0.9, 3.03e9), (1.4, 3.08e9)]}
    text = fitted_vco(table, 3, 1.8)
    assert "cntl_array=[0.0000 0.4000 0.9000 1.4000 1.8000]" in text
    assert "3.030000e+09" in text
    with pytest.raises(KeyError):
        fitted_vco(table, 2, 1.8)


def test_log_figures_and_failures():
    log = "Note: x\nrange_ps = 662.5\nTotal elapsed time (seconds) = 1.0\n"
    assert figures(log) == {"range_ps": 662.5}
    assert failure("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n") is None
    assert failure("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")
    assert failure("Error: no such vector lo_p\n")
