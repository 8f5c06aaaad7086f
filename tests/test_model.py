# ----------------------------------------------------------------------------
# test_model.py : loop model, its filter, loop figures and logic reference
# ----------------------------------------------------------------------------
import copy
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from fridtc import blockruns, logicref, model, modelfit, modelsim
from fridtc.model import Corner, Filter, ModelError, Plant

R1, C1, C2, R3, C3 = 9.8e3, 81e-12, 2.8e-12, 5.7e3, 1.4e-12


def corner(**changes):
    return Corner(model.synthetic(**changes))


def impedance_lti():
    """Pump current to control voltage, as polynomials in s."""
    zero = np.poly1d([R1 * C1, 1])
    admittance_num = (np.poly1d([C1, 0]) * np.poly1d([R3 * C3, 1])
                      + np.poly1d([C2, 0]) * zero * np.poly1d([R3 * C3, 1])
                      + np.poly1d([C3, 0]) * zero)
    denominator = admittance_num * np.poly1d([R3 * C3, 1])
    return zero * np.poly1d([R3 * C3, 1]), denominator


# ---------------------------------------------------------------- filter
def test_filter_step_matches_the_analytic_current_step():
    lf = Filter(R1, C1, C2, R3, C3)
    numerator, denominator = impedance_lti()
    grid = np.arange(3001) * 1e-9
    _, response = signal.step((numerator.coeffs, denominator.coeffs), T=grid)
    current = 100e-6
    picks = [5, 20, 100, 1000, 3000]
    for time, want in zip(grid[picks], response[picks] * current):
        modes, _ = lf.step(lf.modes([0.0, 0.0, 0.0]), current, time)
        got = lf.nodes(modes)[2]
        assert got == pytest.approx(want, rel=1e-6, abs=1e-9)


def test_filter_conserves_charge_and_splits_steps_exactly():
    lf = Filter(R1, C1, C2, R3, C3)
    start = lf.modes([0.9, 0.8, 0.85])
    once, integral_once = lf.step(start, 200e-6, 3e-9)
    half, integral_a = lf.step(start, 200e-6, 1.5e-9)
    twice, integral_b = lf.step(half, 200e-6, 1.5e-9)
    assert lf.nodes(once) == pytest.approx(lf.nodes(twice), abs=1e-12)
    assert integral_once == pytest.approx(integral_a + integral_b, rel=1e-9)
    charge = lambda nodes: C2 * nodes[0] + C1 * nodes[1] + C3 * nodes[2]
    added = charge(lf.nodes(once)) - charge([0.9, 0.8, 0.85])
    assert added == pytest.approx(200e-6 * 3e-9, rel=1e-9)


def test_port_loads_add_to_the_filter_capacitors():
    loaded = Filter(R1, C1, C2, R3, C3, pump_load=0.1e-12, control_load=0.65e-12)
    plain = Filter(R1, C1, C2 + 0.1e-12, R3, C3 + 0.65e-12)
    for frequency in (1e5, 1e6, 2e7):
        s = 2j * math.pi * frequency
        assert loaded.impedance(s) == pytest.approx(plain.impedance(s), rel=1e-12)
    assert loaded.poles == pytest.approx(plain.poles, rel=1e-9)
    assert min(loaded.poles) > min(Filter(R1, C1, C2, R3, C3).poles)


def test_corner_loads_follow_the_control_voltage_and_hold_at_the_ends():
    data = model.synthetic()
    data["filter"]["load"] = {"vctrl_v": [0.5, 0.9, 1.3], "pump_f": [60e-15, 120e-15, 130e-15],
                              "control_f": [0.85e-12, 0.65e-12, 0.2e-12]}
    c = Corner(data)
    assert c.loads(0.7) == pytest.approx((90e-15, 0.75e-12))
    assert c.loads(0.2) == pytest.approx((60e-15, 0.85e-12))
    assert c.loads(1.7) == pytest.approx((130e-15, 0.2e-12))
    assert c.filter(0.9).values[2] == pytest.approx(C2 + 120e-15)
    assert c.filter(0.9).values[4] == pytest.approx(C3 + 0.65e-12)


