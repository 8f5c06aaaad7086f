# ----------------------------------------------------------------------------
# test_lockmeas.py : known answers for the lock error measurement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from fridtc.lockmeas import MeasurementError, crossings, lock_error, start_error, vcd_rises

REF = 10e-9
RATIO = 30.3


def lo_edges(cycles=120, wobble=0.0, ratio=RATIO, offset=37e-12):
    count = int(cycles * RATIO)
    index = np.arange(count)
    ideal = offset + index * REF / ratio
    return ideal + wobble * np.sin(2 * np.pi * index / 97.0)


def square(edges_rise, period, duty, step=1e-12):
    time = np.arange(0, edges_rise[-1] + period, step)
    phase = np.mod(time - edges_rise[0], period) / period
    return time, np.where(phase < duty, 1.8, 0.0)


def test_known_wobble_amplitude():
    error = lock_error(lo_edges(wobble=5e-12), REF, RATIO, window_end=110 * REF)
    assert error == pytest.approx(5e-12, rel=0.05)


def test_twice_the_wobble_reads_twice():
    small = lock_error(lo_edges(wobble=4e-12), REF, RATIO, window_end=110 * REF)
    large = lock_error(lo_edges(wobble=8e-12), REF, RATIO, window_end=110 * REF)
    assert large / small == pytest.approx(2.0, rel=0.05)


def test_frequency_error_is_not_fitted_away():
    slipping = lo_edges(ratio=RATIO * (1 + 200e-6))
    assert lock_error(slipping, REF, RATIO, window_end=110 * REF) > 20e-12


def test_falling_edges_of_a_skewed_clock_differ_from_rising():
    period = REF / RATIO
    rises = lo_edges(cycles=60)
    time, volts = square(rises, period, duty=0.45)
    rise = crossings(time, volts, 0.9, rising=True)
    fall = crossings(time, volts, 0.9, rising=False)
    assert np.median(fall[:50] - rise[:50]) == pytest.approx(0.45 * period, abs=2e-12)
    assert abs(rise[0] - rises[0]) < 1e-12


def test_start_error_picks_the_worst_of_the_first_cycles():
    ref = np.arange(5) * REF
    early = ref + np.array([-400e-12, 100e-12, 50e-12, 0, 0])
    late = ref + np.array([100e-12, 420e-12, 50e-12, 0, 0])
    assert start_error(ref, early) == pytest.approx(400e-12)
    assert start_error(ref, late) == pytest.approx(420e-12)


@pytest.mark.parametrize("time, volts", [
    ([], []),
    ([0, 1e-9, 2e-9], [0, np.nan, 1.8]),
    ([0, 2e-9, 1e-9], [0, 1.8, 0]),
])
def test_garbled_waveform_fails(time, volts):
    with pytest.raises(MeasurementError):
        crossings(time, volts, 0.9)


def test_repeated_time_points_are_merged():
    time = [0, 1e-9, 1e-9, 2e-9, 3e-9]
    volts = [0, 0, 0.2, 1.8, 1.8]
    assert crossings(time, volts, 0.9)[0] == pytest.approx(1e-9 + 0.7 / 1.6 * 1e-9)


def test_too_few_edges_fail():
    with pytest.raises(MeasurementError):
        lock_error(lo_edges(cycles=20), REF, RATIO, window_end=110 * REF)


# ---------------------------------------------------------------- event edges
def write_vcd(path, changes, timescale="1 fs", name="fitted_clock"):
    lines = ["$date today $end", "$version ngspice $end", f"$timescale {timescale} $end",
             f"$var wire 1 ! {name} $end", "$var wire 1 \" other $end", "$enddefinitions $end",
             "$dumpvars", "0!", "0\"", "$end"]
    for stamp, value in changes:
        lines += [f"#{stamp}", value]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_vcd_rises_known_answer(tmp_path):
    changes = [(165016, "1!"), (200000, "1\""), (330033, "0!"), (495049, "1!"), (660066, "0!")]
    rises = vcd_rises(write_vcd(tmp_path / "a.vcd", changes), "fitted_clock")
    assert rises == pytest.approx([165.016e-12, 495.049e-12], abs=1e-18)


def test_vcd_rises_follow_the_timescale_and_skip_falls(tmp_path):
    changes = [(10, "1!"), (20, "0!"), (30, "1!")]
    rises = vcd_rises(write_vcd(tmp_path / "b.vcd", changes, timescale="1 ps"), "fitted_clock")
    assert rises == pytest.approx([10e-12, 30e-12])
    falls_first = [(10, "0!"), (20, "1!")]
    assert vcd_rises(write_vcd(tmp_path / "c.vcd", falls_first), "fitted_clock") == \
        pytest.approx([20e-15])


@pytest.mark.parametrize("changes, name", [
    ([(10, "1!"), (5, "0!"), (30, "1!")], "fitted_clock"),   # time runs backwards
    ([(10, "1!"), (20, "?!")], "fitted_clock"),               # unreadable change
    ([(10, "0!")], "fitted_clock"),                           # never rises
    ([(10, "1!")], "missing"),                                # no such signal
])
def test_garbled_vcd_fails(tmp_path, changes, name):
    with pytest.raises(MeasurementError):
        vcd_rises(write_vcd(tmp_path / "d.vcd", changes), name)


def test_missing_or_truncated_vcd_fails(tmp_path):
    with pytest.raises(MeasurementError):
        vcd_rises(tmp_path / "none.vcd", "fitted_clock")
    (tmp_path / "cut.vcd").write_text("$timescale 1 fs $end\n$var wire 1 ! fitted_clock $end\n")
    with pytest.raises(MeasurementError):
        vcd_rises(tmp_path / "cut.vcd", "fitted_clock")
