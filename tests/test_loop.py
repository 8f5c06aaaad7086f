# ----------------------------------------------------------------------------
# test_loop.py : divider counts and run checks of the loop bench
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from fridtc import cosim, modulator
from fridtc.benches import loop
from fridtc.benches.loop import (FITTED_DIV, ROOT, BenchError, code_at, count_errors, cycle_frequency,
                                 fitted_cells, moduli, tie_values, top_ports)
from fridtc.lockmeas import MeasurementError
from fridtc.ngspice import SimulationError, failure, figures, run, shared_key, with_saves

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
    measured = [16 + cosim.RESET_WORD[0]] + reference(15, nint, frac)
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


CML2CMOS = (ROOT / "spice" / "cml2cmos.spice").read_text()


def test_fitted_oscillator_follows_the_table():
    table = {3: [(0.4, 2.99e9), (0.9, 3.03e9), (1.4, 3.08e9)]}
    text = fitted_cells(table, 3, 1.8, CML2CMOS, 0.63e-12)
    model = text[text.index("d_osc("):text.index("duty_cycle")].replace("\n+", " ")
    control = [float(word) for word in model[model.index("[") + 1:model.index("]")].split()]
    frequency = [float(word) for word in model[model.rindex("[") + 1:model.rindex("]")].split()]
    assert control[:3] == pytest.approx([0.0, 0.4, 0.42]) and control[-2:] == pytest.approx([1.4, 1.8])
    assert len(control) == len(frequency) == 53
    assert np.interp(0.9, control, frequency) == pytest.approx(3.03e9, rel=1e-9)
    assert frequency[0] == pytest.approx(2.99e9 - 0.08e9 * 0.4)
    assert np.all(np.diff(frequency) > 0)
    assert "cload  vctrl vss 6.3000e-13" in text
    assert "dac_bridge" not in text and "adc_bridge" not in text
    assert text.count(".subckt") == 3
    with pytest.raises(KeyError):
        fitted_cells(table, 2, 1.8, CML2CMOS)


TOP = """* top
.subckt fridtc vdd vss iref ref_in lo_p lo_n clk_ref clk_div bb_early
+ dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6 dtc_code7 dtc_code8
+ div_p0 div_p1 div_p2 div_p3 band0 band1 band2 icp_trim0 icp_trim1 icp_trim2 icp_trim3
+ bb_trim0 bb_trim1 bb_trim2 bb_trim3 bb_trim4 {extra}preset_en preset_sel0 preset_sel1
+ preset_sel2 preset_sel3 cp_en vco_en
xbias iref a b c d e vdd vss bias
.ends fridtc
"""


def test_top_ports_follow_the_subckt_line():
    ports = top_ports(TOP.format(extra=""))
    assert len(ports) == 41 and ports[:2] == ["vdd", "vss"] and ports[-1] == "vco_en"
    wider = top_ports(TOP.format(extra="bb_trim5 "))
    assert len(wider) == 42 and wider[wider.index("bb_trim4") + 1] == "bb_trim5"
    with pytest.raises(BenchError):
        top_ports("* no top here\n.subckt other a b\n.ends\n")


