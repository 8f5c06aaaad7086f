# ----------------------------------------------------------------------------
# test_mmd.py : edge helpers of the tank-driven divider bench
# ----------------------------------------------------------------------------
import math

import pytest

from fridtc import divcount
from fridtc.benches import mmd


def test_transitions_take_both_directions_in_order():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.8, 1.8, 0.0, 1.8]
    assert mmd.transitions(time, value, 0.9) == pytest.approx([0.5, 2.5, 3.5])


def test_qualified_keeps_edges_with_the_flag_high_just_before():
    time = [k * 1e-12 for k in range(1001)]
    clock = [1.0 if (k // 100) % 2 else -1.0 for k in range(1001)]
    flag = [1.0 if k < 450 else -1.0 for k in range(1001)]
    edges = mmd.qualified(time, clock, flag, 0.0, 0.0)
    assert edges == pytest.approx([99.5e-12, 299.5e-12])


def test_qualified_reads_the_flag_before_its_own_edge():
    time = [k * 1e-12 for k in range(401)]
    clock = [1.0 if k >= 200 else -1.0 for k in range(401)]
    late = [1.0 if k >= 200 else -1.0 for k in range(401)]
    early = [1.0 if k >= 190 else -1.0 for k in range(401)]
    assert mmd.qualified(time, clock, late, 0.0, 0.0) == []
    assert mmd.qualified(time, clock, early, 0.0, 0.0) == pytest.approx([199.5e-12])


def test_qualified_rejects_a_garbled_waveform():
    with pytest.raises(divcount.MeasureError):
        mmd.qualified([0.0, 1.0, 2.0], [0.0, 1.0], [0.0, 1.0, 1.0], 0.5, 0.5)


# ---------------------------------------------------------------- counts on synthetic waveforms
PERIOD = 330e-12
VDD = 1.8


def synthetic(moduli, words, step=PERIOD / 16):
    """Tank, output and word pins of an ideal divider.

    Output edges follow their tank crossing by 100 ps. Word m, the one for
    interval m, arrives 600 ps after edge m - 1, as the logic sends it.
    """
    starts = [int(mmd.WARMUP / PERIOD) + 5]
    for modulus in moduli:
        starts.append(starts[-1] + modulus)
    edges = [k * PERIOD + 100e-12 for k in starts]
    stop = edges[-1] + 5e-9
    time = [k * step for k in range(int(stop / step) + 1)]
    probe = {"vd": [math.sin(2 * math.pi * t / PERIOD) for t in time],
             "out": [VDD if any(0 <= t - e < 2e-9 for e in edges) else 0.0 for t in time]}
    changes = [0.0] + [e + 600e-12 for e in edges[:-2]]
    for bit in range(4):
        probe[f"p{bit}"] = []
        for t in time:
            index = sum(1 for c in changes if c <= t) - 1
            probe[f"p{bit}"].append(VDD * ((words[index] >> bit) & 1))
    return time, probe


def test_counts_of_the_29_30_sequence():
    moduli = [30, 29, 30, 30, 29, 30]
    words = [14, 13, 14, 14, 13, 14]
    time, probe = synthetic(moduli, words)
    edges, _, cycles, wanted = mmd.counts(time, probe, VDD, 29.7, intervals=4)
    assert cycles == [29, 30, 30, 29]
    assert wanted == [29, 30, 30, 29]
    assert edges[1] - edges[0] == pytest.approx(30 * PERIOD, abs=1e-12)


def test_counts_show_a_swallowed_cycle():
    moduli = [30, 29, 31, 30, 29, 30]
    words = [14, 13, 14, 14, 13, 14]
    time, probe = synthetic(moduli, words)
    _, _, cycles, wanted = mmd.counts(time, probe, VDD, 29.7, intervals=4)
    assert divcount.count_errors(cycles, wanted) == 1


def test_counts_reject_words_off_the_sequence():
    moduli = [30, 29, 30, 30, 29, 30]
    words = [14, 13, 13, 14, 13, 14]
    time, probe = synthetic(moduli, words)
    with pytest.raises(mmd.BenchError):
        mmd.counts(time, probe, VDD, 29.7, intervals=4)


def test_counts_need_enough_edges():
    time, probe = synthetic([30, 29, 30], [14, 13, 14])
    with pytest.raises(mmd.BenchError):
        mmd.counts(time, probe, VDD, 29.7, intervals=4)


def test_counts_accept_the_reset_word_ahead_of_the_sequence():
    from fridtc import cosim, modulator
    nint, frac = modulator.channel(29.7)
    sequence = [step.modulus for step in modulator.sequence(nint, frac, 0, 14)]
    reset = 16 + cosim.RESET_WORD[0]
    moduli = [30, reset] + sequence[:12]
    words = [modulus - 16 for modulus in moduli]
    time, probe = synthetic(moduli, words)
    _, _, cycles, found = mmd.counts(time, probe, VDD, 29.7, intervals=12)
    assert found == [reset] + sequence[:11]
    assert divcount.count_errors(cycles, found) == 0