def test_corner_without_a_filter_load_table_fails():
    data = model.synthetic()
    del data["filter"]["load"]
    with pytest.raises(ModelError):
        Corner(data)
    data = model.synthetic()
    data["filter"]["load"]["control_f"] = [-1e-15]
    with pytest.raises(ModelError):
        Corner(data)


def test_plant_steps_the_loaded_filter_at_its_start_voltage():
    plant = Plant(corner(pump_load=0.1e-12, control_load=0.65e-12), vctrl=0.9)
    assert plant.filter.values[4] == pytest.approx(C3 + 0.65e-12)
    assert plant.tau3 == pytest.approx(R3 * (C3 + 0.65e-12))


# ---------------------------------------------------------------- loop figures
def closed_form_gain(frequency, icp, kvco, ratio):
    s = 2j * math.pi * frequency
    numerator, denominator = impedance_lti()
    return icp * kvco * numerator(s) / denominator(s) / (ratio * s) * np.exp(-s * 0.5e-8)


def test_bandwidth_and_margin_match_the_closed_form_gain():
    bandwidth, margin = modelsim.bandwidth_margin(corner(), 200e-6, 100e6, 30.3)
    assert abs(closed_form_gain(bandwidth, 200e-6, 100e6, 30.3)) == pytest.approx(1, rel=1e-6)
    phase = math.degrees(np.angle(closed_form_gain(bandwidth, 200e-6, 100e6, 30.3)))
    assert margin == pytest.approx(180 + phase, abs=1e-6)
    assert 0.9e6 < bandwidth < 1.05e6 and 55 < margin < 65


def test_control_node_load_lowers_the_margin():
    _, plain = modelsim.bandwidth_margin(corner(), 200e-6, 100e6, 30.3)
    _, loaded = modelsim.bandwidth_margin(corner(control_load=0.7e-12), 200e-6, 100e6, 30.3)
    assert 1.0 < plain - loaded < 5.0


def test_bandwidth_follows_the_pump_current():
    low, _ = modelsim.bandwidth_margin(corner(), 100e-6, 100e6, 30.3)
    high, _ = modelsim.bandwidth_margin(corner(), 200e-6, 100e6, 30.3)
    assert 1.5 < high / low < 2.2


def test_calibration_sets_the_pump_for_the_oscillator_gain():
    for kvco in (80e6, 100e6, 120e6):
        cal = modelsim.calibrate(corner(kvco=kvco), 30.3)
        assert not cal["trim_fail"]
        icp, gain, _ = modelsim.loop_parameters(corner(kvco=kvco), cal["band"], cal["icp_trim"],
                                                cal["vctrl"], 30.3)
        assert not cal["trim_fail"]
        assert icp * gain / 30.3 == pytest.approx(0.66e-3 * 1e6, rel=0.08)


def test_worst_bandwidth_in_both_orders():
    assert modelsim.worst_bandwidth([0.7e6, 1.0e6]) == 0.7e6
    assert modelsim.worst_bandwidth([1.0e6, 0.7e6]) == 0.7e6
    assert modelsim.worst_bandwidth([1.15e6, 0.9e6]) == 1.15e6
    assert modelsim.worst_bandwidth([0.9e6, 1.15e6]) == 1.15e6
    with pytest.raises(ModelError):
        modelsim.worst_bandwidth([])


def test_worst_spur_in_both_orders():
    a, b = {"dbc": -50.0}, {"dbc": -40.0}
    assert modelsim.worst_spur([a, b]) is b
    assert modelsim.worst_spur([b, a]) is b


# ---------------------------------------------------------------- time domain
def linear_error(times, start_error, icp, kvco, ratio):
    """Divider-minus-reference error of the linear loop after a phase step."""
    numerator, denominator = impedance_lti()
    tau = 0.5e-8
    delay_num, delay_den = np.poly1d([-tau / 2, 1]), np.poly1d([tau / 2, 1])
    forward = icp * kvco / ratio * numerator * delay_num
    loop_den = denominator * delay_den * np.poly1d([1, 0])
    closed = (loop_den.coeffs, (loop_den + forward).coeffs)
    _, response = signal.step(closed, T=times)
    return start_error * response


