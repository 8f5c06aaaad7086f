# ----------------------------------------------------------------------------
# test_unitcap.py : DTC unit extraction against the hand calculation
# ----------------------------------------------------------------------------
import pytest

from fridtc import unitcap

MIM = "sky130_fd_pr__cap_mim_m3_1"


def test_unit_extraction_matches_the_hand_calculation(tmp_path):
    lines = []
    failed, caps, parts = unitcap.check(tmp_path, out=lines.append)
    assert not failed, failed
    extracted = caps[("bottom", "ramp")] * 1e18
    over_capm = sum(part for name, part in parts["bottom"].items() if "over the capm" in name)
    assert sum(parts["bottom"].values()) == pytest.approx(extracted, rel=unitcap.MATCH)
    assert 0.5 * extracted < over_capm < extracted
    assert any(line.startswith("unit_ramp_vss_hand_af") for line in lines)


def test_fringe_share_of_a_plate_reaching_the_halo():
    strap = [(0.0, 0.0, 1.0, 1.0)]
    wide = [(-20.0, -20.0, 20.0, 20.0)]
    assert unitcap.reach(strap, wide, 1.0) == pytest.approx(4.0, rel=0.1)
    assert unitcap.reach(strap, [(5.0, 5.0, 6.0, 6.0)], 1.0) == 0.0


def test_strap_coupling_comes_out_of_every_unit_alone():
    text = "\n".join([
        ".subckt dtc in out vdd vss",
        f"X1 ramp b1 {MIM} l=1.5 w=1.5",
        f"X2 ramp b2 {MIM} l=1.5 w=1.5",
        f"X3 ramp ramp {MIM} l=1.5 w=1.5",
        "C1 ramp b1 0.3f",
        "C2 b2 ramp 0.31f",
        "C3 ramp vss 10f",
        "C4 b1 b2 0.05f",
        ".ends dtc", ""])
    stripped, removed, count = unitcap.without_strap(text)
    assert count == 2 and removed == pytest.approx(0.61e-15)
    assert "C1 " not in stripped and "C2 " not in stripped
    assert "C3 ramp vss 10f" in stripped and "C4 b1 b2 0.05f" in stripped
