# ----------------------------------------------------------------------------
# test_pfdcp.py : pump charge and PFD pulse measurements
# ----------------------------------------------------------------------------
import numpy
import pytest

from fridtc import blockruns
from fridtc.benches import pfdcp
from fridtc.corners import ROOT
from fridtc.lockmeas import MeasurementError

CYCLES = 12
RAMP   = 2e-12
STEP   = 0.5e-12


def pulses(width, height, cycles=CYCLES, delay=0.0):
    """Trapezoid pulses of one width (at half height) on every reference edge."""
    stop = blockruns.FIRST_EDGE + cycles * blockruns.PERIOD
    time = numpy.arange(0, stop + STEP / 2, STEP)
    phase = (time - blockruns.FIRST_EDGE - delay) % blockruns.PERIOD
    rise = numpy.clip((phase + RAMP / 2) / RAMP, 0, 1)
    fall = numpy.clip((width + RAMP / 2 - phase) / RAMP, 0, 1)
    shape = numpy.where(time >= blockruns.FIRST_EDGE + delay - RAMP, numpy.minimum(rise, fall), 0.0)
    return time, height * shape, stop


def trace(width, current, cycles=CYCLES):
    time, charge, stop = pulses(width, current, cycles)
    _, up, _ = pulses(width, 1.8, cycles)
    return {"time": time, "charge": charge, "up": up, "dn": up.copy(), "stop": stop}


# ---------------------------------------------------------------- charge per cycle
def test_charge_known_answer():
    assert blockruns.charge_per_cycle(trace(100e-12, 200e-6), 8) == pytest.approx(20e-15, rel=1e-3)


def test_charge_factor_of_two_and_sign():
    single = blockruns.charge_per_cycle(trace(100e-12, 200e-6), 8)
    assert blockruns.charge_per_cycle(trace(200e-12, 200e-6), 8) == pytest.approx(2 * single, rel=1e-3)
    assert blockruns.charge_per_cycle(trace(100e-12, -200e-6), 8) == pytest.approx(-single, rel=1e-3)


