# ----------------------------------------------------------------------------
# test_divcount.py : divider count and delay measurements
# ----------------------------------------------------------------------------
import math

import pytest

from fridtc import divcount

PERIOD = 330e-12


def sine(period, stop, steps):
    time = [stop * k / steps for k in range(steps + 1)]
    return time, [math.sin(2 * math.pi * t / period) for t in time]


# ---------------------------------------------------------------- rising edges
def test_rising_edges_of_a_sine():
    time, value = sine(4.0, 10.0, 1000)
    edges = divcount.rising_edges(time, value, 0.0)
    assert edges == pytest.approx([4.0, 8.0], abs=1e-3)


def test_rising_edges_ignore_falling_crossings():
    time = [0, 1, 2, 3, 4]
    value = [1.8, 0.0, 1.8, 0.0, 0.0]
    assert divcount.rising_edges(time, value, 0.9) == pytest.approx([1.5])


def test_rising_edges_reject_garbled_input():
    with pytest.raises(divcount.MeasureError):
        divcount.rising_edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(divcount.MeasureError):
        divcount.rising_edges([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(divcount.MeasureError):
        divcount.rising_edges([], [], 0.5)


# ---------------------------------------------------------------- counts
def test_interval_counts_of_known_moduli():
    edges = [1e-9]
    for modulus in (16, 29, 30, 31):
        edges.append(edges[-1] + modulus * PERIOD + 3e-12)
    assert divcount.interval_counts(edges, PERIOD) == [16, 29, 30, 31]


def test_interval_counts_catch_a_wrong_period():
    edges = [0.0, 29 * PERIOD, 59 * PERIOD]
    with pytest.raises(divcount.MeasureError):
        divcount.interval_counts(edges, 2 * PERIOD)
    assert divcount.interval_counts(edges, PERIOD / 2) == [58, 60]


def test_interval_counts_reject_a_fraction_and_bad_input():
    with pytest.raises(divcount.MeasureError):
        divcount.interval_counts([0.0, 16.5 * PERIOD], PERIOD)
    with pytest.raises(divcount.MeasureError):
        divcount.interval_counts([0.0], PERIOD)
    with pytest.raises(divcount.MeasureError):
        divcount.interval_counts([0.0, PERIOD], 0.0)


def test_count_errors():
    assert divcount.count_errors([16, 29, 30], [16, 29, 30]) == 0
    assert divcount.count_errors([16, 28, 31], [16, 29, 30]) == 2
    assert divcount.count_errors([29, 30], [30, 29]) == 2
    with pytest.raises(divcount.MeasureError):
        divcount.count_errors([16, 29], [16, 29, 30])


# ---------------------------------------------------------------- delays
def test_chain_delays_follow_each_stage_back():
    crossings = [k * PERIOD for k in range(200)]
    launches = [(2 * k + 1) * PERIOD + 50e-12 for k in range(90)]
    clocks = [t + 150e-12 for t in launches]
    edges = [clocks[10] + 400e-12, clocks[30] + 400e-12]
    delays = divcount.chain_delays(edges, [clocks, launches, crossings])
    assert delays == pytest.approx([600e-12, 600e-12])


def test_chain_delays_longer_than_the_input_period():
    crossings = [k * PERIOD for k in range(100)]
    launches = [11 * PERIOD + 40e-12]
    delays = divcount.chain_delays([launches[0] + 1.7 * PERIOD], [launches, crossings])
    assert delays[0] == pytest.approx(40e-12 + 1.7 * PERIOD)


def test_chain_delays_need_earlier_events():
    with pytest.raises(divcount.MeasureError):
        divcount.chain_delays([1e-12], [[2e-12], [0.0]])
    with pytest.raises(divcount.MeasureError):
        divcount.chain_delays([3e-12], [[2e-12], [2.5e-12]])
    with pytest.raises(divcount.MeasureError):
        divcount.chain_delays([3e-12], [[], [0.0]])
    with pytest.raises(divcount.MeasureError):
        divcount.chain_delays([], [[0.0]])


def test_worst_spread_in_both_orders():
    spread, means = divcount.worst_spread({29: [1.0, 3.0], 30: [5.0]})
    assert spread == pytest.approx(3.0)
    assert means == {29: 2.0, 30: 5.0}
    spread, _ = divcount.worst_spread({30: [5.0], 29: [3.0, 1.0]})
    assert spread == pytest.approx(3.0)
    spread, _ = divcount.worst_spread({29: [5.0], 30: [2.0]})
    assert spread == pytest.approx(3.0)
    with pytest.raises(divcount.MeasureError):
        divcount.worst_spread({29: []})


# ---------------------------------------------------------------- tank-driven counts
def test_cycles_between_counts_each_interval():
    clock = [k * PERIOD for k in range(200)]
    edges = [10.5 * PERIOD, 39.5 * PERIOD, 69.5 * PERIOD, 100.5 * PERIOD]
    assert divcount.cycles_between(edges, clock) == [29, 30, 31]


def test_cycles_between_an_edge_on_a_clock_edge():
    clock = [k * PERIOD for k in range(100)]
    assert divcount.cycles_between([10 * PERIOD, 40 * PERIOD], clock) == [30]


def test_cycles_between_reject_bad_input():
    clock = [k * PERIOD for k in range(100)]
    with pytest.raises(divcount.MeasureError):
        divcount.cycles_between([10 * PERIOD], clock)
    with pytest.raises(divcount.MeasureError):
        divcount.cycles_between([40 * PERIOD, 10 * PERIOD], clock)
    with pytest.raises(divcount.MeasureError):
        divcount.cycles_between([10 * PERIOD, 150 * PERIOD], clock)
    with pytest.raises(divcount.MeasureError):
        divcount.cycles_between([10 * PERIOD, 20 * PERIOD], [])


def test_level_at_interpolates():
    assert divcount.level_at([0, 1, 3], [0.0, 1.0, 3.0], 2.0) == pytest.approx(2.0)
    assert divcount.level_at([0, 1, 3], [1.8, 0.0, 0.0], 0.25) == pytest.approx(1.35)
    with pytest.raises(divcount.MeasureError):
        divcount.level_at([0, 1], [0.0, 1.0], 1.5)
    with pytest.raises(divcount.MeasureError):
        divcount.level_at([0, 1], [0.0], 0.5)


def test_words_before_reads_bit_zero_first():
    time = [0.0, 1.0, 1.1, 3.0]
    bit0 = [1.8, 1.8, 0.0, 0.0]
    bit1 = [0.0, 0.0, 1.8, 1.8]
    words = divcount.words_before([1.5, 3.0], time, [bit0, bit1], 0.9, 1.0)
    assert words == [1, 2]
    with pytest.raises(divcount.MeasureError):
        divcount.words_before([1.5], time, [], 0.9, 1.0)
    with pytest.raises(divcount.MeasureError):
        divcount.words_before([0.5], time, [bit0], 0.9, 1.0)


def test_window_margins_both_directions():
    samples = [0.0, 660e-12, 1320e-12]
    taken, added = divcount.window_margins([200e-12, 1200e-12], samples)
    assert taken == pytest.approx(200e-12)
    assert added == pytest.approx(120e-12)
    taken, added = divcount.window_margins([1200e-12, 200e-12], list(reversed(samples)))
    assert taken == pytest.approx(200e-12)
    assert added == pytest.approx(120e-12)


def test_window_margins_pick_the_worst_event():
    samples = [0.0, 1.0, 2.0]
    assert divcount.window_margins([0.3, 1.9], samples) == pytest.approx((0.3, 0.1))
    assert divcount.window_margins([1.9, 0.3], samples) == pytest.approx((0.3, 0.1))
    assert divcount.window_margins([0.9, 1.2], samples) == pytest.approx((0.2, 0.1))


def test_window_margins_skip_outside_events_and_need_one_inside():
    assert divcount.window_margins([-1.0, 0.5, 3.0], [0.0, 1.0]) == pytest.approx((0.5, 0.5))
    with pytest.raises(divcount.MeasureError):
        divcount.window_margins([3.0], [0.0, 1.0])
    with pytest.raises(divcount.MeasureError):
        divcount.window_margins([0.5], [])


def test_edges_on_clock_edges_count_after_centring():
    clock = [k * PERIOD for k in range(200)]
    # every output edge lands within 0.2 ps of a clock edge, on alternating sides
    edges = [(10 + 30 * k) * PERIOD + (0.2e-12 if k % 2 else -0.2e-12) for k in range(5)]
    assert divcount.cycles_between(edges, clock) != [30, 30, 30, 30]
    centred = divcount.between_clock_edges(edges, clock)
    assert divcount.cycles_between(centred, clock) == [30, 30, 30, 30]
    assert all(abs(c - e) <= PERIOD / 2 + 1e-15 for c, e in zip(centred, edges))