def test_phase_step_follows_the_linear_loop():
    c = corner()
    cal = modelsim.calibrate(c, 30.3)
    preset = dict(band=cal["band"], icp_trim=cal["icp_trim"], vctrl=cal["vctrl"],
                  gain=modelsim.table_gain(c, 30.3))
    times, errors, _ = modelsim.lock_run(c, preset, 30.3, start_error=60e-12, cycles=150)
    icp, kvco, _ = modelsim.loop_parameters(c, cal["band"], cal["icp_trim"], cal["vctrl"], 30.3)
    expected = linear_error(times - times[0], 60e-12, icp, kvco, 30.3)
    assert errors[0] == pytest.approx(60e-12, abs=1e-12)
    assert np.max(np.abs(errors - expected)) < 0.1 * 60e-12
    assert abs(errors[-1]) < 0.2 * 60e-12


def test_loop_gain_fit_finds_a_doubled_pump():
    c = corner()
    cal = modelsim.calibrate(c, 30.3)
    preset = dict(band=cal["band"], icp_trim=cal["icp_trim"], vctrl=cal["vctrl"],
                  gain=modelsim.table_gain(c, 30.3))
    _, doubled, _ = modelsim.lock_run(c, preset, 30.3, start_error=100e-12, cycles=120, pump_scale=1.6)
    scale = modelsim.fit_loop_gain(c, preset, doubled, 30.3, start_error=100e-12)
    assert scale == pytest.approx(1.6, rel=0.03)


def test_slip_moves_the_divider_one_period_early():
    c = corner()
    run = modelsim.Run(c, 30.3, 3, 8, 0.9, modelsim.table_gain(c, 30.3), start_error=0.0)
    run.cycles(40)
    while run.step().kind != "div":
        pass
    before = run.errors()[-1]
    run.plant.slip()
    while run.step().kind != "div":
        pass
    assert run.errors()[-1] - before == pytest.approx(-1 / 3.03e9, rel=0.05)


def test_divider_counts_the_word_latched_a_cycle_before():
    c = corner()
    plant = Plant(c, vctrl=0.9)
    outputs = dict(model.RESET_OUTPUTS, vco_en=1, band=3, div_p=14)
    times = []
    while len(times) < 6:
        edge = plant.next_edge(outputs)
        if edge.kind == "div":
            times.append(edge.time_s)
            outputs["div_p"] = 15 if len(times) == 3 else 14
    periods = np.diff(times) * c.frequency(3, 0.9)[0]
    assert periods == pytest.approx([30, 30, 30, 31, 30], abs=0.01)


def test_plant_rejects_missing_outputs_and_clamps_the_oscillator():
    plant = Plant(corner(), vctrl=0.9, vctrl_clamp=(0.2, 0.5))
    with pytest.raises(ModelError):
        plant.next_edge({"band": 3})
    edge = plant.next_edge(dict(model.RESET_OUTPUTS, vco_en=1, band=3))
    assert edge.vctrl == pytest.approx(0.5)


# ---------------------------------------------------------------- LMS and offsets
@pytest.mark.parametrize("start", [0.9, 1.1])
def test_lms_moves_the_gain_word_toward_the_table(start):
    c = corner()
    true_gain = modelsim.table_gain(c, 30.3)
    run = modelsim.Run(c, 30.3, 3, 8, 0.9, true_gain * start, start_error=0.0)
    run.logic.start(lms=True, skew=True)
    run.cycles(3000)
    assert abs(run.logic.gain / 64 - true_gain) < 0.25 * abs(true_gain * (start - 1))


