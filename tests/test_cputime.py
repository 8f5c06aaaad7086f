# ----------------------------------------------------------------------------
# test_cputime.py : bench time report from sign-off run logs
# ----------------------------------------------------------------------------
import pytest

from fridtc.cputime import bench_times


def write(folder, bench, run, name, text):
    path = folder / bench / run
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_command_and_deck_benches_add_up(tmp_path):
    write(tmp_path, "loop", "tt", "command.log", "lock_cpu_s = 5\nbench_cpu_s = 1200.5\n")
    write(tmp_path, "loop", "ss", "command.log", "bench_cpu_s = 600\n")
    write(tmp_path, "vco", "tt", "run.log", "Total elapsed time (seconds) = 11.5 \n")
    table, missing = bench_times(tmp_path)
    assert not missing
    assert table["loop"] == (1800.5, 2, "cpu")
    assert table["vco"] == (11.5, 1, "elapsed")


def test_a_run_without_its_figure_is_listed_apart(tmp_path):
    write(tmp_path, "dtc", "tt", "command.log", "range_ps = 660\n")
    write(tmp_path, "dtc", "ss", "command.log", "bench_cpu_s = 90\n")
    table, missing = bench_times(tmp_path)
    assert table["dtc"] == (90.0, 1, "cpu")
    assert missing == [str(tmp_path / "dtc" / "tt" / "command.log")]


def test_a_deck_log_without_elapsed_time_fails(tmp_path):
    write(tmp_path, "vco", "tt", "run.log", "fmin_ghz = 2.8\n")
    with pytest.raises(ValueError):
        bench_times(tmp_path)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times(tmp_path / "absent")
