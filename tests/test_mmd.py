# ----------------------------------------------------------------------------
# test_mmd.py : edge helpers of the tank-driven divider bench
# ----------------------------------------------------------------------------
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
