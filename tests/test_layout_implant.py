# ----------------------------------------------------------------------------
# test_layout_implant.py : implant enclosure of the drawn DTC (psd.5a, nsd.5a)
# ----------------------------------------------------------------------------
# The kit's KLayout deck that sign-off runs has no rule for the enclosure of
# diffusion or tap by psdm and nsdm (psd.5a, nsd.5a: 0.125 um, butting edges
# excepted), so this own check stands in for it on the drawn cell.
import gdstk
import pytest

from fridtc.unitcap import layout_module

ENCLOSURE = 0.125
GRID      = 0.005     # the kit's grid: a short enclosure is short by a grid step or more
PRECISION = 1e-4


@pytest.fixture(scope="module")
def layout():
    return layout_module()


def polygons(cell, *layers):
    found = []
    for layer, datatype in layers:
        found += cell.get_polygons(layer=layer, datatype=datatype)
    return found


def enclosure_misses(cell, layout, implant, other):
    """Pieces of the ring ENCLOSURE around each diffusion or tap of one implant
    that the implant leaves bare. Where the other implant's diffusion butts, its
    own implant within ENCLOSURE of it may take the place."""
    diff = polygons(cell, layout.DIFF, layout.TAP)
    own = polygons(cell, implant)
    typed = gdstk.boolean(diff, own, "and", precision=PRECISION)
    ring = gdstk.offset(typed, ENCLOSURE - GRID / 5, join="round", tolerance=1e-3,
                        precision=PRECISION)
    opposite = polygons(cell, other)
    butting = gdstk.offset(gdstk.boolean(diff, opposite, "and", precision=PRECISION), ENCLOSURE,
                           join="miter", precision=PRECISION)
    butting = gdstk.boolean(butting, opposite, "and", precision=PRECISION)
    bare = gdstk.boolean(ring, own, "not", precision=PRECISION)
    return [piece.bounding_box() for piece in gdstk.boolean(bare, butting, "not", precision=PRECISION)]


def untyped(cell, layout):
    diff = polygons(cell, layout.DIFF, layout.TAP)
    return gdstk.boolean(diff, polygons(cell, layout.PSDM, layout.NSDM), "not", precision=PRECISION)


# ---------------------------------------------------------------- the drawn cells
@pytest.fixture(scope="module")
def dtc(layout):
    return layout.dtc_cell(gdstk.Library(unit=1e-6, precision=5e-9))


def test_dtc_psdm_encloses_every_p_diffusion_and_tap(layout, dtc):
    assert enclosure_misses(dtc, layout, layout.PSDM, layout.NSDM) == []


def test_dtc_nsdm_encloses_every_n_diffusion_and_tap(layout, dtc):
    assert enclosure_misses(dtc, layout, layout.NSDM, layout.PSDM) == []


def test_dtc_has_no_diffusion_without_implant(layout, dtc):
    assert untyped(dtc, layout) == []


def test_unit_drawn_alone_is_enclosed(layout):
    unit = layout.unit_alone()
    assert enclosure_misses(unit, layout, layout.PSDM, layout.NSDM) == []
    assert enclosure_misses(unit, layout, layout.NSDM, layout.PSDM) == []


# ---------------------------------------------------------------- the check itself
def row_of_units(layout, ends):
    """Three abutted unit cells, with or without the psdm past the row's ends."""
    row = gdstk.Cell("row")
    unit = layout.unit_cell("unit", tap="gate0")
    for column in range(3):
        row.add(gdstk.Reference(unit, (column * layout.PITCH_X, 0)))
    if ends:
        layout.tap_ends(row, 0, 3 * layout.PITCH_X)
    return row


def test_check_finds_a_tap_row_flush_with_its_psdm(layout):
    misses = enclosure_misses(row_of_units(layout, ends=False), layout, layout.PSDM, layout.NSDM)
    assert len(misses) == 2
    assert sorted(round(low[0], 3) for low, _ in misses) == [-0.124, round(3 * layout.PITCH_X, 3)]


def test_check_passes_the_row_with_its_ends(layout):
    assert enclosure_misses(row_of_units(layout, ends=True), layout, layout.PSDM, layout.NSDM) == []


def test_check_allows_a_butting_tap(layout):
    cell = gdstk.Cell("butting")
    layout.box(cell, layout.DIFF, 0, 0, 1.0, 0.42)
    layout.box(cell, layout.NSDM, -0.125, -0.125, 1.0, 0.545)
    layout.box(cell, layout.TAP, 1.0, 0, 1.41, 0.42)
    layout.box(cell, layout.PSDM, 1.0, -0.125, 1.535, 0.545)
    assert enclosure_misses(cell, layout, layout.PSDM, layout.NSDM) == []
    assert enclosure_misses(cell, layout, layout.NSDM, layout.PSDM) == []
