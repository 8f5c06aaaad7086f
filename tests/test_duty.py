# ----------------------------------------------------------------------------
# test_duty.py : known answers for the duty-cycle meter
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from fridtc import duty
from fridtc.benches import outbuf_post

VDD = 1.8
PERIOD = 330e-12


def clock(high_fraction, cycles=20, rise=20e-12, step=1e-12, delay=37e-12):
    """Trapezoid clock with equal rise and fall times and a known duty at VDD/2."""
    time = np.arange(0.0, cycles * PERIOD, step)
    phase = np.mod(time - delay, PERIOD)
    high = high_fraction * PERIOD
    ramp_up = np.clip((phase + rise / 2) / rise, 0, 1)
    ramp_down = np.clip((high + rise / 2 - phase) / rise, 0, 1)
    wrapped = np.clip((phase - PERIOD + rise / 2) / rise, 0, 1)
    return time, VDD * np.maximum(np.minimum(ramp_up, ramp_down), wrapped)


def write(path, *signals):
    columns = []
    for time, value in signals:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))


# ---------------------------------------------------------------- known duty
@pytest.mark.parametrize("fraction", [0.40, 0.50, 0.60])
def test_known_duty(fraction):
    assert duty.duty_cycle(*clock(fraction), VDD / 2) == pytest.approx(100 * fraction, abs=0.05)


def test_inverted_clock_reads_the_complement():
    # Swapped rising and falling edges would read 70 here.
    time, value = clock(0.30)
    assert duty.duty_cycle(time, value, VDD / 2) == pytest.approx(30.0, abs=0.05)
    assert duty.duty_cycle(time, VDD - value, VDD / 2) == pytest.approx(70.0, abs=0.05)


def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    rising, falling = duty.crossings(time, value, 0.25)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])


# ---------------------------------------------------------------- worst of two
def test_worst_in_both_orders():
    assert duty.worst([46.0, 53.0]) == 46.0
    assert duty.worst([53.0, 46.0]) == 46.0
    assert duty.worst([47.0, 54.0]) == 54.0
    assert duty.worst([54.0, 47.0]) == 54.0


def test_post_reports_the_worst_side(tmp_path, monkeypatch, capsys):
    for first, second in ((0.40, 0.52), (0.52, 0.40)):
        write(tmp_path / outbuf_post.DATA, clock(first), clock(second))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        outbuf_post.main()
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["duty_pct"]) == pytest.approx(40.0, abs=0.05)
        assert float(lines["duty_p_pct"]) == pytest.approx(100 * first, abs=0.05)
        assert float(lines["lo_ghz"]) == pytest.approx(1e-9 / PERIOD, rel=1e-3)


# ---------------------------------------------------------------- bad input
def test_missing_file_raises(tmp_path):
    with pytest.raises(duty.DutyError):
        duty.read_wrdata(tmp_path / "absent.dat", 2)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0.0 0.0 0.0 0.0\n1e-12 0.9 zz 1.8\n")
    with pytest.raises(duty.DutyError):
        duty.read_wrdata(path, 2)


def test_wrong_column_count_raises(tmp_path):
    path = tmp_path / "short.dat"
    write(path, clock(0.5))
    with pytest.raises(duty.DutyError):
        duty.read_wrdata(path, 2)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(duty.DutyError):
        duty.read_wrdata(path, 2)


def test_flat_signal_raises():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, np.full_like(time, 0.2), VDD / 2)


def test_glitch_raises():
    time, value = clock(0.5)
    middle = 5.25 * PERIOD + 37e-12
    value[(time > middle) & (time < middle + 5e-12)] = 0.0
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, value, VDD / 2)


def test_time_going_back_raises():
    time, value = clock(0.5)
    time[100] = time[99]
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, value, VDD / 2)


def test_missing_supply_raises(tmp_path, monkeypatch):
    write(tmp_path / outbuf_post.DATA, clock(0.5), clock(0.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(KeyError):
        outbuf_post.main()