def test_charge_garbled_raises():
    bad = trace(100e-12, 200e-6)
    bad["charge"][len(bad["charge"]) // 2] = numpy.nan
    with pytest.raises(blockruns.RunError):
        blockruns.charge_per_cycle(bad, 8)

    short = trace(100e-12, 200e-6)
    short["charge"] = short["charge"][:-10]
    with pytest.raises(blockruns.RunError):
        blockruns.charge_per_cycle(short, 8)

    with pytest.raises(blockruns.RunError):
        blockruns.charge_per_cycle(trace(100e-12, 200e-6, cycles=4), 8)

    with pytest.raises(KeyError):
        blockruns.charge_per_cycle({"time": short["time"], "stop": short["stop"]}, 8)


# ---------------------------------------------------------------- pulse widths
def test_widths_known_answer():
    widths = blockruns.pulse_widths(trace(300e-12, 200e-6), "up", 0.9, 8)
    assert widths.size == 8
    assert widths == pytest.approx(numpy.full(8, 300e-12), abs=0.5e-12)


def test_widths_factor_of_two():
    short = blockruns.pulse_widths(trace(300e-12, 200e-6), "dn", 0.9, 8).mean()
    long = blockruns.pulse_widths(trace(600e-12, 200e-6), "dn", 0.9, 8).mean()
    assert long / short == pytest.approx(2, rel=1e-3)


def test_widths_inverted_pulse_measures_high_time():
    data = trace(300e-12, 200e-6)
    data["up"] = 1.8 - data["up"]
    width = blockruns.pulse_widths(data, "up", 0.9, 8).mean()
    assert width == pytest.approx(blockruns.PERIOD - 300e-12, abs=0.5e-12)


def test_widths_garbled_raises():
    flat = trace(300e-12, 200e-6)
    flat["up"] = numpy.zeros_like(flat["up"])
    with pytest.raises(blockruns.RunError):
        blockruns.pulse_widths(flat, "up", 0.9, 8)

    broken = trace(300e-12, 200e-6)
    broken["up"][100] = numpy.nan
    with pytest.raises(MeasurementError):
        blockruns.pulse_widths(broken, "up", 0.9, 8)


# ---------------------------------------------------------------- trim bits
def test_bits_order():
    assert blockruns.bits(8, 4, 1.8) == [0.0, 0.0, 0.0, 1.8]
    assert blockruns.bits(1, 4, 1.8) == [1.8, 0.0, 0.0, 0.0]
    assert blockruns.bits(5, 3, 1.0) == [1.0, 0.0, 1.0]


# ---------------------------------------------------------------- flop decisions
def flop_trace(levels, vdd=1.8):
    """Flop output holding each level from mid-cycle to the next mid-cycle."""
    time = numpy.arange(0, blockruns.FIRST_EDGE + len(levels) * blockruns.PERIOD, 10e-12)
    cycle = numpy.floor((time - blockruns.FIRST_EDGE - blockruns.PERIOD / 2) / blockruns.PERIOD).astype(int)
    early = numpy.where(cycle >= 0, numpy.asarray(levels)[numpy.clip(cycle, 0, len(levels) - 1)], 0)
    return {"time": time, "early": early * vdd}


def test_decisions_known_answer():
    levels = [1, 1, 0, 1, 0, 0]
    assert blockruns.decisions(flop_trace(levels), len(levels), 1.8) == levels
    assert blockruns.decisions(flop_trace(levels[::-1]), len(levels), 1.8) == levels[::-1]


def test_decisions_at_another_period():
    levels = [0, 1, 1, 0]
    data = flop_trace(levels)
    data["time"] = blockruns.FIRST_EDGE + (data["time"] - blockruns.FIRST_EDGE) / 2
    assert blockruns.decisions(data, len(levels), 1.8, blockruns.PERIOD / 2) == levels
    with pytest.raises(blockruns.RunError):
        blockruns.decisions(data, len(levels), 1.8)


def test_decisions_garbled_raises():
    data = flop_trace([1, 0, 1])
    data["early"] = data["early"] * 0 + 0.9
    with pytest.raises(blockruns.RunError):
        blockruns.decisions(data, 3, 1.8)
    with pytest.raises(blockruns.RunError):
        blockruns.decisions(flop_trace([1, 0, 1]), 5, 1.8)
    broken = flop_trace([1, 0, 1])
    broken["early"][5] = numpy.nan
    with pytest.raises(blockruns.RunError):
        blockruns.decisions(broken, 3, 1.8)


# ---------------------------------------------------------------- flip refinement
def test_finer_skews_known_answer():
    assert blockruns.finer_skews(-12.0, -6.0, 1.5) == pytest.approx([-10.5e-12, -9e-12, -7.5e-12])
    assert blockruns.finer_skews(3.0, 4.5, 0.25) == pytest.approx([3.25e-12, 3.5e-12, 3.75e-12, 4e-12, 4.25e-12])
    assert blockruns.finer_skews(3.0, 3.25, 0.25) == []


def test_finer_skews_rejects_bad_region():
    with pytest.raises(blockruns.RunError):
        blockruns.finer_skews(-6.0, -12.0, 1.5)
    with pytest.raises(blockruns.RunError):
        blockruns.finer_skews(-12.0, -6.0, 0.0)


# ---------------------------------------------------------------- lock point search
BBPD = ".subckt bbpd ref div early t0 t1 t2 t3 t4 t5 vdd vss\n.ends\n"


def search(monkeypatch, pump):
    """lock_point on a stand-in pump whose net charge a cycle is pump(skew)."""
    monkeypatch.setattr(blockruns, "lock_run", lambda *args, **kwargs: {"skew": args[4]})
    monkeypatch.setattr(blockruns, "charge_per_cycle", lambda trace, cycles: pump(trace["skew"]))
    return blockruns.lock_point("header", BBPD, "unused", 1.8, 0.9)


def test_lock_point_finds_a_balanced_pump(monkeypatch):
    skew, slope, balanced = search(monkeypatch, lambda skew: 400e-6 * (skew - 3e-12))
    assert balanced
    assert skew == pytest.approx(3e-12, abs=0.01e-12)
    assert slope == pytest.approx(400e-6, rel=1e-6)

    skew, _, balanced = search(monkeypatch, lambda skew: 400e-6 * (skew + 5e-12))
    assert balanced and skew == pytest.approx(-5e-12, abs=0.01e-12)


def test_lock_point_keeps_the_least_charge_of_a_dead_pump(monkeypatch):
    skew, _, balanced = search(monkeypatch, lambda skew: -150e-15 + 1e-6 * skew)
    assert not balanced
    assert skew == pytest.approx(blockruns.SEARCH_SPAN)

    skew, _, balanced = search(monkeypatch, lambda skew: 100e-15 - 50e-6 * skew)
    assert not balanced
    assert skew == 0.0


def test_lock_point_passes_a_failed_run_on(monkeypatch):
    def failed(*args, **kwargs):
        raise blockruns.RunError("run ended early")
    monkeypatch.setattr(blockruns, "lock_run", failed)
    with pytest.raises(blockruns.RunError):
        blockruns.lock_point("header", BBPD, "unused", 1.8, 0.9)


# ---------------------------------------------------------------- divider source
def test_divider_source_edges_follow_the_skews():
    skews = [0.0, 3e-12, -6e-12]
    line = blockruns.divider_source(1.8, skews)
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = numpy.array(values[0::2]), numpy.array(values[1::2])
    rises = times[1::4][:3]
    assert rises - blockruns.FIRST_EDGE - numpy.arange(3) * blockruns.PERIOD == pytest.approx(skews, abs=1e-16)
    assert numpy.all(numpy.diff(times) > 0)
    assert levels.max() == 1.8


def test_lock_deck_takes_its_drivers_and_a_divider_delay(tmp_path):
    drivers = ["xmine refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4", "rdiv divs div 10"]
    other, _ = blockruns.lock_deck("* h\n", BBPD, tmp_path, 1.8, 0.0, 2, 0.9, 0, False, 32,
                               drivers=drivers, delay=50e-12)
    assert all(line in other for line in drivers)
    with pytest.raises(blockruns.RunError):
        blockruns.lock_deck("* h\n", BBPD, tmp_path, 1.8, 0.0, 2, 0.9, 0, False, 32)
    assert blockruns.divider_source(1.8, 50e-12) in other
    assert "wrdata pins.txt v(ref) v(div)" in other


def test_divider_source_single_skew_is_a_pulse():
    line = blockruns.divider_source(1.8, 2e-12)
    assert "pulse(" in line and f"{blockruns.FIRST_EDGE + 2e-12:.6e}" in line


# ---------------------------------------------------------------- enable mismatch
def test_mismatch_known_answer_and_sign():
    assert pfdcp.mismatch_pct(210e-6, 190e-6) == pytest.approx(10.0)
    assert pfdcp.mismatch_pct(190e-6, 210e-6) == pytest.approx(-10.0)


def test_mismatch_rejects_bad_currents():
    with pytest.raises(blockruns.RunError):
        pfdcp.mismatch_pct(float("nan"), 200e-6)
    with pytest.raises(blockruns.RunError):
        pfdcp.mismatch_pct(0.0, 0.0)


# ---------------------------------------------------------------- trim inputs
def test_trim_bits_from_the_subcircuit():
    text = ".subckt pfd ref div up upb dn dnb vdd vss\n.ends\n.subckt bbpd ref_d div early t0 t1 t2 vdd vss\n.ends\n"
    assert blockruns.trim_bits(text) == 3
    with pytest.raises(blockruns.RunError):
        blockruns.trim_bits(".subckt pfd ref div up upb dn dnb vdd vss\n.ends\n")



def lock(vctrl, spur, margin, skew):
    return {"vctrl": vctrl, "spur": spur, "margin": margin, "lock": skew}


def test_worst_end_in_both_orders():
    low, high = lock(0.76, -95.0, 6.5, 5e-12), lock(1.24, -92.0, 8.1, 1.5e-12)
    for locks in ([low, high], [high, low]):
        figures = pfdcp.worst(locks)
        assert figures["ref_spur_est_dbc"] == -92.0
        assert figures["bb_trim_margin_ps"] == 6.5
        assert figures["lock_skew_ps"] == pytest.approx(5.0)
        assert figures["vlock_worst_v"] == 0.76


def test_worst_end_refuses_missing_or_garbled_runs():
    with pytest.raises(blockruns.RunError):
        pfdcp.worst([])
    with pytest.raises(blockruns.RunError):
        pfdcp.worst([lock(0.76, float("nan"), 6.5, 5e-12), lock(1.24, -92.0, 8.1, 1.5e-12)])
    with pytest.raises(KeyError):
        pfdcp.worst([{"vctrl": 0.76, "spur": -95.0}])


def test_spur_left_out_without_a_lock_point():
    figures = {"ref_spur_est_dbc": -97.7, "ref_spur_low_dbc": -97.7, "lock_residual_fc": -158.0,
               "lock_balanced": 0}
    assert pfdcp.in_lock(figures, True) == figures
    assert pfdcp.in_lock(figures, False) == {"lock_residual_fc": -158.0, "lock_balanced": 0}
    assert "ref_spur_est_dbc" in figures


# ---------------------------------------------------------------- the chip's PFD drivers
CML2CMOS = (ROOT / "spice" / "cml2cmos.spice").read_text()


def test_chip_drivers_give_the_pump_bench_the_chips_edges():
    lines = blockruns.chip_drivers(CML2CMOS)
    names = [line.split()[0] for line in lines]
    assert "xdtc" in names and "xmo1" in names and "xbdiv" in names
    assert "xdtc refi ref " + "0 " * 9 + "vdd 0 dtc" in lines
    stage = {line.split()[0]: line.split() for line in lines}
    assert stage["xmm1"][2] == "divs" and stage["xmo1"][1] == "div" and stage["xmo2"][3:5] == ["0", "0"]
    assert not any(" vss" in line or " mo1 " in f" {line} " for line in lines)


def test_output_stage_is_the_dividers_own_with_its_input_renamed():
    lines = blockruns.output_stage(CML2CMOS, "fitted_div")
    assert [line.split()[0] for line in lines] == list(blockruns.OUTPUT_STAGE)
    assert lines[0].split()[:3] == ["xmm1", "mibe", "fitted_div"]
    assert lines[4].split()[:3] == ["xmo1", "out", "mibe"]
    assert not any(" mo1 " in f" {line} " for line in lines)
    with pytest.raises(blockruns.RunError):
        blockruns.output_stage(CML2CMOS.replace("xmo2", "xmo9"), "fitted_div")
    with pytest.raises(blockruns.RunError):
        blockruns.output_stage(CML2CMOS.replace(".subckt cml2cmos", ".subckt c2c"), "fitted_div")


def test_header_at_a_crossing_changes_the_temperature_alone():
    from fridtc import corners
    plain, hot = corners.header("ff").splitlines(), corners.header("ff", temp=125).splitlines()
    assert [line for line in plain if not line.startswith(".temp")] == \
           [line for line in hot if not line.startswith(".temp")]
    assert ".temp -40" in plain and ".temp 125" in hot
