# ----------------------------------------------------------------------------
# test_dtcmerge.py : unit cells of an extracted DTC merged by bit
# ----------------------------------------------------------------------------
import pytest

from fridtc import dtcmerge

NFET = "sky130_fd_pr__nfet_01v8"
MIM  = "sky130_fd_pr__cap_mim_m3_1"


def flat(groups, swap_first=False, odd_size=None):
    """A small flat DTC: units on gate nets, each with bottom caps and a coupling."""
    lines = [".subckt dtc in out c0 c1 vdd vss", "X0 ramp in vss vss " + NFET + " w=30 l=0.15"]
    index = 1
    for gate, count in groups:
        for unit in range(count):
            bottom = f"b_{gate}_{unit}"
            lines.append(f"X{index} ramp {bottom} {MIM} l=1.5 w=1.5")
            width = odd_size if (odd_size and unit == count - 1) else 2
            drain, source = (bottom, "vss") if not (swap_first and unit == 0) else ("vss", bottom)
            lines.append(f"X{index + 1} {drain} {gate} {source} vss {NFET} ad=0.58 pd=4.58 as=0.58 "
                         f"ps=4.58 w={width} l=0.15")
            lines.append(f"X{index + 2} {bottom} clear vss vss {NFET} w=0.42 l=0.15")
            lines.append(f"C{index} {bottom} vss 0.{unit + 1}f")
            index += 3
    lines += [f"C900 b_{groups[0][0]}_0 b_{groups[1][0]}_0 0.05f",
              f"C901 b_{groups[1][0]}_0 b_{groups[1][0]}_1 0.02f",
              "C902 ramp vss 10f", ".ends"]
    return "\n".join(lines) + "\n"


def test_units_merge_by_bit():
    text, summary = dtcmerge.merged(flat([("gate0", 1), ("gate1", 2)], swap_first=True))
    assert summary["gate0"]["units"] == 1 and summary["gate1"]["units"] == 2
    mims = [line for line in text.splitlines() if MIM in line]
    assert len(mims) == 2
    assert any("merged_gate1" in line and "m=2 mult=2" in line for line in mims)
    assert summary["gate1"]["cap_f"]["vss"] == pytest.approx(0.3e-15)
    assert summary["gate1"]["cap_f"]["merged_gate0"] == pytest.approx(0.05e-15)
    assert "C902 ramp vss 10f" in text and "0.02f" not in text
    assert sum(1 for line in text.splitlines() if NFET in line) == 5


def test_schematic_is_left_alone():
    schematic = (".subckt dtc_unit ramp gate clear vss\n.ends\n.subckt dtc in out vss\n"
                 "xbit0 ramp gate0 clear vss dtc_unit m=1\n.ends\n")
    text, summary = dtcmerge.merged(schematic)
    assert text == schematic and summary == {}
    assert dtcmerge.flat(schematic) == schematic


def test_flat_joins_fingers_and_drops_dummies():
    netlist = flat([("gate0", 1), ("gate1", 2)]).replace(
        ".ends", f"X800 b_gate0_0 gate0 vss vss {NFET} ad=0.29 pd=2.58 as=0.145 ps=1.29 w=2 l=0.15\n"
                 f"X801 vss vss vss vss {NFET} w=1 l=0.15\n.ends")
    text = dtcmerge.flat(netlist)
    assert "X801" not in text
    switches = [line for line in text.splitlines() if " gate0 " in line and NFET in line]
    assert len(switches) == 1 and "m=2 mult=2" in switches[0]
    assert sum(1 for line in text.splitlines() if MIM in line) == 3


def test_unlike_units_fail():
    with pytest.raises(dtcmerge.MergeError, match="not alike"):
        dtcmerge.merged(flat([("gate0", 1), ("gate1", 2)], odd_size=3))


def test_netlist_without_dtc_is_left_alone():
    text = ".subckt other a b\n.ends\n"
    assert dtcmerge.merged(text) == (text, {})
    with pytest.raises(dtcmerge.MergeError, match="no subcircuit"):
        dtcmerge.find_cell(text)


def test_values_with_suffixes():
    assert dtcmerge.value("1.5f") == pytest.approx(1.5e-15)
    assert dtcmerge.value("2e-15") == pytest.approx(2e-15)
    assert dtcmerge.value("3meg") == pytest.approx(3e6)
    with pytest.raises(dtcmerge.MergeError):
        dtcmerge.value("abc")