def test_pump_mismatch_gives_the_static_offset_of_the_reset_overlap():
    c = corner(mismatch=0.1, reset_pulse=300e-12)
    run = modelsim.Run(c, 30.3, 3, 8, 0.9, modelsim.table_gain(c, 30.3), start_error=0.0)
    run.cycles(3000)
    expected = -300e-12 * (1.05 - 0.95) / 0.95
    assert modelsim.end_offset(run.errors()) == pytest.approx(expected, rel=0.1)
    assert expected < 0


def follow(low_skew, high_skew):
    data = model.synthetic()
    data["pump"].update(lock_vctrl_v=[0.65, 1.15], lock_skew_s=[low_skew, high_skew])
    return Corner(data)


def test_lock_point_follows_the_control_voltage_and_holds_at_the_ends():
    c = follow(8e-12, 2e-12)
    assert c.lock_skew(0.65) == pytest.approx(8e-12)
    assert c.lock_skew(0.9) == pytest.approx(5e-12)
    assert c.lock_skew(1.15) == pytest.approx(2e-12)
    assert c.lock_skew(0.3) == pytest.approx(8e-12)
    assert c.lock_skew(1.6) == pytest.approx(2e-12)
    assert follow(2e-12, 8e-12).lock_skew(0.7) == pytest.approx(2.6e-12)


@pytest.mark.parametrize("skews", [(8e-12, 2e-12), (2e-12, 8e-12)])
def test_static_offset_is_the_lock_point_at_the_lock_voltage(skews):
    c = follow(*skews)
    for ratio, want in ((30.05, skews[0]), (30.55, skews[1])):
        vctrl = c.control_for(3, ratio * c.f_ref)
        run = modelsim.Run(c, ratio, 3, 8, vctrl, modelsim.table_gain(c, ratio), start_error=want)
        run.cycles(3000)
        assert modelsim.end_offset(run.errors()) == pytest.approx(want, abs=0.3e-12)


def test_lock_point_table_garbled_fails():
    for volts, skews in (([0.65, 1.15], [1e-12]), ([1.15, 0.65], [1e-12, 2e-12]), ([], []),
                         ([0.65, 1.15], [1e-12, float("nan")])):
        data = model.synthetic()
        data["pump"].update(lock_vctrl_v=volts, lock_skew_s=skews)
        with pytest.raises(ModelError):
            Corner(data)
    data = model.synthetic()
    data["pump"]["lock_skew_s"] = 3e-12
    with pytest.raises(ModelError):
        Corner(data)


def test_lock_range_holds_every_channel_of_the_grid():
    c = corner()
    (low, low_band, low_ratio), (high, high_band, high_ratio) = modelsim.lock_range(c, step=0.01)
    assert low < high
    volts = [modelsim.calibrate(c, ratio)["vctrl"] for ratio in np.arange(29.6, 31.005, 0.01)]
    assert low == pytest.approx(min(volts)) and high == pytest.approx(max(volts))
    assert modelsim.calibrate(c, low_ratio)["band"] == low_band
    assert modelsim.calibrate(c, high_ratio)["vctrl"] == pytest.approx(high)
    tuning = model.Tuning(model.synthetic()["tuning_hz"], [c.preset(sel) for sel in range(16)], c.vdd)
    assert modelsim.lock_range(tuning, step=0.01) == ((low, low_band, low_ratio), (high, high_band, high_ratio))


def test_tuning_without_every_band_fails():
    table = model.synthetic()["tuning_hz"]
    del table["7"]
    with pytest.raises(ModelError):
        model.Tuning(table, [0.9], 1.8)


def test_skew_loop_centres_a_flop_off_the_lock_point():
    c = corner(threshold=4e-12)
    run = modelsim.Run(c, 30.3, 3, 8, 0.9, modelsim.table_gain(c, 30.3), start_error=0.0)
    run.logic.start(lms=False, skew=True)
    run.cycles(6000)
    assert run.logic.bb_trim < 32
    assert abs(c.threshold(run.logic.bb_trim)) <= 1e-12


