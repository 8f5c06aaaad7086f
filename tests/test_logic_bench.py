# ----------------------------------------------------------------------------
# test_logic_bench.py : cases and helpers of the cocotb logic bench
# ----------------------------------------------------------------------------
import json
import re
import shutil
import subprocess

import pytest

from fridtc import model, rtl
from fridtc.benches import logic
from fridtc.benches import logic_cases as cases

FAULT = rtl.ROOT / "tests" / "faults" / "bb_sign_late.patch"


def write_corners(folder, lsb=1.1e-12):
    """Synthetic corner files: straight tuning lines, band 3 at 3.03 GHz mid-rail."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("tt", "ss", "ff"):
        (folder / f"model_{name}.json").write_text(json.dumps(model.synthetic(lsb=lsb, name=name)))
    return folder


# ---------------------------------------------------------------- table
def test_case_names_are_unique_and_runnable():
    names = [item["name"] for item in logic.CASES]
    assert len(names) == len(set(names))
    assert {item["kind"] for item in logic.CASES} <= set(cases.KINDS)
    for needed in ("cold_ss_31.0", "near_30+2^-16_g1.25", "sign_30.5_g0.8", "dtc_short",
                   "railed_0.5MHz", "railed_0.25MHz", "band_ff_0.95", "keep_band_30.30_30.32", "slip",
                   "slip_twice", "limit_wrap60_g1.25", "limit_wrap70_g0.75", "reset_ss_30+2^-9",
                   "last_step_30+2^-9"):
        assert logic.find(needed)
    with pytest.raises(KeyError):
        logic.find("cold_nokit_30.3")


def test_crossing_cases_run_apart():
    crossings = [item["name"] for item in logic.CASES if logic.crossing(item)]
    assert crossings == ["cold_ff_125C_30.3", "cold_ff_band7_29.6"]
    assert sum(not logic.crossing(item) for item in logic.CASES) == 53


# ---------------------------------------------------------------- helpers
def test_output_word_fields():
    word = 45 << 28 | 1 << 27 | 1 << 26 | 5 << 20 | 9 << 16 | 3 << 13 | 15 << 9 | 300
    assert cases.decode(word) == {"dtc_code": 300, "div_p": 15, "band": 3, "icp_trim": 9,
                                  "bb_trim": 45, "preset_sel": 5, "preset_en": 0, "cp_en": 0,
                                  "vco_en": 1, "locked": 1}


def test_register_words():
    assert cases.channel_word(30.3) == 30 << 16 | 19661
    assert cases.channel_word(31.0) == 31 << 16
    assert cases.ctrl_word(keep_band=1, mu=4) == 0b100_1111


def test_true_gain_is_one_period_of_steps(tmp_path):
    corner = model.Corner.load(write_corners(tmp_path, lsb=1.1e-12) / "model_tt.json")
    plant = model.Plant(corner)
    assert cases.true_gain(plant, 30.3) == pytest.approx(1 / 3.03e9 / 1.1e-12, rel=1e-9)
    short = model.Plant(corner, dtc_scale=0.5)
    assert cases.true_gain(short, 30.3) == pytest.approx(2 / 3.03e9 / 1.1e-12, rel=1e-9)


def test_gain_check_both_ways():
    cases.check_gain(310.0, 300.0)
    cases.check_gain(290.0, 300.0)
    for found in (313.0, 287.0):
        with pytest.raises(cases.Miss):
            cases.check_gain(found, 300.0)


def test_bands_ordered_fastest_first(tmp_path):
    corner = model.Corner.load(write_corners(tmp_path) / "model_tt.json")
    order = cases.fastest_order(corner)
    assert order == list(range(8))
    assert cases.nearest_band(corner, 30.3) == 3
    assert cases.nearest_band(corner, 29.7) == 4


def test_crossing_takes_a_runs_lock_point_and_flop_ends():
    corner = model.Corner(model.synthetic(trim_step=0.5e-12))
    spec = {"lock_skew_ps": ((0.7, -13.0), (1.2, -14.0)), "flop_ps": (-3.0, 15.0)}
    changed = cases.crossing(spec, corner)
    assert changed.lock_skew(0.5) == pytest.approx(-13.0e-12)
    assert changed.lock_skew(0.95) == pytest.approx(-13.5e-12)
    assert changed.threshold(0) == pytest.approx(-3.0e-12)
    assert changed.threshold(63) == pytest.approx(15.0e-12)
    assert changed.threshold(21) == pytest.approx(3.0e-12)
    plain = model.Corner(model.synthetic(threshold=1e-12))
    assert cases.crossing({}, plain).threshold(32) == pytest.approx(1e-12)


def test_crossing_shifts_one_band_alone():
    corner = model.Corner(model.synthetic())
    before = {band: corner.frequency(band, 0.9)[0] for band in range(8)}
    changed = cases.crossing({"band_shift_hz": (7, 3.0e6)}, corner)
    assert changed.frequency(7, 0.9)[0] == pytest.approx(before[7] + 3.0e6)
    assert all(changed.frequency(band, 0.9)[0] == pytest.approx(before[band]) for band in range(7))


def test_railed_channel_sits_above_its_window(tmp_path):
    corner = model.Corner.load(write_corners(tmp_path) / "model_tt.json")
    ratio = cases.railed_ratio(logic.find("railed_2MHz"), corner)
    tops = [corner.frequency(band, corner.vdd / 2 + 0.05)[0] for band in range(8)]
    assert min(abs(ratio * corner.f_ref - top - 2e6) for top in tops) < 1.0


def test_trim_width_follows_the_flop_table(tmp_path):
    corners = write_corners(tmp_path)
    loaded = {name: model.Corner.load(corners / f"model_{name}.json") for name in ("tt", "ss")}
    assert logic.trim_bits(loaded) == 6
    loaded["ss"].trim_delay = loaded["ss"].trim_delay * 2
    with pytest.raises(ValueError, match="differ"):
        logic.trim_bits(loaded)
    loaded["tt"].trim_delay = loaded["tt"].trim_delay + loaded["tt"].trim_delay[:16]
    with pytest.raises(ValueError, match="80 codes"):
        logic.trim_bits(loaded)


def test_corners_are_stored_once_and_a_garbled_file_fails(tmp_path):
    corners = write_corners(tmp_path / "corners")
    loaded, missing = logic.load_corners(["slip", "cold_ss_30.3"], corners, tmp_path / "stored")
    assert sorted(loaded) == ["ss", "tt"] and not missing
    assert sorted(path.name for path in (tmp_path / "stored").iterdir()) == ["model_ss.pickle", "model_tt.pickle"]
    (corners / "model_tt.json").write_text("{")
    with pytest.raises(ValueError):
        logic.load_corners(["slip"], corners, tmp_path / "again")


# ---------------------------------------------------------------- runs
def test_missing_corner_files_fail(tmp_path, capsys):
    assert logic.main(["--folder", str(tmp_path), "--corners", str(tmp_path / "none"),
                       "--case", "slip"]) == 1
    assert "no model parameters" in capsys.readouterr().err


def test_case_of_a_missing_corner_is_a_miss(tmp_path, capsys):
    corners = write_corners(tmp_path / "corners")
    (corners / "model_ss.json").unlink()
    assert logic.main(["--folder", str(tmp_path / "run"), "--corners", str(corners),
                       "--case", "cold_ss_30.3", "--case", "dtc_short"]) == 0
    out = capsys.readouterr().out
    assert "cold_ss_30.3" in out and "no model parameters" in out
    assert "failures = 1" in out


def test_case_without_result_is_a_miss(tmp_path):
    record = logic.run_case(tmp_path, "cold_nokit_30.3", tmp_path, 6)
    assert record["passed"] is False
    assert "no result" in record["detail"]


def test_short_case_passes_and_the_late_sign_fails(tmp_path):
    corners = write_corners(tmp_path / "corners")
    assert logic.main(["--folder", str(tmp_path / "clean"), "--corners", str(corners),
                       "--case", "sign_30.5_g1.2"]) == 0
    clean = json.loads((tmp_path / "clean" / "sign_30.5_g1.2" / "result.json").read_text())
    assert clean["passed"], clean["detail"]

    copy = tmp_path / "copy"
    shutil.copytree(rtl.RTL, copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    folder = tmp_path / "fault"
    folder.mkdir()
    loaded, _ = logic.load_corners(["sign_30.5_g1.2"], corners, folder / "corners")
    bits = logic.trim_bits(loaded)
    logic.build(folder, bits, root=copy)
    record = logic.run_case(folder, "sign_30.5_g1.2", folder / "corners", bits)
    assert not record["passed"]


def test_cases_fall_in_run_groups():
    groups = {logic.group(item["name"]) for item in logic.CASES}
    assert {"cold", "gain_near", "gain_sign", "gain_limit", "gain_reset", "band", "last_step"} <= groups
    assert all(re.fullmatch(r"\w+", name) for name in groups)
