# ----------------------------------------------------------------------------
# test_layout_map.py : unit map and resistor of the DTC layout script
# ----------------------------------------------------------------------------
import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("dtc_layout", ROOT / "layout" / "dtc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def groups(layout):
    return layout.unit_map()


def centre(layout):
    return ((layout.COLUMNS - 1) / 2 + layout.RING, (layout.ROWS - 1) / 2 + layout.RING)


# ---------------------------------------------------------------- counts
def test_every_group_has_its_exact_unit_count(layout, groups):
    counts = Counter(groups.values())
    for bit in range(layout.BITS):
        assert counts[f"bit{bit}"] == 2 ** bit
    assert counts["offset"] == 512
    assert counts["dummy"] == len(groups) - 1023


def test_dummies_form_the_ring(layout, groups):
    last_c = layout.COLUMNS + 2 * layout.RING - 1
    last_r = layout.ROWS + 2 * layout.RING - 1
    for (c, r), group in groups.items():
        edge = c in (0, last_c) or r in (0, last_r)
        assert (group == "dummy") == edge


# ---------------------------------------------------------------- common centroid
def test_bit0_sits_on_the_centre(layout, groups):
    assert groups[tuple(int(v) for v in centre(layout))] == "bit0"


def test_every_centroid_is_the_array_centre(layout, groups):
    sums = {}
    for (c, r), group in groups.items():
        total = sums.setdefault(group, [0, 0, 0])
        total[0] += c
        total[1] += r
        total[2] += 1
    middle = centre(layout)
    for group, (c, r, n) in sums.items():
        assert (c / n, r / n) == pytest.approx(middle, abs=1e-12), group


def test_every_group_is_point_symmetric(layout, groups):
    middle = centre(layout)
    for (c, r), group in groups.items():
        assert groups[(int(2 * middle[0] - c), int(2 * middle[1] - r))] == group


# ---------------------------------------------------------------- resistor
def test_resistor_length_follows_the_schematic(layout):
    text = (ROOT / "spice" / "dtc.spice").read_text()
    line = re.search(r"^xr1\s.*$", text, re.MULTILINE).group(0)
    length = float(re.search(r"\bl=([0-9.]+)", line).group(1))
    assert layout.RESISTOR_LENGTH == pytest.approx(length, abs=1e-9)