# ---------------------------------------------------------------- comparison figures
def test_step_error_and_offsets():
    model_path = np.linspace(0, 100e-12, 20)
    assert modelsim.step_error_pct(model_path, model_path + 10e-12, 400e-12) == pytest.approx(2.5)
    assert modelsim.step_error_pct(model_path + 10e-12, model_path, 400e-12) == pytest.approx(2.5)
    with pytest.raises(ModelError):
        modelsim.step_error_pct(model_path, np.full(20, np.nan), 400e-12)
    with pytest.raises(ModelError):
        modelsim.step_error_pct(model_path[:5], model_path[:5], 400e-12)
    times = np.arange(50) * 1e-8
    assert modelsim.creep_rate(times, 3e-6 * times) == pytest.approx(3e-6)
    assert modelsim.end_offset(np.concatenate([np.zeros(30), np.full(20, 5e-12)])) == pytest.approx(5e-12)
    with pytest.raises(ModelError):
        modelsim.end_offset([1e-12] * 5)


# ---------------------------------------------------------------- parameters
def test_corner_rejects_garbled_parameters():
    data = model.synthetic()
    short = copy.deepcopy(data)
    short["dtc_delay_s"] = short["dtc_delay_s"][:511]
    with pytest.raises(ModelError):
        Corner(short)
    missing = copy.deepcopy(data)
    del missing["pump"]["reset_pulse_s"]
    with pytest.raises(ModelError):
        Corner(missing)
    falling = copy.deepcopy(data)
    falling["tuning_hz"]["2"][3][1] = 1e9
    with pytest.raises(ModelError):
        Corner(falling)


def test_corner_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        Corner.load(tmp_path / "nokit.json")