def test_tie_values_set_buses_from_their_width():
    values = tie_values(top_ports(TOP.format(extra="")), band=5)
    assert [values[f"band{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [values[f"icp_trim{bit}"] for bit in range(4)] == [0, 0, 0, 1]
    assert [values[f"bb_trim{bit}"] for bit in range(5)] == [0, 0, 0, 0, 1]
    assert values["vco_en"] == 1 and values["preset_en"] == 0
    assert "cp_en" not in values and "div_p0" not in values and "iref" not in values

    wider = tie_values(top_ports(TOP.format(extra="bb_trim5 ")), band=2)
    assert [wider[f"bb_trim{bit}"] for bit in range(6)] == [0, 0, 0, 0, 0, 1]
    assert [wider[f"band{bit}"] for bit in range(3)] == [0, 1, 0]
    assert tie_values(top_ports(TOP.format(extra="")), band=5, cp_on=False)["cp_en"] == 0


def test_held_preset_leaves_preset_en_to_the_bench():
    values = tie_values(top_ports(TOP.format(extra="")), band=5, preset_sel=3, held=True)
    assert "preset_en" not in values
    assert [values[f"preset_sel{bit}"] for bit in range(4)] == [1, 1, 0, 0]


def test_ladder_code_is_the_nearest_level():
    assert loop.ladder_code(0.8688, 1.71) == (5, pytest.approx(0.855))
    assert loop.ladder_code(0.9, 1.8) == (5, pytest.approx(0.9))
    assert loop.ladder_code(0.1, 1.8)[0] == 0 and loop.ladder_code(1.8, 1.8)[0] == 15


def test_tie_values_refuse_an_unknown_port_or_a_band_too_wide():
    with pytest.raises(BenchError):
        tie_values(top_ports(TOP.format(extra="mystery ")), band=5)
    with pytest.raises(BenchError):
        tie_values(top_ports(TOP.format(extra="")), band=8)


def test_cycle_frequency_known_answer():
    ref = np.arange(4) * 10e-9 + 1e-9
    slow, fast = 3.0e9, 3.1e9
    first = np.arange(1e-9, 21e-9, 1 / slow)
    second = np.arange(21e-9, 41e-9, 1 / fast)
    rows = cycle_frequency(np.concatenate([first, second]), ref)
    assert rows[:, 0] == pytest.approx(ref[:-1])
    assert rows[:, 1] == pytest.approx([slow, slow, fast], rel=1e-9)


def test_cycle_frequency_needs_edges_in_every_cycle():
    ref = np.arange(3) * 10e-9
    with pytest.raises(MeasurementError):
        cycle_frequency(np.arange(0, 10e-9, 1 / 3e9), ref)


def test_log_figures_and_failures():
    log = "Note: x\nrange_ps = 662.5\nTotal elapsed time (seconds) = 1.0\n"
    assert figures(log) == {"range_ps": 662.5}
    assert failure("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n") is None
    assert failure("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")
    assert failure("Error: no such vector lo_p\n")


def test_run_reports_its_own_cpu_time(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho mid = $&v(b)\n.endc\n.end\n"
    usage = {}
    found, _ = run(deck, tmp_path / "good", usage=usage)
    assert found["mid"] == pytest.approx(0.75)
    assert 0 <= usage["cpu_s"] < 30
    with pytest.raises(SimulationError):
        run(deck.replace("v(b)", "v(missing)"), tmp_path / "bad", usage={})
    lowered = {}
    found, _ = run(deck, tmp_path / "nice", usage=lowered, nice=5)
    assert found["mid"] == pytest.approx(0.75)
    assert 0 <= lowered["cpu_s"] < 30


def test_a_transient_deck_saves_only_what_it_reads(tmp_path):
    deck = ("* divider\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nr2 b far 1k\nr3 far 0 2k\n.tran 0.1n 20n\n"
            ".control\nrun\nmeas tran top max v(b)\nwrdata out.txt v(a,b)\n+ i(v1)\nprint top\n.endc\n.end\n")
    assert ".save v(b) v(a) i(v1)\n.control\n" in with_saves(deck)
    found, _ = run(deck, tmp_path / "tran")
    assert found["top"] == pytest.approx(0.75, rel=1e-3)
    # a node read by its bare name and not saved fails the run
    with pytest.raises(SimulationError):
        run(deck.replace("print top", "let bare = far\nprint bare"), tmp_path / "bare")
    # another analysis, the deck's own save and a device parameter keep every vector
    for other in (deck.replace(".tran", ".ac dec 1 1 10\n.tran"), deck.replace("run", "run\nsave all"),
                  deck.replace("print top", "print @r1[i]")):
        assert with_saves(other) == other


def test_a_shared_run_is_simulated_once(tmp_path, monkeypatch):
    from fridtc import ngspice
    monkeypatch.setattr(ngspice, "SHARED", tmp_path / "runs")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt half a b\nr1 a b 1k\nr2 b 0 1k\n.ends half\n"
                     ".subckt other a\nr1 a 0 1k\n.ends other\n")
    deck = (f"* shared\n.include {cells}\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nx1 a b half\n.tran 0.1n 20n\n"
            ".control\nrun\nmeas tran top max v(b)\nwrdata out.txt v(b)\nprint top\n.endc\n.end\n")
    first, second = {}, {}
    found, _ = run(deck, tmp_path / "first", usage=first, shared=True)
    again, _ = run(deck, tmp_path / "second", usage=second, shared=True)
    assert found["top"] == again["top"] == pytest.approx(0.5, rel=1e-3)
    assert second["cpu_s"] == 0.0
    assert (tmp_path / "second" / "out.txt").read_text() == (tmp_path / "first" / "out.txt").read_text()
    key = shared_key(deck, tmp_path / "first")
    # a cell that the deck doesn't reach leaves the key as it is, one that it reaches moves it
    cells.write_text(cells.read_text().replace("r1 a 0 1k", "r1 a 0 2k"))
    assert shared_key(deck, tmp_path / "first") == key
    cells.write_text(cells.read_text().replace("r2 b 0 1k", "r2 b 0 3k"))
    assert shared_key(deck, tmp_path / "first") != key
    # a deck that reads a file outside the kit is not shared
    cosim = deck.replace("x1 a b half", 'x1 a b half\nalogic [a] [d] logic\n.model logic d_cosim simulation="x"')
    assert shared_key(cosim, tmp_path / "first") is None


def test_code_at_reads_the_word_on_the_pins(tmp_path):
    time_axis = np.array([0, 1e-9, 2e-9, 3e-9])
    words = [0, 255, 218, 511]
    columns = []
    for bit in reversed(range(9)):
        columns += [time_axis, np.array([1.8 * ((word >> bit) & 1) for word in words])]
    np.savetxt(tmp_path / "codes.txt", np.column_stack(columns))
    assert code_at(tmp_path, 1e-9, 1.8) == 255
    assert code_at(tmp_path, 2e-9, 1.8) == 218
    assert code_at(tmp_path, 3e-9, 1.8) == 511
    with pytest.raises(BenchError):
        code_at(tmp_path, 4e-9, 1.8)
    with pytest.raises(OSError):
        code_at(tmp_path / "missing", 1e-9, 1.8)


def edge_columns(time_axis, sources, vdd=1.8):
    """edges.txt columns with rising edges of ref_src at the times given, all else low."""
    ref = np.zeros_like(time_axis)
    for moment in sources:
        ref[time_axis >= moment] = vdd
        ref[time_axis >= moment + 4e-9] = 0.0
    low = np.zeros_like(time_axis)
    return np.column_stack([time_axis, ref, time_axis, low, time_axis, low, time_axis, low,
                            time_axis, low])


def test_filter_state_is_read_one_lead_before_the_first_compared_reference(tmp_path):
    from fridtc import modelsim
    time_axis = np.linspace(0, 40e-9, 4001)
    np.savetxt(tmp_path / "edges.txt", edge_columns(time_axis, [5e-9, 15e-9, 25e-9]))
    pump, zero, control = 1.0 + time_axis * 1e5, 1.0 + 0 * time_axis, 1.0 - time_axis * 1e5
    np.savetxt(tmp_path / "filter.txt",
               np.column_stack([time_axis, pump, time_axis, zero, time_axis, control]))
    rows = np.array([[16.9e-9, -10e-12], [26.9e-9, -5e-12]])
    moment = 15e-9 - modelsim.NODES_LEAD
    assert loop.filter_state(tmp_path, rows, 1.8) == pytest.approx(
        [1.0 + moment * 1e5, 1.0, 1.0 - moment * 1e5], abs=1e-6)
    with pytest.raises(BenchError):
        loop.filter_state(tmp_path, np.array([[4e-9, 0.0]]), 1.8)
    (tmp_path / "filter.txt").unlink()
    with pytest.raises(OSError):
        loop.filter_state(tmp_path, rows, 1.8)


# ---------------------------------------------------------------- fine lock sweep
def test_fine_lock_reads_the_channel_off_the_fine_points(monkeypatch):
    from fridtc import tuning
    asked = {}

    def sweep(header, cells, folder, bands, points, vdd, step, options, usage):
        usage["cpu_s"] = 12.5
        asked.update(bands=list(bands), points=list(points))
        return {bands[0]: [(v, 3.03e9 + 120e6 * (v - 0.72) + 80e6 * (v - 0.72) ** 2) for v in points]}

    monkeypatch.setattr(tuning, "sweep", sweep)
    values = dict(band=3, vctrl=0.70, ratio=30.3, kvco=110e6)
    fine = loop.fine_lock("", "", "unused", values, 1.8)
    assert asked == dict(bands=[3], points=[0.65, 0.70, 0.75])
    frequency = 3.03e9 + 120e6 * (fine["vctrl"] - 0.72) + 80e6 * (fine["vctrl"] - 0.72) ** 2
    assert frequency == pytest.approx(3.03e9, rel=20e-6)
    assert {key: fine[key] for key in ("band", "ratio", "kvco")} == dict(band=3, ratio=30.3, kvco=110e6)
    assert fine["fine_cpu_s"] == 12.5


def test_fine_lock_extrapolates_past_its_points(monkeypatch):
    from fridtc import tuning
    monkeypatch.setattr(tuning, "sweep", lambda header, cells, folder, bands, points, vdd, step, options, usage:
                        {bands[0]: [(v, 2.9e9 + 100e6 * v) for v in points]})
    fine = loop.fine_lock("", "", "unused", dict(band=0, vctrl=1.0, ratio=30.3), 1.8)
    assert fine["vctrl"] == pytest.approx(1.3)


def test_unknown_corner_fails_in_one_line():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-m", "fridtc.benches.loop", "--corner", "nokit"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stderr.strip().splitlines() == [
        "loop bench failed: unknown corner nokit, the limits hold ff, ss, tt"]


def test_run_lines_label_every_run_by_its_folder(tmp_path, monkeypatch, capsys):
    runs = [(tmp_path / "lock_fitted", "lock", 900.0, 1200.0), (tmp_path / "fit" / "pump", "run", 30.0, 400.0),
            (tmp_path / "fit" / "lock" / "search0", "run", 20.0, 500.0),
            (tmp_path / "fit" / "lock" / "search1", "run", 25.0, 600.0),
            (tmp_path / "fine_30p30" / "band3", "run", 15.0, 200.0)]
    monkeypatch.setattr(loop.ngspice, "RUNS", runs)
    monkeypatch.setattr(loop.ngspice, "STARTED", 0.0)
    loop.run_lines(tmp_path, 100.0)
    found = figures(capsys.readouterr().out)
    assert found["run_cpu_lock_fitted_s"] == 900.0
    assert found["run_end_lock_fitted_s"] == 1100.0
    assert found["run_cpu_fit_lock_s"] == 45.0
    assert found["run_end_fit_lock_s"] == 500.0
    assert found["run_cpu_fit_pump_s"] == 30.0
    assert found["run_cpu_fine_30p30_s"] == 15.0


def test_side_runs_wait_their_turn_and_the_chain_does_not(tmp_path, monkeypatch):
    import threading
    import time
    from types import SimpleNamespace
    from fridtc import ngspice
    going, peak, commands = [0], [0], []
    count = threading.Lock()

    class Child:
        pid = 1

        def __init__(self, command, **_):
            commands.append(command)

    def wait4(pid, options):
        with count:
            going[0] += 1
            peak[0] = max(peak[0], going[0])
        time.sleep(0.05)
        with count:
            going[0] -= 1
        return pid, 0, SimpleNamespace(ru_utime=1.0, ru_stime=0.0)

    monkeypatch.setattr(ngspice.subprocess, "Popen", Child)
    monkeypatch.setattr(ngspice.os, "wait4", wait4)
    monkeypatch.setattr(ngspice, "RUNS", [])
    monkeypatch.setattr(ngspice, "_gate", None)
    ngspice.side_runs(2, 5)
    deck = "* empty\n.end\n"
    chain = threading.Thread(target=ngspice.chain(ngspice.run), args=(deck, tmp_path / "chain"))
    side = [threading.Thread(target=ngspice.run, args=(deck, tmp_path / f"side{index}"))
            for index in range(5)]
    for thread in [chain, *side]:
        thread.start()
    for thread in [chain, *side]:
        thread.join()
    assert peak[0] <= 3
    assert sum(command[0] == "nice" for command in commands) == 5
    assert ["ngspice", "-b", "run.spice"] in commands
    assert len(ngspice.RUNS) == 6


def placing_setup(monkeypatch, moves):
    """A transistor set-up whose check runs see the divider moved by moves[k] from the pre-run's."""
    setup = object.__new__(loop.Setup)
    setup.name, setup.kind = "transistor_30p30", "transistor"
    setup.lock = dict(lsb=2.4e-12)
    setup.paired = (51.3e-9, 3.6e-9, 136)
    setup.pairing_lock = loop.threading.Lock()
    setup.placed = {}
    made = []

    def run(label, folder, header, vdd, ref_delay, release, stop, held=False, nice=0):
        made.append(dict(label=label, ref_delay=ref_delay))
        return f"run{len(made)}"

    def edges(run_folder, vdd):
        ref_delay = made[-1]["ref_delay"]
        source = ref_delay + np.arange(6) * 10e-9
        divider = 51.3e-9 + moves[len(made) - 1] - 20e-9 + np.arange(8) * 10e-9
        return source, source + 3.6e-9, divider, np.array([]), np.array([])

    monkeypatch.setattr(setup, "run", run, raising=False)
    monkeypatch.setattr(setup, "frequency_error", lambda *args: None, raising=False)
    monkeypatch.setattr(loop, "edges", edges)
    monkeypatch.setattr(loop, "code_at", lambda run_folder, moment, vdd: 136)
    return setup, made


def test_a_check_run_whose_divider_moved_is_paired_once_more(monkeypatch, capsys):
    setup, made = placing_setup(monkeypatch, [2.303e-9, 2.303e-9])
    later, placed = setup.check("folder", "", 1.71, loop.RUNNING_LOOKAHEAD, None, 0)
    assert [entry["label"] for entry in made] == ["check_running", "check_running_2"]
    assert made[1]["ref_delay"] - made[0]["ref_delay"] == pytest.approx(2.303e-9)
    assert later == 0
    assert "divider_moved_ns = 2.303" in capsys.readouterr().out


def test_a_check_run_in_place_is_run_once(monkeypatch):
    setup, made = placing_setup(monkeypatch, [0.2e-9])
    setup.check("folder", "", 1.71, loop.RUNNING_LOOKAHEAD, None, 0)
    assert len(made) == 1


def test_a_divider_that_moves_again_fails_the_placement(monkeypatch):
    setup, made = placing_setup(monkeypatch, [2.303e-9, 4.9e-9])
    with pytest.raises(BenchError, match="no divider edge within 2 ns .* in check run 2"):
        setup.check("folder", "", 1.71, loop.RUNNING_LOOKAHEAD, None, 0)
    assert len(made) == loop.PLACING_RUNS
