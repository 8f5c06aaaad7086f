# ----------------------------------------------------------------------------
# test_reset.py : reset bench of the loop logic
# ----------------------------------------------------------------------------
import shutil

import pytest

from fridtc import rtl
from fridtc.benches import reset


def copy_logic(folder):
    shutil.copytree(rtl.RTL, folder / "rtl")
    return folder / "rtl" / "fridtc_ctrl.sv"


def test_clean_logic_has_no_unknown_output(tmp_path):
    found = reset.run(tmp_path)
    assert found["unknown_outputs"] == 0
    assert found["cycles"] >= 400


def test_output_without_reset_is_counted(tmp_path):
    source = copy_logic(tmp_path / "copy")
    text = source.read_text()
    old = "      preset_sel       <= SEARCH_LEVEL;\n      vco_en           <= 1'b0;\n"
    assert text.count(old) == 1
    source.write_text(text.replace(old, "      vco_en           <= 1'b0;\n"))
    found = reset.run(tmp_path / "run", root=tmp_path / "copy")
    # four bits unknown from the first check until the first clock
    assert found["unknown_outputs"] >= 4


def test_missing_source_fails(tmp_path):
    copy_logic(tmp_path / "copy")
    (tmp_path / "copy" / "rtl" / "fridtc_tracking.sv").unlink()
    with pytest.raises(rtl.RtlError):
        reset.run(tmp_path / "run", root=tmp_path / "copy")


def test_bench_main_fails_without_sources(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rtl, "SOURCES", rtl.SOURCES + ("fridtc_absent.sv",))
    assert reset.main(["--folder", str(tmp_path)]) == 1
    assert "reset bench failed" in capsys.readouterr().err