def bench(*arguments):
    root = Path(__file__).resolve().parent.parent
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(root)
    return subprocess.run([sys.executable, "-m", "fridtc.benches.model", *arguments], cwd=root,
                          env=environment, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("parameters", [[], ["--parameters", "tests/cases/model_tt.json"]])
def test_bench_with_an_unknown_corner_fails_in_one_line(parameters):
    done = bench("--corner", "nokit", "--loop-only", *parameters)
    assert done.returncode != 0
    assert done.stderr.strip().splitlines() == [
        "model bench failed: unknown corner nokit, the limits hold ff, ss, tt"]


def test_bench_refuses_parameters_of_another_corner(tmp_path):
    garbled = tmp_path / "model_tt.json"
    garbled.write_text("{ corner")
    for arguments in (["--corner", "ss", "--parameters", "tests/cases/model_tt.json"],
                      ["--corner", "tt", "--parameters", str(garbled)]):
        done = bench(*arguments, "--loop-only")
        assert done.returncode != 0
        assert len(done.stderr.strip().splitlines()) == 1
        assert done.stderr.startswith("model bench failed:")


LF = """.subckt lf in out vss
xr1  in   mid  vss sky130_fd_pr__res_high_po_1p41 l=41.34
xc1  mid  vss      sky130_fd_pr__cap_mim_m3_1 w=30    l=29.7 m=45
xc2  in   vss      sky130_fd_pr__cap_mim_m3_1 w=26.35 l=26.35 m=2
xr3  in   out  vss sky130_fd_pr__res_high_po_1p41 l=23.54
xc3  out  vss      sky130_fd_pr__cap_mim_m3_1 w=26.35 l=26.35
.ends lf
"""


def test_top_wire_loads_read_from_the_analog_top():
    assert blockruns.top_wire("cw_vctrl") == pytest.approx(10e-15)
    assert blockruns.top_wire("cw_cp_out") == pytest.approx(5e-15)
    with pytest.raises(blockruns.RunError):
        blockruns.top_wire("cw_nokit")


def test_load_deck_probes_both_filter_ports_at_every_voltage(tmp_path):
    text = modelfit.load_deck("* header\n", "* cells\n", tmp_path, 1.8, 3, [0.5, 0.9])
    assert text.count("ac lin 1 1e+06 1e+06") == 2
    assert "alter vcontrol dc=0.9" in text and "alter vpump dc=0.5" in text
    assert "vband0 b0 0 1.8" in text and "vband1 b1 0 1.8" in text and "vband2 b2 0 0" in text


def test_filter_devices_found_by_their_nodes():
    topology = modelfit.lf_topology(modelfit.lf_elements(LF))
    assert topology["c1"][3] == "w=30 l=29.7 m=45"
    assert topology["c2"][3] == "w=26.35 l=26.35 m=2"
    assert topology["r3"][0] == "xr3"
    with pytest.raises(modelfit.FitError):
        modelfit.lf_topology(modelfit.lf_elements(LF.replace("xc3  out", "xc3  in ")))
    with pytest.raises(modelfit.FitError):
        modelfit.lf_elements(LF.replace(".subckt lf", ".subckt lpf"))


# ---------------------------------------------------------------- logic reference
def test_band_search_keeps_the_nearest_band():
    c = corner()
    for ratio in (29.7, 30.3, 30.9):
        cal = modelsim.calibrate(c, ratio)
        frequencies = {b: c.frequency(b, c.preset(logicref.SEARCH_LEVEL))[0] for b in range(8)}
        nearest = min(frequencies, key=lambda b: abs(frequencies[b] - ratio * 1e8))
        assert cal["band"] == nearest and not cal["band_fail"]


def test_level_estimate_in_both_directions():
    assert logicref.level_estimate(1024) == logicref.SEARCH_LEVEL
    assert logicref.level_estimate(1024 - 7) == logicref.SEARCH_LEVEL + 2
    assert logicref.level_estimate(1024 + 7) == logicref.SEARCH_LEVEL - 3
    assert logicref.level_estimate(0) == 9
    assert logicref.level_estimate(2047) == 0


def test_release_level_takes_the_nearer_of_the_pair():
    window = logicref.LEVEL_WINDOW
    assert logicref.release_level(5, window - 10, 40) == 5
    assert logicref.release_level(5, window - 20, 40) == 6
    assert logicref.release_level(5, window - 30, 40) == 6
    assert logicref.release_level(0, window + 3, 40) == 1


def test_calibration_releases_next_to_the_lock_voltage():
    c = corner()
    step = c.preset(1) - c.preset(0)
    for ratio in (29.7, 30.3, 30.9):
        cal = modelsim.calibrate(c, ratio)
        assert cal["preset_release"] in (cal["preset_low"], cal["preset_low"] + 1)
        assert abs(c.preset(cal["preset_release"]) - cal["vctrl"]) < 0.6 * step


def test_divider_logic_pairs_codes_with_the_modulator():
    logic = logicref.DividerLogic(30.3, gain=257 * 64)
    words = [logic.on_div(0) for _ in range(12)]
    from fridtc import modulator
    steps = modulator.sequence(30, modulator.channel(30.3)[1], 257, 12)
    assert [code for _, code in words] == [step.dtc_code for step in steps]
    assert [word for word, _ in words[:-1]] == [step.div_p for step in steps[1:]]


def test_a_dtc_too_short_fails_calibration():
    # Half the span leaves up to half a period uncancelled on the coarse
    # word, and the count slips before the gain word reaches its limit.
    with pytest.raises(ModelError, match="lock lost during calibration"):
        modelsim.spur_run(corner(), 30.5, 0.5, dtc_scale=0.5)


def test_near_integer_spur_settles_from_the_chip_start_and_reads_low_on_an_ideal_dtc():
    result = modelsim.spur_run(corner(), 30 + 2 ** -8, 2 ** -8)
    assert result["start_gain"] == logicref.GAIN_RESET / logicref.GAIN_ONE
    assert logicref.LOCK_WINDOW <= result["acquired_at"] <= logicref.ACQUIRE_TIMEOUT
    assert result["locked_at"] > result["acquired_at"] + 4 * 256
    assert abs(result["mean_error"]) < 5e-12
    assert result["dbc"] < -60


@pytest.mark.parametrize("error", [0.05, -0.05])
def test_gain_error_gives_the_sawtooth_spur(error):
    c = corner()
    offset = 2 ** -10
    ratio = 30 + offset
    run = modelsim.Run(c, ratio, 3, 8, 0.9, modelsim.table_gain(c, ratio) * (1 + error), start_error=0.0)
    run.cycles(2000 + 8 * 1024)
    frequency, level = modelsim.spur_level(run.lo[2000:], ratio, offset)
    assert frequency == pytest.approx(offset * 1e8, rel=0.05)
    assert level == pytest.approx(20 * math.log10(abs(error)), abs=1.0)


def test_spur_level_rejects_a_short_record():
    with pytest.raises(ModelError):
        modelsim.spur_level(np.arange(100) * 30.001, 30.001, 2 ** -16)
    with pytest.raises(ModelError):
        modelsim.spur_level([0.0, np.nan] * 20, 30.001, 2 ** -3)


def test_spur_level_refuses_a_tone_at_half_the_reference_rate():
    cycles = np.arange(4096)
    lo = 30.5 * cycles + 1e-3 * (-1.0) ** cycles
    with pytest.raises(ModelError, match="half the sampling rate"):
        modelsim.spur_level(lo, 30.5, 0.5)


def test_swapped_filter_capacitors_fail_bandwidth_and_margin():
    data = model.synthetic()
    data["filter"]["c1_f"], data["filter"]["c2_f"] = data["filter"]["c2_f"], data["filter"]["c1_f"]
    bandwidth, margin = modelsim.bandwidth_margin(Corner(data), 200e-6, 100e6, 30.3)
    assert bandwidth < 0.6e6
    assert -20 < margin < 10


def test_step_run_moves_the_lo_to_the_new_channel():
    c = corner()
    cal = modelsim.calibrate(c, 30.3)
    preset = dict(band=cal["band"], icp_trim=cal["icp_trim"], vctrl=cal["vctrl"],
                  gain=modelsim.table_gain(c, 30.3))
    _, errors, frequencies = modelsim.step_run(c, preset, cycles=300)
    assert np.max(np.abs(errors[:4])) < 1e-12
    assert 50e-12 < np.max(np.abs(errors)) < 150e-12
    assert np.mean(frequencies[-20:]) == pytest.approx(30.32e8, rel=2e-5)
    assert np.mean(frequencies[:4]) == pytest.approx(30.3e8, rel=2e-5)


def test_a_run_from_read_nodes_starts_there_one_lead_before_its_first_edge():
    c = corner()
    cal = modelsim.calibrate(c, 30.3)
    preset = dict(band=cal["band"], icp_trim=cal["icp_trim"], vctrl=cal["vctrl"],
                  gain=modelsim.table_gain(c, 30.3))
    level = cal["vctrl"]
    nodes = [level + 0.010, level, level]
    run = modelsim.Run(c, 30.3, preset["band"], preset["icp_trim"], level, preset["gain"], nodes=nodes)
    assert run.plant.node_voltages() == pytest.approx(nodes, abs=1e-9)
    assert run.plant.next_raw == pytest.approx(modelsim.NODES_LEAD, abs=1e-15)
    # the pump node above the others pulls the control node and the LO up
    _, _, held = modelsim.step_run(c, preset, ratio_step=30.3, cycles=6, start_error=0.0)
    _, _, pulled = modelsim.step_run(c, preset, ratio_step=30.3, cycles=6, start_error=0.0, nodes=nodes)
    assert pulled[1] - held[1] > 0.1e6


def test_preset_pulls_every_filter_node_to_its_level_and_vco_off_stops_the_divider():
    c = corner()
    plant = Plant(c, vctrl=0.3)
    outputs = dict(model.RESET_OUTPUTS, preset_en=1, preset_sel=7, vco_en=0)
    kinds = [plant.next_edge(outputs).kind for _ in range(600)]
    assert set(kinds) == {"ref"}
    assert plant.node_voltages() == pytest.approx([1.08] * 3, abs=2e-3)
    early = Plant(c, vctrl=0.3)
    early.next_edge(outputs)
    assert early.node_voltages()[1] < 0.5
